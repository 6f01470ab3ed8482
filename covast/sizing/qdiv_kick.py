"""Development measurement of the comparators' kickback on the divider (cell qdiv): not a gate.

    python -m covast.sizing.qdiv_kick --corner tt_27 --threshold 4 [--vdd 1.2] [--offsets mV,...]
                                      [--netlist PATH] [--cmp-netlist PATH] [--tag TEXT]

One transient of the divider's schematic netlist (build/qdiv/netlist/qdiv.spice, from
`python -m covast.sim.netlist --cell qdiv`, or `--netlist`, e.g. the extracted one) with the four
comparators of cell clkcmp (their schematic netlist, default build/clkcmp/netlist/clkcmp.spice,
or `--cmp-netlist`; instance i: INP = Ti, INN = Ri, comparator i's own reference node), EN and
CLK from the divider's sizing file (t_q, t_en, t_clk), VIN one level per period: the threshold's
designed value (the sizing's realized one, scaled with VDD) plus each offset. Per period it
prints the decisions D1..D4 (read 0.2 us after CLK rises), each Ti - Ri just before CLK (the
settled input), and the largest tap and reference node over the pulse and 0.5 us after it (both
CLK edges). The threshold lies between the last offset deciding 0 and the first deciding 1 for
comparator `--threshold`.

Run folder build/qdiv/kick/<corner>_<label>/ (deck, .spiceinit with ngbehavior=hsa as the benches,
ngspice output, waveforms, kick.json); one thread.
"""
from __future__ import annotations

import argparse
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

from covast import corners as corners_mod
from covast import paths

DEFAULT_OFFSETS = (-20, -10, -5, -2, -1, 0, 1, 2, 5, 10, 20)
T_LEAD = 0.2e-6


def deck(corner: str, vdd: float, vins: list[float], sizing: dict, netlist: Path,
         cmp_netlist: Path | None = None) -> str:
    c = corners_mod.parse(corner)
    models = corners_mod.model_include(c.process, paths.build_dir())
    tq, ten, tclk = sizing["t_q_s"], sizing["t_en_s"], sizing["t_clk_s"]
    pw = " ".join(f"{p * tq + 1e-9:.9g} {v!r} {(p + 1) * tq:.9g} {v!r}" for p, v in enumerate(vins))
    lines = ["* qdiv kickback measurement (covast.sizing.qdiv_kick)", f'.include "{models}"',
             f'.include "{netlist}"',
             f'.include "{cmp_netlist or paths.build_dir() / "clkcmp" / "netlist" / "clkcmp.spice"}"',
             f".temp {c.temp!r}", ".option reltol=1e-4",
             f"VVIN VIN 0 PWL(0 {vins[0]!r} {pw})", f"VVDD VDD 0 {vdd!r}", "VVSS VSS 0 0",
             f"VEN EN 0 PULSE(0 {vdd!r} {T_LEAD!r} 2n 2n {ten!r} {tq!r})",
             f"VCLK CLK 0 PULSE(0 {vdd!r} {T_LEAD + tclk!r} 2n 2n {ten - tclk!r} {tq!r})",
             "XDIV VIN EN VDD VSS T1 T2 T3 T4 R1 R2 R3 R4 qdiv"]
    for i in range(1, 5):
        lines.append(f"XC{i} T{i} R{i} CLK D{i} DN{i} VDD VSS clkcmp")
    return "\n".join(lines) + f"""
.control
set num_threads=1
tran 0.1n {len(vins) * tq!r} 0 20n
write kick.raw v(t1) v(t2) v(t3) v(t4) v(r1) v(r2) v(r3) v(r4) v(d1) v(d2) v(d3) v(d4) v(vin)
rusage time
quit 0
.endc
.end
"""


