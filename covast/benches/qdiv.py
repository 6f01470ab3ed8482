"""Bench of the quantizer's divider (cell qdiv): settling, current, ratios and stress, per corner.

    python -m covast.benches.qdiv --cell qdiv --view sch|pex --corners <set|tokens> [--jobs N]
                                  [--netlist PATH] [--mc ci|release|none] [--cases all|a,b]

The xschem testbench benches/qdiv/qdiv_tb.sch (the cell's symbol x1, VIN, VDD, EN and VSS sources, one
comparator input's load on each tap T1..T4 and each reference node R1..R4) is netlisted in batch; the DUT's subcircuits
xschem expands are removed and each run's deck includes the view's DUT netlist instead (the
schematic netlist of `python -m covast.sim.netlist --cell qdiv`, or the extracted one). Every run
is one transient of two to four clock periods with a real EN pulse in each (EN high for t_en from the
period's start; t_q, t_en, t_clk from cells/qdiv/sizing.json); VIN holds one level per pulse and
moves between levels while EN is low. The control script benches/qdiv/qdiv_control.spice measures
every node at t_clk and at each pulse's end, the average VIN and VDD currents per period, the VIN
current with EN low, each node's largest value, and the final values (operating point with EN
held high at each pulse's level).

Cases (the conditions are the specification's: spec/cells/qdiv.yaml, conditions):
- settle: levels 1.3, 3.0 V at VDD 1.2 V (pulses 0 and 1; pulse 0 starts from the operating point
  with EN low, as every later pulse starts from the divider's off state): each tap's and
  reference node's (R1..R4) value at t_clk and its distance from its final value (run.json, per_node);
  settle_err_max = the largest |distance|; t_settle_max = the longest time from EN rising until
  a node stays within the settling budget (0.1 mV) of its final value, from the waveforms.
- current: levels 3.0, 3.0, 2.4 V: the average VIN current over period 0 (3.0 V) and period 2
  (2.4 V; VIN moves before pulse 2, outside both periods), the VIN current with EN low (the
  operating point at 3.0 V with EN low: the leakage), the average VDD current over period 0.
- ratios (nominal corner): pulse i at the realized threshold i of the sizing: tap ratio
  V(Ti)/V(VIN) at the pulse's end, V(Ri)/VDD (ref_frac_i), and the thresholds V(Ri) / ratio_i
  (comparator i holds Ti against its own reference node Ri).
- stress: VIN 3.0 V in both pulses, VDD 1.3 V: the largest tap or reference node voltage over the run, and
  every DUT node's waveform for the device check.

Each run folder build/qdiv/<view>/runs/<corner>_<case>/ holds deck.cir, .spiceinit (one thread,
ngbehavior=hsa, strict error handling), ngspice's output, nodes.npz (time and every DUT node: the
ports and x1.<node>, lower case), run.json. A run is "ok" only when ngspice exits 0, prints the
settings line, no error line, every value, the end sentinel, writes its waveforms, the values
recomputed in Python from the waveforms agree with ngspice's, every figure is finite and the case's
own sanity checks pass. results.json as the flow's contract describes; exit 1 when a run failed.
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import hashlib
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from covast import corners as corners_mod
from covast import paths, xschem
from covast.signoff import devices as dv

CELL = "qdiv"
BENCH_DIR = paths.BENCHES / CELL
TESTBENCH = BENCH_DIR / "qdiv_tb.sch"
PORTS = ("vin", "en", "vdd", "vss", "t1", "t2", "t3", "t4", "r1", "r2", "r3", "r4")
NODES = ("t1", "t2", "t3", "t4", "r1", "r2", "r3", "r4")
SPICEINIT = """\
* written by covast.benches.qdiv for one run folder
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set strict_errorhandling
optran 1 1 1 0 0 0
"""
ERROR_PATTERNS = [re.compile(p, re.I) for p in (
    r"timestep too small", r"\berror\b", r"\bfailed\b", r"\baborted\b", r"singular matrix",
    r"no such vector", r"unknown (?:parameter|model|subckt)", r"could not find", r"not found",
    r"cannot", r"can't", r"gmin stepping", r"source stepping", r"too many iterations",
    r"no convergence", r"fatal", r"undefined", r"out of interval")]
# bench timing (counts of time, not hang guards): the first pulse's start, EN edges, VIN moves
T0, T_EDGE, T_MOVE, T_LEAD, T_END_GAP = 1e-6, 2e-9, 0.3e-6, 0.2e-6, 5e-9
T_GATE_BACK = 0.3e-6         # after EN falls, the switch's gate is back at VIN before VIN moves
T_TAIL = 0.2e-6              # the transient runs this long past the last period (its ends are not at the edge)
T_STEP = 10e-9               # output step
T_MAX = 200e-9               # largest internal step (the error control sets the steps near the edges)
TIMEOUT_S = 900              # hang guard of one ngspice run: reaching it fails the run
# ngspice's values against Python's: node values at a moment (linear interpolation both), currents
# averaged over a period (meas and the trapezoid over the saved points)
TOL_V, TOL_I_REL, TOL_I_ABS = 2e-6, 2e-3, 1e-11
# the transient's relative tolerance per case: the settling and the ratios are read to 0.1 mV and
# 1e-5, the currents to 0.1 %, the stress case's peaks to millivolts
RELTOL = {"settle": 1e-5, "ratios": 1e-5, "current": 1e-4, "stress": 1e-3}
CASES = ("settle", "current", "ratios", "stress")


class BenchError(RuntimeError):
    """The bench's inputs cannot be used."""


