"""Development measurement of the comparators' kickback on the divider (cell qdiv): not a gate.

    python -m covast.sizing.qdiv_kick --corner tt_27 --threshold 4 [--vdd 1.2] [--offsets mV,...]
                                      [--riso L_um --ciso units]

One transient of the divider's schematic netlist (build/qdiv/netlist/qdiv.spice, from
`python -m covast.sim.netlist --cell qdiv`) with the four comparators of cell clkcmp (their
schematic netlist, build/clkcmp/netlist/clkcmp.spice; instance i: INP = Ti, INN = VREF), EN and
CLK from the divider's sizing file (t_q, t_en, t_clk), VIN one level per period: the threshold's
designed value (the sizing's realized one) plus each offset. Per period it prints the decisions
D1..D4 (read 0.2 us after CLK rises), each Ti - VREF just before CLK (the settled input), and the
largest tap and VREF over the pulse and 0.5 us after it (both CLK edges). The threshold lies
between the last offset deciding 0 and the first deciding 1 for comparator `--threshold`.

`--riso L --ciso k` measures a variant that is not the cell: each comparator's INN on its own
node VRi, joined to VREF by one res_xhigh_po_5p73 device of length L and holding k MIM units of
the divider's unit size (the cell's one VREF port cannot give the comparators separate nodes;
this is what a divider with four reference outputs would do).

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


def deck(corner: str, vdd: float, vins: list[float], sizing: dict, riso: float, ciso: int) -> str:
    c = corners_mod.parse(corner)
    models = corners_mod.model_include(c.process, paths.build_dir())
    tq, ten, tclk = sizing["t_q_s"], sizing["t_en_s"], sizing["t_clk_s"]
    cp = sizing["caps"]
    pw = " ".join(f"{p * tq + 1e-9:.9g} {v!r} {(p + 1) * tq:.9g} {v!r}" for p, v in enumerate(vins))
    lines = ["* qdiv kickback measurement (covast.sizing.qdiv_kick)", f'.include "{models}"',
             f'.include "{paths.build_dir() / "qdiv" / "netlist" / "qdiv.spice"}"',
             f'.include "{paths.build_dir() / "clkcmp" / "netlist" / "clkcmp.spice"}"',
             f".temp {c.temp!r}", ".option reltol=1e-4",
             f"VVIN VIN 0 PWL(0 {vins[0]!r} {pw})", f"VVDD VDD 0 {vdd!r}", "VVSS VSS 0 0",
             f"VEN EN 0 PULSE(0 {vdd!r} {T_LEAD!r} 2n 2n {ten!r} {tq!r})",
             f"VCLK CLK 0 PULSE(0 {vdd!r} {T_LEAD + tclk!r} 2n 2n {ten - tclk!r} {tq!r})",
             "XDIV VIN EN VDD VSS T1 T2 T3 T4 VREF qdiv"]
    for i in range(1, 5):
        inn = "VREF"
        if riso > 0:
            inn = f"VR{i}"
            lines.append(f"XRI{i} VREF VR{i} VSS sky130_fd_pr__res_xhigh_po_5p73 L={riso!r}")
            lines += [f"XCI{i}_{k} VR{i} VSS sky130_fd_pr__cap_mim_m3_1 W={cp['W']} L={cp['L']}" for k in range(ciso)]
        lines.append(f"XC{i} T{i} {inn} CLK D{i} DN{i} VDD VSS clkcmp")
    return "\n".join(lines) + f"""
