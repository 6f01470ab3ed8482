"""Bench runner: corners x cases of a cell's bench on one view (schematic or extracted).

    python -m covast.sim.run --cell ladder21 --view sch|pex --corners ci|release|<token,...>
                             [--cases all|<case,...>] [--jobs N] [--netlist PATH]

For each corner and case it writes a run folder <build>/<cell>/<view>/runs/<corner>_<case>/
holding the deck, a .spiceinit, ngspice's output, nodes.npz (time and every DUT node
voltage over the whole run, keys as ngspice names the nodes in lower case, e.g. 'vtop',
'x1.ta'), sources.npz (the bench sources' currents) and run.json. The deck includes the
corner's model file, the DUT netlist and the bench body and control script from
benches/<cell>/ unchanged; only a .param line and .temp differ between runs.

A run is "ok" only when: ngspice exits 0, its output shows the settings taken from the
.spiceinit (one thread, ngbehavior=hsa), no error line appears, every figure is printed,
the end sentinel and the waveform file are there, the figures computed independently
in Python from the waveforms (covast.sim.measure) agree with ngspice's, the last two
windows agree (settled) and the energy balance holds. Anything else is "failed" with a
reason. A run still going after the bench's generous timeout is killed and failed.

results.json (in <build>/<cell>/<view>/) records every run:
  {"cell", "view", "command", "commit", "records": [{"corner", "case", "status",
   "reason", "figures": {...}}]}
where figures are ngspice's values. The exit status is non-zero when any run failed;
the limits are applied elsewhere.
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import hashlib
import json
import math
import re
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from covast import corners as corners_mod
from covast import paths
from covast import spec as spec_mod
from covast.sim import measure as meas
from covast.sim import netlist as nl
from covast.signoff.pex import pex_netlist

SPICEINIT = """\
* written by covast.sim.run for one run folder
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set strict_errorhandling
optran 1 1 1 0 0 0
"""
# Lines of ngspice output that mean the run cannot be trusted even with exit status 0.
ERROR_PATTERNS = [re.compile(p, re.I) for p in (
    r"timestep too small", r"\berror\b", r"\bfailed\b", r"\baborted\b", r"singular matrix",
    r"no such vector", r"unknown (?:parameter|model|subckt)", r"could not find",
    r"not found", r"cannot", r"can't", r"gmin stepping", r"source stepping",
    r"too many iterations", r"no convergence", r"fatal", r"undefined",
)]
AUX_KEYS = ("aux_v_stack_mean", "aux_v_lower_mean_prev", "aux_p_src_top", "aux_p_src_ph", "aux_p_load")
WINDOW_KEYS = ("t_w1a", "t_w1b", "t_w2a", "t_w2b")
PORT_NODES = tuple(p.lower() for p in nl.PORTS)
SOURCE_CURRENTS = ("i(vtop)", "i(vvss)", "i(bp1u)", "i(bp2u)", "i(bp1l)", "i(bp2l)")


class BenchError(RuntimeError):
    """The bench definition or its inputs cannot be used."""


# --------------------------------------------------------------------------- bench definition
def bench_dir(cell: str) -> Path:
    return paths.BENCHES / cell


def load_bench(cell: str) -> dict:
    """The bench's own counts and files (benches/<cell>/bench.json). The conditions (VTOP,
    load currents, cases, corner sets) are the specification's, read by `plan`."""
    f = bench_dir(cell) / "bench.json"
    if not f.is_file():
        raise BenchError(f"no bench definition {f}")
    try:
        b = json.loads(f.read_text())
    except json.JSONDecodeError as e:
        raise BenchError(f"{f} does not parse: {e}") from e
    if not isinstance(b, dict):
        raise BenchError(f"{f}: not an object")
    need_num = ("t_edge_s", "t_off_periods", "settle_tol_v", "timeout_s")
    need_int = ("n_settle", "n_win", "steps_per_period")
    known = set(need_num) | set(need_int) | {"comment", "body", "control"}
    unknown = set(b) - known
    if unknown:
        raise BenchError(f"{f}: unknown keys {sorted(unknown)}")
    for k in need_num:
        v = b.get(k)
        if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v) or v <= 0:
            raise BenchError(f"{f}: {k} missing or not a positive number")
    for k in need_int:
        v = b.get(k)
        if not isinstance(v, int) or isinstance(v, bool) or v < 1:
            raise BenchError(f"{f}: {k} missing or not a positive integer")
    if not b["t_off_periods"] < 1:
        raise BenchError(f"{f}: t_off_periods must be below one period")
    for k in ("body", "control"):
        p = bench_dir(cell) / str(b.get(k, ""))
        if not b.get(k) or not p.is_file():
            raise BenchError(f"{f}: {k} file {p} does not exist")
    return b