# --------------------------------------------------------------------------- inputs
COND_KEYS = ("vdd", "vdd_stress", "vin_settle_lo", "vin_settle_hi", "vin_current_hi", "vin_current_mid",
             "vin_stress", "c_tap")


def load_conditions(spec: dict | None = None) -> dict:
    """The bench's conditions from the cell's section of the specification (the flow's loader)."""
    if spec is None:
        spec = corners_mod.load_spec()
    try:
        c = spec["cells"][CELL]["conditions"]
    except (KeyError, TypeError) as e:
        raise BenchError(f"the specification has no conditions for {CELL}: {e}") from None
    out = {}
    for key in COND_KEYS:
        v = c.get(key)
        if not isinstance(v, dict) or "value" not in v:
            raise BenchError(f"condition {key} missing or without a value")
        x = _number(v["value"])
        if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x) or x <= 0:
            raise BenchError(f"condition {key} = {v['value']!r} is not a positive number")
        out[key] = float(x)
    out["vin_settle"] = [out["vin_settle_lo"], out["vin_settle_hi"]]
    out["vin_current"] = [out["vin_current_hi"], out["vin_current_mid"]]
    return out


def _number(x):
    """A YAML number, also in the 30e-15 form YAML 1.1 reads as text."""
    if isinstance(x, str):
        try:
            return float(x)
        except ValueError:
            return x
    return x


def load_timing(sizing_path: Path | None = None) -> dict:
    from covast.sizing import qdiv as q
    s = q.load_sizing(sizing_path)
    t = {"t_q": s["t_q_s"], "t_en": s["t_en_s"], "t_clk": s["t_clk_s"],
         "thresholds": list(s["predicted"]["thresholds_realized_v"])}
    if not (T_EDGE < t["t_clk"] < t["t_en"] - T_END_GAP and t["t_en"] + T_GATE_BACK < t["t_q"] - T_MOVE - T_LEAD):
        raise BenchError(f"timing t_clk {t['t_clk']}, t_en {t['t_en']}, t_q {t['t_q']} leaves no room "
                         "for the bench's windows")
    return t


def case_plan(case: str, cond: dict, timing: dict) -> dict:
    """VIN levels of the four pulses and VDD for a case."""
    if case == "settle":
        lo, hi = cond["vin_settle"]
        return {"levels": [lo, hi], "vdd": cond["vdd"]}
    if case == "current":
        a, b = cond["vin_current"]
        return {"levels": [a, a, b], "vdd": cond["vdd"]}
    if case == "ratios":
        return {"levels": list(timing["thresholds"]), "vdd": cond["vdd"]}
    if case == "stress":
        return {"levels": [cond["vin_stress"]] * 2, "vdd": cond["vdd_stress"]}
    raise BenchError(f"unknown case {case!r} (known: {', '.join(CASES)})")


