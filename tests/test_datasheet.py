"""The cell datasheet and figures file (covast/datasheet.py)."""
import json
import re
import shutil
from pathlib import Path

import pytest

from covast import datasheet as D
from covast import spec as S
from covast import unmet as U

CASES = Path(__file__).resolve().parent / "cases" / "spec"
RECORDS = CASES / "records"
REPORTS = CASES / "reports"
ALL = ["imb_0", "imb_p10", "imb_m10", "imb_p30", "imb_m30"]


PNG = b"\x89PNG\r\n\x1a\n" + b"\x00" * 32          # a PNG signature: enough for the reader's check
SVG = b'<?xml version="1.0"?>\n<svg xmlns="http://www.w3.org/2000/svg" width="1" height="1"/>\n'


def add_signoff_extras(base):
    """The extraction report naming the view, each view's independent predictions, the pictures."""
    shutil.copy(RECORDS / "pex_signoff.json", base / "signoff" / "pex.json")
    for v in ("sch", "pex"):
        shutil.copy(RECORDS / f"independent_{v}.json", base / v / "independent.json")
    (base / "pictures").mkdir()
    (base / "pictures" / "schematic.svg").write_bytes(SVG)
    (base / "pictures" / "layout.png").write_bytes(PNG)


@pytest.fixture
def build(tmp_path):
    from covast_test_cases import signed_off_build
    b = tmp_path / "build"
    base = signed_off_build(b)
    (base / "layout").mkdir()
    shutil.copy(REPORTS / "area.json", base / "layout" / "area.json")
    add_signoff_extras(base)
    return b


def make(build, capsys):
    out = build.parent / "datasheet.md"
    figs = build.parent / "figures.json"
    rc = D.main(["--cell", "ladder21", "--build-root", str(build), "--out", str(out), "--figures", str(figs)])
    capsys.readouterr()
    return rc, out.read_text(), json.loads(figs.read_text()), figs


def table(text, heading):
    lines = text.splitlines()
    i = lines.index(heading)
    rows = []
    for line in lines[i + 2:]:
        if not line.startswith("|"):
            if rows:
                break
            continue
        cells = [c.strip() for c in re.split(r"(?<!\\)\|", line)[1:-1]]
        rows.append(cells)
    header, rows = rows[0], rows[2:] if rows[1][0].startswith("-") else rows[1:]
    return [dict(zip(header, r)) for r in rows]


def records(build):
    return {v: json.loads((build / "ladder21" / v / "results.json").read_text()) for v in ("sch", "pex")}


def reduce(recs, fig, cases, pick):
    """Independent reduction: (value, corner, case, view)."""
    vals = [(r["figures"][fig], r["corner"], r["case"], v) for v, d in recs.items() for r in d["records"]
            if r["case"] in cases]
    if pick == "min":
        return min(vals, key=lambda x: x[0])
    if pick == "max":
        return max(vals, key=lambda x: x[0])
    return max(vals, key=lambda x: abs(x[0]))


EXPECT = [  # figure row name, figure key, cases, reduction
    ("domain_window.upper.min", "v_upper_min", ALL, "min"),
    ("domain_window.upper.max", "v_upper_max", ALL, "max"),
    ("domain_window.lower.min", "v_lower_min", ALL, "min"),
    ("domain_window.lower.max", "v_lower_max", ALL, "max"),
    ("ladder_share", "dev_mid", ALL, "abs"),
    ("eff_ladder_imb10.eff_ladder", "eff_ladder", ["imb_p10", "imb_m10"], "min"),
    ("eff_ladder_imb30.eff_ladder", "eff_ladder", ["imb_p30", "imb_m30"], "min"),
    ("ripple_hpp.ripple_upper_hpp", "ripple_upper_hpp", ALL, "max"),
    ("ripple_hpp.ripple_lower_hpp", "ripple_lower_hpp", ALL, "max"),
]


def check_figures_recomputable(text, recs):
    rows = {r["figure"]: r for r in table(text, "## Figures")}
    assert set(rows) == {e[0] for e in EXPECT}
    for name, fig, cases, pick in EXPECT:
        v, corner, case, view = reduce(recs, fig, cases, pick)
        r = rows[name]
        assert float(r["worst"]) == pytest.approx(v, rel=1e-9, abs=1e-12), name
        assert (r["corner"], r["case"], r["view"]) == (corner, case, view), name
        assert r["term"] == fig
        assert recs[view]["command"] in r["run"] and recs[view]["commit"] in r["run"]
    return rows