.control
set num_threads=1
tran 0.1n {len(vins) * tq!r} 0 20n
write kick.raw v(t1) v(t2) v(t3) v(t4) v(vref) v(d1) v(d2) v(d3) v(d4) v(vin)
rusage time
quit 0
.endc
.end
"""


def main(argv=None) -> int:
    from covast.benches.quant2b import read_raw
    from covast.sizing import qdiv as q
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt_27")
    ap.add_argument("--threshold", type=int, choices=(1, 2, 3, 4), required=True)
    ap.add_argument("--vdd", type=float, default=1.2)
    ap.add_argument("--offsets", default=",".join(str(x) for x in DEFAULT_OFFSETS), help="mV")
    ap.add_argument("--riso", type=float, default=0.0)
    ap.add_argument("--ciso", type=int, default=0)
    a = ap.parse_args(argv)
    s = q.load_sizing()
    centre = s["predicted"]["thresholds_realized_v"][a.threshold - 1] * a.vdd / q.VDD_NOM
    offs = [float(x) for x in a.offsets.split(",")]
    vins = [round(centre + o * 1e-3, 6) for o in offs]
    label = f"thr{a.threshold}_vdd{a.vdd:g}" + (f"_riso{a.riso:g}_c{a.ciso}" if a.riso > 0 else "")
    run = paths.build_dir() / "qdiv" / "kick" / f"{a.corner}_{label}"
    run.mkdir(parents=True, exist_ok=True)
    (run / "kick.raw").unlink(missing_ok=True)
    (run / "deck.cir").write_text(deck(a.corner, a.vdd, vins, s, a.riso, a.ciso))
    (run / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    proc = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=run, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=1800)
    out = proc.stdout + proc.stderr
    (run / "ngspice.out.txt").write_text(out)
    if proc.returncode != 0 or not (run / "kick.raw").is_file():
        print(f"qdiv kick: ngspice failed (exit {proc.returncode}), see {run}")
        return 1
    w = read_raw(run / "kick.raw")
    t = w["time"]
    tq, ten, tclk = s["t_q_s"], s["t_en_s"], s["t_clk_s"]
    rows = []
    for p, (o, v) in enumerate(zip(offs, vins)):
        tc, tf = p * tq + T_LEAD + tclk, p * tq + T_LEAD + ten
        pre = [float(np.interp(tc - 1e-9, t, w[f"v(t{i})"]) - np.interp(tc - 1e-9, t, w["v(vref)"]))
               for i in range(1, 5)]
        d = [int(np.interp(tc + 0.2e-6, t, w[f"v(d{i})"]) > a.vdd / 2) for i in range(1, 5)]
        win = (t > tc - 1e-9) & (t < tf + 0.5e-6)
        rows.append({"offset_mv": o, "vin": v, "d": d, "pre_v": pre,
                     "tap_max": float(max(w[f"v(t{i})"][win].max() for i in range(1, 5))),
                     "vref_max": float(w["v(vref)"][win].max())})
        print(f"offset {o:+7.2f} mV vin {v:.5f} D={d} Ti-VREF before CLK (mV) "
              + " ".join(f"{x * 1e3:+8.2f}" for x in pre) + f"  tap max {rows[-1]['tap_max']:.3f} V")
    k = a.threshold - 1
    zeros = [r["offset_mv"] for r in rows if r["d"][k] == 0]
    ones = [r["offset_mv"] for r in rows if r["d"][k] == 1]
    lo = max(zeros) if zeros else None
    hi = min(ones) if ones else None
    ok = lo is not None and hi is not None and lo < hi and all(x < hi for x in zeros) and all(x > lo for x in ones)
    res = {"corner": a.corner, "vdd": a.vdd, "threshold": a.threshold, "centre_v": centre,
           "riso_um": a.riso, "ciso_units": a.ciso, "rows": rows,
           "error_bracket_mv": [lo, hi] if ok else None,
           "cpu": [ln for ln in out.splitlines() if "analysis time" in ln.lower()]}
    (run / "kick.json").write_text(json.dumps(res, indent=1) + "\n")
    print(f"threshold {a.threshold} at {a.corner}, VDD {a.vdd} V: error (referred to VIN) between "
          f"{lo} and {hi} mV" if ok else f"threshold {a.threshold}: no single crossing inside the offsets")
    return 0


if __name__ == "__main__":
    sys.exit(main())