def deck_params(plan: dict, cond: dict, timing: dict) -> dict:
    tq, ten, tclk = timing["t_q"], timing["t_en"], timing["t_clk"]
    n = len(plan["levels"])
    p = {f"vin{k + 1}": v for k, v in enumerate(plan["levels"])}
    # the testbench's VIN source names four levels: the later ones repeat the last
    p.update({f"vin{k + 1}": plan["levels"][-1] for k in range(n, 4)})
    p["n_pulses"] = n
    p.update({"vdd": plan["vdd"], "ven_hi": plan["vdd"], "t0": T0, "t_q": tq, "t_en": ten, "t_clk": tclk, "t_edge": T_EDGE,
              "t_move": T_MOVE, "t_lead": T_LEAD, "c_tap": cond["c_tap"],
              "t_step": T_STEP, "t_max": T_MAX, "t_stop": T0 + n * tq + T_TAIL})
    for k in range(n):
        tp = T0 + k * tq
        p.update({f"tp{k}": tp, f"tp{k}_clk": tp + tclk, f"tp{k}_end": tp + ten - T_END_GAP,
                  f"tp{k}_next": tp + tq})
    return p


# --------------------------------------------------------------------------- control script
CONTROL_HEAD = """\
* Control script of the qdiv testbench, written by covast.benches.qdiv into each run folder (the
* same for every view and corner; only the number of pulses differs between cases). One transient
* of n clock periods (t0 + n t_q) with one EN pulse per period (pulse k rises at tp_k = t0 + k t_q
* and falls at tp_k + t_en); VIN holds level vin<k+1> through pulse k. For every pulse it
* measures each node at tp_k + t_clk (where the comparators decide) and at the pulse's end
* (tp_k + t_en - t_end_gap), the average VIN and VDD currents over the whole period k, and each
* node's largest value. After the transient it solves the operating point with EN held high at
* each pulse's VIN level (the final values the settling is measured against) and with EN low at
* the first pulse's level (the VIN current with the divider off: its leakage). The runner reads
* the values between the COVAST_FIGURES sentinels, scans every other line for error messages,
* checks COVAST_SETTINGS and COVAST_END, reads tran.raw and recomputes every transient value.
.control
echo COVAST_SETTINGS num_threads=$num_threads ngbehavior=$ngbehavior
tran $&t_step $&t_stop 0 $&t_max
"""


def control_text(n: int) -> str:
    lines = [CONTROL_HEAD.rstrip("\n")]
    prints = []
    for k in range(n):
        for nd in NODES + ("vin", "vdd"):
            for w in ("clk", "end"):
                lines.append(f"meas tran m_{nd}_{w}_{k} find v({nd}) at=$&tp{k}_{w}")
                prints.append(f"m_{nd}_{w}_{k}")
        for src, nm in (("vvin", "ivin"), ("vvdd", "ivdd")):
            lines.append(f"meas tran m_{nm}_avg_{k} avg i({src}) from=$&tp{k} to=$&tp{k}_next")
            prints.append(f"m_{nm}_avg_{k}")
    for nd in NODES:
        lines.append(f"meas tran m_{nd}_max max v({nd}) from=0 to=$&t_stop")
        prints.append(f"m_{nd}_max")
    lines += ["set numdgt=15", "echo COVAST_FIGURES_BEGIN"] + [f"print {x}" for x in prints]
    lines += ["echo COVAST_FIGURES_END", "set filetype=binary",
              "write tran.raw allv i(vvin) i(vvdd) i(ven) i(vvss)",
              "* the operating points (each printed at once: the next one makes a new plot)",
              "alter ven dc = $&ven_hi"]
    for k in range(n):
        lines += [f"alter vvin dc = $&vin{k + 1}", "op", "echo COVAST_FIGURES_BEGIN"]
        for nd in NODES:
            lines += [f"let m_{nd}_fin_{k} = v({nd})", f"print m_{nd}_fin_{k}"]
        lines.append("echo COVAST_FIGURES_END")
    lines += ["alter ven dc = 0", "alter vvin dc = $&vin1", "op", "echo COVAST_FIGURES_BEGIN",
              "let m_ivin_off = i(vvin)", "print m_ivin_off", "echo COVAST_FIGURES_END",
              "echo COVAST_END", "quit 0", ".endc"]
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------- netlists
def strip_subckts(text: str) -> str:
    out, inside = [], None
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            if inside is not None:
                raise BenchError("testbench netlist: nested .subckt")
            inside = line
            continue
        if low.startswith(".ends"):
            if inside is None:
                raise BenchError("testbench netlist: .ends without .subckt")
            inside = None
            continue
        if inside is None and not re.fullmatch(r"\.end", low):
            out.append(line)
    if inside is not None:
        raise BenchError("testbench netlist: unclosed .subckt")
    return "\n".join(out) + "\n"


