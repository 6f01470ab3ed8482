"""CI time per cell: what each cell's sign-off and planted faults cost in a test run.

The sign-off test and the fault tests call `record(cell, what, seconds)`, which writes one
small JSON file per step under <repo>/build/ci-time/ (build output, never committed);
`python -m covast.citime [--total-s N]` prints, per cell, the sign-off time, the faults'
time and their sum, and the whole run's time when given. The statement of work's 60-minute
limit on CI is printed beside them as a figure: it gates nothing (the clock is never a gate;
a time-out of a step is a failure of that step).
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from collections import defaultdict
from pathlib import Path

from covast import paths

LIMIT_S = 60 * 60   # the statement of work: CI "ends within 60 minutes"


def folder() -> Path:
    return paths.REPO / "build" / "ci-time"


def record(cell: str, what: str, seconds: float) -> Path:
    d = folder()
    d.mkdir(parents=True, exist_ok=True)
    p = d / (re.sub(r"[^A-Za-z0-9_.-]+", "_", f"{cell}__{what}") + ".json")
    p.write_text(json.dumps({"cell": cell, "what": what, "seconds": round(float(seconds), 1)}) + "\n")
    return p


def summary(entries: list[dict]) -> dict:
    """{cell: {"signoff": s, "faults": s, "n_faults": n, "has_signoff": bool}} from recorded entries."""
    out: dict = defaultdict(lambda: {"signoff": 0.0, "faults": 0.0, "n_faults": 0, "has_signoff": False})
    for e in entries:
        c = out[e["cell"]]
        if e["what"] == "signoff":
            c["signoff"] += e["seconds"]
            c["has_signoff"] = True
        elif e["what"].startswith("fault "):
            c["faults"] += e["seconds"]
            c["n_faults"] += 1
        else:
            raise ValueError(f"unknown CI time entry {e['what']!r}")
    return dict(out)


def read(d: Path | None = None) -> list[dict]:
    d = d or folder()
    entries = []
    for p in sorted(d.glob("*.json")) if d.is_dir() else []:
        e = json.loads(p.read_text())
        if not (isinstance(e, dict) and isinstance(e.get("cell"), str) and isinstance(e.get("what"), str)
                and isinstance(e.get("seconds"), (int, float))):
            raise ValueError(f"{p}: not a CI time entry")
        entries.append(e)
    return entries


def lines(entries: list[dict], total_s: float | None = None) -> list[str]:
    out = []
    for cell, c in sorted(summary(entries).items()):
        so = f"{c['signoff']:.0f} s" if c["has_signoff"] else "not recorded"
        out.append(f"CI TIME cell {cell}: sign-off {so}, {c['n_faults']} planted faults "
                   f"{c['faults']:.0f} s, together {c['signoff'] + c['faults']:.0f} s")
    if total_s is not None:
        out.append(f"CI TIME total: {total_s:.0f} s of the statement of work's {LIMIT_S // 60} minutes "
                   f"({100 * total_s / LIMIT_S:.0f} %; printed, gates nothing)")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m covast.citime", description=__doc__.split("\n\n")[0])
    ap.add_argument("--total-s", type=float, default=None, help="the whole CI run's time so far, s")
    ap.add_argument("--clear", action="store_true", help="delete the recorded entries (start of a run)")
    a = ap.parse_args(argv)
    if a.clear:
        for p in folder().glob("*.json") if folder().is_dir() else []:
            p.unlink()
        return 0
    try:
        entries = read()
    except (ValueError, OSError) as e:
        print(f"CI TIME: cannot read the recorded times: {e}", file=sys.stderr)
        return 2
    if not entries:
        print("CI TIME: no sign-off or fault time was recorded (did the tests run?)", file=sys.stderr)
        return 2
    print("\n".join(lines(entries, a.total_s)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