def plan(cell: str, corners_arg: str, cases_arg: str, spec: dict) -> dict:
    """Corners, cases and conditions from the specification: {'corners': [Corner],
    'cases': {case: (i_up, i_lo)}, 'vtop_v': float}."""
    try:
        c = spec["cells"][cell]
        vtop = c["conditions"]["vtop"]["value"]
        c_load = c["conditions"].get("load_decoupling", {"value": 0.0})["value"]
        spec_cases = list(c["conditions"]["loads"]["cases"])
    except (KeyError, TypeError) as e:
        raise BenchError(f"the specification has no bench conditions for cell {cell}: {e}") from None
    if cases_arg == "all":
        names = spec_cases
    else:
        names = [x.strip() for x in cases_arg.split(",") if x.strip()]
        unknown = [x for x in names if x not in spec_cases]
        if unknown or not names:
            raise BenchError(f"unknown case(s) {unknown or cases_arg!r}; known: {', '.join(spec_cases)}")
        if len(set(names)) != len(names):
            raise BenchError("a case is named twice")
    cases = {n: tuple(float(i) for i in spec_mod.imbalance_loads(spec, n)) for n in names}
    return {"corners": corners_mod.expand(corners_arg, spec), "cases": cases, "vtop_v": float(vtop),
            "c_load": float(c_load)}


# --------------------------------------------------------------------------- deck
def write_run_folder(folder: Path, *, cell: str, corner, case: str, model_file: Path, dut: Path,
                     bench: dict, sizing: dict, vtop_v: float, i_up: float, i_lo: float,
                     c_load: float = 0.0) -> dict:
    """Write .spiceinit and deck.cir; return the run's conditions."""
    folder.mkdir(parents=True, exist_ok=True)
    f_sw, t_dead = float(sizing["f_sw_hz"]), float(sizing["t_dead_s"])
    t_per = 1.0 / f_sw
    if not 0 < t_dead + bench["t_edge_s"] < t_per / 4:
        raise BenchError(f"dead time {t_dead} s and edge {bench['t_edge_s']} s do not fit a period of {t_per} s")
    params = {
        "vtop_v": vtop_v, "i_up": i_up, "i_lo": i_lo, "c_load": c_load, "f_sw": f_sw, "t_dead": t_dead,
        "t_edge": bench["t_edge_s"], "n_settle": bench["n_settle"], "n_win": bench["n_win"],
        "steps_per_period": bench["steps_per_period"], "t_off": bench["t_off_periods"],
    }
    bd = bench_dir(cell)
    deck = [
        f"* {cell} bench, corner {corner.token} (kit section {corner.section}), case {case} (written by covast.sim.run)",
        f'.include "{model_file}"',
        f'.include "{dut}"',
        ".param " + " ".join(f"{k}={v!r}" for k, v in params.items()),
        f".temp {corner.temp!r}",
        f'.include "{bd / bench["body"]}"',
        f'.include "{bd / bench["control"]}"',
        ".end",
    ]
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.cir").write_text("\n".join(deck) + "\n")
    off = bench["t_off_periods"]
    n_s, n_w = bench["n_settle"], bench["n_win"]
    return {
        "corner": corner.token, "section": corner.section, "temp_c": corner.temp, "case": case,
        "i_up": i_up, "i_lo": i_lo, "c_load": c_load, "f_sw_hz": f_sw, "t_dead_s": t_dead, "vtop_v": vtop_v,
        "t_prev_start": t_per * (n_s + off), "t_prev_stop": t_per * (n_s + n_w + off),
        "t_start": t_per * (n_s + n_w + off), "t_stop": t_per * (n_s + 2 * n_w + off),
    }