def netlist_testbench(out_dir: Path) -> Path:
    """xschem netlist of the testbench without the DUT's subcircuits; the DUT instance x1 must
    connect the cell's ports in order."""
    out_dir.mkdir(parents=True, exist_ok=True)
    produced = out_dir / "qdiv_tb.spice"
    if produced.exists():
        produced.unlink()
    try:
        proc = xschem.run(["-o", out_dir, TESTBENCH], workdir=out_dir, log=out_dir / "xschem.out.txt")
    except xschem.XschemError as e:
        raise BenchError(f"the testbench cannot be netlisted: {e}") from None
    if not produced.is_file():
        raise BenchError(f"xschem wrote no testbench netlist (exit {proc.returncode})")
    text = strip_subckts(produced.read_text())
    try:
        dv.parse_spice(text)
    except dv.NetlistError as e:
        raise BenchError(f"the testbench netlist does not parse: {e}") from None
    duts = [ln.split() for ln in text.splitlines() if ln.split() and ln.split()[0].lower() == "x1"]
    if len(duts) != 1 or duts[0][-1].lower() != CELL or tuple(t.lower() for t in duts[0][1:-1]) != PORTS:
        raise BenchError(f"testbench: x1 must appear once as '{CELL}' on {' '.join(PORTS)}; got {duts}")
    produced.write_text("* qdiv_tb.sch netlisted by xschem in batch; the DUT's subcircuits removed\n" + text)
    return produced


def check_dut(path: Path) -> None:
    """The DUT netlist defines .subckt qdiv with the cell's ports in order (the bench connects
    by position)."""
    if not path.is_file():
        raise BenchError(f"DUT netlist {path} does not exist")
    try:
        nl = dv.parse_spice(path.read_text())
    except dv.NetlistError as e:
        raise BenchError(f"DUT netlist does not parse: {e}") from None
    sub = nl.subckts.get(CELL)
    if sub is None:
        raise BenchError(f"DUT netlist {path.name} has no .subckt {CELL}")
    if tuple(p.lower() for p in sub.ports) != PORTS:
        raise BenchError(f"DUT .subckt {CELL} ports {' '.join(sub.ports)}; expected {' '.join(PORTS).upper()}")


# --------------------------------------------------------------------------- one run
def write_run(folder: Path, corner, case, model_file: Path, dut: Path, tb: Path, params: dict,
              n_pulses: int) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    for f in ("tran.raw", "nodes.npz", "ngspice.out.txt", "run.json"):
        (folder / f).unlink(missing_ok=True)
    deck = [f"* qdiv testbench, corner {corner.token} (kit section {corner.section}), case {case} "
            "(written by covast.benches.qdiv)",
            f'.include "{model_file}"', f'.include "{dut}"',
            ".param " + " ".join(f"{k}={v!r}" for k, v in params.items()),
            # the same values as vectors of the control script ($&name)
            ".csparam " + " ".join(f"{k}={v!r}" for k, v in params.items()),
            f".temp {corner.temp!r}",
            f".option reltol={RELTOL[case]!r} vntol=1e-8 abstol=1e-13",
            # every node voltage (the testbench's .save lines of the source currents would
            # otherwise keep only those)
            ".save all",
            f'.include "{tb}"', '.include "control.spice"', ".end"]
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.cir").write_text("\n".join(deck) + "\n")
    (folder / "control.spice").write_text(control_text(n_pulses))


