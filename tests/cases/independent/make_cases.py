"""Write this folder's case files from a build folder that ran `make sim pex` (CI corners).

    .venv/bin/python tests/cases/independent/make_cases.py BUILD [--sizing cells/ladder21/sizing.json]

sch_results.json, pex_results.json: the bench's records (corner, case, status, reason, figures)
as the bench wrote them. sizing.json: the sizing file the run's netlists follow (default the
committed one). pex_caps.json: per RC corner, what the independent model reads from the
extraction (its report's mode, substrate node and per_net capacitances; every capacitor
between the model's nodes and rails summed per net pair; and the extracted wiring of each
switch's path as the model computes it from the reduced R+C netlist, 'source' and 'drain' in
ohm). The extraction's netlists are not stored (extraction output is never committed): the
test writes, per RC corner, a netlist with these capacitors and, for the wiring, an
equivalent network (each switch's fingers between a source node and a drain node of their
own, one resistor from the rail's port to the source node and one from the drain node to a
node that holds all the flying capacitor's units on that plate), whose resistances between
the model's terminal groups are exactly the stored ones.
"""
from __future__ import annotations

import argparse
import json
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from covast import spec as spec_mod  # noqa: E402
from covast.sizing import ladder21_model as model  # noqa: E402

HERE = Path(__file__).resolve().parent
CELL = model.CELL


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("build", type=Path)
    ap.add_argument("--sizing", type=Path, default=ROOT / "cells" / CELL / "sizing.json")
    ap.add_argument("--at", default=None, help="what the run was made at, when its results name no commit "
                                               "(a work tree with changes the bench does not read)")
    a = ap.parse_args(argv)
    b = a.build.resolve()

    def at(res):
        c = str(res.get("commit") or "")
        if len(c) == 40 and all(x in "0123456789abcdef" for x in c):
            return f"commit {c[:7]}"
        if a.at:
            return a.at
        raise SystemExit(f"the results name no commit ({c!r}): say what the run was made at (--at)")
    for view in ("sch", "pex"):
        res = json.loads((b / CELL / view / "results.json").read_text())
        out = {"cell": res["cell"], "view": res["view"],
               "comment": f"Extract of the bench's results.json ({view} view, CI corners) from `make sim pex` "
                          f"at {at(res)} (sizing: tests/cases/independent/sizing.json); "
                          "figures as the bench wrote them.",
               "records": [{k: r.get(k) for k in ("corner", "case", "status", "reason", "figures")}
                           for r in res["records"]]}
        (HERE / f"{view}_results.json").write_text(json.dumps(out, indent=1) + "\n")
    shutil.copy(a.sizing, HERE / "sizing.json")
    spec = spec_mod.load_spec()
    ctx = model.prepare(spec, "pex", b, HERE / "sizing.json")
    corners = {}
    for rc in sorted(set(spec["corners"]["rc_pairs"].values())):
        f = b / CELL / "signoff" / f"pex_{rc}.json"
        if not f.is_file():
            continue
        rep = json.loads(f.read_text())
        par = model._pex_caps(b, rc, ctx["sizes"], ctx["n_fly"])
        nets = model.SWITCHING_NETS + ("VMID",) + model.GATE_NETS["upper"] + model.GATE_NETS["lower"] + model.INPUT_NETS
        corners[rc] = {
            "mode": rep["mode"], "substrate_node": rep["substrate_node"],
            "per_net": {n: {k: rep["per_net"][n][k] for k in ("ground_fF", "coupling_fF", "total_fF")} for n in nets},
            "pairs": [[x, y, round(v * 1e15, 6)] for (x, y), v in sorted(par["pairs"].items())],
            "wiring_ohm": {k: {s: round(v, 6) for s, v in w.items()} for k, w in par["wiring"].items()},
        }
    text = {"comment": "What the independent model reads from the extraction at each RC corner, from `make sim pex` "
                       f"at the run the results files name ({corners and next(iter(corners.values()))['mode']} view): "
                       "per_net as the extraction report gives it for the nets the model reads, every capacitor "
                       "between the model's nodes and rails (fF) summed per net pair from the extracted netlist, and "
                       "the wiring resistance of each switch's path (ohm, rail port to source terminals and drain "
                       "terminals to the flying capacitor's units) as the model computes it from the reduced R+C "
                       "netlist. Written by make_cases.py; the test writes a report and an equivalent netlist of "
                       "these values into its build folder.",
            "corners": corners}
    (HERE / "pex_caps.json").write_text(json.dumps(text, indent=1) + "\n")
    print(f"cases written from {b}: RC corners {', '.join(corners)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
