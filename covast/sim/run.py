"""Bench runner: corners x cases of a cell's testbench on one view (schematic or extracted).

    python -m covast.sim.run --cell <cell> --view sch|pex --corners ci|ci_short|release|<token,...>
                             [--cases all|<case,...>] [--jobs N] [--netlist PATH] [--mc ci|release|none]

A cell whose bench is of kind script brings its own bench module (the specification's
bench.module): this runner then runs `python -m <module> --cell C --view V --corners X --jobs N
[--netlist P] [--mc M]` and passes its exit status through. M is the --mc given, else, when the
cell names a Monte Carlo entry, `release` for the release corner set and `ci` otherwise (no --mc
when the cell names none). The old results.json and run folders of the view are deleted first, and
a module that exits 0 without writing a results.json of that cell and view fails. The rest of
this text is the periodic bench (kind periodic), which this module runs itself.

Everything about the bench is the specification's (the `bench` and `conditions` of the cell's
section): the xschem testbench and its control file in the bench folder, the sources whose
currents are saved, the timing, the figures and how each is computed, the settling and balance
checks. This module names no cell and no figure.

The testbench (an xschem schematic holding the cell's symbol, the sources, the loads behind 0 V
sense sources, the decoupling, the phase sources and a code block that includes the control file)
is netlisted in batch by xschem into <build>/<cell>/bench/ (the old netlist deleted first; the new
one must exist and parse). xschem expands the cell's own schematic behind the symbol; the runner
removes every .subckt block from the testbench netlist, so it holds the bench only and the DUT
instance, and each run's deck includes the view's DUT netlist instead: the same bench on every
view, only the DUT netlist changes.

For each corner and case it writes a run folder <build>/<cell>/<view>/runs/<corner>_<case>/
holding the deck, a .spiceinit, ngspice's output, nodes.npz (time and every DUT node voltage
over the whole run: the cell's ports and the nodes inside the DUT instance, keys as ngspice names
them in lower case, e.g. 'vtop', 'x1.ta'), sources.npz (the saved source currents) and run.json.
The deck includes the corner's model file, the DUT netlist, a .param line with the run's values
(VTOP, the case's load currents, the decoupling, the switching frequency and dead time read from
the file the specification names, the bench timing), .temp, and the testbench netlist.

A run is "ok" only when: ngspice exits 0, its output shows the settings taken from the
.spiceinit (one thread, ngbehavior=hsa), no error line appears, every declared figure is printed,
the end sentinel and the waveform file are there, the figures recomputed in Python from the
waveforms (covast.sim.measure, by the specification's definitions) agree with ngspice's within
each figure's tol, the last two windows agree (settled) and every declared balance holds. Anything
else is "failed" with a reason. A run still going after the bench's timeout is killed and failed.

results.json (in <build>/<cell>/<view>/) records every run:
  {"cell", "view", "command", "commit", "records": [{"corner", "case", "rc_corner", "status",
   "reason", "figures": {...}}]}
where figures are ngspice's values of the reported figures. The command names files under the
build folder as $BUILD/... and files in the repository by their relative path. The exit status
is non-zero when any run failed; the limits are applied elsewhere.
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import hashlib
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from covast import corners as corners_mod
from covast import paths, xschem
from covast import spec as spec_mod
from covast.sim import measure as meas
from covast.sim import netlist as nl
from covast.signoff import devices as dv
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
WINDOW_KEYS = ("t_w1a", "t_w1b", "t_w2a", "t_w2b")


class BenchError(RuntimeError):
    """The bench definition or its inputs cannot be used."""


# --------------------------------------------------------------------------- bench definition
def cell_section(cell: str, spec: dict) -> dict:
    try:
        return spec["cells"][cell]
    except (KeyError, TypeError):
        raise BenchError(f"the specification has no cell {cell!r} "
                         f"(has: {', '.join(spec.get('cells', {}) or [])})") from None


def load_bench(cell: str, spec: dict) -> dict:
    """The cell's bench section of the specification, with the testbench and control files
    (in the bench folder) checked to exist: keys of the section plus 'dir', 'testbench_path',
    'control_path' and 'ports' (the cell's ports, lower case, in order)."""
    c = cell_section(cell, spec)
    b = dict(c["bench"])
    d = paths.REPO / b["folder"]
    b["dir"] = d
    for k in ("testbench", "control"):
        f = d / b[k]
        if not f.is_file():
            raise BenchError(f"the bench's {k} {f} does not exist")
        b[f"{k}_path"] = f
    b["ports"] = [p["name"].lower() for p in c["ports"]]
    return b


def _from_file(cell: str, spec: dict, key: str) -> float:
    """A condition the specification takes from a file (conditions.<key>: from, key)."""
    ref = cell_section(cell, spec)["conditions"].get(key)
    if not isinstance(ref, dict):
        raise BenchError(f"the specification gives no conditions.{key} for cell {cell}")
    f = paths.REPO / ref["from"]
    try:
        doc = json.loads(f.read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise BenchError(f"conditions.{key}: {f} cannot be read: {e}") from None
    v = doc.get(ref["key"]) if isinstance(doc, dict) else None
    if not spec_mod.is_number(v) or not v > 0:
        raise BenchError(f"conditions.{key}: {ref['key']} in {f} is {v!r}, not a positive number")
    return float(v)


def switching(cell: str, spec: dict) -> tuple[float, float]:
    """(f_sw in Hz, dead time in s), read where the specification's conditions say."""
    return _from_file(cell, spec, "f_switch"), _from_file(cell, spec, "dead_time")


def plan(cell: str, corners_arg: str, cases_arg: str, spec: dict) -> dict:
    """Corners, cases and conditions from the specification: {'corners': [Corner],
    'cases': {case: (i_up, i_lo)}, 'vtop_v': float, 'c_load': float}."""
    c = cell_section(cell, spec)
    try:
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


# --------------------------------------------------------------------------- testbench netlist
def strip_subckts(text: str) -> tuple[str, list[str]]:
    """The testbench netlist without any .subckt ... .ends block (the DUT that xschem expanded
    from the cell's schematic) and without .end; returns (text, names of the removed subckts).
    An unclosed or nested block is a BenchError."""
    out, removed, inside = [], [], None
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            if inside is not None:
                raise BenchError(f"testbench netlist: .subckt inside .subckt {inside}")
            parts = line.split()
            inside = parts[1] if len(parts) > 1 else "?"
            removed.append(inside)
            continue
        if low.startswith(".ends"):
            if inside is None:
                raise BenchError("testbench netlist: .ends without .subckt")
            inside = None
            continue
        if inside is not None:
            continue
        if re.fullmatch(r"\.end", low):
            continue
        out.append(line)
    if inside is not None:
        raise BenchError(f"testbench netlist: .subckt {inside} not closed")
    return "\n".join(out) + "\n", removed


def check_testbench(text: str, cell: str, bench: dict) -> None:
    """The stripped testbench netlist holds the DUT instance once, connected to the cell's ports
    by name and in order, every saved-current source, and no subcircuit definition."""
    lines = [ln for ln in text.splitlines() if ln.strip() and not ln.lstrip().startswith("*")]
    inst = bench["dut_instance"]
    dut = [ln.split() for ln in lines if ln.split()[0].lower() == inst]
    if len(dut) != 1:
        raise BenchError(f"testbench netlist: DUT instance {inst} appears {len(dut)} times, expected once")
    toks = dut[0]
    if toks[-1].lower() != cell.lower():
        raise BenchError(f"testbench netlist: {inst} is a {toks[-1]}, not {cell}")
    nodes = [t.lower() for t in toks[1:-1]]
    if nodes != bench["ports"]:
        raise BenchError(f"testbench netlist: {inst} connects {' '.join(nodes)}; expected the cell's ports "
                         f"{' '.join(bench['ports'])} in order")
    names = {ln.split()[0].lower() for ln in lines}
    missing = [s for s in bench["currents"] if s not in names]
    if missing:
        raise BenchError(f"testbench netlist: no source {', '.join(missing)} (its current is to be saved)")
    if any(ln.strip().lower().startswith(".subckt") for ln in lines):
        raise BenchError("testbench netlist: still holds a .subckt")


def netlist_testbench(cell: str, bench: dict, out_dir: Path | None = None) -> Path:
    """Netlist the xschem testbench in batch, strip the DUT subcircuits, copy the control file
    beside it; returns <build>/<cell>/bench/<testbench>.spice. xschem's exit status is not a
    verdict: the old netlist is deleted first and the new one must exist and parse."""
    out_dir = Path(out_dir) if out_dir else paths.build_dir() / cell / "bench"
    out_dir.mkdir(parents=True, exist_ok=True)
    sch = bench["testbench_path"]
    produced = out_dir / f"{sch.stem}.spice"
    raw = out_dir / f"{sch.stem}.xschem.spice"
    for p in (produced, raw):
        if p.exists():
            p.unlink()
    # the project's settings put cells/ on the library path: the testbench names the cell's
    # symbol <cell>/<cell>.sym
    try:
        proc = xschem.run(["-o", out_dir, sch], workdir=out_dir, log=out_dir / "xschem.out.txt")
    except xschem.XschemError as e:
        raise BenchError(f"the testbench {sch.name} cannot be netlisted: {e}") from None
    if not produced.is_file():
        raise BenchError(f"xschem wrote no netlist {produced} (exit {proc.returncode}): "
                         f"{proc.stderr.strip()[-500:]}")
    text = produced.read_text()
    produced.replace(raw)
    if not re.search(rf"^\s*{re.escape(bench['dut_instance'])}\s", text, re.M | re.I):
        raise BenchError(f"xschem's netlist of {sch.name} holds no DUT instance {bench['dut_instance']}")
    try:
        dv.parse_spice(text)              # the project's one SPICE reader: it must parse
    except dv.NetlistError as e:
        raise BenchError(f"xschem's netlist of {sch.name} does not parse: {e}") from None
    stripped, _removed = strip_subckts(text)
    check_testbench(stripped, cell, bench)
    produced.write_text(f"* {sch.name} netlisted by xschem in batch; the DUT's subcircuits removed "
                        f"(each run includes its view's DUT netlist)\n" + stripped)
    shutil.copy(bench["control_path"], out_dir / bench["control_path"].name)
    return produced


# --------------------------------------------------------------------------- deck
def windows(bench: dict, f_sw: float) -> dict:
    t = bench["timing"]
    t_per = 1.0 / f_sw
    off, n_s, n_w = t["t_off_periods"], t["n_settle"], t["n_win"]
    return {"t_prev_start": t_per * (n_s + off), "t_prev_stop": t_per * (n_s + n_w + off),
            "t_start": t_per * (n_s + n_w + off), "t_stop": t_per * (n_s + 2 * n_w + off)}


def write_run_folder(folder: Path, *, cell: str, corner, case: str, model_file: Path, dut: Path,
                     testbench: Path, bench: dict, f_sw: float, t_dead: float, vtop_v: float,
                     i_up: float, i_lo: float, c_load: float = 0.0) -> dict:
    """Write .spiceinit and deck.cir; return the run's conditions."""
    folder.mkdir(parents=True, exist_ok=True)
    t = bench["timing"]
    t_per = 1.0 / f_sw
    if not 0 < t_dead + t["t_edge_s"] < t_per / 4:
        raise BenchError(f"dead time {t_dead} s and edge {t['t_edge_s']} s do not fit a period of {t_per} s")
    params = {
        "vtop_v": vtop_v, "i_up": i_up, "i_lo": i_lo, "c_load": c_load, "f_sw": f_sw, "t_dead": t_dead,
        "t_edge": t["t_edge_s"], "n_settle": t["n_settle"], "n_win": t["n_win"],
        "steps_per_period": t["steps_per_period"], "t_off": t["t_off_periods"],
    }
    deck = [
        f"* {cell} testbench, corner {corner.token} (kit section {corner.section}), case {case} "
        f"(written by covast.sim.run)",
        f'.include "{model_file}"',
        f'.include "{dut}"',
        ".param " + " ".join(f"{k}={v!r}" for k, v in params.items()),
        f".temp {corner.temp!r}",
        f'.include "{testbench}"',
        ".end",
    ]
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.cir").write_text("\n".join(deck) + "\n")
    cond = {"corner": corner.token, "section": corner.section, "temp_c": corner.temp, "case": case,
            "i_up": i_up, "i_lo": i_lo, "c_load": c_load, "f_sw_hz": f_sw, "t_dead_s": t_dead, "vtop_v": vtop_v}
    cond.update(windows(bench, f_sw))
    return cond


# --------------------------------------------------------------------------- ngspice output
def parse_output(text: str, names) -> tuple[dict, list[str]]:
    """Figures printed between the sentinels, and every problem found in the output. names: every
    value the control script must print (the declared figures and the window bounds)."""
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
        for k in tuple(names) + WINDOW_KEYS:
            if k not in values:
                problems.append(f"figure {k} missing from ngspice's output")
            elif not math.isfinite(values[k]):
                problems.append(f"figure {k} is {values[k]}")
    if not re.search(r"^COVAST_END\s*$", text, re.M):
        problems.append("end sentinel missing: the control script did not finish")
    return values, problems


def declared_names(bench: dict) -> tuple:
    return tuple(f["name"] for f in list(bench["figures"]) + list(bench["aux"]))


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


def split_waves(raw: dict, bench: dict) -> tuple[dict, dict]:
    """(DUT node voltages, saved source currents), each with 'time'. Node names lower case
    without v(...): the cell's ports and the nodes inside the DUT instance; bench-only nodes and
    device-internal nodes (names with '#') are left out."""
    if "time" not in raw:
        raise BenchError("raw file has no time vector")
    ports = set(bench["ports"])
    inside = bench["dut_instance"].lower() + "."
    wanted = {f"i({s})" for s in bench["currents"]}
    nodes = {"time": raw["time"]}
    currents = {"time": raw["time"]}
    for name, v in raw.items():
        m = re.fullmatch(r"v\((.+)\)", name)
        if m:
            n = m.group(1).lower()
            if "#" in n:
                continue
            if n in ports or n.startswith(inside):
                nodes[n] = v
        elif name.lower() in wanted:
            currents[name.lower()] = v
    missing = [p for p in bench["ports"] if p not in nodes] + sorted(c for c in wanted if c not in currents)
    if missing:
        raise BenchError(f"raw file lacks {', '.join(missing)}")
    return nodes, currents


def check_run(values: dict, waves: dict, cond: dict, bench: dict) -> tuple[dict, list[str]]:
    """Python figures and every disagreement or failed check (empty list: the run is good)."""
    py = meas.measure(waves, cond, bench)
    problems = meas.compare(values, py, bench)
    # the window ngspice used must be the one the runner computed
    for k_ng, k_py in (("t_w2a", "t_start"), ("t_w2b", "t_stop"), ("t_w1a", "t_prev_start"), ("t_w1b", "t_prev_stop")):
        if k_ng in values and not math.isclose(values[k_ng], cond[k_py], rel_tol=1e-9):
            problems.append(f"window {k_ng}: ngspice {values[k_ng]!r}, runner {cond[k_py]!r}")
        elif k_ng not in values:
            problems.append(f"window {k_ng}: not printed by ngspice")
    s = meas.settling(py, bench["settle"])
    if s:
        problems.append(s)
    problems += meas.balances(py, bench)
    return py, problems


# --------------------------------------------------------------------------- one run
def run_one(job: dict) -> dict:
    folder: Path = job["folder"]
    bench = job["bench"]
    rec = {"corner": job["corner"].token, "case": job["case"], "rc_corner": job["conditions"]["rc_corner"],
           "status": "failed", "reason": "", "figures": {}}
    info = {"conditions": job["conditions"], "dut": str(job["dut"]), "dut_sha256": job["dut_sha256"],
            "testbench": str(job.get("testbench", "")), "testbench_sha256": job.get("testbench_sha256", "")}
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
        values, problems = parse_output(out, declared_names(bench))
        if proc.returncode != 0:
            problems.insert(0, f"ngspice exit status {proc.returncode}")
        rec["figures"] = {k: values[k] for k in meas.reported(bench) if k in values}
        raw_file = folder / "tran.raw"
        if not raw_file.is_file():
            problems.append("waveform file tran.raw missing")
        if problems:
            rec["reason"] = "; ".join(problems[:8]) + (f" (+{len(problems) - 8} more)" if len(problems) > 8 else "")
            return rec
        nodes, currents = split_waves(read_raw(raw_file), bench)
        np.savez_compressed(folder / "nodes.npz", **nodes)
        np.savez_compressed(folder / "sources.npz", **currents)
        waves = dict(nodes)
        waves.update(currents)
        py, problems = check_run(values, waves, job["conditions"], bench)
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
    RC-corner netlist); any DUT must hold .subckt <cell> with the cell's port order."""
    if netlist_arg:
        dut = Path(netlist_arg)
    elif view == "sch":
        dut, _counts = nl.netlist_schematic(cell)
    else:
        raise BenchError(f"no DUT netlist given for view {view}")
    dut = dut.resolve()
    if not dut.is_file():
        raise BenchError(f"DUT netlist {dut} does not exist")
    # the testbench connects the DUT by position: its port order must be the cell's
    nl.check_ports(dut.read_text(), cell)
    return dut


MC_MODES = ("ci", "release", "none")


def script_command(cell: str, spec: dict, args) -> list[str]:
    """The command that runs a script bench (its module, the same arguments, and --mc)."""
    c = cell_section(cell, spec)
    if args.cases != "all":
        raise BenchError(f"cell {cell}'s bench is a script: it runs all its cases (--cases {args.cases} "
                         f"is for the periodic bench)")
    mc = args.mc
    if mc is None and c.get("monte_carlo"):
        mc = "release" if args.corners.strip() == "release" else "ci"
    cmd = [sys.executable, "-m", c["bench"]["module"], "--cell", cell, "--view", args.view,
           "--corners", args.corners, "--jobs", str(args.jobs)]
    if args.netlist:
        cmd += ["--netlist", args.netlist]
    if mc is not None:
        cmd += ["--mc", mc]
    return cmd


def run_script(cell: str, spec: dict, args) -> int:
    """Run a script bench's module; its exit status, or 1 when it exits 0 without its results."""
    try:
        cmd = script_command(cell, spec, args)
        # the view's corners must parse here too (a bad argument fails before the bench runs)
        corners_mod.expand(args.corners, spec)
        b = cell_section(cell, spec)["bench"]
        missing = [t for t in b["testbenches"] if not (paths.REPO / b["folder"] / t).is_file()]
        if missing:
            raise BenchError(f"the bench's testbench(es) {', '.join(missing)} are not in {b['folder']}/")
    except (BenchError, corners_mod.CornerError) as e:
        print(f"RUN FAILED: {e}", file=sys.stderr)
        return 2
    view_dir = paths.build_dir() / cell / args.view
    results_file = view_dir / "results.json"
    # delete old output first, so nothing stale can be read as this run's result
    if results_file.exists():
        results_file.unlink()
    if (view_dir / "runs").exists():
        shutil.rmtree(view_dir / "runs")
    print("running the cell's bench: " + " ".join(paths.portable(x) for x in cmd[1:]), flush=True)
    rc = subprocess.run(cmd, cwd=paths.REPO, stdin=subprocess.DEVNULL).returncode
    if rc != 0:
        print(f"RUN FAILED: the bench module {cmd[2]} exited {rc}", file=sys.stderr)
        return rc
    try:
        doc = json.loads(results_file.read_text())
    except (OSError, json.JSONDecodeError) as e:
        print(f"RUN FAILED: the bench module exited 0 but its results {results_file} cannot be read: {e}",
              file=sys.stderr)
        return 1
    if not isinstance(doc, dict) or doc.get("cell") != cell or doc.get("view") != args.view \
            or not isinstance(doc.get("records"), list) or not doc["records"]:
        print(f"RUN FAILED: the bench module exited 0 but {results_file} holds no records of cell {cell} "
              f"view {args.view}", file=sys.stderr)
        return 1
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m covast.sim.run", description=__doc__.split("\n\n")[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--view", required=True, choices=spec_mod.VIEWS)
    ap.add_argument("--corners", required=True,
                    help="a corner set (ci, ci_short, release) or a comma list of tokens (tt_27,ss_m40)")
    ap.add_argument("--cases", default="all")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--netlist", help="DUT netlist (default: the view's netlist in the build folder)")
    ap.add_argument("--mc", choices=MC_MODES, default=None,
                    help="script benches: Monte Carlo draws (default: ci, release with the release corners, "
                         "none when the cell names no Monte Carlo entry)")
    argv = sys.argv[1:] if argv is None else argv
    args = ap.parse_args(argv)
    command = "python -m covast.sim.run " + " ".join(paths.portable(a) for a in argv)
    try:
        spec = corners_mod.load_spec()
        cell_section(args.cell, spec)
    except (BenchError, corners_mod.CornerError) as e:
        print(f"RUN FAILED: {e}", file=sys.stderr)
        return 2
    if args.jobs < 1:
        print("RUN FAILED: --jobs must be at least 1", file=sys.stderr)
        return 2
    if spec["cells"][args.cell]["bench"]["kind"] == "script":
        return run_script(args.cell, spec, args)
    if args.mc is not None:
        print("RUN FAILED: --mc is for script benches; the periodic bench runs no Monte Carlo", file=sys.stderr)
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
        bench = load_bench(args.cell, spec)
        f_sw, t_dead = switching(args.cell, spec)
        p = plan(args.cell, args.corners, args.cases, spec)
        corner_list, cases = p["corners"], p["cases"]
        tb = netlist_testbench(args.cell, bench, view_dir / "bench")
        tb_sha = hashlib.sha256(tb.read_bytes()).hexdigest()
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
    except (BenchError, nl.NetlistError, corners_mod.CornerError, RuntimeError, OSError, KeyError) as e:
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
                                        dut=dut, testbench=tb, bench=bench, f_sw=f_sw, t_dead=t_dead,
                                        vtop_v=p["vtop_v"], i_up=i_up, i_lo=i_lo, c_load=p["c_load"])
                cond["rc_corner"] = rc
                jobs.append({"folder": folder, "corner": c, "case": case, "conditions": cond, "bench": bench,
                             "dut": dut, "dut_sha256": dut_sha, "testbench": tb, "testbench_sha256": tb_sha,
                             "timeout_s": bench["timing"]["timeout_s"]})
    except (BenchError, OSError) as e:
        print(f"RUN FAILED: {e}", file=sys.stderr)
        return 1
    print(f"{len(jobs)} runs ({len(corner_list)} corners x {len(cases)} cases), {args.jobs} at a time, "
          f"testbench {tb}, DUTs " + ", ".join(sorted({f"{rc}: {d}" for rc, d in duts.values()})))
    with cf.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        records = list(pool.map(run_one, jobs))
    results = {"cell": args.cell, "view": args.view, "command": command, "commit": paths.git_commit(),
               "records": records}
    results_file.write_text(json.dumps(results, indent=1) + "\n")
    n_fail = sum(r["status"] != "ok" for r in records)
    print(format_table(records, bench))
    print(f"wrote {results_file}: {len(records) - n_fail} ok, {n_fail} failed")
    return 1 if n_fail else 0


def format_table(records: list[dict], bench: dict) -> str:
    """One line per run with the columns of the specification's run table."""
    cols = bench["run_table"]
    head = ["corner", "case", "status"] + [c["heading"] for c in cols]
    rows = ["  ".join(f"{h:>12}" for h in head)]
    for r in records:
        f = r.get("figures", {})
        cells = [r["corner"], r["case"], r["status"]]
        for c in cols:
            v = f.get(c["figure"])
            cells.append(format(v * c["scale"], c["format"]) if spec_mod.is_number(v) else "-")
        rows.append("  ".join(f"{x:>12}" for x in cells))
        if r["status"] != "ok":
            rows.append(f"{'':>12}  reason: {r['reason']}")
    return "\n".join(rows)


if __name__ == "__main__":
    sys.exit(main())