def parse_output(text: str, n: int) -> tuple[dict, list[str]]:
    problems = []
    if not re.search(r"^COVAST_SETTINGS num_threads=1 ngbehavior=hsa\s*$", text, re.M):
        problems.append("settings line missing or wrong (the .spiceinit was not read)")
    blocks = re.findall(r"^COVAST_FIGURES_BEGIN\s*$(.*?)^COVAST_FIGURES_END\s*$", text, re.M | re.S)
    if len(blocks) != n + 2:
        problems.append(f"{len(blocks)} COVAST_FIGURES blocks, expected {n + 2} (the transient's and the "
                        "operating points')")
    if not re.search(r"^COVAST_END\s*$", text, re.M):
        problems.append("end sentinel COVAST_END missing")
    values = {}
    for block in blocks:
        for line in block.splitlines():
            if not line.strip():
                continue
            mm = re.fullmatch(r"\s*(m_\w+)\s*=\s*([-+0-9.eE]+)\s*", line)
            if not mm:
                problems.append(f"unparsed line in the figures block: {line.strip()[:120]}")
                continue
            if mm.group(1) in values:
                problems.append(f"{mm.group(1)} printed twice")
            values[mm.group(1)] = float(mm.group(2))
    for line in text.splitlines():
        if line.startswith("COVAST_"):
            continue
        for pat in ERROR_PATTERNS:
            if pat.search(line):
                problems.append(f"ngspice output: {line.strip()[:200]}")
                break
    return values, problems


def expected_names(n: int) -> list[str]:
    names = []
    for k in range(n):
        for nd in NODES + ("vin", "vdd"):
            names += [f"m_{nd}_clk_{k}", f"m_{nd}_end_{k}"]
        names += [f"m_{nd}_fin_{k}" for nd in NODES]
        names += [f"m_ivin_avg_{k}", f"m_ivdd_avg_{k}"]
    names += [f"m_{nd}_max" for nd in NODES] + ["m_ivin_off"]
    return names


def read_raw(path: Path) -> dict:
    """ngspice binary raw file (one real plot) -> {vector name: array}."""
    data = Path(path).read_bytes()
    key = b"Binary:\n"
    i = data.find(key)
    if i < 0:
        raise BenchError(f"{path}: not a binary raw file")
    nvar = npts = None
    names, in_vars = [], False
    for line in data[:i].decode(errors="replace").splitlines():
        if line.startswith("Flags:") and "complex" in line:
            raise BenchError(f"{path}: complex data")
        if line.startswith("No. Variables:"):
            nvar = int(line.split(":", 1)[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":", 1)[1])
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.startswith("\t"):
            names.append(line.split("\t")[2])
    if nvar is None or npts is None or len(names) != nvar:
        raise BenchError(f"{path}: raw header not understood")
    arr = np.frombuffer(data[i + len(key):], dtype="<f8")
    if arr.size != nvar * npts:
        raise BenchError(f"{path}: {arr.size} values, expected {nvar} x {npts}")
    arr = arr.reshape(npts, nvar)
    return {n: arr[:, k].copy() for k, n in enumerate(names)}


def waves_of(raw: dict) -> tuple[dict, dict]:
    """(DUT node voltages with 'time', source currents with 'time')."""
    if "time" not in raw:
        raise BenchError("raw file has no time vector")
    nodes, cur = {"time": raw["time"]}, {"time": raw["time"]}
    for name, v in raw.items():
        m = re.fullmatch(r"v\((.+)\)", name)
        if m:
            n = m.group(1).lower()
            if "#" not in n and (n in PORTS or n.startswith("x1.")):
                nodes[n] = v
        elif re.fullmatch(r"i\(v\w+\)", name.lower()):
            cur[name.lower()] = v
    missing = [p for p in PORTS if p not in nodes] + [c for c in ("i(vvin)", "i(vvdd)") if c not in cur]
    if missing:
        raise BenchError(f"raw file lacks {', '.join(missing)}")
    return nodes, cur


def _avg(t, y, a, b) -> float:
    """Time average of y over [a, b] (trapezoid, with the interpolated ends)."""
    inner = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inner], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[inner], [np.interp(b, t, y)]))
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2 / (b - a))