def test_datasheet_passes_and_is_recomputable(build, capsys):
    rc, text, figs, _ = make(build, capsys)
    assert rc == 0
    rows = check_figures_recomputable(text, records(build))
    assert rows["domain_window.upper.min"]["limit"] == "1.1" and rows["domain_window.upper.max"]["limit"] == "1.3"
    assert "specification" in rows["domain_window.lower.min"]["limit is"]
    assert "derived budget" in rows["ladder_share"]["limit is"] and rows["ladder_share"]["limit"] == "0.02"
    assert rows["eff_ladder_imb10.eff_ladder"]["verdict"] == "reported"
    assert rows["domain_window.upper.min"]["verdict"] == "PASS"
    # margins: signed and recomputed from worst and limit
    r = rows["domain_window.upper.min"]
    assert float(r["margin"]) == pytest.approx(float(r["worst"]) - 1.1, abs=1e-12)
    r = rows["domain_window.lower.max"]
    assert float(r["margin"]) == pytest.approx(1.3 - float(r["worst"]), abs=1e-12)
    r = rows["ladder_share"]
    assert float(r["worst"]) < 0 and float(r["margin"]) == pytest.approx(0.02 - abs(float(r["worst"])), abs=1e-12)
    assert "Sign-off verdict: **PASSED**" in text


def test_pin_table(build, capsys):
    _, text, _, _ = make(build, capsys)
    pins = table(text, "## Pins")
    assert [p["pin"] for p in pins] == ["VTOP", "VMID", "VSS", "P1U", "P2U", "P1L", "P2L"]
    assert [p["#"] for p in pins] == [str(i) for i in range(1, 8)]


def test_gate_table_all_passed(build, capsys):
    _, text, _, _ = make(build, capsys)
    gates = {g["gate"]: g["verdict"] for g in table(text, "## Sign-off gates")}
    assert gates == {"drc": "PASSED", "lvs": "PASSED", "pex": "PASSED", "ring": "PASSED", "devices_sch": "PASSED", "devices_pex": "PASSED"}


def test_figures_file(build, capsys):
    _, _, figs, path = make(build, capsys)
    recs = records(build)
    v, corner, case, view = reduce(recs, "eff_ladder", ["imb_p10", "imb_m10"], "min")
    r2 = figs["rows"]["2"]
    assert (r2["value"], r2["corner"], r2["case"], r2["view"]) == (v, corner, case, view)
    assert r2["partial"] is True
    assert r2["best"]["value"] == reduce(recs, "eff_ladder", ["imb_p10", "imb_m10"], "max")[0]
    assert r2["run"] == {"command": recs[view]["command"], "commit": recs[view]["commit"]}
    assert figs["rows"]["6"]["value"] == pytest.approx(12345.5e-6) and figs["rows"]["6"]["unit"] == "mm2"
    worst_rip = max(reduce(recs, "ripple_upper_hpp", ALL, "max")[0], reduce(recs, "ripple_lower_hpp", ALL, "max")[0])
    assert figs["stretch"]["output_ripple"]["value"] == worst_rip
    assert figs["signoff_passed"] is True
    # the unmet list reads it back
    parsed = U.read_figures(path)
    assert parsed["rows"][2]["value"] == v


def test_record_order_does_not_change_the_datasheet(build, capsys):
    _, text1, figs1, _ = make(build, capsys)
    for v in ("sch", "pex"):
        p = build / "ladder21" / v / "results.json"
        d = json.loads(p.read_text())
        d["records"].reverse()
        p.write_text(json.dumps(d))
    _, text2, figs2, _ = make(build, capsys)
    assert text1 == text2 and figs1 == figs2


@pytest.mark.parametrize("gate", ["drc", "lvs", "ring", "devices_sch", "devices_pex"])
def test_missing_report_fails(build, capsys, gate):
    (build / "ladder21" / "signoff" / f"{gate}.json").unlink()
    rc, text, figs, _ = make(build, capsys)
    assert rc != 0
    gates = {g["gate"]: g["verdict"] for g in table(text, "## Sign-off gates")}
    assert gates[gate] == "FAILED (missing)"
    assert all(v == "PASSED" for k, v in gates.items() if k != gate)
    assert f"Gate {gate}: no report" in text
    assert figs["signoff_passed"] is False


