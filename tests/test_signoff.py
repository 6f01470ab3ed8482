"""The whole sign-off of every cell CI signs off (tests/covast_test_cases.py, SIGNOFF_CELLS),
run once per cell and test session, and what it leaves.

`make signoff CELL=<cell>` runs into its own build folder (build/test-signoff): the committed
sizing checked against the sizing code and the schematic, the bench on the schematic at the
cell's corners judged against the specification, both DRC decks, the ring check, LVS,
extraction with the same bench re-run and judged again, the device check, and the datasheet.
Any miss fails here; the planted faults (tests/test_faults.py) must each fail one of these
same gates. Rows recorded as met (spec/met.yaml) must still be met by the figures this run
measured. A cell listed for CI that the specification or the repository does not hold fails
(test_every_listed_cell_exists), never skipped.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
import time

import pytest

from covast import citime, paths
from covast import spec as spec_mod
from covast import unmet
from covast_test_cases import SIGNOFF_CELLS, signoff_cells

BUILD = paths.REPO / "build" / "test-signoff"


def figures_file(cell):
    return BUILD / cell / "figures.json"


def test_every_listed_cell_exists():
    assert signoff_cells() == SIGNOFF_CELLS


@pytest.fixture(scope="session")
def signoffs():
    """{cell: the finished `make signoff` of that cell} for every listed cell, one after the
    other (a listed cell that does not exist fails here, never skipped)."""
    out = {}
    for cell in signoff_cells():
        env = dict(os.environ)
        env.pop("COVAST_BUILD", None)
        t0 = time.monotonic()
        res = subprocess.run(["make", "-C", str(paths.REPO), "signoff", f"CELL={cell}", f"BUILD={BUILD}",
                              f"PY={sys.executable}", f"FIGURES={figures_file(cell)}",
                              f"JOBS={os.environ.get('JOBS', '2')}"],
                             capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL, timeout=3600)
        (BUILD / cell).mkdir(parents=True, exist_ok=True)
        (BUILD / cell / "signoff_output.txt").write_text(res.stdout + res.stderr)
        citime.record(cell, "signoff", time.monotonic() - t0)
        res.cell = cell
        out[cell] = res
    return out


@pytest.fixture(params=SIGNOFF_CELLS)
def signoff(request, signoffs):
    return signoffs[request.param]


def test_signoff_passes(signoff):
    assert signoff.returncode == 0, (signoff.stdout + signoff.stderr)[-6000:]
    assert "SPEC GATE PASSED" in signoff.stdout


@pytest.mark.parametrize("gate", ["drc", "ring", "lvs", "pex", "devices_sch", "devices_pex"])
def test_gate_report_passed(signoff, gate):
    p = BUILD / signoff.cell / "signoff" / f"{gate}.json"
    assert p.is_file(), f"no {gate} report"
    rep = json.loads(p.read_text())
    assert rep["passed"] is True, rep.get("reason")


def _gating_names(cell):
    c = spec_mod.cell_spec(spec_mod.load_spec(), cell)
    names = set()
    for ch in c["checks"]:
        if not ch["gates"]:
            continue
        if ch["kind"] == "window":
            names |= {f"{ch['name']}.{t['domain']}.{side}" for t in ch["terms"] for side in ("min", "max")}
        else:
            names.add(ch["name"])
    return names


@pytest.mark.parametrize("views", ["sch", "pex"])
def test_spec_gate_report_passed(signoff, views):
    rep = json.loads((BUILD / signoff.cell / "signoff" / f"spec_{views}.json").read_text())
    assert rep["passed"] is True
    names = {c["name"] for c in rep["checks"] if c["gating"]}
    assert names == _gating_names(signoff.cell) and names


def test_datasheet_written(signoff):
    cell = signoff.cell
    ds = (BUILD / cell / "datasheet.md").read_text()
    checks = spec_mod.cell_spec(spec_mod.load_spec(), cell)["checks"]
    for word in [ch["name"] for ch in checks] + ["drc", "lvs", "Sign-off verdict: **PASSED**"]:
        assert word in ds, word
    # every gating figure names its run: the command and the commit (or plainly: uncommitted);
    # the command is the bench runner's, or for a script bench the cell's bench module that
    # covast.sim.run hands the run to (it records its own command line)
    bench = spec_mod.cell_spec(spec_mod.load_spec(), cell)["bench"]
    runner = r"covast\.sim\.run" + (r"|" + re.escape(bench["module"]) if bench.get("kind") == "script" else "")
    gating = tuple(f"| {ch['name']}" for ch in checks if ch["gates"])
    rows = [ln for ln in ds.splitlines() if ln.startswith(gating)]
    assert rows and all(re.search(r"`python -m (?:" + runner + r") [^`]*` at ([0-9a-f]{40}|uncommitted)", r)
                        for r in rows)


def test_rows_recorded_as_met_are_still_met(signoffs):
    """Over the figures of every cell signed off: each row recorded as met has its best figure
    (full figures before partial ones) and that figure still meets the row."""
    spec = spec_mod.load_spec()
    met = unmet.load_met(unmet.DEFAULT_MET, spec)
    figures = {cell: unmet.read_figures(figures_file(cell)) for cell in signoffs}
    assert all(f is not None for f in figures.values()), "a signed-off cell left no figures file"
    best = {}
    for row in spec["binding"]:
        b = unmet.best_row_figure(row, figures)
        if b is not None:
            best[row["id"]] = b[1]
    assert unmet.check_met(spec, met, {"rows": best}) == []


def test_runs_use_the_specifications_corner_rc_pairs(signoff):
    """Every parasitic-view run used the netlist of the RC corner the specification pairs with
    its process (a Monte Carlo record: the process of the entry's kit section); no schematic run
    names an RC corner."""
    from covast import corners
    spec = spec_mod.load_spec()
    c = spec_mod.cell_spec(spec, signoff.cell)
    pairs = spec["corners"]["rc_pairs"]
    pex = json.loads((BUILD / signoff.cell / "pex" / "results.json").read_text())
    assert {(r["corner"], r["case"]) for r in pex["records"]} >= set(spec_mod.expected_records(c))
    for r in pex["records"]:
        if r["corner"] in spec["corners"]["monte_carlo"]:
            process = spec["corners"]["monte_carlo"][r["corner"]]["section"].split("_")[0]
        else:
            process = corners.parse(r["corner"], spec).process
        assert r["rc_corner"] == pairs[process], r["corner"]
    sch = json.loads((BUILD / signoff.cell / "sch" / "results.json").read_text())
    assert not {r["rc_corner"] for r in sch["records"]} & set(spec["corners"]["rc_corners"])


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
    committed = unmet.read_figures(paths.CELLS / signoff.cell / "figures.json")
    fresh = unmet.read_figures(figures_file(signoff.cell))
    assert committed is not None and fresh is not None
    assert committed["signoff_passed"] == fresh["signoff_passed"]
    for group in ("rows", "stretch"):
        assert sorted(map(str, committed[group])) == sorted(map(str, fresh[group])), group
        for k, e in committed[group].items():
            f = fresh[group][k]
            tol = COMMITTED_TOLERANCE[e["unit"]]
            assert abs(e["value"] - f["value"]) <= tol, (
                f"{group} {k}: committed {e['value']!r}, fresh {f['value']!r} (tolerance {tol} {e['unit']})")