def recompute(nodes: dict, cur: dict, p: dict) -> dict:
    """The control script's transient values from the waveforms (pure function)."""
    t = nodes["time"]
    out = {}
    for k in range(p["n_pulses"]):
        for n in NODES + ("vin", "vdd"):
            out[f"m_{n}_clk_{k}"] = float(np.interp(p[f"tp{k}_clk"], t, nodes[n]))
            out[f"m_{n}_end_{k}"] = float(np.interp(p[f"tp{k}_end"], t, nodes[n]))
        out[f"m_ivin_avg_{k}"] = _avg(t, cur["i(vvin)"], p[f"tp{k}"], p[f"tp{k}_next"])
        out[f"m_ivdd_avg_{k}"] = _avg(t, cur["i(vvdd)"], p[f"tp{k}"], p[f"tp{k}_next"])
    for n in NODES:
        out[f"m_{n}_max"] = float(np.max(nodes[n]))
    return out


def compare(ng: dict, py: dict, currents: bool = True) -> list[str]:
    """ngspice's values against Python's. currents=False leaves the period-average currents out
    (only the current case reports them; the stress case's coarse steps make meas and the
    trapezoid differ by about 1 %)."""
    bad = []
    for k, v in py.items():
        if k.startswith("m_i") and not currents:
            continue
        if k not in ng:
            bad.append(f"{k}: not printed by ngspice")
            continue
        tol = TOL_I_ABS + TOL_I_REL * abs(v) if k.startswith("m_i") else TOL_V
        if not abs(ng[k] - v) <= tol:
            bad.append(f"{k}: ngspice {ng[k]:.9g}, python {v:.9g}")
    return bad


def settle_time(t, v, final: float, t_start: float, t_stop: float, tol: float) -> float:
    """Time from t_start until v stays within tol of final (up to t_stop), from the samples with
    the crossing interpolated linearly (pure function). 0 when it never leaves the band."""
    sel = (t >= t_start) & (t <= t_stop)
    tt, e = t[sel], np.abs(v[sel] - final)
    out = np.nonzero(e > tol)[0]
    if out.size == 0:
        return 0.0
    i = int(out[-1])
    if i + 1 >= tt.size:
        return float(t_stop - t_start)        # still outside the band at the end
    e0, e1 = e[i], e[i + 1]
    tc = tt[i] + (tt[i + 1] - tt[i]) * (e0 - tol) / (e0 - e1)
    return float(tc - t_start)


def figures(case: str, m: dict, plan: dict, waves: dict | None = None, params: dict | None = None,
            tol: float | None = None) -> tuple[dict, list[str], dict]:
    """The case's figures from the measured values (and, for settle, the waveforms), its own
    sanity problems and the per-node details kept in run.json (pure function)."""
    f, bad, detail = {}, [], {}
    if case == "settle":
        errs, ts = [], []
        for k in (0, 1):
            tag = _tag(plan["levels"][k])
            for n in NODES:
                e = m[f"m_{n}_clk_{k}"] - m[f"m_{n}_fin_{k}"]
                detail[f"v_{n}_{tag}"] = m[f"m_{n}_clk_{k}"]
                detail[f"err_{n}_{tag}"] = e
                errs.append(abs(e))
                tp = params[f"tp{k}"]
                t_s = settle_time(waves["time"], waves[n], m[f"m_{n}_fin_{k}"], tp, params[f"tp{k}_end"], tol)
                detail[f"t_settle_{n}_{tag}"] = t_s
                ts.append(t_s)
            fin = [m[f"m_t{i}_fin_{k}"] for i in range(1, 5)]
            if not (plan["levels"][k] > fin[0] > fin[1] > fin[2] > fin[3] > 0):
                bad.append(f"final taps at VIN {plan['levels'][k]} V not in falling order T1 > T2 > T3 > T4 > 0: {fin}")
        f["settle_err_max"] = max(errs)
        f["t_settle_max"] = max(ts)
    elif case == "current":
        # periods 0 and 2: no VIN move inside either (levels a, a, b: the move is before pulse 2)
        f["i_vin_avg_" + _tag(plan["levels"][0])] = -m["m_ivin_avg_0"]
        f["i_vin_avg_" + _tag(plan["levels"][2])] = -m["m_ivin_avg_2"]
        f["i_vin_leak_" + _tag(plan["levels"][0])] = -m["m_ivin_off"]
        f["i_vdd_avg"] = -m["m_ivdd_avg_0"]
        if not (-m["m_ivin_avg_0"] > 0 and -m["m_ivin_avg_2"] > 0):
            bad.append("average VIN current not positive")
        if not abs(m["m_ivin_off"]) < abs(m["m_ivin_avg_0"]):
            bad.append("EN-low current not below the average current")
    elif case == "ratios":
        for i in range(1, 5):
            k = i - 1
            r = m[f"m_t{i}_end_{k}"] / m[f"m_vin_end_{k}"]
            f[f"ratio{i}"] = r
            # comparator i holds Ti against its own reference node Ri
            f[f"thr{i}"] = m[f"m_r{i}_end_{k}"] / r
            f[f"ref_frac{i}"] = m[f"m_r{i}_end_{k}"] / m[f"m_vdd_end_{k}"]
            if not 0 < r < 1:
                bad.append(f"ratio{i} = {r} outside (0, 1)")
        if not (f["thr1"] < f["thr2"] < f["thr3"] < f["thr4"]):
            bad.append("thresholds not rising")
    elif case == "stress":
        f["tap_max"] = max(m[f"m_{n}_max"] for n in NODES)
        if not 0 < f["tap_max"] < max(plan["levels"]):
            bad.append(f"largest tap {f['tap_max']} V not between 0 and VIN")
    for k, v in f.items():
        if not math.isfinite(v):
            bad.append(f"figure {k} not finite")
    return f, bad, detail