@pytest.mark.parametrize("gate", ["drc", "lvs", "ring", "devices_sch", "devices_pex"])
def test_garbled_report_fails(build, capsys, gate):
    (build / "ladder21" / "signoff" / f"{gate}.json").write_text('{"gate": "x", ')
    rc, text, _, _ = make(build, capsys)
    assert rc != 0
    gates = {g["gate"]: g["verdict"] for g in table(text, "## Sign-off gates")}
    assert gates[gate] == "FAILED"


def test_failed_gate_fails(build, capsys):
    p = build / "ladder21" / "signoff" / "drc.json"
    d = json.loads(p.read_text())
    d["details"]["klayout_mr_count"] = 1
    p.write_text(json.dumps(d))
    rc, text, _, _ = make(build, capsys)
    assert rc != 0 and "klayout_mr_count = 1" in text


def test_one_record_past_the_limit_fails(build, capsys):
    p = build / "ladder21" / "pex" / "results.json"
    d = json.loads(p.read_text())
    d["records"][13]["figures"]["v_lower_max"] = 1.3001
    p.write_text(json.dumps(d))
    rc, text, _, _ = make(build, capsys)
    assert rc != 0
    rows = check_figures_recomputable(text, records(build))
    r = rows["domain_window.lower.max"]
    assert r["verdict"] == "FAIL" and float(r["margin"]) < 0
    assert (r["corner"], r["case"], r["view"]) == (d["records"][13]["corner"], d["records"][13]["case"], "pex")
    assert rows["domain_window.lower.min"]["verdict"] == "PASS"


def test_missing_view(build, capsys):
    shutil.rmtree(build / "ladder21" / "pex")
    rc, text, figs, _ = make(build, capsys)
    assert rc != 0
    assert "View pex: no results" in text
    gates = {g["gate"]: g["verdict"] for g in table(text, "## Sign-off gates")}
    assert gates["pex"].startswith("FAILED")
    assert figs["rows"].get("2") is None  # an incomplete figure is not recorded


def test_failed_run_listed(build, capsys):
    p = build / "ladder21" / "sch" / "results.json"
    d = json.loads(p.read_text())
    d["records"][0]["status"] = "failed"
    p.write_text(json.dumps(d))
    rc, text, _, _ = make(build, capsys)
    assert rc != 0 and "runs that failed: tt_27/imb_0" in text


def test_no_area(build, capsys):
    (build / "ladder21" / "layout" / "area.json").unlink()
    rc, text, figs, _ = make(build, capsys)
    assert rc == 0
    assert "6" not in figs["rows"] and "area not given" in text


def test_not_run_list_names_what_was_not_run(build, capsys):
    _, text, _, _ = make(build, capsys)
    nr = text[text.index("## Not run"):]
    assert "Corner set release: 10 corners not run" in nr
    assert "Monte Carlo: not run" in nr
    assert "Row 1: only its limits are applied here" in nr
    assert "Row 2: only a partial figure" in nr
    from covast import spec as S
    faults = S.load_spec()["cells"]["ladder21"]["faults"]
    assert ("Planted faults not built yet" in nr) == any(f["status"] != "built" for f in faults)


def test_spec_error_exits_2(build, capsys, tmp_path):
    bad = tmp_path / "bad.yaml"
    bad.write_text("a: 1\na: 2\n")
    assert D.main(["--cell", "ladder21", "--spec", str(bad), "--build-root", str(build)]) == 2
    assert D.main(["--cell", "nocell", "--build-root", str(build)]) == 2


def test_parse_area():
    assert D.parse_area({"area_um2": 1e6})[0] == pytest.approx(1.0)
    assert D.parse_area({"area_mm2": 0.25})[0] == 0.25
    for bad in ({"area_um2": -1}, {"area": 3}, {"area_um2": float("nan")}, [1], None):
        assert D.parse_area(bad)[0] is None


def test_reduction_in_datasheet_matches_spec_module(build, capsys):
    """The datasheet's limits are the specification's values, read from the spec, not retyped."""
    _, text, _, _ = make(build, capsys)
    spec = S.load_spec()
    rows = {r["figure"]: r for r in table(text, "## Figures")}
    assert float(rows["domain_window.upper.min"]["limit"]) == S.row_limit(spec, 1)["min"]
    assert float(rows["domain_window.upper.max"]["limit"]) == S.row_limit(spec, 1)["max"]
    assert float(rows["ladder_share"]["limit"]) == S.budget_share(spec, "ladder_static_deviation")


