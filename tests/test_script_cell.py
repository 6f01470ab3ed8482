"""A cell whose bench is a script (bench.kind: script) through the generic flow: its records
judged (covast.verdict, covast.check) with Monte Carlo records and the new check kinds, the
records its bench owes (each case at its corners), the independent comparison, the sign-off
gates, the datasheet and the figures file the unmet list reads, and the runner's dispatch to
the cell's bench module (covast.sim.run). The cell is the test cell of tests/cases/spec/script."""
from __future__ import annotations

import copy
import json
import sys
import types

import pytest

from covast import check as C
from covast import datasheet as D
from covast import independent as I
from covast import spec as S
from covast import unmet as U
from covast import verdict as V
from covast.sim import run as R
from covast_test_cases import GATE_REPORTS, RECORDS, REPORTS, script_cell_spec, script_records

CELL = "tcell"
GATING = {"err_budget", "row5", "delay_budget", "out_high", "err_share", "err_window"}


@pytest.fixture(scope="module")
def spec_file(tmp_path_factory):
    return script_cell_spec(tmp_path_factory.mktemp("spec"))


@pytest.fixture(scope="module")
def spec(spec_file):
    return S.load_spec(spec_file)


@pytest.fixture
def results():
    return {v: script_records(v) for v in ("sch", "pex")}


def judged(spec, results):
    return {r.name: r for r in V.judge_cell(spec, CELL, results)}


def rec(results, view, corner, case):
    return next(r for r in results[view]["records"] if r["corner"] == corner and r["case"] == case)


# --------------------------------------------------------------------------- baseline
def test_baseline_passes_with_the_worst_values(spec, results):
    r = judged(spec, results)
    assert {n for n, x in r.items() if x.gating} == GATING
    assert all(x.passed for x in r.values()), {n: x.reason for n, x in r.items() if not x.passed}
    assert r["delay_budget"].worst_value == pytest.approx(1.8e-9)
    assert (r["delay_budget"].corner, r["delay_budget"].case) == ("ss_m40", "settle")
    assert r["out_high"].worst_value == pytest.approx(1.12) and r["out_high"].corner == "ss_m40"
    assert r["row5"].corner == "mc_tt_27" and r["row5"].limit == 25e-3 and r["row5"].basis == "specification"
    assert r["err_budget"].limit == 4e-3 and r["err_budget"].basis == "derived"
    assert r["delay_report.delay"].gating is False and r["delay_report.delay"].passed


@pytest.mark.parametrize("reverse", [False, True], ids=["order", "reversed"])
@pytest.mark.parametrize("name, fig, corner, case, bigger, smaller, want", [
    # max: the greatest wins; min: the least; abs_max: the greatest magnitude, sign kept
    ("delay_budget", "delay", "ff_125", "decision", 1.95e-9, 0.2e-9, "bigger"),
    ("out_high", "v_out_high", "tt_27", "decision", 1.29, 1.1001, "smaller"),
    ("err_share", "err_3sig", "mc_tt_27", "err_mc", 1e-4, -3.9e-3, "smaller"),
])
def test_worst_value_in_both_orders(spec, results, reverse, name, fig, corner, case, bigger, smaller, want):
    """Two unequal values on the two views, in both orders of the records and of the views."""
    rec(results, "sch", corner, case)["figures"][fig] = bigger if not reverse else smaller
    rec(results, "pex", corner, case)["figures"][fig] = smaller if not reverse else bigger
    for doc in results.values():
        doc["records"] = doc["records"][::-1] if reverse else doc["records"]
    r = judged(spec, results)[name]
    expect = bigger if want == "bigger" else smaller
    assert r.worst_value == pytest.approx(expect) and (r.corner, r.case) == (corner, case)
    assert r.view == ("sch" if (want == "bigger") != reverse else "pex")
    assert r.passed