def _tag(v: float) -> str:
    return f"{v:.1f}".replace(".", "v")


def run_one(job: dict) -> dict:
    folder = job["folder"]
    rec = {"corner": job["corner"].token, "case": job["case"], "rc_corner": job["rc_corner"],
           "status": "failed", "reason": "", "figures": {}}
    info = {"params": job["params"], "dut": str(job["dut"]), "dut_sha256": job["dut_sha256"]}
    try:
        try:
            proc = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True,
                                  timeout=TIMEOUT_S, stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            rec["reason"] = f"ngspice still running after {TIMEOUT_S} s: killed (a time-out is a failure)"
            return rec
        out = proc.stdout + "\n" + proc.stderr
        (folder / "ngspice.out.txt").write_text(out)
        n = len(job["plan"]["levels"])
        values, problems = parse_output(out, n)
        if proc.returncode != 0:
            problems.insert(0, f"ngspice exit status {proc.returncode}")
        missing = [x for x in expected_names(n) if x not in values]
        if missing:
            problems.append(f"{len(missing)} values not printed (first: {missing[0]})")
        raw = folder / "tran.raw"
        if not raw.is_file():
            problems.append("waveform file tran.raw missing")
        if problems:
            rec["reason"] = "; ".join(problems[:6]) + (f" (+{len(problems) - 6} more)" if len(problems) > 6 else "")
            return rec
        nodes, cur = waves_of(read_raw(raw))
        np.savez_compressed(folder / "nodes.npz", **nodes)
        py = recompute(nodes, cur, job["params"])
        problems = compare(values, py, currents=job["case"] == "current")
        figs, bad, detail = figures(job["case"], values, job["plan"], nodes, job["params"], job["settle_tol"])
        rec["figures"] = figs
        info["values"] = values
        info["per_node"] = detail
        if problems or bad:
            rec["reason"] = "; ".join((problems + bad)[:6])
            return rec
        raw.unlink()
        rec["status"] = "ok"
        return rec
    except Exception as e:   # a crash is a failed run, never a pass
        rec["reason"] = f"{type(e).__name__}: {e}"
        return rec
    finally:
        info["record"] = rec
        try:
            (folder / "run.json").write_text(json.dumps(info, indent=1, default=str))
        except OSError:
            pass


