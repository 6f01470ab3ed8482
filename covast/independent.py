"""The independent simulation behind every reported figure: a cell's own model, held against its bench.

    python -m covast.independent --cell <cell> --view sch|pex [--corners ci|release|<token,...>]
                                 [--results PATH] [--out PATH]

The cell's section of the specification names, under `independent`, the model module (a
computation that shares no code with the bench or its measures; it lives with the cell's
sizing code) and one tolerance per figure. This driver reads the bench's results
(<build>/<cell>/<view>/results.json, as the bench runner writes them), asks the model for
every record (corner and case: an imbalance case of a periodic bench, a case of a script bench;
a Monte Carlo record's corner is the Monte Carlo entry's name), compares every figure the bench
reports, writes
<build>/<cell>/<view>/independent.json and exits non-zero when any figure is outside its
tolerance or cannot be compared: a missing or garbled results file, a bench record that is
not ok, a record or figure the model cannot predict, a figure without a tolerance, a record the
bench owes missing from the results (the specification's cases, each at its corners), or a
model that does not load.

Tolerance of a figure (specification, cells.<cell>.independent.tolerances.<figure>):
  {abs, rel, why, [from], [center]}
The compared quantity is the figure itself, or its excursion from another figure (`from`,
e.g. a domain's greatest value minus its mean, so a least value reported as the greatest
fails however accurate the absolute level), or its distance from a fixed value (`center`).
It passes when |bench - predicted| <= abs + rel * |predicted| (both of the compared quantity).

The model module provides: prepare(spec, view, build_root) -> context;
predict(context, corner, case) -> {figure: value}; an exception for a record it cannot
predict.

independent.json:
  {"cell", "view", "command", "commit", "model",
   "records": [{"corner", "case",
                "bench": {figure: value}, "predicted": {figure: value},
                "tolerance": {figure: {"compared", "bench", "predicted", "difference",
                                       "allowed", "abs", "rel", "passed"}},
                "problems": [text, ...]}],
   "problems": [text, ...],       # problems of the run as a whole (no results, no model, ...)
   "passed": bool}
Values are SI (V, ratio). "compared" names the compared quantity ("v_max - v_mean",
"v_mean - 1.2" or the figure); "bench" and "predicted" under "tolerance" are that quantity.
"""
from __future__ import annotations

import os

# the models solve small matrices: one thread (a thread pool only costs time and shared cores)
for _v in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_v, "1")

import argparse
import importlib
import json
import math
import sys
from pathlib import Path

from covast import corners as corners_mod
from covast import paths
from covast import spec as spec_mod


# the draw count a Monte Carlo record carries beside its statistics
MC_DRAWS = "n_draws"


class IndependentError(RuntimeError):
    """The comparison cannot run (no results, no model, no tolerances)."""