def test_every_run_table_holds_each_record_once(build, capsys):
    """The per-run table repeats each record's figures (one row per view x corner x case)."""
    _, text, _, _ = make(build, capsys)
    part = text[text.index("## Every run"):]
    rows = [ln for ln in part.splitlines() if ln.startswith("| sch |") or ln.startswith("| pex |")]
    recs = {v: json.loads((build / "ladder21" / v / "results.json").read_text())["records"] for v in ("sch", "pex")}
    assert len(rows) == sum(len(r) for r in recs.values())
    r0 = recs["sch"][0]
    row = next(ln for ln in rows if ln.startswith(f"| sch | {r0['corner']} |") and f"| {r0['case']} |" in ln)
    assert f"{r0['figures']['v_upper_min']:.4f}" in row and f"{r0['figures']['dev_mid'] * 1e3:+.2f}" in row


# --------------------------------------------------------------------------- the extracted view, the
# independent predictions, the pictures, the run column, the per-run columns
def independent(build, view):
    return json.loads((build / "ladder21" / view / "independent.json").read_text())


def test_every_figure_stands_beside_its_prediction(build, capsys):
    rc, text, _, _ = make(build, capsys)
    assert rc == 0
    ind = {v: {(r["corner"], r["case"]): r for r in independent(build, v)["records"]} for v in ("sch", "pex")}
    for r in table(text, "## Figures"):
        pred = ind[r["view"]][(r["corner"], r["case"])]["predicted"][r["term"]]
        assert float(r["independent"]) == pytest.approx(pred, rel=1e-9), r["figure"]
        assert r["indep. check"] == "agrees"
    # the per-run table: each figure with its prediction in parentheses
    part = text[text.index("## Every run"):]
    r0 = independent(build, "pex")["records"][7]
    row = next(ln for ln in part.splitlines() if ln.startswith(f"| pex | {r0['corner']} |") and f"| {r0['case']} |" in ln)
    assert f"{r0['bench']['v_lower_max']:.4f} ({r0['predicted']['v_lower_max']:.4f})" in row
    assert f"({r0['predicted']['dev_mid'] * 1e3:+.2f})" in row


def test_per_run_columns_are_the_specifications(build, capsys):
    _, text, _, _ = make(build, capsys)
    cols = S.load_spec()["cells"]["ladder21"]["bench"]["run_table"]
    head = next(ln for ln in text[text.index("## Every run"):].splitlines() if ln.startswith("| view |"))
    assert [c.strip() for c in head.strip("|").split("|")] == ["view", "corner", "RC", "case", "status"] + \
        [c["heading"] for c in cols]


@pytest.mark.parametrize("view", ["sch", "pex"])
def test_missing_independent_prediction_fails(build, capsys, view):
    (build / "ladder21" / view / "independent.json").unlink()
    rc, text, figs, _ = make(build, capsys)
    assert rc != 0 and figs["signoff_passed"] is False
    nr = text[text.index("## Not run"):]
    assert f"Independent simulation: view {view} not run ({view}/independent.json missing)" in nr
    rows = table(text, "## Figures")
    assert any(r["view"] == view and r["indep. check"] == "missing" for r in rows)
    assert all(r["indep. check"] == "agrees" for r in rows if r["view"] != view)


@pytest.mark.parametrize("garble, expect", [
    (lambda d: d.update(passed=False), "does not agree with the bench"),
    (lambda d: d["records"][3]["predicted"].pop("eff_ladder"), "no independent prediction for 1 figure"),
    (lambda d: d["records"].pop(0), "no independent prediction for 10 figure"),
    (lambda d: d.update(view="sch"), "is for cell"),
    (lambda d: d.pop("records"), "malformed"),
])
def test_garbled_independent_prediction_fails(build, capsys, garble, expect):
    p = build / "ladder21" / "pex" / "independent.json"
    d = json.loads(p.read_text())
    garble(d)
    p.write_text(json.dumps(d))
    rc, text, _, _ = make(build, capsys)
    assert rc != 0 and expect in text