# one record just past its limit among passing ones, each new kind and each side
# (what, check, view, corner, case, figure, just past, at the limit, every check that fails)
PAST = [
    ("max, cell budget", "delay_budget", "sch", "tt_27", "decision", "delay", 2.0001e-9, 2.0e-9, {"delay_budget"}),
    ("max, cell budget (owed at one corner)", "delay_budget", "pex", "ss_m40", "settle", "delay", 2.0001e-9, 2.0e-9,
     {"delay_budget"}),
    ("max, binding row", "row5", "pex", "mc_tt_27", "err_mc", "thr_err", 25.0001e-3, 25.0e-3, {"row5", "err_window"}),
    ("min, binding row", "out_high", "sch", "ff_125", "decision", "v_out_high", 1.0999, 1.1, {"out_high"}),
    ("abs_max, cell budget, above", "err_share", "sch", "mc_tt_27", "err_mc", "err_3sig", 4.0001e-3, 4.0e-3,
     {"err_share", "err_budget"}),
    ("abs_max, cell budget, below", "err_share", "pex", "mc_tt_27", "err_mc", "err_3sig", -4.0001e-3, -4.0e-3,
     {"err_share"}),
    ("abs_max, window share, below", "err_window", "sch", "mc_tt_27", "err_mc", "thr_err", -25.0001e-3, -25.0e-3,
     {"err_window"}),
]


@pytest.mark.parametrize("what, name, view, corner, case, fig, past, at, fails", PAST, ids=[p[0] for p in PAST])
def test_one_record_just_past_fails_the_rest_pass(spec, results, what, name, view, corner, case, fig, past, at,
                                                   fails):
    rec(results, view, corner, case)["figures"][fig] = at
    r = judged(spec, results)
    assert all(r[n].passed for n in GATING), {n: r[n].reason for n in GATING if not r[n].passed}
    rec(results, view, corner, case)["figures"][fig] = past
    r = judged(spec, results)
    assert not r[name].passed and (r[name].view, r[name].corner, r[name].case) == (view, corner, case)
    assert r[name].margin < 0
    assert {n for n in GATING if not r[n].passed} == fails


def test_abs_max_below_is_inside_the_max_kind(spec, results):
    """The same figure under max (err_budget) and abs_max (err_share): a large negative value
    fails only the abs_max check."""
    rec(results, "sch", "mc_tt_27", "err_mc")["figures"]["err_3sig"] = -5e-3
    r = judged(spec, results)
    assert r["err_budget"].passed and not r["err_share"].passed


# --------------------------------------------------------------------------- owed records
@pytest.mark.parametrize("corner, case, fails", [
    ("ss_m40", "settle", {"delay_budget"}),
    ("mc_tt_27", "err_mc", {"err_budget", "row5", "err_share", "err_window"}),
    ("ff_125", "decision", {"delay_budget", "out_high"}),
])
def test_a_missing_record_fails_what_it_feeds(spec, results, corner, case, fails):
    results["pex"]["records"] = [r for r in results["pex"]["records"] if (r["corner"], r["case"]) != (corner, case)]
    r = judged(spec, results)
    assert {n for n in GATING if not r[n].passed} == fails
    assert all(f"pex {corner}/{case}: record missing" in r[n].reason for n in fails)


def test_a_case_is_not_owed_at_corners_outside_its_rule(spec, results):
    """The settling case is owed at ss_m40 only; a record at another corner is not judged, and
    the Monte Carlo case only under the entry's name."""
    extra = copy.deepcopy(rec(results, "sch", "ss_m40", "settle"))
    extra["corner"], extra["figures"]["delay"] = "tt_27", 9e-9
    results["sch"]["records"].append(extra)
    assert judged(spec, results)["delay_budget"].passed
    c = S.cell_spec(spec, CELL)
    assert S.expected_records(c) == [("mc_tt_27", "err_mc"), ("tt_27", "decision"), ("ss_m40", "decision"),
                                     ("ff_125", "decision"), ("ss_m40", "settle")]


@pytest.mark.parametrize("n, ok", [(32, True), (200, True), (31, False), (None, False), (32.5, False), ("32", False)])
def test_monte_carlo_record_needs_its_draw_count(spec, results, n, ok):
    figs = rec(results, "sch", "mc_tt_27", "err_mc")["figures"]
    if n is None:
        del figs["n_draws"]
    else:
        figs["n_draws"] = n
    r = judged(spec, results)
    assert r["row5"].passed is ok
    if not ok:
        assert "Monte Carlo record" in r["row5"].reason


