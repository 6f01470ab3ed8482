"""The one unmet list (covast/unmet.py)."""
import shutil
from pathlib import Path

import pytest

from covast import spec as S
from covast import unmet as U

CASES = Path(__file__).resolve().parent / "cases" / "spec"
UC = CASES / "unmet"
RECORDS = CASES / "records"
REPORTS = CASES / "reports"


@pytest.fixture(scope="module")
def spec():
    return S.load_spec()


@pytest.fixture
def roots(tmp_path):
    cells = tmp_path / "cells"
    build = tmp_path / "build"
    cells.mkdir()
    build.mkdir()
    (tmp_path / "met.yaml").write_text("met: []\nout_of_reach: []\n")
    return cells, build


def run(capsys, *args):
    rc = U.main([str(a) for a in args])
    out = capsys.readouterr()
    return rc, out.out.splitlines(), out.err


def plain(capsys, roots, *extra):
    cells, build = roots
    # an empty met record unless the test names one (the last --met given wins)
    return run(capsys, "--figures-root", cells, "--results-root", build, "--met", cells.parent / "met.yaml", *extra)


def make_signed_off_build(build):
    from covast_test_cases import signed_off_build
    signed_off_build(build)


def test_real_met_record_loads(spec):
    met = U.load_met(U.DEFAULT_MET, spec)
    assert set(met) == {"met", "out_of_reach"}


def test_plain_listing(capsys, roots, spec):
    rc, lines, err = plain(capsys, roots)
    assert rc == 0, err
    assert all(line.split(" ")[0] in ("UNMET", "N/A", "STRETCH", "MET", "unmet:", "KNOWN", "known") for line in lines)
    for rid in range(1, 7):
        row = [x for x in lines if x.startswith(f"UNMET row {rid} ")]
        assert len(row) == 1 and row[0].endswith("- no figure yet")
        assert S.binding_row(spec, rid)["text"] in row[0]
    assert any(x.startswith("UNMET item m1.ladder_reconfigurable (not_built)") for x in lines)
    assert any(x.startswith("UNMET item m1.ladder21_small (not_built by the sign-off of cell ladder21") for x in lines)
    na = [x for x in lines if x.startswith("N/A ")]
    assert len(na) == 1 and "test.memory_pattern" in na[0] and "no memory array" in na[0]
    stretch = [x for x in lines if x.startswith("STRETCH ")]
    assert len(stretch) == 4 and all("gates nothing" in x and x.endswith("no figure yet") for x in stretch)
    assert any("output_ripple (limit none stated" in x for x in stretch)
    n_unmet = sum(1 for x in lines if x.startswith("UNMET "))
    not_built = sum(1 for it in spec["items"] if it["status"] in ("not_built", "by_signoff"))
    faults = sum(1 for c in spec["cells"].values() for f in c["faults"] if f["status"] != "built")
    assert n_unmet == 6 + not_built + faults
    ends = [x for x in lines if x.startswith("unmet: ")]
    assert len(ends) == 1 and ends[0].startswith(f"unmet: {n_unmet} items")
    # the known misses close the list, even while there are none
    assert lines[-1].startswith("known misses: ")
    assert not any(x.startswith("MET ") for x in lines)


def test_every_item_is_listed_once(capsys, roots, spec):
    """Every item not built is listed once; a built item is not listed at all."""
    _, lines, _ = plain(capsys, roots)
    for it in spec["items"]:
        hits = [x for x in lines if f" item {it['id']} " in x or f" item {it['id']}:" in x]
        assert len(hits) == (0 if it["status"] == "built" else 1), it["id"]


def test_figures_are_shown_and_rows_stay_unmet(capsys, roots):
    cells, _ = roots
    (cells / "ladder21").mkdir()
    shutil.copy(UC / "figures_ladder21.json", cells / "ladder21" / "figures.json")
    rc, lines, _ = plain(capsys, roots)
    assert rc == 0
    r2 = next(x for x in lines if x.startswith("UNMET row 2 "))
    assert "partial figure 0.9412 from cell ladder21" in r2
    assert "ss_m40/imb_m10/pex" in r2 and "best 0.9466" in r2
    assert "make -C benches/ladder21 VIEW=pex (synthetic)" in r2 and "0123456789abcdef" in r2
    assert "sign-off of ladder21 not passed" in r2
    r6 = next(x for x in lines if x.startswith("UNMET row 6 "))
    assert "partial figure 0.0123 mm2" in r6
    r1 = next(x for x in lines if x.startswith("UNMET row 1 "))
    assert r1.endswith("no figure yet")
    rip = next(x for x in lines if x.startswith("STRETCH output_ripple"))
    assert "0.00549 V" in rip


