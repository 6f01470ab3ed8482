"""The specification gate of a cell: its bench results judged against the specification file.

`python -m covast.check --cell <cell> --views sch [--corners ci|release|tok,...]`
reads build/<cell>/<view>/results.json for each view, judges every check of the
cell's section of the specification (covast.verdict.judge_cell: window, abs_max, max, min
and report checks) over the records the bench owes (each case at its corners: the corner set,
default the cell's own set from the specification, the case's own tokens, or the cell's
Monte Carlo entry), prints one line per check and
writes build/<cell>/signoff/spec_<views>.json. It exits 1 when any gating check fails
or cannot be judged (a missing results file, record or figure is a failure, never a
pass), 2 when the specification or the arguments cannot be used.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from covast import corners as corners_mod
from covast import spec as spec_mod
from covast import verdict
from covast.paths import build_dir


def judge(spec, cell: str, views: list[str], corner_tokens: list[str] | None, build_root: Path):
    c = dict(spec_mod.cell_spec(spec, cell))
    unknown = [v for v in views if v not in c["views"]]
    if unknown:
        raise spec_mod.SpecError(f"cell {cell} has no view(s) {unknown}; known: {c['views']}")
    c["views"] = list(views)
    if corner_tokens is not None:
        c["corners"] = list(corner_tokens)
    results = {v: verdict.read_json(build_root / cell / v / "results.json") for v in views}
    return verdict.judge_cell(spec, c, results)


def render(checks) -> list[str]:
    lines = []
    for r in checks:
        tag = ("PASS" if r.passed else "FAIL") if r.gating else ("REPORT" if r.passed else "NOFIGURE")
        val = "none" if r.worst_value is None else f"{r.worst_value:.6g}"
        lim = "" if r.limit is None else f" limit {r.side} {r.limit:.6g} ({r.basis})"
        mar = "" if r.margin is None else f" margin {r.margin:+.4g}"
        where = "" if r.corner is None else f" at {r.view} {r.corner}/{r.case}"
        why = f" - {r.reason}" if r.reason else ""
        lines.append(f"{tag} {r.name}: worst {val}{where}{lim}{mar}{why}")
    return lines


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="judge a cell's bench results against the specification")
    ap.add_argument("--cell", required=True)
    ap.add_argument("--views", required=True, help="comma-separated, e.g. sch or sch,pex")
    ap.add_argument("--corners", default=None, help="corner set name or tokens (default: the cell's set)")
    ap.add_argument("--build-root", type=Path, default=None)
    a = ap.parse_args(argv)
    root = a.build_root or build_dir()
    try:
        spec = spec_mod.load_spec()
        views = [v.strip() for v in a.views.split(",") if v.strip()]
        toks = None
        if a.corners:
            toks = [c.token for c in corners_mod.expand(a.corners, spec)]
        checks = judge(spec, a.cell, views, toks, root)
    except (spec_mod.SpecError, corners_mod.CornerError) as e:
        print(f"CHECK FAILED: {e}", file=sys.stderr)
        return 2
    lines = render(checks)
    print("\n".join(lines))
    failed = [r for r in checks if r.gating and not r.passed]
    out = root / a.cell / "signoff" / f"spec_{'_'.join(views)}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({
        "gate": "spec", "cell": a.cell, "views": views, "passed": not failed,
        "checks": [r.__dict__ for r in checks],
    }, indent=1, default=str) + "\n")
    if failed:
        print(f"SPEC GATE FAILED: {len(failed)} gating check(s) missed: "
              + ", ".join(r.name for r in failed))
        return 1
    print(f"SPEC GATE PASSED: {sum(r.gating for r in checks)} gating checks")
    return 0


if __name__ == "__main__":
    sys.exit(main())
