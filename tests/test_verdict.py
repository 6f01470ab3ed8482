"""Judging result records and gate reports (covast/verdict.py)."""
import copy
import json
import math
import re
from pathlib import Path

import pytest

from covast import spec as S
from covast import verdict as V

CASES = Path(__file__).resolve().parent / "cases" / "spec"
RECORDS = CASES / "records"
REPORTS = CASES / "reports"
CELL = "ladder21"


@pytest.fixture(scope="module")
def spec():
    return S.load_spec()


@pytest.fixture
def results():
    return {v: json.loads((RECORDS / f"ladder21_{v}.json").read_text()) for v in ("sch", "pex")}


@pytest.fixture
def reports():
    reps = {g: json.loads((REPORTS / f"{g}.json").read_text()) for g in ("drc", "lvs", "ring", "devices_sch", "devices_pex")}
    # the pex gate's report: the extraction's summary (passed, an R+C view)
    reps["pex"] = json.loads((RECORDS / "pex_signoff.json").read_text())
    return reps


def by_name(res):
    return {r.name: r for r in res}


def set_fig(results, view, corner, case, fig, value):
    for r in results[view]["records"]:
        if r["corner"] == corner and r["case"] == case:
            r["figures"][fig] = value
            return
    raise AssertionError("record not found")


def set_all(results, fig, value):
    for doc in results.values():
        for r in doc["records"]:
            r["figures"][fig] = value


def independent(results, fig, cases, pick):
    """Reduction written separately from the module: (value, view, corner, case)."""
    vals = [(r["figures"][fig], v, r["corner"], r["case"]) for v, doc in results.items()
            for r in doc["records"] if r["case"] in cases]
    best = vals[0]
    for x in vals[1:]:
        if (pick == "min" and x[0] < best[0]) or (pick == "max" and x[0] > best[0]) or \
                (pick == "abs" and abs(x[0]) > abs(best[0])):
            best = x
    return best


GATING = ["domain_window.upper.min", "domain_window.upper.max", "domain_window.lower.min",
          "domain_window.lower.max", "ladder_share"]
ALL_CASES = ["imb_0", "imb_p10", "imb_m10", "imb_p30", "imb_m30"]


# ---------------------------------------------------------------------------
# Reductions on unequal inputs, both orders
# ---------------------------------------------------------------------------
A = V.Sample(1.17, "ss_m40", "imb_p30", "sch")
B = V.Sample(1.23, "ff_125", "imb_m10", "pex")


@pytest.mark.parametrize("order", [[A, B], [B, A]])
def test_min_max_unequal_both_orders(order):
    assert V.worst_min(order) == A       # fails if min and max change places
    assert V.worst_max(order) == B
    assert V.best_of(order, "min") == B  # best toward a min limit is the greatest
    assert V.best_of(order, "max") == A


@pytest.mark.parametrize("order", [[0.011, -0.015, 0.004], [-0.015, 0.004, 0.011], [0.004, 0.011, -0.015]])
def test_worst_abs_keeps_sign_any_order(order):
    s = [V.Sample(v, f"c{i}", "imb_0", "sch") for i, v in enumerate(order)]
    w = V.worst_abs(s)
    assert w.value == -0.015


def test_worst_abs_positive_largest():
    s = [V.Sample(0.012, "a", "imb_0", "sch"), V.Sample(-0.003, "b", "imb_0", "sch")]
    assert V.worst_abs(s).value == 0.012 and V.worst_abs(list(reversed(s))).value == 0.012


def test_reductions_empty():
    assert V.worst_min([]) is None and V.worst_max([]) is None and V.worst_abs([]) is None


def test_ties_do_not_depend_on_order():
    a = V.Sample(1.2, "tt_27", "imb_0", "sch")
    b = V.Sample(1.2, "ff_125", "imb_0", "sch")
    assert V.worst_min([a, b]) == V.worst_min([b, a])
    assert V.worst_max([a, b]) == V.worst_max([b, a])