def test_failed_or_repeated_monte_carlo_record_fails(spec, results):
    rec(results, "sch", "mc_tt_27", "err_mc")["status"] = "failed"
    assert not judged(spec, results)["row5"].passed
    rec(results, "sch", "mc_tt_27", "err_mc")["status"] = "ok"
    results["pex"]["records"].append(copy.deepcopy(rec(results, "pex", "mc_tt_27", "err_mc")))
    r = judged(spec, results)["row5"]
    assert not r.passed and "repeated record" in r.reason


def _gate_reports():
    reps = {g: json.loads((REPORTS / f"{g}.json").read_text()) for g in GATE_REPORTS}
    reps["pex"] = json.loads((RECORDS / "pex_signoff.json").read_text())
    return reps


def test_pex_gate_takes_the_owed_records(spec, results):
    g = {x.name: x for x in V.judge_gates(spec, CELL, _gate_reports(), results)}
    assert g["pex"].passed, g["pex"].reason
    assert "all 5 records the bench owes" in g["pex"].reason
    results["pex"]["records"] = [r for r in results["pex"]["records"] if r["case"] != "settle"]
    g = {x.name: x for x in V.judge_gates(spec, CELL, _gate_reports(), results)}
    assert not g["pex"].passed and "ss_m40/settle" in g["pex"].reason


# --------------------------------------------------------------------------- check CLI
@pytest.fixture
def on_test_spec(spec_file, monkeypatch):
    """The default specification is the copy holding the test cell."""
    monkeypatch.setattr(S, "DEFAULT_SPEC", spec_file)
    return spec_file


def test_check_cli_on_a_script_cell(on_test_spec, results, tmp_path, capsys):
    for v, doc in results.items():
        (tmp_path / CELL / v).mkdir(parents=True)
        (tmp_path / CELL / v / "results.json").write_text(json.dumps(doc))
    assert C.main(["--cell", CELL, "--views", "sch,pex", "--build-root", str(tmp_path)]) == 0
    assert "PASS delay_budget" in capsys.readouterr().out
    doc = results["sch"]
    rec({"sch": doc}, "sch", "ss_m40", "settle")["figures"]["delay"] = 2.1e-9
    (tmp_path / CELL / "sch" / "results.json").write_text(json.dumps(doc))
    assert C.main(["--cell", CELL, "--views", "sch,pex", "--build-root", str(tmp_path), "--corners",
                   "ci_short"]) == 1
    out = capsys.readouterr().out
    assert "FAIL delay_budget" in out and "sch ss_m40/settle" in out


# --------------------------------------------------------------------------- independent
def _model(delay_scale=1.0):
    def predict(ctx, corner, case):
        base = script_records("sch")
        r = next(x for x in base["records"] if x["corner"] == corner and x["case"] == case)
        out = {k: v for k, v in r["figures"].items() if k != "n_draws"}
        if "delay" in out:
            out["delay"] *= delay_scale
        return out
    m = types.ModuleType("covast.sizing.tcell_model")
    m.prepare = lambda spec, view, build_root: {}
    m.predict = predict
    return m


@pytest.fixture
def model(monkeypatch):
    m = _model()
    monkeypatch.setitem(sys.modules, "covast.sizing.tcell_model", m)
    return m


def _tolerances(spec):
    spec = copy.deepcopy(spec)
    spec["cells"][CELL]["independent"]["tolerances"] = {
        f: {"abs": 1e-12, "rel": 0.05, "why": "test"} for f in ("err_3sig", "thr_err", "delay", "v_out_high")}
    return spec


def test_independent_compares_the_owed_records(spec, results, model, tmp_path):
    spec = _tolerances(spec)
    (tmp_path / CELL / "sch").mkdir(parents=True)
    p = tmp_path / CELL / "sch" / "results.json"
    p.write_text(json.dumps(results["sch"]))
    rep = I.run(CELL, "sch", spec=spec, build_root=tmp_path)
    assert rep["passed"], rep["problems"] + [x for r in rep["records"] for x in r["problems"]]
    mc = next(r for r in rep["records"] if r["corner"] == "mc_tt_27")
    assert "n_draws" not in mc["tolerance"] and set(mc["tolerance"]) == {"err_3sig", "thr_err"}
    # a record the bench owes, missing
    doc = copy.deepcopy(results["sch"])
    doc["records"] = [r for r in doc["records"] if r["case"] != "settle"]
    p.write_text(json.dumps(doc))
    rep = I.run(CELL, "sch", spec=spec, build_root=tmp_path)
    assert not rep["passed"] and "ss_m40 settle: no bench record" in rep["problems"]
    # a declared figure no record reports
    doc = copy.deepcopy(results["sch"])
    for r in doc["records"]:
        r["figures"].pop("v_out_high", None)
    p.write_text(json.dumps(doc))
    rep = I.run(CELL, "sch", spec=spec, build_root=tmp_path)
    assert not rep["passed"] and any(x.startswith("v_out_high: no record") for x in rep["problems"])