def _finite(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def read_results(path: Path, cell: str, view: str) -> list:
    """The bench's records. Missing, garbled, for another cell or view, or without records: an error."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise IndependentError(f"no bench results {path}") from None
    except (OSError, json.JSONDecodeError, UnicodeDecodeError) as e:
        raise IndependentError(f"bench results {path} do not parse: {e}") from None
    if not isinstance(data, dict) or not isinstance(data.get("records"), list):
        raise IndependentError(f"bench results {path}: no list of records")
    if data.get("cell") != cell or data.get("view") != view:
        raise IndependentError(f"bench results {path} are for cell {data.get('cell')!r} view "
                               f"{data.get('view')!r}, not {cell} {view}")
    if not data["records"]:
        raise IndependentError(f"bench results {path}: no records")
    return data["records"]


def compare(figure: str, bench: dict, predicted: dict, tol: dict) -> dict:
    """One figure against its tolerance. Raises KeyError when a needed value is missing."""
    b, p = bench[figure], predicted[figure]
    if "from" in tol:
        ref = tol["from"]
        qb, qp = b - bench[ref], p - predicted[ref]
        what = f"{figure} - {ref}"
    elif "center" in tol:
        qb, qp = b - tol["center"], p - tol["center"]
        what = f"{figure} - {tol['center']:g}"
    else:
        qb, qp, what = b, p, figure
    allowed = tol["abs"] + tol["rel"] * abs(qp)
    diff = qb - qp
    return {"compared": what, "bench": qb, "predicted": qp, "difference": diff, "allowed": allowed,
            "abs": tol["abs"], "rel": tol["rel"], "passed": bool(abs(diff) <= allowed)}


def check_record(rec, model, ctx, tolerances: dict, every_figure: bool = True) -> dict:
    """Predict one bench record and compare every figure it reports. every_figure: the record
    must report every figure with a tolerance (a periodic bench's records all report every
    figure; a script bench's cases each report their own, and run() checks the whole)."""
    out = {"corner": None, "case": None, "bench": {}, "predicted": {}, "tolerance": {}, "problems": []}
    if not isinstance(rec, dict):
        out["problems"].append(f"record {rec!r} is not an object")
        return out
    out["corner"], out["case"] = rec.get("corner"), rec.get("case")
    figs = rec.get("figures")
    if rec.get("status") != "ok":
        out["problems"].append(f"bench run not ok ({rec.get('status')!r}: {rec.get('reason', '')})")
    # a Monte Carlo record's draw count is not a figure of the circuit: nothing to predict
    if isinstance(figs, dict):
        figs = {k: v for k, v in figs.items() if k != MC_DRAWS}
    if not isinstance(figs, dict) or not figs:
        out["problems"].append("the bench record has no figures")
        return out
    out["bench"] = dict(figs)
    bad = [k for k, v in figs.items() if not _finite(v)]
    if bad:
        out["problems"].append(f"bench figures not numbers: {', '.join(sorted(bad))}")
        return out
    try:
        pred = model.predict(ctx, out["corner"], out["case"])
    except Exception as e:          # the model could not predict this record: a failure, never a pass
        out["problems"].append(f"the model cannot predict {out['corner']} {out['case']}: {e}")
        return out
    if not isinstance(pred, dict):
        out["problems"].append("the model returned no figures")
        return out
    out["predicted"] = {k: float(v) for k, v in pred.items() if _finite(v)}
    for fig in sorted(figs):
        if fig not in tolerances:
            out["problems"].append(f"{fig}: no tolerance in the specification")
            continue
        try:
            r = compare(fig, figs, out["predicted"], tolerances[fig])
        except KeyError as e:
            out["problems"].append(f"{fig}: no prediction for {e.args[0]}")
            continue
        out["tolerance"][fig] = r
        if not r["passed"]:
            out["problems"].append(f"{fig}: bench {r['bench']:.6g}, predicted {r['predicted']:.6g} "
                                   f"({r['compared']}), difference {r['difference']:.3g} over {r['allowed']:.3g}")
    for fig in (sorted(set(tolerances) - set(figs)) if every_figure else ()):
        out["problems"].append(f"{fig}: the specification gives a tolerance but the bench reports no value")
    return out


def run(cell: str, view: str, corners_arg: str | None = None, results: Path | None = None,
        spec: dict | None = None, build_root: Path | None = None) -> dict:
    """The whole comparison as the report dict (never raises for a failed comparison)."""
    build_root = Path(build_root) if build_root else paths.build_dir()
    cmd = f"python -m covast.independent --cell {cell} --view {view}" + (f" --corners {corners_arg}" if corners_arg else "")
    rep = {"cell": cell, "view": view, "command": cmd, "commit": paths.git_commit(), "model": None,
           "records": [], "problems": [], "passed": False}
    try:
        spec = spec if spec is not None else spec_mod.load_spec()
        c = spec["cells"].get(cell)
        if c is None:
            raise IndependentError(f"no cell {cell!r} in the specification")
        ind = c.get("independent")
        if not ind:
            raise IndependentError(f"the specification names no independent model for {cell}")
        rep["model"] = ind["module"]
        tolerances = ind["tolerances"]
        model = importlib.import_module(ind["module"])
        for need in ("prepare", "predict"):
            if not callable(getattr(model, need, None)):
                raise IndependentError(f"model {ind['module']} has no {need}()")
        res_path = Path(results) if results else build_root / cell / view / "results.json"
        records = read_results(res_path, cell, view)
        ctx = model.prepare(spec, view, build_root)
        # the records the bench owes: each case at its corners (periodic: every corner of the set
        # x every load case; script: the set for rule all, the case's tokens, or the Monte Carlo
        # entry's name for rule monte_carlo)
        cs = spec_mod.cell_spec(spec, cell)
        cs["corners"] = [k.token for k in corners_mod.expand(corners_arg or c["corners"], spec)]
        owed = spec_mod.expected_records(cs)
    except Exception as e:          # nothing to compare: the check fails
        rep["problems"].append(str(e) or type(e).__name__)
        return rep
    seen = set()
    for rec in records:
        r = check_record(rec, model, ctx, tolerances, every_figure=(cs["kind"] == "periodic"))
        key = (r["corner"], r["case"])
        if key in seen:
            r["problems"].append("the bench reports this corner and case twice")
        seen.add(key)
        rep["records"].append(r)
    for corner, case in owed:
        if (corner, case) not in seen:
            rep["problems"].append(f"{corner} {case}: no bench record")
    if cs["kind"] == "script":
        # every figure the bench declares and every figure with a tolerance: reported by some
        # record and compared there
        compared = {f for r in rep["records"] for f in r["tolerance"]}
        declared = {f["name"] for f in cs["bench"]["figures"]}
        for fig in sorted((declared | set(tolerances)) - compared):
            rep["problems"].append(f"{fig}: no record of the bench was compared on it (declared or "
                                   f"given a tolerance, but never reported and predicted)")
    rep["passed"] = not rep["problems"] and all(not r["problems"] for r in rep["records"])
    return rep


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--view", required=True, choices=spec_mod.VIEWS)
    ap.add_argument("--corners", default=None, help="corner set or tokens the results must hold "
                                                    "(default: the cell's corner set)")
    ap.add_argument("--results", type=Path, default=None, help="bench results (default: the build folder's)")
    ap.add_argument("--out", type=Path, default=None, help="report (default: <build>/<cell>/<view>/independent.json)")
    a = ap.parse_args(argv)
    rep = run(a.cell, a.view, a.corners, a.results)
    out = a.out or paths.build_dir() / a.cell / a.view / "independent.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(rep, indent=1) + "\n")
    worst = {}
    for r in rep["records"]:
        for fig, t in r["tolerance"].items():
            share = abs(t["difference"]) / t["allowed"] if t["allowed"] > 0 else math.inf
            if fig not in worst or share > worst[fig][0]:
                worst[fig] = (share, t["difference"], r["corner"], r["case"])
    for fig in sorted(worst):
        s, d, corner, case = worst[fig]
        print(f"  {fig:18s} worst difference {d:+.3g} ({s:.0%} of its tolerance) at {corner} {case}")
    for p in rep["problems"]:
        print(f"  PROBLEM: {p}")
    for r in rep["records"]:
        for p in r["problems"]:
            print(f"  PROBLEM {r['corner']} {r['case']}: {p}")
    n = len(rep["records"])
    print(f"independent {a.cell} {a.view}: {'PASS' if rep['passed'] else 'FAIL'} ({n} records) -> {out}")
    return 0 if rep["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