def measure(corner: str, vdd: float, threshold: int | None, offsets_mv: list[float], netlist: Path,
            cmp_netlist: Path | None, tag: str = "", levels: list[float] | None = None) -> dict:
    """One transient (see the module's text). `levels` (V) in place of threshold + offsets: VIN
    levels as given (for the largest tap and reference node at both CLK edges). Returns the record
    written to kick.json; error_bracket_mv is None when the decisions do not cross once."""
    from covast.benches.quant2b import read_raw
    from covast.sizing import qdiv as q
    s = q.load_sizing()
    if levels:
        centre, offs, vins = None, [0.0] * len(levels), [float(v) for v in levels]
        label = "levels_" + "-".join(f"{v:g}" for v in vins) + f"_vdd{vdd:g}" + tag
    else:
        centre = s["predicted"]["thresholds_realized_v"][threshold - 1] * vdd / q.VDD_NOM
        offs = list(offsets_mv)
        vins = [round(centre + o * 1e-3, 6) for o in offs]
        label = f"thr{threshold}_vdd{vdd:g}" + tag
    run = paths.build_dir() / "qdiv" / "kick" / f"{corner}_{label}"
    run.mkdir(parents=True, exist_ok=True)
    for f in ("kick.raw", "kick.json"):
        (run / f).unlink(missing_ok=True)
    (run / "deck.cir").write_text(deck(corner, vdd, vins, s, Path(netlist).resolve(),
                                       Path(cmp_netlist).resolve() if cmp_netlist else None))
    (run / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    proc = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=run, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=1800)
    out = proc.stdout + proc.stderr
    (run / "ngspice.out.txt").write_text(out)
    res = {"corner": corner, "vdd": vdd, "threshold": threshold, "centre_v": centre, "run": str(run),
           "netlist": str(netlist), "cmp_netlist": str(cmp_netlist or "build/clkcmp/netlist/clkcmp.spice"),
           "ok": False, "rows": [], "error_bracket_mv": None}
    if proc.returncode != 0 or not (run / "kick.raw").is_file():
        res["reason"] = f"ngspice failed (exit {proc.returncode})"
        return res
    w = read_raw(run / "kick.raw")
    t = w["time"]
    tq, ten, tclk = s["t_q_s"], s["t_en_s"], s["t_clk_s"]
    rows = []
    for p, (o, v) in enumerate(zip(offs, vins)):
        tc, tf = p * tq + T_LEAD + tclk, p * tq + T_LEAD + ten
        pre = [float(np.interp(tc - 1e-9, t, w[f"v(t{i})"]) - np.interp(tc - 1e-9, t, w[f"v(r{i})"]))
               for i in range(1, 5)]
        d = [int(np.interp(tc + 0.2e-6, t, w[f"v(d{i})"]) > vdd / 2) for i in range(1, 5)]
        win = (t > tc - 1e-9) & (t < tf + 0.5e-6)
        rows.append({"offset_mv": o, "vin": v, "d": d, "pre_v": pre,
                     "tap_max": float(max(w[f"v(t{i})"][win].max() for i in range(1, 5))),
                     "ref_max": float(max(w[f"v(r{i})"][win].max() for i in range(1, 5)))})
    res["rows"] = rows
    res["ok"] = True
    res["tap_max"] = max(r["tap_max"] for r in rows)
    res["ref_max"] = max(r["ref_max"] for r in rows)
    if threshold is not None and not levels:
        k = threshold - 1
        zeros = [r["offset_mv"] for r in rows if r["d"][k] == 0]
        ones = [r["offset_mv"] for r in rows if r["d"][k] == 1]
        lo = max(zeros) if zeros else None
        hi = min(ones) if ones else None
        if lo is not None and hi is not None and lo < hi and all(x < hi for x in zeros) and all(x > lo for x in ones):
            res["error_bracket_mv"] = [lo, hi]
    res["cpu"] = [ln for ln in out.splitlines() if "analysis time" in ln.lower()]
    (run / "kick.json").write_text(json.dumps(res, indent=1) + "\n")
    return res