@pytest.mark.parametrize("name", ["figures_garbled.json", "figures_no_value.json"])
def test_figures_that_do_not_parse_exit_nonzero(capsys, roots, name):
    cells, _ = roots
    (cells / "ladder21").mkdir()
    shutil.copy(UC / name, cells / "ladder21" / "figures.json")
    rc, _, err = plain(capsys, roots)
    assert rc != 0 and "ERROR" in err


def _figures_verdict(build, passed):
    import json
    d = json.loads((UC / "figures_ladder21.json").read_text())
    d["signoff_passed"] = passed
    (build / "ladder21" / "figures.json").write_text(json.dumps(d))


def test_ladder21_small_built_when_signoff_passes(capsys, roots):
    _, build = roots
    make_signed_off_build(build)
    _figures_verdict(build, True)
    rc, lines, _ = plain(capsys, roots)
    assert rc == 0
    assert not any("m1.ladder21_small" in x for x in lines)


@pytest.mark.parametrize("figures,why", [(None, "no figures file"), (False, "sign-off verdict is FAILED")])
def test_ladder21_small_unmet_without_the_datasheet_steps_pass(capsys, roots, figures, why):
    """Every gate and check passing is not enough: the datasheet step's own verdict (independent
    check, R+C view, pictures) must be a pass too, and a missing verdict is not one."""
    _, build = roots
    make_signed_off_build(build)
    if figures is not None:
        _figures_verdict(build, figures)
    _, lines, _ = plain(capsys, roots)
    line = next(x for x in lines if "m1.ladder21_small" in x)
    assert line.startswith("UNMET item") and why in line


def test_ladder21_small_unmet_when_one_gate_fails(capsys, roots):
    _, build = roots
    make_signed_off_build(build)
    (build / "ladder21" / "signoff" / "ring.json").unlink()
    _, lines, _ = plain(capsys, roots)
    line = next(x for x in lines if "m1.ladder21_small" in x)
    assert line.startswith("UNMET item") and "gate ring" in line


def test_spec_error_exits_nonzero(capsys, roots, tmp_path):
    bad = tmp_path / "bad.yaml"
    bad.write_text("schema: covast-spec/1\nschema: covast-spec/1\n")
    rc, _, err = plain(capsys, roots, "--spec", bad)
    assert rc == 2 and "duplicate key" in err


# ---------------------------------------------------------------------------
# --check-met
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("met, measured, rc", [
    ("met_row2.yaml", "measured_row2_ok.json", 0),
    ("met_row2.yaml", "measured_row2_at_limit.json", 0),
    ("met_row2.yaml", "measured_row2_missed.json", 1),
    ("met_row2.yaml", "measured_row2_partial.json", 1),
    ("met_row2.yaml", "measured_none.json", 1),
    ("met_row4.yaml", "measured_row4_ok.json", 0),
    ("met_row4.yaml", "measured_row4_missed.json", 1),
    ("met_row4.yaml", "measured_none.json", 1),
])
def test_check_met(capsys, met, measured, rc):
    got, lines, err = run(capsys, "--met", UC / met, "--check-met", UC / measured)
    assert got == rc, (lines, err)
    if rc:
        assert any(x.startswith("MISSED row") for x in lines)


def test_check_met_with_an_empty_record(capsys, tmp_path):
    empty = tmp_path / "met.yaml"
    empty.write_text("met: []\nout_of_reach: []\n")
    rc, lines, _ = run(capsys, "--met", empty, "--check-met", UC / "measured_none.json")
    assert rc == 0 and lines[-1] == "met rows: 0 recorded, 0 missed"


@pytest.mark.parametrize("measured", ["figures_garbled.json", "does_not_exist.json", "figures_no_value.json"])
def test_check_met_unreadable_measured(capsys, measured):
    rc, _, err = run(capsys, "--met", UC / "met_row2.yaml", "--check-met", UC / measured)
    assert rc == 2 and "ERROR" in err


