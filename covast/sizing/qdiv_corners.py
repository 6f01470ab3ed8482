"""Development check (not a gate): the divider's realized thresholds at every release corner.

    python -m covast.sizing.qdiv_corners

For each corner of the release set and each threshold i, one operating point of the schematic
netlist (build/qdiv/netlist/qdiv.spice) with EN high, VDD 1.2 V and VIN at the sizing's realized
threshold i: threshold_i = VREF x VIN / V(Ti) (the taps are linear in VIN to first order). Prints
the tt_27 thresholds against the statemap's and every corner's shift from tt_27. Run folders
build/qdiv/corner_thr/<corner>/, one thread, ngbehavior=hsa.
"""
import subprocess
from covast import corners as cm, paths
from covast.sizing import qdiv as q


def main():
    s = q.load_sizing()
    thr = s["predicted"]["thresholds_realized_v"]; tgt = s["thresholds_target_v"]
    out = {}
    for tok in q.release_corners():
        c = cm.parse(tok); mod = cm.model_include(c.process, paths.build_dir())
        run = paths.build_dir() / "qdiv" / "corner_thr" / tok; run.mkdir(parents=True, exist_ok=True)
        res = []
        for i, v in enumerate(thr):
            lines = [f'.include "{mod}"', f'.include "{paths.build_dir()}/qdiv/netlist/qdiv.spice"', f".temp {c.temp}",
                     f"VVIN VIN 0 {v}", "VVDD VDD 0 1.2", "VEN EN 0 1.2", "XDIV VIN EN VDD 0 T1 T2 T3 T4 VREF qdiv",
                     ".control", "set num_threads=1", "op", f"print v(t{i+1}) v(vref)", ".endc", ".end"]
            (run / f"t{i}.cir").write_text("\n".join(lines) + "\n")
            (run / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
            p = subprocess.run(["ngspice", "-b", f"t{i}.cir"], cwd=run, capture_output=True, text=True)
            vals = {}
            for ln in p.stdout.splitlines():
                if "=" in ln and ln.strip().startswith("v("):
                    k, x = ln.split("="); vals[k.strip()] = float(x)
            if p.returncode != 0 or f"v(t{i+1})" not in vals or "v(vref)" not in vals:
                print(f"qdiv corners: ngspice failed at {tok}, threshold {i + 1} (see {run})")
                return 1
            ti, vr = vals[f"v(t{i+1})"], vals["v(vref)"]
            res.append(vr * v / ti)          # the taps are linear in VIN to first order
        out[tok] = res
    nom = out["tt_27"]
    print("tt_27 thresholds (V):", " ".join(f"{x:.5f}" for x in nom), " vs statemap (mV):", " ".join(f"{(x-t)*1e3:+.3f}" for x, t in zip(nom, tgt)))
    for tok, r in out.items():
        print(f"{tok:8s} shift vs tt_27 (mV): " + " ".join(f"{(x-n)*1e3:+.3f}" for x, n in zip(r, nom)))

    return 0


if __name__ == "__main__":
    raise SystemExit(main())
