"""Each term of a gate report failing alone, judged by covast.verdict.judge_gate.

The gate definitions come from the specification (every cell's `gates:`): `details_true`
terms must be exactly true, `details_zero` terms exactly the number 0. For every term of
the lvs gate (netgen_match, port_order_match, device_counts_match), of the device gates
(kit_devices_only, stress_ok) and every count of the drc gate, a report in which that one
term fails while every other term passes must fail the gate, and name that term only. The
passing reports are the synthetic ones in tests/cases/spec/reports/.
"""
from __future__ import annotations

import copy
import json
import re
from pathlib import Path

import pytest

from covast import spec as S
from covast import verdict as V

REPORTS = Path(__file__).resolve().parent / "cases" / "spec" / "reports"
SPEC = S.load_spec()
# the terms the issue names; the specification must hold at least these
NEEDED = {
    "lvs": ("details_true", {"netgen_match", "port_order_match", "device_counts_match"}),
    "devices_sch": ("details_true", {"kit_devices_only", "stress_ok"}),
    "devices_pex": ("details_true", {"kit_devices_only", "stress_ok"}),
    "drc": ("details_zero", {"magic_full_count", "klayout_mr_count", "project_fe_count"}),
}


def _cells():
    return [S.cell_spec(SPEC, name) for name in SPEC["cells"]]


def _gate(cell, gid):
    gs = [g for g in cell["gates"] if g["id"] == gid]
    assert len(gs) == 1, f"cell {cell['name']}: gate {gid} defined {len(gs)} times"
    return gs[0]


def _report(gid):
    return json.loads((REPORTS / f"{gid}.json").read_text())


def _terms():
    out = []
    for cell in _cells():
        for g in cell["gates"]:
            for kind in ("details_true", "details_zero"):
                for term in g.get(kind, ()):
                    out.append((cell["name"], g["id"], kind, term))
    return out


TERMS = _terms()


def _id(t):
    return f"{t[0]}-{t[1]}-{t[3]}"


def _judge(cell_name, gid, report):
    cell = S.cell_spec(SPEC, cell_name)
    return V.judge_gate(_gate(cell, gid), report, cell)


def test_the_specification_holds_every_named_term():
    cells = _cells()
    assert cells
    for cell in cells:
        for gid, (kind, terms) in NEEDED.items():
            have = set(_gate(cell, gid).get(kind, ()))
            assert terms <= have, f"cell {cell['name']} gate {gid}: {sorted(terms - have)} not in {kind}"


@pytest.mark.parametrize("gid", sorted(NEEDED))
def test_synthetic_reports_pass(gid):
    for cell in _cells():
        r = _judge(cell["name"], gid, _report(gid))
        assert r.passed, r.reason


# a failing value of each kind of term, one step from the passing one where there is a step
FAIL_TRUE = [False, None, "true", 1]
FAIL_ZERO = [1, -1, None, "0", 0.5, True]


@pytest.mark.parametrize("t", TERMS, ids=_id)
def test_each_term_failing_alone_fails_the_gate(t):
    cell, gid, kind, term = t
    base = _report(gid)
    assert _judge(cell, gid, base).passed
    others = [k for k in _gate(S.cell_spec(SPEC, cell), gid).get(kind, ()) if k != term]
    for bad in (FAIL_TRUE if kind == "details_true" else FAIL_ZERO):
        rep = copy.deepcopy(base)
        rep["details"][term] = bad
        r = _judge(cell, gid, rep)
        assert not r.passed, (term, bad)
        assert f"details.{term}" in r.reason, r.reason
        assert not any(f"details.{o}" in r.reason for o in others), r.reason
        # the tool's own verdict agreeing with the term does not change the outcome
        rep["passed"] = False
        assert not _judge(cell, gid, rep).passed


@pytest.mark.parametrize("t", TERMS, ids=_id)
def test_each_term_missing_alone_fails_the_gate(t):
    cell, gid, kind, term = t
    rep = copy.deepcopy(_report(gid))
    del rep["details"][term]
    r = _judge(cell, gid, rep)
    assert not r.passed
    assert f"details.{term} missing" in r.reason if kind == "details_zero" else f"details.{term} = None" in r.reason


@pytest.mark.parametrize("gid", sorted(NEEDED))
def test_failed_verdict_with_every_term_passing_fails(gid):
    """The other order: every term passes but the tool's own verdict is a failure."""
    for cell in _cells():
        rep = copy.deepcopy(_report(gid))
        rep["passed"] = False
        r = _judge(cell["name"], gid, rep)
        assert not r.passed and "the gate reports a failure" in r.reason
        assert "details." not in r.reason


@pytest.mark.parametrize("gid", sorted(k for k, v in NEEDED.items() if v[0] == "details_zero"))
def test_counts_at_zero_pass_and_one_fails(gid):
    """Each count just past its limit (1) fails; every count at 0 passes."""
    for cell in _cells():
        terms = _gate(cell, gid)["details_zero"]
        rep = copy.deepcopy(_report(gid))
        for term in terms:
            rep["details"][term] = 0
        assert _judge(cell["name"], gid, rep).passed
        for term in terms:
            one = copy.deepcopy(rep)
            one["details"][term] = 1
            r = _judge(cell["name"], gid, one)
            assert not r.passed and f"details.{term} = 1 (must be 0)" in r.reason


# ---------------------------------------------------------------------------
# The pex gate: the extraction's summary (passed, an R+C view) and every bench record ok
# ---------------------------------------------------------------------------
PEX_SUMMARY = Path(__file__).resolve().parent / "cases" / "spec" / "records" / "pex_signoff.json"
PEX_RECORDS = Path(__file__).resolve().parent / "cases" / "spec" / "records" / "ladder21_pex.json"


def _pex_inputs():
    cell = S.cell_spec(SPEC, "ladder21")
    return cell, _gate(cell, "pex"), json.loads(PEX_SUMMARY.read_text()), \
        {"pex": json.loads(PEX_RECORDS.read_text())}


def test_pex_gate_passes_on_a_good_summary_and_records():
    cell, gate, rep, res = _pex_inputs()
    g = V.judge_gate(gate, rep, cell, res)
    assert g.passed, g.reason


@pytest.mark.parametrize("damage,expect", [
    (lambda r: r.update(passed=False), "passed = False"),
    (lambda r: r["view"].update(extraction="C"), "not R\\+C"),
    (lambda r: r.pop("view"), "not R\\+C"),
    (lambda r: r.update(gate="drc"), "not 'pex'"),
])
def test_pex_gate_fails_on_each_summary_term_alone(damage, expect):
    cell, gate, rep, res = _pex_inputs()
    damage(rep)
    g = V.judge_gate(gate, rep, cell, res)
    assert not g.passed and re.search(expect, g.reason), g.reason
    assert "record" not in g.reason          # the records are fine: only the summary is named


@pytest.mark.parametrize("rep", [None, V.Unreadable("garbled"), []])
def test_pex_gate_fails_without_a_readable_summary(rep):
    cell, gate, _, res = _pex_inputs()
    g = V.judge_gate(gate, rep, cell, res)
    assert not g.passed and "extraction report" in g.reason


def test_pex_gate_fails_on_one_failed_record_alone():
    cell, gate, rep, res = _pex_inputs()
    res["pex"]["records"][3]["status"] = "failed"
    g = V.judge_gate(gate, rep, cell, res)
    r = res["pex"]["records"][3]
    assert not g.passed and f"pex {r['corner']}/{r['case']}: run status 'failed'" in g.reason
    assert "extraction" not in g.reason