@pytest.mark.parametrize("value, limit, side, inside, margin", [
    (1.1, 1.1, "min", True, 0.0), (1.0999, 1.1, "min", False, -1e-4), (1.2, 1.1, "min", True, 0.1),
    (1.3, 1.3, "max", True, 0.0), (1.3001, 1.3, "max", False, -1e-4), (1.2, 1.3, "max", True, 0.1),
    (0.02, 0.02, "abs_max", True, 0.0), (-0.02, 0.02, "abs_max", True, 0.0),
    (0.0201, 0.02, "abs_max", False, -1e-4), (-0.0201, 0.02, "abs_max", False, -1e-4),
])
def test_within_and_margin(value, limit, side, inside, margin):
    assert V.within(value, limit, side) is inside
    assert V.signed_margin(value, limit, side) == pytest.approx(margin, abs=1e-12)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), "1.2", None, True])
def test_within_rejects_non_numbers(bad):
    assert V.within(bad, 1.1, "min") is False


# ---------------------------------------------------------------------------
# The whole cell on the synthetic records
# ---------------------------------------------------------------------------
def test_baseline_passes_with_independent_worsts(spec, results):
    res = by_name(V.judge_cell(spec, CELL, results))
    assert set(res) == set(GATING) | {"eff_ladder_imb10.eff_ladder", "eff_ladder_imb30.eff_ladder",
                                      "ripple_hpp.ripple_upper_hpp", "ripple_hpp.ripple_lower_hpp"}
    for n in GATING:
        assert res[n].passed and res[n].gating, (n, res[n].reason)
    for name, fig, pick, cases in [
        ("domain_window.upper.min", "v_upper_min", "min", ALL_CASES),
        ("domain_window.upper.max", "v_upper_max", "max", ALL_CASES),
        ("domain_window.lower.min", "v_lower_min", "min", ALL_CASES),
        ("domain_window.lower.max", "v_lower_max", "max", ALL_CASES),
        ("ladder_share", "dev_mid", "abs", ALL_CASES),
        ("eff_ladder_imb10.eff_ladder", "eff_ladder", "min", ["imb_p10", "imb_m10"]),
        ("eff_ladder_imb30.eff_ladder", "eff_ladder", "min", ["imb_p30", "imb_m30"]),
        ("ripple_hpp.ripple_upper_hpp", "ripple_upper_hpp", "max", ALL_CASES),
        ("ripple_hpp.ripple_lower_hpp", "ripple_lower_hpp", "max", ALL_CASES),
    ]:
        r = res[name]
        v, view, corner, case = independent(results, fig, cases, pick)
        assert (r.worst_value, r.view, r.corner, r.case) == (v, view, corner, case), name
    assert res["ladder_share"].worst_value < 0  # sign kept
    assert res["eff_ladder_imb10.eff_ladder"].gating is False
    assert res["ripple_hpp.ripple_upper_hpp"].limit == 0.015  # the derived ripple share, for reference


def test_record_order_does_not_matter(spec, results):
    a = V.judge_cell(spec, CELL, results)
    rev = copy.deepcopy(results)
    for doc in rev.values():
        doc["records"].reverse()
    assert V.judge_cell(spec, CELL, rev) == a


@pytest.mark.parametrize("fig, value, ok", [
    ("v_upper_min", 1.1, True), ("v_upper_min", 1.0999, False),
    ("v_lower_min", 1.1, True), ("v_lower_min", 1.0999, False),
    ("v_upper_max", 1.3, True), ("v_upper_max", 1.3001, False),
    ("v_lower_max", 1.3, True), ("v_lower_max", 1.3001, False),
    ("dev_mid", 0.02, True), ("dev_mid", -0.02, True),
    ("dev_mid", 0.0201, False), ("dev_mid", -0.0201, False),
])
def test_limits_at_and_just_past_every_record(spec, results, fig, value, ok):
    set_all(results, fig, value)
    res = by_name(V.judge_cell(spec, CELL, results))
    name = {"v_upper_min": "domain_window.upper.min", "v_lower_min": "domain_window.lower.min",
            "v_upper_max": "domain_window.upper.max", "v_lower_max": "domain_window.lower.max",
            "dev_mid": "ladder_share"}[fig]
    assert res[name].passed is ok
    assert res[name].worst_value == value
    assert (res[name].margin >= 0) is ok
    others = [n for n in GATING if n != name]
    assert all(res[n].passed for n in others)