def test_independent_catches_a_factor_of_two(spec, results, monkeypatch, tmp_path):
    monkeypatch.setitem(sys.modules, "covast.sizing.tcell_model", _model(delay_scale=2.0))
    (tmp_path / CELL / "sch").mkdir(parents=True)
    (tmp_path / CELL / "sch" / "results.json").write_text(json.dumps(results["sch"]))
    rep = I.run(CELL, "sch", spec=_tolerances(spec), build_root=tmp_path)
    assert not rep["passed"]
    assert any(p.startswith("delay:") for r in rep["records"] for p in r["problems"])


# --------------------------------------------------------------------------- datasheet and figures
def _figures(spec, results):
    c = S.cell_spec(spec, CELL)
    checks = V.judge_cell(spec, c, results)
    return D.figures_record(spec, c, checks, results, None, None, True, [], "test")


@pytest.mark.parametrize("reverse", [False, True], ids=["order", "reversed"])
def test_figures_carry_the_rows_worst_figure_in_both_orders(spec, results, reverse):
    """Row 5 (a max check measuring the row itself: a full figure) and row 1 (a min check at the
    cell's own conditions: a partial figure): each the worst value over its records, the best
    beside it, in both orders of the records."""
    rec(results, "sch", "mc_tt_27", "err_mc")["figures"]["thr_err"] = 21e-3 if not reverse else 17e-3
    rec(results, "pex", "mc_tt_27", "err_mc")["figures"]["thr_err"] = 17e-3 if not reverse else 21e-3
    for doc in results.values():
        doc["records"] = doc["records"][::-1] if reverse else doc["records"]
    f = _figures(spec, results)
    r5 = f["rows"]["5"]
    assert r5["value"] == pytest.approx(21e-3) and r5["best"]["value"] == pytest.approx(17e-3)
    assert r5["view"] == ("pex" if reverse else "sch") and r5["partial"] is False and r5["unit"] == "V"
    r1 = f["rows"]["1"]
    assert r1["value"] == pytest.approx(1.12) and r1["best"]["value"] == pytest.approx(1.21)
    assert r1["partial"] is True
    # the unmet list shows the row's figure, and a met record of row 5 holds against it
    parsed = U.parse_figures(json.loads(json.dumps(f)))
    lines, _ = U.unmet_lines(spec, {"met": {}, "out_of_reach": {}}, {CELL: parsed}, {})
    row5 = next(x for x in lines if x.startswith("UNMET row 5"))
    assert "figure 0.021 V from cell tcell" in row5 and "partial" not in row5.split(" - ", 1)[1].split("(")[0]
    met = U.validate_met({"met": [{"row": 5, "figure": 0.021, "unit": "V",
                                   "run": {"command": "x", "commit": "y"}}], "out_of_reach": []}, spec)
    assert U.check_met(spec, met, parsed) == []


def test_figures_leave_out_an_incomplete_row_figure(spec, results):
    results["pex"]["records"] = [r for r in results["pex"]["records"] if r["case"] != "err_mc"]
    assert "5" not in _figures(spec, results)["rows"]


def test_figures_keep_a_complete_figure_past_its_limit(spec, results):
    rec(results, "pex", "mc_tt_27", "err_mc")["figures"]["thr_err"] = 26e-3
    assert _figures(spec, results)["rows"]["5"]["value"] == pytest.approx(26e-3)