# the matrix the design note reports: every threshold at the CI corners (VDD 1.2 V) and at VDD 1.1
# and 1.3 V (tt_27); the largest tap and reference node at VIN 3.0 V, VDD 1.3 V at the CI corners
MATRIX = [(c, 1.2) for c in ("tt_27", "ss_m40", "ff_125")] + [("tt_27", 1.1), ("tt_27", 1.3)]
STRESS = [(c, 1.3, [3.0, 3.0]) for c in ("tt_27", "ss_m40", "ff_125")]
MATRIX_OFFSETS = (-10, -5, -3, -2, -1, 0, 1, 2, 3, 5, 10)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt_27")
    ap.add_argument("--threshold", type=int, choices=(1, 2, 3, 4))
    ap.add_argument("--vdd", type=float, default=1.2)
    ap.add_argument("--offsets", default=",".join(str(x) for x in DEFAULT_OFFSETS), help="mV")
    ap.add_argument("--levels", default="", help="V, comma-separated VIN levels in place of --threshold")
    ap.add_argument("--matrix", action="store_true",
                    help="every threshold at MATRIX's corners and VDDs, and the STRESS runs; writes "
                         "build/qdiv/kick/matrix<tag>.json")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--netlist", type=Path, default=paths.build_dir() / "qdiv" / "netlist" / "qdiv.spice",
                    help="the divider's netlist (default build/qdiv/netlist/qdiv.spice)")
    ap.add_argument("--cmp-netlist", type=Path, default=None,
                    help="the comparator's netlist (default build/clkcmp/netlist/clkcmp.spice)")
    ap.add_argument("--tag", default="", help="added to the run folders' names")
    ap.add_argument("--pex", action="store_true",
                    help="the extracted netlist at each corner's RC pair (the specification's rc_pairs): "
                         "build/qdiv/pex/qdiv_pex_<rc>.spice, in place of --netlist")
    a = ap.parse_args(argv)

    def netlist_of(corner):
        if not a.pex:
            return a.netlist
        from covast import spec as spec_mod
        rc = spec_mod.load_spec()["corners"]["rc_pairs"][corner.split("_")[0]]
        return paths.build_dir() / "qdiv" / "pex" / f"qdiv_pex_{rc}.spice"

    if a.matrix:
        import concurrent.futures as cf
        jobs = [(c, v, i, list(MATRIX_OFFSETS), None) for c, v in MATRIX for i in range(1, 5)]
        jobs += [(c, v, None, [], lv) for c, v, lv in STRESS]
        with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
            res = list(ex.map(lambda j: measure(j[0], j[1], j[2], j[3], netlist_of(j[0]), a.cmp_netlist, a.tag, j[4]),
                              jobs))
        bad = 0
        for r in res:
            if not r["ok"]:
                bad += 1
                print(f"{r['corner']} VDD {r['vdd']} threshold {r['threshold']}: FAILED {r.get('reason')}")
            elif r["threshold"] is None:
                print(f"{r['corner']} VDD {r['vdd']} VIN 3.0 V: largest tap {r['tap_max']:.4f} V, "
                      f"reference node {r['ref_max']:.4f} V (pulse and both CLK edges)")
            else:
                b = r["error_bracket_mv"]
                if b is None:
                    bad += 1
                print(f"{r['corner']} VDD {r['vdd']} threshold {r['threshold']}: error "
                      + (f"{b[0]:+g} .. {b[1]:+g} mV" if b else "NO SINGLE CROSSING")
                      + f"; largest tap {r['tap_max']:.3f} V, reference node {r['ref_max']:.3f} V")
        out = paths.build_dir() / "qdiv" / "kick" / f"matrix{a.tag}.json"
        out.write_text(json.dumps({"netlist": "pex (rc_pairs)" if a.pex else str(a.netlist), "cmp_netlist": str(a.cmp_netlist),
                                   "commit": paths.git_commit(), "records": res}, indent=1) + "\n")
        print(f"wrote {out}")
        return 1 if bad else 0
    levels = [float(x) for x in a.levels.split(",")] if a.levels else None
    if levels is None and a.threshold is None:
        ap.error("give --threshold, --levels or --matrix")
    r = measure(a.corner, a.vdd, a.threshold, [float(x) for x in a.offsets.split(",")], netlist_of(a.corner),
                a.cmp_netlist, a.tag, levels)
    if not r["ok"]:
        print(f"qdiv kick: {r['reason']}, see {r['run']}")
        return 1
    for row in r["rows"]:
        print(f"offset {row['offset_mv']:+7.2f} mV vin {row['vin']:.5f} D={row['d']} Ti-Ri before CLK (mV) "
              + " ".join(f"{x * 1e3:+8.2f}" for x in row["pre_v"])
              + f"  tap max {row['tap_max']:.3f} V, Ri max {row['ref_max']:.3f} V")
    if levels:
        return 0
    b = r["error_bracket_mv"]
    print(f"threshold {a.threshold} at {a.corner}, VDD {a.vdd} V: error (referred to VIN) between "
          f"{b[0]} and {b[1]} mV" if b else f"threshold {a.threshold}: no single crossing inside the offsets")
    return 0 if b else 1


if __name__ == "__main__":
    sys.exit(main())