def test_a_disagreeing_record_is_marked(build, capsys):
    """A planted factor-2 disagreement on dev_mid in every record of both views: the sign-off
    fails and only the dev_mid row is marked."""
    for v in ("sch", "pex"):
        p = build / "ladder21" / v / "independent.json"
        d = json.loads(p.read_text())
        for r in d["records"]:
            r["problems"] = [f"dev_mid: bench {r['bench']['dev_mid']}, predicted {2 * r['bench']['dev_mid']} (factor 2)"]
            r["tolerance"]["dev_mid"]["passed"] = False
        d["passed"] = False
        p.write_text(json.dumps(d))
    rc, text, _, _ = make(build, capsys)
    assert rc != 0 and "does not agree with the bench" in text
    rows = {r["figure"]: r for r in table(text, "## Figures")}
    assert rows["ladder_share"]["indep. check"] == "DISAGREES"
    assert all(r["indep. check"] == "agrees" for r in rows.values() if r["term"] != "dev_mid")


def test_the_extracted_view_is_named(build, capsys):
    rc, text, _, _ = make(build, capsys)
    assert rc == 0
    line = next(ln for ln in text.splitlines() if ln.startswith("- Extracted view:"))
    assert "R+C, reduced by exact series and parallel merging" in line and "nominal 900" in line
    assert "unreduced" in line and "limit 2000" in line
    assert "R+C extraction: not run" not in text


def test_a_c_only_view_is_said_plainly_and_fails(build, capsys):
    p = build / "ladder21" / "signoff" / "pex.json"
    d = json.loads(p.read_text())
    d["view"]["extraction"] = "C"
    p.write_text(json.dumps(d))
    rc, text, figs, _ = make(build, capsys)
    assert rc != 0 and figs["signoff_passed"] is False
    nr = text[text.index("## Not run"):]
    assert "R+C extraction: not run. The extracted view is C only" in nr


@pytest.mark.parametrize("garble", [
    lambda p: p.unlink(),
    lambda p: p.write_text("{"),
    lambda p: p.write_text(json.dumps({"gate": "pex", "passed": True})),
    lambda p: p.write_text(json.dumps({"view": {"extraction": "R+C", "reduction": "", "resistors": {"nominal": 1},
                                                "resistors_unreduced": {"nominal": 2}, "limit": 2000}})),
    lambda p: p.write_text(json.dumps({"summary": {"view": {"extraction": "R+C", "reduction": "x",
                                                            "resistors": {"nominal": -1},
                                                            "resistors_unreduced": {"nominal": 2}, "limit": 2000}}})),
])
def test_an_unnamed_view_fails(build, capsys, garble):
    garble(build / "ladder21" / "signoff" / "pex.json")
    rc, text, _, _ = make(build, capsys)
    assert rc != 0
    assert "- Extracted view: NOT NAMED (" in text
    nr = text[text.index("## Not run"):]
    assert "- Extracted view: not named (" in nr and "whether wire resistance is in its figures is not shown" in nr


def test_a_view_under_another_key_is_not_read(build, capsys):
    """The view is read from the report's top level only (where covast.signoff.pex writes it)."""
    p = build / "ladder21" / "signoff" / "pex.json"
    d = json.loads(p.read_text())
    p.write_text(json.dumps({"gate": "pex", "passed": True, "summary": {"view": d["view"]}}))
    rc, text, _, _ = make(build, capsys)
    assert rc != 0 and "has no view" in text


def test_pictures_are_embedded_by_relative_path(build, capsys):
    rc, text, _, _ = make(build, capsys)
    assert rc == 0
    # the datasheet is written beside build/, so the pictures are under build/ladder21/pictures
    assert "![schematic of ladder21](build/ladder21/pictures/schematic.svg)" in text
    assert "![layout of ladder21](build/ladder21/pictures/layout.png)" in text
    # a PNG schematic is taken when there is no SVG
    base = build / "ladder21" / "pictures"
    (base / "schematic.svg").unlink()
    (base / "schematic.png").write_bytes(PNG)
    rc, text, _, _ = make(build, capsys)
    assert rc == 0 and "![schematic of ladder21](build/ladder21/pictures/schematic.png)" in text


@pytest.mark.parametrize("what, garble", [
    ("schematic", lambda b: (b / "schematic.svg").unlink()),
    ("layout", lambda b: (b / "layout.png").unlink()),
    ("layout", lambda b: (b / "layout.png").write_bytes(b"")),
    ("schematic", lambda b: (b / "schematic.svg").write_text("not a picture")),
])
def test_a_missing_picture_fails(build, capsys, what, garble):
    garble(build / "ladder21" / "pictures")
    rc, text, figs, _ = make(build, capsys)
    assert rc != 0 and figs["signoff_passed"] is False
    assert f"The {what} picture is missing" in text
    other = "layout" if what == "schematic" else "schematic"
    assert f"The {other} picture is missing" not in text