SINGLE = [  # (figure, value just past, check name) - one record fails, all others pass
    ("v_upper_min", 1.0999, "domain_window.upper.min"),
    ("v_upper_max", 1.3001, "domain_window.upper.max"),
    ("v_lower_min", 1.0999, "domain_window.lower.min"),
    ("v_lower_max", 1.3001, "domain_window.lower.max"),
    ("dev_mid", 0.0201, "ladder_share"),
    ("dev_mid", -0.0201, "ladder_share"),
]


@pytest.mark.parametrize("view", ["sch", "pex"])
@pytest.mark.parametrize("corner, case", [("ss_m40", "imb_p30"), ("ff_125", "imb_m30"), ("tt_27", "imb_0")])
@pytest.mark.parametrize("fig, value, name", SINGLE)
def test_single_record_fails_rest_pass(spec, results, view, corner, case, fig, value, name):
    set_fig(results, view, corner, case, fig, value)
    res = by_name(V.judge_cell(spec, CELL, results))
    r = res[name]
    assert not r.passed
    assert (r.worst_value, r.view, r.corner, r.case) == (value, view, corner, case)
    assert r.margin == pytest.approx(-1e-4, abs=1e-9)
    assert "outside" in r.reason
    for n in GATING:
        if n != name:
            assert res[n].passed, n
    ok, reasons = V.cell_verdict(list(res.values()), [V.GateResult("drc", True, "", "x")])
    assert not ok and any(name in x for x in reasons)


@pytest.mark.parametrize("view", ["sch", "pex"])
def test_missing_record_fails(spec, results, view):
    recs = results[view]["records"]
    results[view]["records"] = [r for r in recs if not (r["corner"] == "ss_125" and r["case"] == "imb_p10")]
    res = V.judge_cell(spec, CELL, results)
    for r in res:
        if r.check == "eff_ladder_imb30":     # the one check that does not use imb_p10
            assert r.passed, r.name
            continue
        assert not r.passed, r.name  # every other check needs ss_125/imb_p10 (eff uses imb_p10 too)
        assert "record missing" in r.reason


def test_missing_view_fails(spec, results):
    del results["pex"]
    for r in V.judge_cell(spec, CELL, results):
        assert not r.passed and "pex: no results file" in r.reason


def test_unreadable_view_fails(spec, results):
    results["sch"] = V.Unreadable("results.json: Expecting value")
    for r in V.judge_cell(spec, CELL, results):
        assert not r.passed and "unreadable" in r.reason


@pytest.mark.parametrize("status", ["failed", "timeout", None, "OK"])
def test_failed_status_fails_every_check_it_feeds(spec, results, status):
    for r in results["pex"]["records"]:
        if r["corner"] == "ff_m40" and r["case"] == "imb_m10":
            r["status"] = status
    res = V.judge_cell(spec, CELL, results)
    for r in res:
        if r.check == "eff_ladder_imb30":     # its cases (+-30 %) do not include imb_m10
            assert r.passed, r.name
            continue
        assert not r.passed and "not ok" in r.reason, r.name


