"""The specification gate's command (covast.check): it fails on a miss, on a missing or
garbled input, and on one corner failing while the rest pass; it judges only the views
and corners asked for."""
import json
import shutil

import pytest

from covast import check
from covast import paths

RECORDS = paths.REPO / "tests" / "cases" / "spec" / "records"


@pytest.fixture
def root(tmp_path):
    for view in ("sch", "pex"):
        d = tmp_path / "ladder21" / view
        d.mkdir(parents=True)
        shutil.copy(RECORDS / f"ladder21_{view}.json", d / "results.json")
    return tmp_path


def run(root, *args):
    return check.main(["--cell", "ladder21", "--build-root", str(root), *args])


def _edit(root, view, corner, case, **figs):
    p = root / "ladder21" / view / "results.json"
    doc = json.loads(p.read_text())
    hit = [r for r in doc["records"] if r["corner"] == corner and r["case"] == case]
    assert len(hit) == 1
    hit[0]["figures"].update(figs)
    p.write_text(json.dumps(doc))


def test_synthetic_records_pass(root, capsys):
    assert run(root, "--views", "sch,pex") == 0
    out = capsys.readouterr().out
    assert "SPEC GATE PASSED" in out
    rep = json.loads((root / "ladder21" / "signoff" / "spec_sch_pex.json").read_text())
    assert rep["passed"] is True


@pytest.mark.parametrize("view", ["sch", "pex"])
@pytest.mark.parametrize("figs,name", [
    ({"v_upper_min": 1.0999}, "domain_window.upper.min"),
    ({"v_lower_max": 1.3001}, "domain_window.lower.max"),
    ({"dev_mid": 0.0201}, "ladder_share"),
    ({"dev_mid": -0.0201}, "ladder_share"),
])
def test_one_corner_just_past_a_limit_fails(root, capsys, view, figs, name):
    _edit(root, view, "ss_125", "imb_p30", **figs)
    assert run(root, "--views", view) == 1
    out = capsys.readouterr().out
    assert f"FAIL {name}:" in out and "ss_125/imb_p30" in out


def test_only_the_views_asked_for_are_judged(root, capsys):
    _edit(root, "pex", "ss_125", "imb_p30", dev_mid=0.05)
    assert run(root, "--views", "sch") == 0
    assert run(root, "--views", "pex") == 1


@pytest.mark.parametrize("damage", ["missing", "garbled", "truncated_records"])
def test_missing_or_garbled_results_fail(root, capsys, damage):
    p = root / "ladder21" / "sch" / "results.json"
    if damage == "missing":
        p.unlink()
    elif damage == "garbled":
        p.write_text("{not json")
    else:
        doc = json.loads(p.read_text())
        doc["records"] = doc["records"][:3]
        p.write_text(json.dumps(doc))
    assert run(root, "--views", "sch") == 1
    assert "SPEC GATE FAILED" in capsys.readouterr().out


def test_a_failed_run_fails_the_gate(root, capsys):
    p = root / "ladder21" / "sch" / "results.json"
    doc = json.loads(p.read_text())
    doc["records"][4]["status"] = "failed"
    p.write_text(json.dumps(doc))
    assert run(root, "--views", "sch") == 1


def test_unknown_view_or_corner_is_an_error(root, capsys):
    assert run(root, "--views", "lay") == 2
    assert run(root, "--views", "sch", "--corners", "nokit_27") == 2


def test_corner_subset_judges_only_those_corners(root, capsys):
    _edit(root, "sch", "ff_125", "imb_m30", dev_mid=-0.03)
    assert run(root, "--views", "sch", "--corners", "tt_27,ss_m40") == 0
    assert run(root, "--views", "sch", "--corners", "tt_27,ff_125") == 1