def test_no_absolute_build_path_in_the_datasheet(build, capsys):
    """A regenerated datasheet's run column carries no absolute path of the machine."""
    p = build / "ladder21" / "sch" / "results.json"
    d = json.loads(p.read_text())
    d["command"] = (f"python -m covast.sim.run --cell ladder21 --view sch --corners ci --netlist "
                    f"{build}/ladder21/netlist/ladder21.spice")
    p.write_text(json.dumps(d))
    out = build / "ladder21" / "datasheet.md"
    figs = build.parent / "figures.json"
    D.main(["--cell", "ladder21", "--build-root", str(build), "--out", str(out), "--figures", str(figs)])
    capsys.readouterr()
    text = out.read_text()
    assert str(build) not in text and str(build.parent) not in text
    assert "--netlist $BUILD/ladder21/netlist/ladder21.spice" in text
    assert str(build) not in figs.read_text()
    assert "![layout of ladder21](pictures/layout.png)" in text


def test_portable():
    from covast.paths import portable
    assert portable("a /x/b/build/c/d.spice b", "/x/b/build", "/x/b") == "a $BUILD/c/d.spice b"
    assert portable("see /x/b/cells/c.sch", "/elsewhere", "/x/b") == "see cells/c.sch"
    assert portable("see /opt/kit/lib.spice", "/elsewhere", "/x/b") == "see .../lib.spice"


# ---------------------------------------------------------------------------
# Worst values merged in the figures file, in both orders
# ---------------------------------------------------------------------------
def _set_figure(build, view, corner, case, fig, value):
    p = build / "ladder21" / view / "results.json"
    d = json.loads(p.read_text())
    (r,) = [r for r in d["records"] if r["corner"] == corner and r["case"] == case]
    r["figures"][fig] = value
    p.write_text(json.dumps(d))


@pytest.mark.parametrize("bigger", ["ripple_upper_hpp", "ripple_lower_hpp"])
def test_two_figures_merged_into_one_stretch_row_take_the_worst(build, capsys, bigger):
    """output_ripple merges the upper and the lower domain's ripple: the greater of the two,
    whichever it is (a min taken for the max fails one of the two cases)."""
    _set_figure(build, "sch", "tt_27", "imb_p30", bigger, 0.0123)
    _, _, figs, _ = make(build, capsys)
    e = figs["stretch"]["output_ripple"]
    assert e["value"] == 0.0123 and e["figure"] == bigger
    assert (e["corner"], e["case"], e["view"]) == ("tt_27", "imb_p30", "sch")


@pytest.mark.parametrize("order", [1, -1])
def test_stretch_merge_does_not_depend_on_the_figures_order(build, capsys, tmp_path, order, monkeypatch):
    spec = S.load_spec()
    ch = next(x for x in spec["cells"]["ladder21"]["checks"] if x["name"] == "ripple_hpp")
    ch["figures"] = list(ch["figures"])[::order]
    monkeypatch.setattr(D, "load_spec", lambda *a, **k: spec)
    _set_figure(build, "pex", "ss_m40", "imb_m30", "ripple_lower_hpp", 0.0456)
    _, _, figs, _ = make(build, capsys)
    assert figs["stretch"]["output_ripple"]["value"] == 0.0456


@pytest.mark.parametrize("side,value,fig", [("low", 1.1042, "v_lower_min"), ("high", 1.2961, "v_upper_max")])
def test_the_two_sided_row_gets_the_value_nearest_a_side(build, capsys, side, value, fig):
    """Row 1 (1.1 to 1.3 V) gets a partial figure from the domain window check: of every least and
    greatest domain value, the one with the least margin to either side, whichever side that is."""
    _set_figure(build, "pex", "ff_125", "imb_p10", fig, value)
    _, _, figs, path = make(build, capsys)
    r1 = figs["rows"]["1"]
    assert r1["value"] == value and r1["figure"] == fig and r1["partial"] is True
    assert (r1["corner"], r1["case"], r1["view"]) == ("ff_125", "imb_p10", "pex")
    line = U.unmet_lines(S.load_spec(), {"met": {}, "out_of_reach": {}}, {"ladder21": U.read_figures(path)}, {})[0]
    head = next(x for x in line if x.startswith("UNMET row 1 "))
    assert f"partial figure {value:.6g} V from cell ladder21" in head