def test_datasheet_of_a_script_cell(spec, results, tmp_path):
    c = S.cell_spec(spec, CELL)
    checks = V.judge_cell(spec, c, results)
    gates = V.judge_gates(spec, c, _gate_reports(), results)
    (tmp_path / "cells" / "tcell").mkdir(parents=True)
    (tmp_path / "cells" / "tcell" / "sizing.json").write_text(json.dumps({"t_en_s": 2.5e-6}))
    view, _ = D.extracted_view(json.loads((RECORDS / "pex_signoff.json").read_text()))
    nr = D.not_run_list(spec, c, results, {}, None, view)
    text = D.render(spec, c, checks, gates, results, True, [], nr, None, "test",
                    {"repo": tmp_path, "indep": {}, "view": view})
    for want in ("| vdd | 1.2 | V | bench |", "| t_en | 2.5e-06 | s | cells/tcell/sizing.json (t_en_s) |",
                 "## Budgets", "| err_3sig | 0.004 | V | derived (not a specification limit) |",
                 "| settle | ss_m40 |", "## Monte Carlo statistics", "| sch | err_mc | ok | 32 | 1200..1231 | thr_err |",
                 "| err \\|mean\\|+3s (mV) | delay (ns) |", "derived budget of cell tcell: delay_max (not a specification limit)",
                 "the specification's row 5", "| row5 | thr_err |"):
        assert want in text, want
    assert "| decision | the corner set (tt_27, ss_m40, ff_125) |" in text
    nr = "\n".join(nr)
    assert "32 draws, the CI count; the release count of 200 draws was not run" in nr
    assert "Row 5: measured by this cell's bench at the row's own conditions" in nr
    assert "Row 1: only its limits are applied here" in nr


def test_condition_read_from_a_file(tmp_path):
    cd = {"from": "cells/x/sizing.json", "key": "t_en_s", "unit": "s"}
    assert D.condition_value(cd, tmp_path)[0] is None
    (tmp_path / "cells" / "x").mkdir(parents=True)
    (tmp_path / "cells" / "x" / "sizing.json").write_text('{"t_en_s": "soon"}')
    assert "not a number" in D.condition_value(cd, tmp_path)[1]
    (tmp_path / "cells" / "x" / "sizing.json").write_text('{"t_en_s": 1e-6}')
    assert D.condition_value(cd, tmp_path) == (1e-6, None)
    assert D.condition_value({"value": 1.2, "unit": "V", "held_by": "bench"}) == (1.2, None)


# --------------------------------------------------------------------------- the runner's dispatch
def _args(**kw):
    a = dict(cases="all", mc=None, view="sch", corners="ci_short", jobs=2, netlist=None)
    a.update(kw)
    return types.SimpleNamespace(**a)


@pytest.mark.parametrize("kw, tail", [
    ({}, ["--mc", "ci"]),
    ({"corners": "release"}, ["--mc", "release"]),
    ({"corners": "tt_27,ss_m40"}, ["--mc", "ci"]),
    ({"mc": "none"}, ["--mc", "none"]),
    ({"netlist": "n.spice", "view": "pex"}, ["--netlist", "n.spice", "--mc", "ci"]),
])
def test_script_command(spec, kw, tail):
    cmd = R.script_command(CELL, spec, _args(**kw))
    a = _args(**kw)
    assert cmd[:3] == [sys.executable, "-m", "covast.benches.tcell"]
    assert cmd[3:11] == ["--cell", CELL, "--view", a.view, "--corners", a.corners, "--jobs", "2"]
    assert cmd[11:] == tail


def test_script_command_without_monte_carlo(spec):
    spec = copy.deepcopy(spec)
    del spec["cells"][CELL]["monte_carlo"]
    assert "--mc" not in R.script_command(CELL, spec, _args())
    with pytest.raises(R.BenchError, match="runs all its cases"):
        R.script_command(CELL, spec, _args(cases="decision"))


@pytest.mark.parametrize("rc, writes, want", [(0, True, 0), (3, False, 3), (0, False, 1), (0, "other", 1)])
def test_dispatch_passes_the_exit_status(on_test_spec, monkeypatch, tmp_path, rc, writes, want, capsys):
    """The module's exit status is passed through; exit 0 without a results file of the cell
    and view fails; old results are deleted before the module runs."""
    import covast.corners as corners_mod
    from covast import paths
    monkeypatch.setattr(corners_mod, "_SPEC_CACHE", {})
    monkeypatch.setenv("COVAST_BUILD", str(tmp_path))
    _bench_folder(tmp_path, monkeypatch, paths)
    old = tmp_path / CELL / "sch" / "results.json"
    old.parent.mkdir(parents=True)
    old.write_text(json.dumps(script_records("sch")))
    seen = {}

    def fake_run(cmd, cwd=None, stdin=None):
        seen["cmd"] = cmd
        seen["stale"] = old.exists()
        if writes:
            doc = script_records("sch")
            if writes == "other":
                doc["cell"] = "ladder21"
            old.write_text(json.dumps(doc))
        return types.SimpleNamespace(returncode=rc)
    monkeypatch.setattr(R.subprocess, "run", fake_run)
    assert R.main(["--cell", CELL, "--view", "sch", "--corners", "ci_short", "--jobs", "2"]) == want
    assert seen["cmd"][2] == "covast.benches.tcell" and seen["stale"] is False
    assert seen["cmd"][-2:] == ["--mc", "ci"]