def test_failed_status_outside_a_checks_cases(spec, results):
    """imb_0 does not feed the efficiency figure; a failed imb_0 run fails the rest."""
    for r in results["sch"]["records"]:
        if r["corner"] == "tt_27" and r["case"] == "imb_0":
            r["status"] = "failed"
    res = by_name(V.judge_cell(spec, CELL, results))
    assert res["eff_ladder_imb10.eff_ladder"].passed
    for n in GATING:
        assert not res[n].passed


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), "1.2", None, True, [1.2]])
def test_bad_figure_value_fails(spec, results, bad):
    set_fig(results, "pex", "ss_m40", "imb_m30", "v_lower_min", bad)
    res = by_name(V.judge_cell(spec, CELL, results))
    assert not res["domain_window.lower.min"].passed
    assert "not a finite number" in res["domain_window.lower.min"].reason
    assert res["domain_window.lower.max"].passed


def test_missing_figure_key_fails(spec, results):
    for r in results["sch"]["records"]:
        if r["corner"] == "tt_27" and r["case"] == "imb_p30":
            del r["figures"]["dev_mid"]
    res = by_name(V.judge_cell(spec, CELL, results))
    assert not res["ladder_share"].passed and "figure dev_mid missing" in res["ladder_share"].reason
    assert res["domain_window.upper.min"].passed


def test_nan_json_from_file(spec, results, tmp_path):
    """json reads NaN from a file; it must fail, not compare False and pass."""
    text = re.sub(r'"v_upper_max": [0-9.]+', '"v_upper_max": NaN', json.dumps(results["sch"]), count=1)
    p = tmp_path / "results.json"
    p.write_text(text)
    results["sch"] = V.read_json(p)
    assert any(math.isnan(r["figures"]["v_upper_max"]) for r in results["sch"]["records"])
    res = by_name(V.judge_cell(spec, CELL, results))
    assert not res["domain_window.upper.max"].passed


def test_repeated_record_fails(spec, results):
    results["sch"]["records"].append(copy.deepcopy(results["sch"]["records"][3]))
    res = V.judge_cell(spec, CELL, results)
    assert all(not r.passed for r in res)
    assert any("two records" in r.reason for r in res)


def test_wrong_cell_or_view_fails(spec, results):
    results["sch"]["cell"] = "nocell"
    assert all(not r.passed for r in V.judge_cell(spec, CELL, results))
    results["sch"]["cell"] = CELL
    results["pex"]["view"] = "sch"
    assert all(not r.passed for r in V.judge_cell(spec, CELL, results))


@pytest.mark.parametrize("key", ["records", "command", "commit"])
def test_results_lacking_a_key_fails(spec, results, key):
    del results["pex"][key]
    assert all(not r.passed for r in V.judge_cell(spec, CELL, results))


def test_record_without_corner_fails(spec, results):
    results["pex"]["records"].append({"case": "imb_0", "status": "ok", "figures": {}})
    assert all(not r.passed for r in V.judge_cell(spec, CELL, results))


def test_extra_corner_is_ignored(spec, results):
    extra = copy.deepcopy(results["sch"]["records"][0])
    extra["corner"] = "sf_27"
    extra["figures"]["v_upper_min"] = 0.5
    results["sch"]["records"].append(extra)
    assert all(r.passed for r in V.judge_cell(spec, CELL, results))


# ---------------------------------------------------------------------------
# Gates
# ---------------------------------------------------------------------------
def gates(spec, reports, results):
    return {g.name: g for g in V.judge_gates(spec, CELL, reports, results)}


def test_gates_pass(spec, reports, results):
    g = gates(spec, reports, results)
    assert list(g) == ["drc", "lvs", "pex", "ring", "devices_sch", "devices_pex"]
    assert all(x.passed for x in g.values()), {k: x.reason for k, x in g.items()}
    ok, reasons = V.cell_verdict(V.judge_cell(spec, CELL, results), list(g.values()))
    assert ok and not reasons


@pytest.mark.parametrize("gate", ["drc", "lvs", "ring", "devices_sch", "devices_pex"])
def test_gate_report_missing_fails(spec, reports, results, gate):
    del reports[gate]
    g = gates(spec, reports, results)
    assert not g[gate].passed and "missing" in g[gate].reason
    assert all(x.passed for k, x in g.items() if k != gate)