# --------------------------------------------------------------------------- ngspice output
def parse_output(text: str) -> tuple[dict, list[str]]:
    """Figures printed between the sentinels, and every problem found in the output."""
    problems = []
    if not re.search(r"^COVAST_SETTINGS num_threads=1 ngbehavior=hsa\s*$", text, re.M):
        problems.append("settings line missing or wrong (the .spiceinit was not read: need num_threads=1, ngbehavior=hsa)")
    for line in text.splitlines():
        if line.startswith("COVAST_"):
            continue
        for pat in ERROR_PATTERNS:
            if pat.search(line):
                problems.append(f"ngspice output: {line.strip()[:200]}")
                break
    m = re.search(r"^COVAST_FIGURES_BEGIN\s*$(.*?)^COVAST_FIGURES_END\s*$", text, re.M | re.S)
    values: dict = {}
    if not m:
        problems.append("figure block missing")
    else:
        for line in m.group(1).splitlines():
            s = line.strip()
            if not s:
                continue
            mm = re.fullmatch(r"([a-z_0-9]+)\s*=\s*(\S+)", s)
            if not mm:
                problems.append(f"unparsed line in the figure block: {s[:200]}")
                continue
            try:
                values[mm.group(1)] = float(mm.group(2))
            except ValueError:
                problems.append(f"figure {mm.group(1)} is not a number: {mm.group(2)}")
        for k in meas.FIGURES + AUX_KEYS + WINDOW_KEYS:
            if k not in values:
                problems.append(f"figure {k} missing from ngspice's output")
            elif not math.isfinite(values[k]):
                problems.append(f"figure {k} is {values[k]}")
    if not re.search(r"^COVAST_END\s*$", text, re.M):
        problems.append("end sentinel missing: the control script did not finish")
    return values, problems


def read_raw(path: Path) -> dict:
    """ngspice binary raw file (one real plot) -> {vector name: array}."""
    data = Path(path).read_bytes()
    key = b"Binary:\n"
    i = data.find(key)
    if i < 0:
        raise BenchError(f"{path}: not a binary raw file")
    nvar = npts = None
    names: list[str] = []
    in_vars = False
    flags = ""
    for line in data[:i].decode(errors="replace").splitlines():
        if line.startswith("Flags:"):
            flags = line.split(":", 1)[1].strip()
        elif line.startswith("No. Variables:"):
            nvar = int(line.split(":", 1)[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":", 1)[1])
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.startswith("\t"):
            names.append(line.split("\t")[2])
    if "complex" in flags or nvar is None or npts is None or len(names) != nvar:
        raise BenchError(f"{path}: raw header not understood (flags {flags!r}, {nvar} vars, {len(names)} names)")
    arr = np.frombuffer(data[i + len(key):], dtype="<f8")
    if arr.size != nvar * npts:
        raise BenchError(f"{path}: {arr.size} values, expected {nvar} x {npts}")
    arr = arr.reshape(npts, nvar)
    return {n: arr[:, k].copy() for k, n in enumerate(names)}


def split_waves(raw: dict) -> tuple[dict, dict]:
    """(DUT node voltages, bench source currents), each with 'time'. Node names lower case
    without v(...); bench-only nodes (the unit phases) and device-internal nodes
    (names with '#') are left out."""
    if "time" not in raw:
        raise BenchError("raw file has no time vector")
    nodes = {"time": raw["time"]}
    currents = {"time": raw["time"]}
    for name, v in raw.items():
        m = re.fullmatch(r"v\((.+)\)", name)
        if m:
            n = m.group(1).lower()
            if "#" in n:
                continue
            if n in PORT_NODES or n.startswith("x1."):
                nodes[n] = v
        elif name.lower() in SOURCE_CURRENTS:
            currents[name.lower()] = v
    missing = [p for p in PORT_NODES if p not in nodes] + [c for c in SOURCE_CURRENTS if c not in currents]
    if missing:
        raise BenchError(f"raw file lacks {', '.join(missing)}")
    return nodes, currents


def check_run(values: dict, waves: dict, cond: dict, bench: dict) -> tuple[dict, list[str]]:
    """Python figures and every disagreement or failed check (empty list: the run is good)."""
    py = meas.measure(waves, cond)
    problems = meas.compare(values, py)
    # the window ngspice used must be the one the runner computed
    for k_ng, k_py in (("t_w2a", "t_start"), ("t_w2b", "t_stop"), ("t_w1a", "t_prev_start"), ("t_w1b", "t_prev_stop")):
        if k_ng in values and not math.isclose(values[k_ng], cond[k_py], rel_tol=1e-9):
            problems.append(f"window {k_ng}: ngspice {values[k_ng]!r}, runner {cond[k_py]!r}")
    s = meas.settling(py["v_lower_mean"], py["aux_v_lower_mean_prev"], bench["settle_tol_v"])
    if s:
        problems.append(s)
    e = meas.energy_balance(py, cond["i_up"], cond["i_lo"])
    if e:
        problems.append(e)
    return py, problems


