"""The whole sign-off of the default cell, run once per test session, and what it leaves.

`make signoff` runs into its own build folder (build/test-signoff): the committed sizing
checked against the sizing code and the schematic, the bench on the schematic at the CI
corners judged against the specification, both DRC decks, the ring check, LVS, extraction
with the same bench re-run and judged again, the device check, and the datasheet. Any
miss fails here; the planted faults (tests/test_faults.py) must each fail one of these
same gates. Rows recorded as met (spec/met.yaml) must still be met by the figures this
run measured.
"""
from __future__ import annotations

import json
import os
import subprocess
import sys
import time

import pytest

from covast import citime, paths
from covast import spec as spec_mod
from covast import unmet

CELL = "ladder21"
BUILD = paths.REPO / "build" / "test-signoff"
FIGURES = BUILD / CELL / "figures.json"


@pytest.fixture(scope="session")
def signoff():
    env = dict(os.environ)
    env.pop("COVAST_BUILD", None)
    t0 = time.monotonic()
    res = subprocess.run(["make", "-C", str(paths.REPO), "signoff", f"CELL={CELL}", f"BUILD={BUILD}",
                          f"PY={sys.executable}", f"FIGURES={FIGURES}", f"JOBS={os.environ.get('JOBS', '2')}"],
                         capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL, timeout=3600)
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "signoff_output.txt").write_text(res.stdout + res.stderr)
    citime.record(CELL, "signoff", time.monotonic() - t0)
    return res


def test_signoff_passes(signoff):
    assert signoff.returncode == 0, (signoff.stdout + signoff.stderr)[-6000:]
    assert "SPEC GATE PASSED" in signoff.stdout


@pytest.mark.parametrize("gate", ["drc", "ring", "lvs", "pex", "devices_sch", "devices_pex"])
def test_gate_report_passed(signoff, gate):
    p = BUILD / CELL / "signoff" / f"{gate}.json"
    assert p.is_file(), f"no {gate} report"
    rep = json.loads(p.read_text())
    assert rep["passed"] is True, rep.get("reason")


@pytest.mark.parametrize("views", ["sch", "pex"])
def test_spec_gate_report_passed(signoff, views):
    rep = json.loads((BUILD / CELL / "signoff" / f"spec_{views}.json").read_text())
    assert rep["passed"] is True
    names = {c["name"] for c in rep["checks"] if c["gating"]}
    assert {"ladder_share", "domain_window.upper.min", "domain_window.lower.max"} <= names


def test_datasheet_written(signoff):
    ds = (BUILD / CELL / "datasheet.md").read_text()
    for word in ("ladder_share", "domain_window", "eff_ladder", "drc", "lvs", "Sign-off verdict: **PASSED**"):
        assert word in ds
    # every figure names its run: the command and the commit (or plainly: uncommitted)
    import re
    rows = [ln for ln in ds.splitlines() if ln.startswith("| domain_window") or ln.startswith("| ladder_share")]
    assert rows and all(re.search(r"`python -m covast\.sim\.run [^`]*` at ([0-9a-f]{40}|uncommitted)", r) for r in rows)


def test_rows_recorded_as_met_are_still_met(signoff):
    spec = spec_mod.load_spec()
    met = unmet.load_met(unmet.DEFAULT_MET, spec)
    measured = json.loads(FIGURES.read_text())
    assert unmet.check_met(spec, met, measured) == []


def test_runs_use_the_specifications_corner_rc_pairs(signoff):
    """Every parasitic-view run used the netlist of the RC corner the specification pairs with
    its process; every schematic run used the schematic."""
    from covast import corners
    spec = spec_mod.load_spec()
    pairs = spec["corners"]["rc_pairs"]
    pex = json.loads((BUILD / CELL / "pex" / "results.json").read_text())
    assert {r["corner"] for r in pex["records"]} == set(spec["corners"]["sets"]["ci"])
    for r in pex["records"]:
        assert r["rc_corner"] == pairs[corners.parse(r["corner"], spec).process], r["corner"]
    sch = json.loads((BUILD / CELL / "sch" / "results.json").read_text())
    assert {r["rc_corner"] for r in sch["records"]} == {"schematic"}


# Tolerances between the committed figures (cells/<cell>/figures.json, written by the sign-off
# at the commit they name) and the figures of the sign-off this test run made. The same design,
# bench and tools give the same numbers to many digits; these bounds allow only the last digits
# of ngspice's output to move, and are far below a factor of 2, a swapped sign or a min taken
# for a max. By unit of the row: V 1e-5 V, efficiency ("1") 1e-4, A 1e-9 A, mm2 1e-6 mm2.
COMMITTED_TOLERANCE = {"V": 1e-5, "1": 1e-4, "A": 1e-9, "mm2": 1e-6}


def test_committed_figures_equal_a_fresh_run(signoff):
    """The committed figures file is what a fresh sign-off measures: same rows and stretch rows,
    same sign-off verdict, each value within COMMITTED_TOLERANCE of its unit. A change of the
    design or the bench therefore needs the committed datasheet and figures remade
    (`make signoff publish`)."""
    committed = unmet.read_figures(paths.CELLS / CELL / "figures.json")
    fresh = unmet.read_figures(FIGURES)
    assert committed is not None and fresh is not None
    assert committed["signoff_passed"] == fresh["signoff_passed"]
    for group in ("rows", "stretch"):
        assert sorted(map(str, committed[group])) == sorted(map(str, fresh[group])), group
        for k, e in committed[group].items():
            f = fresh[group][k]
            tol = COMMITTED_TOLERANCE[e["unit"]]
            assert abs(e["value"] - f["value"]) <= tol, (
                f"{group} {k}: committed {e['value']!r}, fresh {f['value']!r} (tolerance {tol} {e['unit']})")