@pytest.mark.parametrize("gate", ["drc", "lvs", "ring", "devices_sch", "devices_pex"])
def test_gate_report_garbled_fails(spec, reports, results, gate, tmp_path):
    p = tmp_path / f"{gate}.json"
    p.write_text('{"gate": "' + gate + '", "passed": tru')
    reports[gate] = V.read_json(p)
    assert isinstance(reports[gate], V.Unreadable)
    assert not gates(spec, reports, results)[gate].passed


@pytest.mark.parametrize("gate", ["drc", "lvs", "ring", "devices_sch", "devices_pex"])
@pytest.mark.parametrize("change", ["false", "text", "no_details", "wrong_gate", "not_object"])
def test_gate_report_bad_fields_fail(spec, reports, results, gate, change):
    r = reports[gate]
    if change == "false":
        r["passed"] = False
    elif change == "text":
        r["passed"] = "true"
    elif change == "no_details":
        del r["details"]
    elif change == "wrong_gate":
        r["gate"] = "ring" if gate != "ring" else "drc"
    else:
        reports[gate] = [r]
    assert not gates(spec, reports, results)[gate].passed


@pytest.mark.parametrize("key", ["magic_full_count", "klayout_mr_count"])
@pytest.mark.parametrize("value, ok", [(0, True), (1, False), (None, False), ("0", False), (float("nan"), False)])
def test_drc_counts_one_deck_failing(spec, reports, results, key, value, ok):
    reports["drc"]["details"][key] = value
    assert gates(spec, reports, results)["drc"].passed is ok


def test_drc_count_key_missing(spec, reports, results):
    del reports["drc"]["details"]["klayout_mr_count"]
    assert not gates(spec, reports, results)["drc"].passed


@pytest.mark.parametrize("value", [False, None, "true", 1])
def test_lvs_port_order(spec, reports, results, value):
    reports["lvs"]["details"]["port_order_match"] = value
    assert not gates(spec, reports, results)["lvs"].passed


def test_pex_gate(spec, reports, results):
    r = copy.deepcopy(results)
    del r["pex"]
    assert not gates(spec, reports, r)["pex"].passed
    r = copy.deepcopy(results)
    r["pex"]["records"][7]["status"] = "failed"
    assert not gates(spec, reports, r)["pex"].passed
    r = copy.deepcopy(results)
    r["pex"]["records"].pop(0)
    assert not gates(spec, reports, r)["pex"].passed
    # the schematic view does not feed the pex gate
    r = copy.deepcopy(results)
    del r["sch"]
    assert gates(spec, reports, r)["pex"].passed


def test_read_json(tmp_path):
    assert V.read_json(tmp_path / "none.json") is None
    (tmp_path / "a.json").write_text("{")
    assert isinstance(V.read_json(tmp_path / "a.json"), V.Unreadable)
    (tmp_path / "b.json").write_text('{"x": 1}')
    assert V.read_json(tmp_path / "b.json") == {"x": 1}


def test_read_cell_inputs(spec, tmp_path):
    base = tmp_path / CELL
    (base / "sch").mkdir(parents=True)
    (base / "sch" / "results.json").write_text((RECORDS / "ladder21_sch.json").read_text())
    (base / "signoff").mkdir()
    (base / "signoff" / "drc.json").write_text((REPORTS / "drc.json").read_text())
    res, rep = V.read_cell_inputs(spec, CELL, tmp_path)
    assert res["sch"]["view"] == "sch" and res["pex"] is None
    assert rep["drc"]["gate"] == "drc" and rep["lvs"] is None and rep["pex"] is None


def test_cell_verdict_empty_is_not_a_pass():
    ok, reasons = V.cell_verdict([], [])
    assert not ok and reasons