# --------------------------------------------------------------------------- one run
def run_one(job: dict) -> dict:
    folder: Path = job["folder"]
    rec = {"corner": job["corner"].token, "case": job["case"], "rc_corner": job["conditions"]["rc_corner"],
           "status": "failed", "reason": "", "figures": {}}
    info = {"conditions": job["conditions"], "dut": str(job["dut"]), "dut_sha256": job["dut_sha256"]}
    try:
        try:
            proc = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True,
                                  timeout=job["timeout_s"], stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired as e:
            (folder / "ngspice.out.txt").write_text((e.stdout or b"").decode(errors="replace")
                                                    if isinstance(e.stdout, bytes) else (e.stdout or ""))
            rec["reason"] = f"ngspice still running after {job['timeout_s']} s: killed (a time-out is a failure)"
            return rec
        out = proc.stdout + "\n" + proc.stderr
        (folder / "ngspice.out.txt").write_text(out)
        values, problems = parse_output(out)
        if proc.returncode != 0:
            problems.insert(0, f"ngspice exit status {proc.returncode}")
        rec["figures"] = {k: values[k] for k in meas.FIGURES if k in values}
        raw_file = folder / "tran.raw"
        if not raw_file.is_file():
            problems.append("waveform file tran.raw missing")
        if problems:
            rec["reason"] = "; ".join(problems[:8]) + (f" (+{len(problems) - 8} more)" if len(problems) > 8 else "")
            return rec
        nodes, currents = split_waves(read_raw(raw_file))
        np.savez_compressed(folder / "nodes.npz", **nodes)
        np.savez_compressed(folder / "sources.npz", **currents)
        waves = dict(nodes)
        waves.update(currents)
        py, problems = check_run(values, waves, job["conditions"], job["bench"])
        info["python_figures"] = py
        info["ngspice_values"] = values
        if problems:
            rec["reason"] = "; ".join(problems)
            return rec
        raw_file.unlink()   # the npz files keep what is needed; the raw file is large
        rec["status"] = "ok"
        return rec
    except Exception as e:  # a crash is a failed run, never a pass
        rec["reason"] = f"{type(e).__name__}: {e}"
        return rec
    finally:
        info["record"] = rec
        try:
            (folder / "run.json").write_text(json.dumps(info, indent=1, default=str))
        except OSError:
            pass