def _bench_folder(tmp_path, monkeypatch, paths, testbenches=("tcell_tb.sch", "tcell_mc_tb.sch")):
    """A repository root in tmp_path holding the test cell's bench folder and testbenches."""
    repo = tmp_path / "repo"
    # the statement of work stays where the specification finds it in the real repository
    from covast import spec as spec_mod
    monkeypatch.setenv("COVAST_REFERENCE", str(spec_mod.reference_dir()))
    (repo / "benches" / "tcell").mkdir(parents=True)
    for t in testbenches:
        (repo / "benches" / "tcell" / t).write_text("v {xschem version=3.4.5 file_version=1.2}\n")
    monkeypatch.setattr(paths, "REPO", repo)
    return repo


def test_dispatch_fails_without_its_testbench(on_test_spec, monkeypatch, tmp_path, capsys):
    import covast.corners as corners_mod
    from covast import paths
    monkeypatch.setattr(corners_mod, "_SPEC_CACHE", {})
    monkeypatch.setenv("COVAST_BUILD", str(tmp_path))
    _bench_folder(tmp_path, monkeypatch, paths, testbenches=("tcell_tb.sch",))
    monkeypatch.setattr(R.subprocess, "run", lambda *a, **k: pytest.fail("the bench ran without its testbench"))
    assert R.main(["--cell", CELL, "--view", "sch", "--corners", "ci_short"]) == 2
    assert "tcell_mc_tb.sch are not in benches/tcell/" in capsys.readouterr().err


def test_periodic_bench_refuses_mc(capsys):
    assert R.main(["--cell", "ladder21", "--view", "sch", "--corners", "ci", "--mc", "ci"]) == 2
    assert "--mc is for script benches" in capsys.readouterr().err


# --------------------------------------------------------------------------- cells signed off in CI
def test_a_listed_cell_that_does_not_exist_fails(monkeypatch):
    """The list of cells CI signs off: a cell not (yet) in the specification fails, never skipped."""
    import covast_test_cases as T
    assert T.signoff_cells() == T.SIGNOFF_CELLS
    monkeypatch.setattr(T, "SIGNOFF_CELLS", T.SIGNOFF_CELLS + ["nocell"])
    with pytest.raises(AssertionError, match="cell nocell is listed to sign off in CI but the specification has"):
        T.signoff_cells()
    monkeypatch.setattr(T, "SIGNOFF_CELLS", [])
    with pytest.raises(AssertionError, match="no cell to sign off"):
        T.signoff_cells()


def test_signed_off_build_of_a_cell_without_records_fails(tmp_path):
    from covast_test_cases import signed_off_build
    with pytest.raises(FileNotFoundError):
        signed_off_build(tmp_path, "ladder21", views=["sch", "nosuchview"])


def test_extraction_covers_every_owed_rc_corner(spec):
    """The extraction makes every RC corner the bench's records need: the set's, a case's own
    tokens (the settling case's ss_m40: hrhc, even when the set asked for is tt_27 alone) and
    the Monte Carlo entry's (tt_mm: nominal)."""
    from covast.signoff import pex
    assert pex.rc_corners_needed(CELL, "tt_27", spec) == ["nominal", "hrhc"]
    spec = copy.deepcopy(spec)
    spec["cells"][CELL]["bench"]["cases"][2]["corners"] = ["ff_m40"]
    assert pex.rc_corners_needed(CELL, "tt_27", spec) == ["nominal", "lrlc"]
    assert pex.rc_corners_needed(CELL, None, spec) == ["nominal", "hrhc", "lrlc"]