@pytest.mark.parametrize("met, msg", [
    ("met_figure_misses.yaml", "it is not met"),
    ("met_duplicate_key.yaml", "duplicate key 'figure'"),
    ("met_unknown_key.yaml", "unknown key 'waived'"),
    ("met_both.yaml", "both met and out of reach"),
])
def test_bad_met_record(capsys, roots, met, msg):
    rc, _, err = plain(capsys, roots, "--met", UC / met)
    assert rc == 2 and msg in err


def test_met_rows_are_printed_as_met(capsys, roots):
    rc, lines, _ = plain(capsys, roots, "--met", UC / "met_row2.yaml")
    assert rc == 0
    assert any(x.startswith("MET row 2 ") and "0.87" in x for x in lines)
    assert not any(x.startswith("UNMET row 2 ") for x in lines)


def test_check_met_pure(spec):
    met = U.load_met(UC / "met_row2.yaml", spec)
    assert U.check_met(spec, met, U.read_figures(UC / "measured_row2_ok.json")) == []
    assert U.check_met(spec, met, U.read_figures(UC / "measured_row2_missed.json"))


# ---------------------------------------------------------------------------
# --release
# ---------------------------------------------------------------------------
def test_release_with_the_real_record(capsys, spec):
    met = U.load_met(U.DEFAULT_MET, spec)
    standing = [r["id"] for r in spec["binding"] if r["id"] not in met["met"] and not (
        r["id"] in met["out_of_reach"] and len(met["out_of_reach"][r["id"]]["attempts"]) >= 3)]
    rc, lines, _ = run(capsys, "--release")
    assert rc == (1 if standing else 0)
    assert sorted(int(x.split()[3].rstrip(":")) for x in lines if x.startswith("RELEASE REFUSED row")) == standing


def test_release_refused_with_no_row_met(capsys, tmp_path):
    empty = tmp_path / "met.yaml"
    empty.write_text("met: []\nout_of_reach: []\n")
    rc, lines, _ = run(capsys, "--met", empty, "--release")
    assert rc == 1
    assert sum(1 for x in lines if x.startswith("RELEASE REFUSED row")) == 6


def test_release_allowed_with_out_of_reach_three_attempts(capsys, roots):
    rc, lines, _ = run(capsys, "--met", UC / "release_ok.yaml", "--release")
    assert rc == 0
    assert any(x.startswith("RELEASE NOTES MUST NAME row 6") for x in lines)
    # the out-of-reach row still stands in the unmet list, with its best attempt
    rc, lines, _ = plain(capsys, roots, "--met", UC / "release_ok.yaml")
    r6 = next(x for x in lines if x.startswith("UNMET row 6 "))
    assert "out of reach" in r6 and "3 recorded attempt(s)" in r6 and "best attempt 0.7 mm2" in r6


def test_release_refused_with_two_attempts(capsys):
    rc, lines, _ = run(capsys, "--met", UC / "release_two_attempts.yaml", "--release")
    assert rc == 1
    assert any("row 6" in x and "only 2 recorded attempt" in x for x in lines)


# ---------------------------------------------------------------------------
# Best figure over several cells (unequal inputs, both orders)
# ---------------------------------------------------------------------------
def _fig(cell, rid, value):
    return {"cell": cell, "signoff_passed": True, "stretch": {},
            "rows": {rid: {"value": value, "partial": True, "run": {"command": "c", "commit": "x"}}}}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_best_row_figure_both_orders(spec, order):
    vals = {"a": 0.80, "b": 0.83}
    figs = {k: _fig(k, 2, vals[k]) for k in order}
    cell, e = U.best_row_figure(S.binding_row(spec, 2), figs)   # min limit: greatest is best
    assert (cell, e["value"]) == ("b", 0.83)
    vals = {"a": 0.7, "b": 0.9}
    figs = {k: _fig(k, 6, vals[k]) for k in order}
    cell, e = U.best_row_figure(S.binding_row(spec, 6), figs)   # max limit: least is best
    assert (cell, e["value"]) == ("a", 0.7)