# --------------------------------------------------------------------------- main
def prepare_dut(cell: str, view: str, netlist_arg: str | None) -> Path:
    """The DUT netlist for the view, checked: the schematic is netlisted afresh unless a
    netlist is given (the parasitic view's netlist is always given: main picks each corner's
    RC-corner netlist); any DUT must hold .subckt <cell> with the fixed port order."""
    if netlist_arg:
        dut = Path(netlist_arg)
    elif view == "sch":
        dut, _counts = nl.netlist_schematic(cell)
    else:
        raise BenchError(f"no DUT netlist given for view {view}")
    dut = dut.resolve()
    if not dut.is_file():
        raise BenchError(f"DUT netlist {dut} does not exist")
    # the bench connects the DUT by position: its port order must be the cell's
    nl.check_ports(dut.read_text(), cell)
    return dut


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m covast.sim.run", description=__doc__.split("\n\n")[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--view", required=True, choices=("sch", "pex"))
    ap.add_argument("--corners", required=True, help="ci, release or a comma list of tokens (tt_27,ss_m40)")
    ap.add_argument("--cases", default="all")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--netlist", help="DUT netlist (default: the view's netlist in the build folder)")
    argv = sys.argv[1:] if argv is None else argv
    args = ap.parse_args(argv)
    command = "python -m covast.sim.run " + shlex.join(argv)
    if args.cell != nl.CELL:
        print(f"RUN FAILED: no bench for cell {args.cell!r} (known: {nl.CELL})", file=sys.stderr)
        return 2
    if args.jobs < 1:
        print("RUN FAILED: --jobs must be at least 1", file=sys.stderr)
        return 2
    view_dir = paths.build_dir() / args.cell / args.view
    results_file = view_dir / "results.json"
    runs_dir = view_dir / "runs"
    # delete old output first, so nothing stale can be read as this run's result
    if results_file.exists():
        results_file.unlink()
    if runs_dir.exists():
        shutil.rmtree(runs_dir)
    try:
        bench = load_bench(args.cell)
        sizing = nl.load_sizing()
        spec = corners_mod.load_spec()
        p = plan(args.cell, args.corners, args.cases, spec)
        corner_list, cases = p["corners"], p["cases"]
        # the DUT of each corner: the schematic, a given netlist, or (parasitic view) the
        # netlist extracted at the RC corner the specification pairs with the corner's process
        duts = {}
        for c in corner_list:
            if args.view == "pex" and not args.netlist:
                rc = spec["corners"]["rc_pairs"][c.process]
                duts[c.token] = (rc, prepare_dut(args.cell, args.view, str(pex_netlist(args.cell, rc))))
            else:
                if "given" not in duts:
                    # the schematic view is the schematic's netlist, netlisted here or given
                    duts["given"] = ("schematic" if args.view == "sch" else "given",
                                     prepare_dut(args.cell, args.view, args.netlist))
                duts[c.token] = duts["given"]
        models = {pr: corners_mod.model_include(pr, view_dir, spec) for pr in sorted({c.process for c in corner_list})}
    except (BenchError, nl.NetlistError, nl.SizingError, corners_mod.CornerError, RuntimeError, OSError,
            KeyError) as e:
        print(f"RUN FAILED: {e}", file=sys.stderr)
        return 1
    jobs = []
    try:
        for c in corner_list:
            rc, dut = duts[c.token]
            dut_sha = hashlib.sha256(dut.read_bytes()).hexdigest()
            for case, (i_up, i_lo) in cases.items():
                folder = runs_dir / f"{c.token}_{case}"
                cond = write_run_folder(folder, cell=args.cell, corner=c, case=case, model_file=models[c.process],
                                        dut=dut, bench=bench, sizing=sizing, vtop_v=p["vtop_v"], i_up=i_up,
                                        i_lo=i_lo, c_load=p["c_load"])
                cond["rc_corner"] = rc
                jobs.append({"folder": folder, "corner": c, "case": case, "conditions": cond, "bench": bench,
                             "dut": dut, "dut_sha256": dut_sha, "timeout_s": bench["timeout_s"]})
    except (BenchError, OSError) as e:
        print(f"RUN FAILED: {e}", file=sys.stderr)
        return 1
    print(f"{len(jobs)} runs ({len(corner_list)} corners x {len(cases)} cases), {args.jobs} at a time, DUTs "
          + ", ".join(sorted({f"{rc}: {d}" for rc, d in duts.values()})))
    with cf.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        records = list(pool.map(run_one, jobs))
    results = {"cell": args.cell, "view": args.view, "command": command, "commit": paths.git_commit(),
               "records": records}
    results_file.write_text(json.dumps(results, indent=1) + "\n")
    n_fail = sum(r["status"] != "ok" for r in records)
    print(format_table(records))
    print(f"wrote {results_file}: {len(records) - n_fail} ok, {n_fail} failed")
    return 1 if n_fail else 0


def format_table(records: list[dict]) -> str:
    head = ("corner", "case", "status", "up_min", "up_max", "lo_min", "lo_max", "dev_mid_mV", "rip_up_mV",
            "rip_lo_mV", "eff")
    rows = ["  ".join(f"{h:>10}" for h in head)]
    for r in records:
        f = r.get("figures", {})

        def g(k, scale=1.0, fmt="{:.4f}"):
            v = f.get(k)
            return fmt.format(v * scale) if isinstance(v, float) else "-"
        rows.append("  ".join(f"{x:>10}" for x in (
            r["corner"], r["case"], r["status"], g("v_upper_min"), g("v_upper_max"), g("v_lower_min"),
            g("v_lower_max"), g("dev_mid", 1e3, "{:+.2f}"), g("ripple_upper_hpp", 1e3, "{:.2f}"),
            g("ripple_lower_hpp", 1e3, "{:.2f}"), g("eff_ladder", 1.0, "{:.4f}"))))
        if r["status"] != "ok":
            rows.append(f"{'':>10}  reason: {r['reason']}")
    return "\n".join(rows)


if __name__ == "__main__":
    sys.exit(main())