# --------------------------------------------------------------------------- main
def case_corners(case: str, corner_list: list, nominal: str) -> list:
    """settle, current and stress at every corner asked for; ratios at the nominal corner."""
    if case == "ratios":
        return [c for c in corner_list if c.token == nominal] or [corners_mod.parse(nominal)]
    return corner_list


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m covast.benches.qdiv", description=__doc__.split("\n\n")[0])
    ap.add_argument("--cell", default=CELL)
    ap.add_argument("--view", choices=("sch", "pex"), required=True)
    ap.add_argument("--corners", required=True, help="a corner set of the specification or tokens a,b,c")
    ap.add_argument("--cases", default="all")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--netlist", help="the DUT netlist (default: the schematic netlisted afresh; "
                                      "pex: each corner's RC-corner extraction)")
    ap.add_argument("--mc", choices=("ci", "release", "none"), default="none",
                    help="qdiv's bench has no Monte Carlo case (the quantizer's bench runs the divider's)")
    a = ap.parse_args(argv)
    if a.cell != CELL:
        print(f"BENCH FAILED: this bench is for cell {CELL}, not {a.cell}", file=sys.stderr)
        return 2
    if a.mc != "none":
        print("qdiv bench: no Monte Carlo case (the divider's mismatch is run in the quantizer's bench)")
    out_root = paths.build_dir() / CELL / a.view
    results_file = out_root / "results.json"
    results_file.unlink(missing_ok=True)
    command = " ".join(["python -m covast.benches.qdiv"] + [paths.portable(x) for x in (argv or sys.argv[1:])])
    try:
        spec = corners_mod.load_spec()
        corner_list = corners_mod.expand(a.corners, spec)
        cases = list(CASES) if a.cases == "all" else [c.strip() for c in a.cases.split(",") if c.strip()]
        for c in cases:
            if c not in CASES:
                raise BenchError(f"unknown case {c!r}")
        cond = load_conditions(spec)
        try:
            settle_tol = float(spec["cells"][CELL]["budgets"]["settle_err"]["value"])
        except (KeyError, TypeError, ValueError) as e:
            raise BenchError(f"no budget settle_err for {CELL}: {e}") from None
        timing = load_timing()
        tb = netlist_testbench(paths.build_dir() / CELL / "bench")
        jobs = []
        for case in cases:
            plan = case_plan(case, cond, timing)
            params = deck_params(plan, cond, timing)
            for c in case_corners(case, corner_list, spec["corners"]["nominal"]):
                rc = spec["corners"]["rc_pairs"][c.process] if a.view == "pex" else "none"
                if a.netlist:
                    dut = Path(a.netlist).resolve()
                elif a.view == "sch":
                    from covast.sim import netlist as nl
                    dut, _ = nl.netlist_schematic(CELL)
                else:
                    from covast.signoff.pex import pex_netlist
                    dut = pex_netlist(CELL, rc)
                check_dut(dut)
                model = corners_mod.model_include(c.process, paths.build_dir())
                folder = out_root / "runs" / f"{c.token}_{case}"
                write_run(folder, c, case, model, dut, tb, params, len(plan["levels"]))
                jobs.append({"folder": folder, "corner": c, "case": case, "rc_corner": rc, "plan": plan,
                             "settle_tol": settle_tol,
                             "params": params, "dut": dut,
                             "dut_sha256": hashlib.sha256(dut.read_bytes()).hexdigest()})
    except (BenchError, corners_mod.CornerError, RuntimeError, OSError) as e:
        print(f"BENCH FAILED: {e}", file=sys.stderr)
        return 1
    with cf.ThreadPoolExecutor(max_workers=max(1, min(a.jobs, 2))) as ex:
        records = list(ex.map(run_one, jobs))
    res = {"cell": CELL, "view": a.view, "command": command, "commit": paths.git_commit(), "records": records}
    out_root.mkdir(parents=True, exist_ok=True)
    results_file.write_text(json.dumps(res, indent=1) + "\n")
    for r in records:
        figs = ", ".join(f"{k}={v:.6g}" for k, v in r["figures"].items())
        print(f"{r['corner']:8s} {r['case']:8s} {r['status']:6s} {figs} {r['reason']}")
    failed = [r for r in records if r["status"] != "ok"]
    print(f"qdiv bench: {len(records) - len(failed)} of {len(records)} runs ok; {paths.portable(results_file)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