# ---------------------------------------------------------------------------
# The list judges the sign-off it reads: figures from the results root
# ---------------------------------------------------------------------------
def test_figures_are_read_from_the_results_root(capsys, tmp_path):
    """Without --figures-root the figures come from <results root>/<cell>/figures.json (the
    sign-off just run), not from the committed cells/<cell>/figures.json."""
    build = tmp_path / "build"
    (build / "ladder21").mkdir(parents=True)
    shutil.copy(UC / "figures_ladder21.json", build / "ladder21" / "figures.json")
    rc, lines, _ = run(capsys, "--results-root", build)
    assert rc == 0
    r2 = next(x for x in lines if x.startswith("UNMET row 2 "))
    assert "partial figure 0.9412 from cell ladder21" in r2
    # an empty results root: no figure, whatever is committed in cells/
    empty = tmp_path / "empty"
    empty.mkdir()
    rc, lines, _ = run(capsys, "--results-root", empty)
    assert rc == 0
    assert next(x for x in lines if x.startswith("UNMET row 2 ")).endswith("no figure yet")


# ---------------------------------------------------------------------------
# Best attempt of an out-of-reach row and margin of a two-sided row, in both orders
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("limit,values,best", [
    ({"min": 0.85}, [0.80, 0.83, 0.81], 0.83),          # a min limit: the greatest
    ({"max": 0.6}, [0.9, 0.7, 0.8], 0.7),               # a max limit: the least
    ({"min": 1.1, "max": 1.3}, [1.05, 1.34, 1.31], 1.31),   # two-sided: least margin 0.01 beats -0.04, -0.05
    ({"min": 1.1, "max": 1.3}, [1.08, 1.33], 1.08),         # two-sided, both below: -0.02 beats -0.03
])
def test_best_attempt_both_orders(limit, values, best, order):
    assert U.best_attempt(limit, values[::order]) == best


@pytest.mark.parametrize("order", [1, -1])
def test_row_margin_two_sided_both_orders(order):
    lim = dict(list({"min": 1.1, "max": 1.3}.items())[::order])
    assert U.row_margin(1.12, lim) == pytest.approx(0.02)     # near the min side
    assert U.row_margin(1.29, lim) == pytest.approx(0.01)     # near the max side
    assert U.row_margin(1.35, lim) == pytest.approx(-0.05)    # past the max side
    assert U.row_margin(1.04, lim) == pytest.approx(-0.06)    # past the min side


def test_two_sided_out_of_reach_row_prints_its_best_attempt(capsys, roots, tmp_path):
    met = tmp_path / "met_oor_row1.yaml"
    met.write_text((UC / "met_oor_row1.yaml").read_text())
    rc, lines, _ = plain(capsys, roots, "--met", met)
    assert rc == 0
    r1 = next(x for x in lines if x.startswith("UNMET row 1 "))
    assert "3 recorded attempt(s)" in r1 and "best attempt 1.31 V" in r1


# ---------------------------------------------------------------------------
# Known misses
# ---------------------------------------------------------------------------
def test_the_known_misses_file_loads_and_is_printed(capsys, roots):
    misses = U.load_known_misses(U.DEFAULT_MISSES)
    _, lines, _ = plain(capsys, roots)
    assert lines[-1] == U.miss_lines(misses)[-1]
    assert sum(1 for x in lines if x.startswith("KNOWN MISS ")) == len(misses)


@pytest.mark.parametrize("text,msg", [
    ("misses: [{test: 'tests/test_x.py::t', what: a}]\n", "why"),
    ("misses: [{test: 'test_x', what: a, why: b}]\n", "not a pytest node id"),
    ("misses: {}\n", "must be a list"),
    ("other: []\n", "misses"),
    ("misses: [{test: 'tests/a.py::t', what: a, why: b}, {test: 'tests/a.py::t', what: a, why: b}]\n", "twice"),
])
def test_a_malformed_known_misses_file_is_an_error(tmp_path, text, msg):
    p = tmp_path / "misses.yaml"
    p.write_text(text)
    with pytest.raises(S.SpecError, match=msg):
        U.load_known_misses(p)


def test_a_missing_known_misses_file_is_an_error(tmp_path):
    with pytest.raises(S.SpecError, match="cannot read"):
        U.load_known_misses(tmp_path / "absent.yaml")


def test_listed_misses():
    misses = U.load_known_misses(U.DEFAULT_MISSES)
    lines = U.miss_lines([{"test": "tests/a.py::t", "what": "w", "why": "y"}])
    assert lines[0] == "KNOWN MISS tests/a.py::t: w - y" and lines[-1].startswith("known misses: 1 ")
    assert U.miss_lines(misses)[-1].startswith(f"known misses: {len(misses)} ")
