"""Bench of the clocked comparator (`clkcmp`): offset by Monte Carlo, kickback, decision time,
energy per decision and function, on one view (schematic or extracted).

    python -m covast.benches.clkcmp --cell clkcmp --view sch|pex --corners <set|tokens> --jobs N
                                    [--netlist PATH] [--mc ci|release|none] [--cases all|<case,...>]

Two xschem testbenches in benches/clkcmp/ (netlisted in batch with covast.xschem; xschem's
expansion of the cell is removed and each run includes the view's DUT netlist instead):
- clkcmp_tb.sch: the input difference changes sign every clock period (period 1 negative);
  each input behind r_src; c_out on each output; VDD steps from vdd_a to vdd_b at t_vsw;
  CLK = v(clkn) x (VDD - VSS).
- clkcmp_mc_tb.sch: two decisions per transient, the first at a preset difference (it sets the
  SR latch's state), the second at the difference under test; ideal inputs.
The DUT block (the DUT and the elements on its nodes inp inn sp sn outp outn) is copied once per
overdrive (decision case) or per Monte Carlo draw (offset_mc), each copy with its own nodes
(suffix _<k>); copy 1 keeps the testbench's names (x1, inp, ...). The bench's conditions are the
specification's (conditions of the cell's section); the control script of each case is written
here.

Cases (corners: the corner set or tokens given; offset_mc: the Monte Carlo set of the cell):
- offset_mc: for each draw the input difference where OUTP turns from 0 to 1, found by bisection
  over [-range, +range] with a fixed step count, once after a preset decision that leaves OUTP low
  and once after one that leaves it high; the draw's offset is the mean of the two, its
  hysteresis half their difference. Draw j (j = 0, 1, ...) runs with seed seed_base + j, set by
  `setseed` before its circuit (one DUT) is sourced; deck i (one ngspice process) holds draws
  i*draws_per_deck ... in order, each circuit removed (remcirc) before the next is sourced.
  Checks of each draw: at +range it decides OUTP = 1 and at -range
  OUTP = 0 (the offset lies inside the bisection interval), and after the bisection the last
  interval's ends give 0 and 1 again (the draw did not change between transients).
  Figures: offset_mean, offset_sigma (n-1), offset_3sig = |mean| + 3 sigma, offset_hyst (mean of
  the draws' hysteresis), n_draws.
- decision: VDD = vdd_decision; one copy per overdrive; period 2 (positive) is timed on OUTP, period
  3 (negative) on OUTN, each from CLK's 50 % to the output's 50 %; decision_time_<od> is the larger.
  Check: no smaller overdrive decides faster than a larger one.
- energy: VDD = vdd, energy from the VDD source over periods 2 and 3, divided by 2 (one decision of
  each sign).
- kickback: each input behind r_kick; kickback_peak: the greatest |V(input node) - V(its source)|
  over periods 2 and 3, of both inputs (it includes the input's own step, at most the overdrive).
- function: VDD = vdd_function[0] for periods 1-4, vdd_function[1] from period 5 (the step in the
  reset phase of period 5); at the end of every decision phase and every reset phase from period 2
  on, OUTP and OUTN must be on the rail the previous decision's sign gives. function_level: the
  least margin (V/VDD for an expected 1, 1 - V/VDD for an expected 0); function_errors: samples with
  a margin under one half.

Each run folder (<build>/<cell>/<view>/runs/<corner>_<case>[_<deck>]/) holds deck.cir (and
circuit.cir for Monte Carlo decks), .spiceinit (one thread, ngbehavior=hsa, strict error
handling), ngspice's output, run.json and nodes.npz (time and every node of the cell's ports and
inside x1, lower case). A run is "ok" only when ngspice exits 0, prints its settings line and
every expected value once between the sentinels, no error line appears, the waveform file is
there, every figure is finite, the figures recomputed here from the waveforms agree with ngspice's
(decision, energy, kickback, function) and the case's own checks pass. results.json:
{"cell","view","command","commit","records":[{"corner","case","rc_corner","status","reason","figures"}]}.
Exit status 1 when any run failed. Limits are applied by covast.check, never here.
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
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

CELL = "clkcmp"
SPICEINIT = """\
* written by covast.benches.clkcmp for one run folder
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
    r"no convergence", r"fatal", r"undefined", r"out of interval",
)]
# nodes each copy of the DUT block has for itself (every other node is shared)
COPY_NODES = ("inp", "inn", "sp", "sn", "outp", "outn")
COPY_PARAMS = ("vd",)
CASES = ("offset_mc", "decision", "energy", "kickback", "function")
PORTS = ("inp", "inn", "clk", "outp", "outn", "vdd", "vss")


class BenchError(RuntimeError):
    """The bench cannot be set up (specification, testbench, DUT netlist)."""


class RunError(RuntimeError):
    """One run's output is missing, garbled or fails its own checks."""


# --------------------------------------------------------------------------- specification
def cell_section(spec: dict, cell: str = CELL) -> dict:
    """The cell's section: from the merged specification, or (until the loader merges
    spec/cells/) from spec/cells/<cell>.yaml read strictly."""
    cells = spec.get("cells", {}) if isinstance(spec, dict) else {}
    if cell in cells:
        return cells[cell]
    f = paths.SPEC_DIR / "cells" / f"{cell}.yaml"
    try:
        doc = spec_mod.strict_yaml(f.read_text(), str(f))
        return doc[cell]
    except (OSError, spec_mod.SpecError, KeyError, TypeError) as e:
        raise BenchError(f"no specification section for cell {cell}: {e}") from None


def conditions(sec: dict) -> dict:
    """Every bench condition as a number or a list of numbers (value of {value, unit, held_by})."""
    out = {}
    try:
        for k, v in sec["conditions"].items():
            val = v["value"]
            if isinstance(val, list):
                out[k] = [float(x) for x in val]
            else:
                out[k] = float(val)
    except (KeyError, TypeError, ValueError) as e:
        raise BenchError(f"the cell's conditions cannot be read: {e}") from None
    need = ("vdd", "vdd_decision", "vdd_function_low", "vdd_function_high", "vcm", "r_kick", "c_out",
            "t_reset", "t_decide", "t_edge", "t_step", "od_small", "od_mid", "od_large", "bisect_range",
            "bisect_steps", "draws_per_deck", "timeout", "mc_t_reset", "mc_t_decide", "mc_t_step",
            "kick_t_reset", "kick_t_decide", "kick_t_step")
    missing = [k for k in need if k not in out]
    if missing:
        raise BenchError(f"the cell's conditions lack {', '.join(missing)}")
    bad = [k for k in need if not (isinstance(out[k], float) and math.isfinite(out[k]) and out[k] > 0)]
    if bad:
        raise BenchError(f"the cell's conditions {', '.join(bad)} are not positive numbers")
    out["overdrives"] = [out["od_small"], out["od_mid"], out["od_large"]]
    out["od_nominal"] = out["od_mid"]
    out["vdd_function"] = [out["vdd_function_low"], out["vdd_function_high"]]
    return out


def od_tag(od: float) -> str:
    """1e-3 -> '1mv', 0.1 -> '100mv'."""
    mv = od * 1e3
    if abs(mv - round(mv)) > 1e-9 or mv <= 0:
        raise BenchError(f"overdrive {od} V is not a whole number of mV")
    return f"{int(round(mv))}mv"


# --------------------------------------------------------------------------- testbench
def strip_subckts(text: str) -> str:
    """The testbench netlist without .subckt blocks, .end and comment lines."""
    out, inside = [], None
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            if inside is not None:
                raise BenchError("testbench netlist: .subckt inside .subckt")
            inside = line
            continue
        if low.startswith(".ends"):
            if inside is None:
                raise BenchError("testbench netlist: .ends without .subckt")
            inside = None
            continue
        if inside is not None or low == ".end" or low.startswith("*") or not low:
            continue
        out.append(line)
    if inside is not None:
        raise BenchError("testbench netlist: .subckt not closed")
    # join continuation lines
    joined = []
    for line in out:
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:].strip()
        else:
            joined.append(line)
    return "\n".join(joined) + "\n"


def check_testbench(text: str) -> None:
    """The DUT instance x1 once, connected to the cell's ports in order, and no subcircuit."""
    lines = [ln.split() for ln in text.splitlines() if ln.strip()]
    dut = [t for t in lines if t[0].lower() == "x1"]
    if len(dut) != 1:
        raise BenchError(f"testbench: DUT instance x1 appears {len(dut)} times")
    if dut[0][-1].lower() != CELL or [t.lower() for t in dut[0][1:-1]] != list(PORTS):
        raise BenchError(f"testbench: x1 is `{' '.join(dut[0])}`, expected the cell's ports {' '.join(PORTS)} in order")


def netlist_testbench(name: str, out_dir: Path) -> str:
    """xschem's netlist of benches/clkcmp/<name>.sch, stripped and checked (the old one deleted)."""
    sch = paths.BENCHES / CELL / f"{name}.sch"
    if not sch.is_file():
        raise BenchError(f"testbench {sch} does not exist")
    out_dir.mkdir(parents=True, exist_ok=True)
    produced = out_dir / f"{name}.spice"
    if produced.exists():
        produced.unlink()
    try:
        proc = xschem.run(["-o", out_dir, sch], workdir=out_dir, log=out_dir / f"{name}.xschem.txt")
    except xschem.XschemError as e:
        raise BenchError(f"testbench {name} cannot be netlisted: {e}") from None
    if not produced.is_file():
        raise BenchError(f"xschem wrote no netlist of {name} (exit {proc.returncode})")
    text = strip_subckts(produced.read_text())
    check_testbench(text)
    return text


def _tokens_nodes(tokens: list[str]) -> tuple[int, int]:
    """(first, last+1) index of an element line's node tokens."""
    kind = tokens[0][0].lower()
    if kind == "x":
        return 1, len(tokens) - 1
    if kind in "vircb":
        return 1, 3
    raise BenchError(f"testbench: element {tokens[0]} of a kind the copier does not know")


def replicate(text: str, n: int, params_of_copy=COPY_PARAMS, nodes=COPY_NODES) -> str:
    """The testbench with its DUT block in n copies. An element belongs to the block when one of
    its nodes is a copy node; copy k >= 2 renames the element (suffix _k, the DUT x1 -> x<k>),
    its copy nodes (suffix _k) and the copy parameters in its expressions (suffix _k)."""
    if n < 1:
        raise BenchError("at least one copy")
    out = []
    block = []
    for line in text.splitlines():
        t = line.split()
        if not t or t[0].startswith("."):
            out.append(line)
            continue
        a, b = _tokens_nodes(t)
        if any(x.lower() in nodes for x in t[a:b]):
            block.append(line)
        out.append(line)
    if not any(ln.split()[0].lower() == "x1" for ln in block):
        raise BenchError("testbench: the DUT block holds no x1")
    for k in range(2, n + 1):
        for line in block:
            t = line.split()
            a, b = _tokens_nodes(t)
            name = f"x{k}" if t[0].lower() == "x1" else f"{t[0]}_{k}"
            nodes_k = [f"{x}_{k}" if x.lower() in nodes else x for x in t[a:b]]
            rest = " ".join(t[b:])
            for p in params_of_copy:
                rest = re.sub(rf"(?<![\w.]){p}(?![\w(])", f"{p}_{k}", rest)
            out.append(" ".join([name] + nodes_k + ([rest] if rest else [])))
    return "\n".join(out) + "\n"


# --------------------------------------------------------------------------- decks
def period(cond: dict) -> float:
    return cond["t_reset"] + cond["t_decide"]


def base_params(cond: dict, **over) -> dict:
    p = {"vdd_a": cond["vdd"], "vdd_b": cond["vdd"], "t_vsw": 1.0, "t_vramp": 1e-9, "vcm": cond["vcm"],
         "vd": cond["od_nominal"], "vpre": 0.0, "r_src": 1.0, "c_out": cond["c_out"],
         "t_rst": cond["t_reset"], "t_dec": cond["t_decide"], "t_edge": cond["t_edge"], "t_per": period(cond)}
    p.update(over)
    return p


def param_line(p: dict) -> str:
    return ".param " + " ".join(f"{k}={v!r}" for k, v in p.items())


def circuit_text(title: str, model: Path, dut: Path, params: dict, temp: float, body: str) -> str:
    return "\n".join([f"* {title}", f'.include "{model}"', f'.include "{dut}"', param_line(params),
                      f".temp {temp!r}", body.rstrip(), ""])


CONTROL_HEAD = ["echo COVAST_SETTINGS num_threads=$num_threads ngbehavior=$ngbehavior"]


def control_tail(prints: list[str], save_nodes: bool = True) -> list[str]:
    out = ["set numdgt=12", "echo COVAST_FIGURES_BEGIN"] + [f"print {p}" for p in prints] + ["echo COVAST_FIGURES_END"]
    if save_nodes:
        out += ["set filetype=binary", "write tran.raw all"]
    return out + ["echo COVAST_END", "quit 0"]


def deck_decision(cond, model, dut, temp, body) -> tuple[str, list, dict]:
    ods = cond["overdrives"]
    vdd = cond["vdd_decision"]
    per = period(cond)
    p = base_params(cond, vdd_a=vdd, vdd_b=vdd, vd=ods[0])
    for k, od in enumerate(ods[1:], start=2):
        p[f"vd_{k}"] = od
    body = replicate(body, len(ods))
    half = vdd / 2
    ctl = [f"tran {cond['t_step']!r} {3 * per!r}"]
    prints = []
    for k, od in enumerate(ods, start=1):
        sfx = "" if k == 1 else f"_{k}"
        tag = od_tag(od)
        ctl += [f"meas tran td_p_{tag} TRIG v(clk) VAL={half!r} RISE=2 TARG v(outp{sfx}) VAL={half!r} TD={per!r} RISE=1",
                f"meas tran td_n_{tag} TRIG v(clk) VAL={half!r} RISE=3 TARG v(outn{sfx}) VAL={half!r} TD={2 * per!r} RISE=1",
                f"let decision_time_{tag} = max(td_p_{tag}, td_n_{tag})"]
        prints += [f"td_p_{tag}", f"td_n_{tag}", f"decision_time_{tag}"]
    text = circuit_text(f"{CELL} bench, case decision", model, dut, p, temp, body)
    return text + ".control\n" + "\n".join(CONTROL_HEAD + ctl + control_tail(prints)) + "\n.endc\n.end\n", prints, p


def deck_energy(cond, model, dut, temp, body):
    per = period(cond)
    p = base_params(cond)
    ctl = [f"tran {cond['t_step']!r} {3 * per!r}", "let pw = -v(vdd)*i(vdd)",
           f"meas tran e_two INTEG pw FROM={per!r} TO={3 * per!r}", "let energy_per_decision = e_two/2"]
    prints = ["e_two", "energy_per_decision"]
    text = circuit_text(f"{CELL} bench, case energy", model, dut, p, temp, body)
    return text + ".control\n" + "\n".join(CONTROL_HEAD + ctl + control_tail(prints)) + "\n.endc\n.end\n", prints, p


def deck_kickback(cond, model, dut, temp, body):
    """Its own long phases (kick_t_reset, kick_t_decide): each clock edge finds the inputs
    settled behind r_kick, as in the quantizer's period."""
    cond = dict(cond, t_reset=cond["kick_t_reset"], t_decide=cond["kick_t_decide"], t_step=cond["kick_t_step"])
    per = period(cond)
    p = base_params(cond, r_src=cond["r_kick"])
    ctl = [f"tran {cond['t_step']!r} {3 * per!r}", "let dp = abs(v(inp) - v(sp))", "let dn = abs(v(inn) - v(sn))",
           f"meas tran kick_inp MAX dp FROM={per!r} TO={3 * per!r}",
           f"meas tran kick_inn MAX dn FROM={per!r} TO={3 * per!r}",
           "let kickback_peak = max(kick_inp, kick_inn)"]
    prints = ["kick_inp", "kick_inn", "kickback_peak"]
    text = circuit_text(f"{CELL} bench, case kickback", model, dut, p, temp, body)
    return text + ".control\n" + "\n".join(CONTROL_HEAD + ctl + control_tail(prints)) + "\n.endc\n.end\n", prints, p


N_FUNCTION_PERIODS = 8


def vdd_step(cond: dict) -> tuple[float, float]:
    """(start, duration) of the function case's VDD step: in the reset phase of period 5."""
    return 4 * period(cond) + cond["t_reset"] * 0.25, cond["t_reset"] * 0.25


def function_samples(cond: dict) -> list[tuple[float, int, float]]:
    """(time, expected OUTP, VDD at that time) of every function sample: the end of each decision
    phase from period 2 on and the end of the next reset phase (the decision held). Period k
    (1-based) has the sign negative for odd k, positive for even k."""
    per = period(cond)
    v_a, v_b = cond["vdd_function"]
    t0, dt = vdd_step(cond)
    out = []
    for k in range(2, N_FUNCTION_PERIODS + 1):
        want = 1 if k % 2 == 0 else 0
        times = [k * per - 0.5e-9] + ([k * per + cond["t_reset"] - 0.5e-9] if k < N_FUNCTION_PERIODS else [])
        for t in times:
            if t0 <= t <= t0 + dt:
                raise BenchError("a function sample falls on the VDD step")
            out.append((t, want, v_a if t < t0 else v_b))
    return out


def deck_function(cond, model, dut, temp, body):
    per = period(cond)
    v_a, v_b = cond["vdd_function"]
    # VDD steps in the reset phase of period 5 (before the fifth decision)
    t_vsw, t_vramp = vdd_step(cond)
    p = base_params(cond, vdd_a=v_a, vdd_b=v_b, t_vsw=t_vsw, t_vramp=t_vramp)
    ctl = [f"tran {cond['t_step']!r} {N_FUNCTION_PERIODS * per!r}", "let vsup = v(vdd) - v(vss)"]
    prints = []
    for i, (t, _want, _v) in enumerate(function_samples(cond)):
        ctl += [f"meas tran op_{i} FIND v(outp) AT={t!r}", f"meas tran on_{i} FIND v(outn) AT={t!r}",
                f"meas tran vd_{i} FIND vsup AT={t!r}"]
        prints += [f"op_{i}", f"on_{i}", f"vd_{i}"]
    text = circuit_text(f"{CELL} bench, case function", model, dut, p, temp, body)
    return text + ".control\n" + "\n".join(CONTROL_HEAD + ctl + control_tail(prints)) + "\n.endc\n.end\n", prints, p


def deck_offset(cond, model, dut, body, seeds: list[int]) -> tuple[str, str, list, dict]:
    """(control deck, circuit, printed names, params) of one Monte Carlo deck: one draw per seed,
    each draw its own circuit (one DUT), sourced after `setseed <seed>` and removed (remcirc)
    before the next, all in one ngspice process. Draw k of the deck (k = 1 ...) prints its values
    with suffix _k. The deck's own, shorter phases mc_t_reset, mc_t_decide and step mc_t_step:
    every decision at tt_27 ends within a few ns."""
    cond = dict(cond, t_reset=cond["mc_t_reset"], t_decide=cond["mc_t_decide"], t_step=cond["mc_t_step"])
    per = period(cond)
    rng, steps = cond["bisect_range"], int(cond["bisect_steps"])
    vcm, vdd = cond["vcm"], cond["vdd"]
    p = base_params(cond, vd=0.0, vpre=-rng)
    circuit = circuit_text(f"{CELL} bench, case offset_mc (one draw)", model, dut, p, 27.0, body)
    td, te = per + cond["t_reset"] / 2, cond["t_edge"]

    def set_inputs(pre_expr, vd_expr):
        return [f"let a1 = {vcm!r} + ({pre_expr})/2", f"let a2 = {vcm!r} + ({vd_expr})/2",
                f"let b1 = {vcm!r} - ({pre_expr})/2", f"let b2 = {vcm!r} - ({vd_expr})/2",
                f"alter @vsp[pulse] = [ $&a1 $&a2 {td!r} {te!r} {te!r} {per!r} {2 * per!r} ]",
                f"alter @vsn[pulse] = [ $&b1 $&b2 {td!r} {te!r} {te!r} {per!r} {2 * per!r} ]"]

    t_end = 2 * per
    t_meas = 2 * per - 0.5e-9
    tran = f"tran {cond['t_step']!r} {t_end!r}"
    ctl, prints = [], []
    n = len(seeds)
    for k, seed in enumerate(seeds, start=1):
        last = k == n
        ctl += [f"echo COVAST_DRAW {k} seed {seed}", f"setseed {seed}", "source circuit.cir"]
        # range check: +range after a negative preset must give OUTP = 1, -range after a positive preset 0
        for tag, pre, vd in (("rp", -rng, rng), ("rn", rng, -rng)):
            ctl += set_inputs(repr(pre), repr(vd)) + [tran]
            ctl += [f"meas tran m_{tag}_{k} FIND v(outp) AT={t_meas!r}", f"let {tag}_{k} = m_{tag}_{k}",
                    "destroy all"]
            prints.append(f"{tag}_{k}")
        for ps, pre in (("a", -rng), ("b", rng)):     # a: OUTP low before; b: OUTP high before
            ctl += [f"let lo_{ps}_{k} = {-rng!r}", f"let hi_{ps}_{k} = {rng!r}", f"repeat {steps}",
                    f"let mid_{ps}_{k} = (lo_{ps}_{k} + hi_{ps}_{k})/2"] + set_inputs(repr(pre), f"mid_{ps}_{k}")
            ctl += [tran, f"meas tran m_o FIND v(outp) AT={t_meas!r}", "let o = m_o", f"if o > {vdd / 2!r}",
                    f"let hi_{ps}_{k} = mid_{ps}_{k}", "else", f"let lo_{ps}_{k} = mid_{ps}_{k}", "end",
                    "destroy all", "end"]
            # repeat check: the final interval's ends decide 0 and 1 again
            for end in ("lo", "hi"):
                ctl += set_inputs(repr(pre), f"{end}_{ps}_{k}") + [tran]
                ctl += [f"meas tran m_c{end}_{ps}_{k} FIND v(outp) AT={t_meas!r}",
                        f"let c{end}_{ps}_{k} = m_c{end}_{ps}_{k}"]
                prints.append(f"c{end}_{ps}_{k}")
                if not (last and ps == "b" and end == "hi"):
                    ctl += ["destroy all"]
            prints += [f"lo_{ps}_{k}", f"hi_{ps}_{k}"]
        if not last:
            ctl += ["remcirc"]
    # every vector that must outlive a transient is made first, in the constant plot (each
    # transient's plot is destroyed after use; assignments then update these)
    keep = sorted(set(prints) | {"o"} | {f"mid_{ps}_{k}" for ps in "ab" for k in range(1, n + 1)}
                  | {"a1", "a2", "b1", "b2"})
    pre = [f"let {v} = 0" for v in keep]
    ctl = CONTROL_HEAD + pre + ctl
    deck = ("* " + f"{CELL} bench, case offset_mc: control; draw k of this deck runs with seed "
            + ", ".join(str(s) for s in seeds) + " (in order), set by setseed before its circuit is sourced\n")
    deck += ".control\n" + "\n".join(ctl + control_tail(prints)) + "\n.endc\n.end\n"
    return deck, circuit, prints, p


# --------------------------------------------------------------------------- output parsing
def parse_output(text: str, names: list[str]) -> tuple[dict, list[str]]:
    """Values printed between the sentinels (each name exactly once, a finite number) and every
    problem found in the output."""
    problems = []
    if not re.search(r"^COVAST_SETTINGS num_threads=1 ngbehavior=hsa\s*$", text, re.M):
        problems.append("settings line missing or wrong (the .spiceinit was not read)")
    if "COVAST_END" not in text:
        problems.append("ngspice did not reach the end of its script")
    m = re.search(r"^COVAST_FIGURES_BEGIN\s*$(.*?)^COVAST_FIGURES_END\s*$", text, re.M | re.S)
    values = {}
    if not m:
        problems.append("no figures between the sentinels")
    else:
        body = m.group(1)
        for line in body.splitlines():
            if not line.strip():
                continue
            mm = re.fullmatch(r"\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*", line)
            if not mm:
                problems.append(f"unparsed line between the sentinels: {line.strip()[:120]}")
                continue
            k, v = mm.group(1).lower(), mm.group(2)
            if k in values:
                problems.append(f"{k} printed twice")
            try:
                values[k] = float(v)
            except ValueError:
                problems.append(f"{k} = {v} is not a number")
        for n in names:
            if n.lower() not in values:
                problems.append(f"{n} not printed")
            elif not math.isfinite(values[n.lower()]):
                problems.append(f"{n} is not finite")
    for line in text.splitlines():
        if line.startswith("COVAST_"):
            continue
        for pat in ERROR_PATTERNS:
            if pat.search(line):
                problems.append(f"ngspice output: {line.strip()[:200]}")
                break
    return values, problems


def read_raw(path: Path) -> dict:
    """ngspice binary raw file (one real plot) -> {vector name: array}."""
    data = Path(path).read_bytes()
    key = b"Binary:\n"
    i = data.find(key)
    if i < 0:
        raise RunError(f"{path.name}: not a binary raw file")
    nvar = npts = None
    names, in_vars, flags = [], False, ""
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
        raise RunError(f"{path.name}: raw header not understood")
    arr = np.frombuffer(data[i + len(key):], dtype="<f8")
    if arr.size != nvar * npts:
        raise RunError(f"{path.name}: {arr.size} values, expected {nvar} x {npts}")
    arr = arr.reshape(npts, nvar)
    return {n: arr[:, k].copy() for k, n in enumerate(names)}


def dut_nodes(raw: dict) -> dict:
    """time plus the cell's ports and the nodes inside x1, keys lower case without v()."""
    if "time" not in raw:
        raise RunError("raw file has no time vector")
    out = {"time": raw["time"]}
    for name, v in raw.items():
        m = re.fullmatch(r"v\((.+)\)", name, re.I)
        if not m:
            continue
        n = m.group(1).lower()
        if "#" in n:
            continue
        if n in PORTS or n.startswith("x1."):
            out[n] = v
    missing = [p for p in PORTS if p not in out]
    if missing:
        raise RunError(f"raw file lacks {', '.join(missing)}")
    return out


# --------------------------------------------------------------------------- measures (Python)
def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool, after: float) -> float:
    """First time after `after` where v crosses `level` in the given direction (linear
    interpolation). RunError when there is none."""
    t, v = np.asarray(t), np.asarray(v)
    s = v - level
    for i in range(1, len(t)):
        if t[i] <= after:
            continue
        a, b = s[i - 1], s[i]
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            if t[i - 1] < after:
                continue
            return float(t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a))
    raise RunError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")


def decision_times(w: dict, vdd: float, per: float, sfx: str = "") -> tuple[float, float]:
    """(OUTP rising in period 2, OUTN rising in period 3), each from CLK's rising 50 %."""
    half = vdd / 2
    c2 = crossing(w["time"], w["clk"], half, True, per)
    c3 = crossing(w["time"], w["clk"], half, True, 2 * per)
    p = crossing(w["time"], w[f"outp{sfx}"], half, True, per) - c2
    n = crossing(w["time"], w[f"outn{sfx}"], half, True, 2 * per) - c3
    return p, n


def larger(a: float, b: float) -> float:
    """The worse (larger) of two figures: a decision time of both signs, a kick of both inputs."""
    return a if a >= b else b


def integral(t, y, t0, t1) -> float:
    t, y = np.asarray(t), np.asarray(y)
    m = (t >= t0) & (t <= t1)
    tt, yy = t[m], y[m]
    y0, y1 = np.interp(t0, t, y), np.interp(t1, t, y)
    tt = np.concatenate([[t0], tt, [t1]])
    yy = np.concatenate([[y0], yy, [y1]])
    return float(np.trapezoid(yy, tt))


def function_figures(values: dict, samples: list) -> dict:
    """function_level and function_errors from the sampled OUTP, OUTN and VDD."""
    least, errors = math.inf, 0
    for i, (_t, want, _vdd) in enumerate(samples):
        vdd = values[f"vd_{i}"]
        if not vdd > 0:
            raise RunError(f"sample {i}: VDD {vdd}")
        op, on = values[f"op_{i}"] / vdd, values[f"on_{i}"] / vdd
        m_p = op if want == 1 else 1 - op
        m_n = on if want == 0 else 1 - on
        for m in (m_p, m_n):
            least = min(least, m)
            if m < 0.5:
                errors += 1
    return {"function_level": least, "function_errors": float(errors)}


def offset_stats(offsets: list[float], hyst: list[float]) -> dict:
    """offset_mean, offset_sigma (n-1), offset_3sig = |mean| + 3 sigma, offset_hyst, n_draws."""
    x = np.asarray(offsets, dtype=float)
    if x.size < 2 or not np.all(np.isfinite(x)):
        raise RunError("offset statistics need two or more finite offsets")
    mean = float(x.mean())
    sig = float(x.std(ddof=1))
    return {"offset_mean": mean, "offset_sigma": sig, "offset_3sig": abs(mean) + 3 * sig,
            "offset_hyst": float(np.mean(hyst)), "n_draws": float(x.size)}


def bisect_reference(decide, lo: float, hi: float, steps: int) -> tuple[float, float]:
    """The bench's bisection in Python (for tests and for reading a deck's rule): decide(vd) is
    True when OUTP = 1; returns the last interval (lo, hi)."""
    for _ in range(steps):
        mid = (lo + hi) / 2
        if decide(mid):
            hi = mid
        else:
            lo = mid
    return lo, hi


def offset_from_values(values: dict, copies: int, rng: float, steps: int, vdd: float) -> tuple[list, list, list]:
    """Per copy the offset (mean of both presets' thresholds) and hysteresis, and every problem:
    range check, repeat check, interval width."""
    problems, offs, hys = [], [], []
    width = 2 * rng / 2 ** steps
    half = vdd / 2
    for k in range(1, copies + 1):
        if not values[f"rp_{k}"] > half:
            problems.append(f"copy {k}: OUTP = 0 at +{rng} V (offset outside the bisection interval)")
        if not values[f"rn_{k}"] < half:
            problems.append(f"copy {k}: OUTP = 1 at -{rng} V (offset outside the bisection interval)")
        thr = {}
        for ps in ("a", "b"):
            lo, hi = values[f"lo_{ps}_{k}"], values[f"hi_{ps}_{k}"]
            if not math.isclose(hi - lo, width, rel_tol=1e-6, abs_tol=1e-12):
                problems.append(f"copy {k}, preset {ps}: final interval {hi - lo} V, expected {width} V")
            if lo <= -rng + width / 2 or hi >= rng - width / 2:
                problems.append(f"copy {k}, preset {ps}: the bisection ended at the interval's edge")
            if not values[f"clo_{ps}_{k}"] < half or not values[f"chi_{ps}_{k}"] > half:
                problems.append(f"copy {k}, preset {ps}: the final interval's ends do not decide 0 and 1 again")
            thr[ps] = (lo + hi) / 2
        offs.append((thr["a"] + thr["b"]) / 2)
        hys.append((thr["a"] - thr["b"]) / 2)
    return offs, hys, problems


# --------------------------------------------------------------------------- runs
def run_ngspice(folder: Path, timeout_s: float) -> tuple[int, str]:
    try:
        proc = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout_s, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise RunError(f"ngspice still running after {timeout_s} s: killed (a time-out is a failure)") from None
    out = proc.stdout + "\n" + proc.stderr
    (folder / "ngspice.out.txt").write_text(out)
    return proc.returncode, out


def finish_waves(folder: Path) -> dict:
    raw = folder / "tran.raw"
    if not raw.is_file():
        raise RunError("waveform file tran.raw missing")
    full = read_raw(raw)
    np.savez_compressed(folder / "nodes.npz", **dut_nodes(full))
    raw.unlink()
    return full


def check_close(name: str, ng: float, py: float, tol: float) -> list[str]:
    if not (math.isfinite(ng) and math.isfinite(py)) or abs(ng - py) > tol:
        return [f"{name}: ngspice {ng!r}, recomputed {py!r} (tolerance {tol!r})"]
    return []


def run_case(job: dict) -> dict:
    """One corner x case (non Monte Carlo). Returns the record."""
    folder, case, cond = job["folder"], job["case"], job["cond"]
    rec = {"corner": job["corner"].token, "case": case, "rc_corner": job["rc"], "status": "failed",
           "reason": "", "figures": {}}
    info = {"conditions": {k: v for k, v in cond.items()}, "dut": paths.portable(job["dut"]), "params": job["params"]}
    try:
        rc, out = run_ngspice(folder, cond["timeout"])
        values, problems = parse_output(out, job["prints"])
        if rc != 0:
            problems.insert(0, f"ngspice exit status {rc}")
        if problems:
            raise RunError("; ".join(problems[:6]))
        raw = finish_waves(folder)
        w = {k[2:-1].lower() if k.lower().startswith("v(") else k.lower(): v for k, v in raw.items()}
        per = period(cond)
        figs, extra = {}, []
        if case == "decision":
            vdd = cond["vdd_decision"]
            for k, od in enumerate(cond["overdrives"], start=1):
                tag = od_tag(od)
                sfx = "" if k == 1 else f"_{k}"
                p, n = decision_times(w, vdd, per, sfx)
                extra += check_close(f"td_p_{tag}", values[f"td_p_{tag}"], p, 2 * cond["t_step"])
                extra += check_close(f"td_n_{tag}", values[f"td_n_{tag}"], n, 2 * cond["t_step"])
                figs[f"decision_time_{tag}"] = values[f"decision_time_{tag}"]
                extra += check_close(f"decision_time_{tag} (the larger of both signs)",
                                     figs[f"decision_time_{tag}"], larger(p, n), 2 * cond["t_step"])
                if not figs[f"decision_time_{tag}"] > 0:
                    extra.append(f"decision_time_{tag} is not positive")
            # a smaller overdrive never decides faster: the times must not fall as the overdrive
            # falls (overdrives in rising order)
            ordered = sorted(cond["overdrives"])
            for small, big in zip(ordered, ordered[1:]):
                ts, tb = figs[f"decision_time_{od_tag(small)}"], figs[f"decision_time_{od_tag(big)}"]
                if not ts >= tb:
                    extra.append(f"decision_time_{od_tag(small)} {ts!r} is below decision_time_{od_tag(big)} {tb!r}")
        elif case == "energy":
            e = integral(w["time"], -w["vdd"] * w["i(vdd)"], per, 3 * per) / 2
            extra += check_close("energy_per_decision", values["energy_per_decision"], e,
                                 1e-3 * abs(e) + 1e-18)
            figs["energy_per_decision"] = values["energy_per_decision"]
            if not figs["energy_per_decision"] > 0:
                extra.append("energy per decision is not positive")
        elif case == "kickback":
            per = cond["kick_t_reset"] + cond["kick_t_decide"]
            t = w["time"]
            m = (t >= per) & (t <= 3 * per)
            k_py = larger(float(np.max(np.abs(w["inp"] - w["sp"])[m])), float(np.max(np.abs(w["inn"] - w["sn"])[m])))
            extra += check_close("kickback_peak", values["kickback_peak"], k_py, 1e-3 * k_py + 1e-6)
            figs["kickback_peak"] = values["kickback_peak"]
        elif case == "function":
            samples = function_samples(cond)
            figs.update(function_figures(values, samples))
            py = {}
            for i, (t, _want, vdd_exp) in enumerate(samples):
                py[f"op_{i}"] = float(np.interp(t, w["time"], w["outp"]))
                py[f"on_{i}"] = float(np.interp(t, w["time"], w["outn"]))
                py[f"vd_{i}"] = float(np.interp(t, w["time"], w["vdd"] - w["vss"]))
                extra += check_close(f"vd_{i}", values[f"vd_{i}"], vdd_exp, 1e-6)
            extra += [f"function {k}: recomputed {v}" for k, v in
                      {k: function_figures(py, samples)[k] for k in figs}.items()
                      if not math.isclose(v, figs[k], rel_tol=1e-3, abs_tol=1e-3)]
        else:
            raise RunError(f"unknown case {case}")
        info["ngspice_values"] = values
        if extra:
            raise RunError("; ".join(extra[:6]))
        for k, v in figs.items():
            if not math.isfinite(v):
                raise RunError(f"figure {k} is not finite")
        rec["figures"] = figs
        rec["status"] = "ok"
    except RunError as e:
        rec["reason"] = str(e)
    except Exception as e:  # a crash is a failed run, never a pass
        rec["reason"] = f"{type(e).__name__}: {e}"
    finally:
        info["record"] = rec
        (folder / "run.json").write_text(json.dumps(info, indent=1, default=str))
    return rec


def run_mc_deck(job: dict) -> dict:
    """One Monte Carlo deck: per-copy offsets and hysteresis, or the reason it failed."""
    folder, cond = job["folder"], job["cond"]
    res = {"deck": job["deck"], "seeds": job["seeds"], "offsets": [], "hyst": [], "problems": []}
    try:
        rc, out = run_ngspice(folder, cond["timeout"])
        values, problems = parse_output(out, job["prints"])
        if rc != 0:
            problems.insert(0, f"ngspice exit status {rc}")
        if problems:
            raise RunError("; ".join(problems[:6]))
        finish_waves(folder)
        offs, hys, probs = offset_from_values(values, job["copies"], cond["bisect_range"],
                                              int(cond["bisect_steps"]), cond["vdd"])
        res.update(offsets=offs, hyst=hys, problems=probs)
    except RunError as e:
        res["problems"].append(str(e))
    except Exception as e:
        res["problems"].append(f"{type(e).__name__}: {e}")
    (folder / "run.json").write_text(json.dumps({"conditions": cond, "result": res}, indent=1, default=str))
    return res


def write_folder(folder: Path, deck: str, circuit: str | None = None):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.cir").write_text(deck)
    if circuit is not None:
        (folder / "circuit.cir").write_text(circuit)


def prepare_dut(view: str, netlist_arg: str | None, rc: str | None = None) -> Path:
    if netlist_arg:
        dut = Path(netlist_arg)
    elif view == "sch":
        from covast.sim import netlist as nl
        dut, _ = nl.netlist_schematic(CELL)
    else:
        from covast.signoff.pex import pex_netlist
        dut = Path(pex_netlist(CELL, rc))
    dut = dut.resolve()
    if not dut.is_file():
        raise BenchError(f"DUT netlist {dut} does not exist")
    text = dut.read_text()
    m = re.search(rf"^\s*\.subckt\s+{CELL}\s+(.*)$", text, re.M | re.I)
    if not m or [t.lower() for t in m.group(1).split() if "=" not in t] != list(PORTS):
        raise BenchError(f"DUT netlist {dut.name}: .subckt {CELL} ports are not {' '.join(PORTS)}")
    return dut


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m covast.benches.clkcmp", description=__doc__.split("\n\n")[0])
    ap.add_argument("--cell", default=CELL)
    ap.add_argument("--view", required=True, choices=("sch", "pex"))
    ap.add_argument("--corners", required=True)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--netlist")
    ap.add_argument("--mc", choices=("ci", "release", "none"), default="ci")
    ap.add_argument("--cases", default="all")
    argv = sys.argv[1:] if argv is None else argv
    a = ap.parse_args(argv)
    command = "python -m covast.benches.clkcmp " + " ".join(paths.portable(x) for x in argv)
    if a.cell != CELL:
        print(f"BENCH FAILED: this bench is for {CELL}, not {a.cell}", file=sys.stderr)
        return 2
    view_dir = paths.build_dir() / CELL / a.view
    results_file, runs_dir = view_dir / "results.json", view_dir / "runs"
    if results_file.exists():
        results_file.unlink()
    if runs_dir.exists():
        shutil.rmtree(runs_dir)
    try:
        if a.jobs < 1:
            raise BenchError("--jobs must be at least 1")
        spec = corners_mod.load_spec()
        sec = cell_section(spec)
        cond = conditions(sec)
        cases = list(CASES) if a.cases == "all" else [c.strip() for c in a.cases.split(",") if c.strip()]
        bad = [c for c in cases if c not in CASES]
        if bad:
            raise BenchError(f"unknown cases {bad}")
        corner_list = corners_mod.expand(a.corners, spec)
        mc_name = sec.get("monte_carlo")
        mc = spec_mod.monte_carlo(spec, mc_name) if (mc_name and a.mc != "none" and "offset_mc" in cases) else None
        tb = netlist_testbench("clkcmp_tb", view_dir / "bench")
        tb_mc = netlist_testbench("clkcmp_mc_tb", view_dir / "bench") if mc else None
        rc_of = (lambda c: "schematic" if a.view == "sch" else spec["corners"]["rc_pairs"][c.process])
        duts = {}
        for c in corner_list:
            rc = rc_of(c)
            if rc not in duts:
                duts[rc] = prepare_dut(a.view, a.netlist, None if a.view == "sch" else rc)
        models = {pr: corners_mod.model_include(pr, view_dir) for pr in sorted({c.process for c in corner_list})}
    except (BenchError, corners_mod.CornerError, spec_mod.SpecError, RuntimeError, OSError, KeyError) as e:
        print(f"BENCH FAILED: {e}", file=sys.stderr)
        return 1
    jobs, mc_jobs = [], []
    makers = {"decision": deck_decision, "energy": deck_energy, "kickback": deck_kickback, "function": deck_function}
    for c in corner_list:
        rc = rc_of(c)
        for case in cases:
            if case == "offset_mc":
                continue
            deck, prints, p = makers[case](cond, models[c.process], duts[rc], c.temp, tb)
            folder = runs_dir / f"{c.token}_{case}"
            write_folder(folder, deck)
            jobs.append({"folder": folder, "case": case, "corner": c, "rc": rc, "cond": cond, "prints": prints,
                         "params": p, "dut": duts[rc]})
    mc_record = None
    if mc:
        n = int(mc["count"][a.mc])
        per_deck = int(cond["draws_per_deck"])
        if n % per_deck:
            print(f"BENCH FAILED: {n} draws are not a whole number of decks of {per_deck}", file=sys.stderr)
            return 1
        sec_name = mc["section"]
        try:
            mc_model = corners_mod.section_include(sec_name, view_dir)
            # the extracted view's netlist: the RC corner paired with the process of the entry's kit section
            rc = "schematic" if a.view == "sch" else spec["corners"]["rc_pairs"][sec_name.split("_")[0]]
            dut = duts.get(rc) or prepare_dut(a.view, a.netlist, None if a.view == "sch" else rc)
        except (BenchError, corners_mod.CornerError, RuntimeError, OSError) as e:
            print(f"BENCH FAILED: {e}", file=sys.stderr)
            return 1
        for i in range(n // per_deck):
            # draw j (j = 0 ... n-1) runs with seed seed_base + j; deck i holds draws i*per_deck ...
            seeds = [int(mc["seed_base"]) + i * per_deck + k for k in range(per_deck)]
            deck, circuit, prints, p = deck_offset(cond, mc_model, dut, tb_mc, seeds)
            folder = runs_dir / f"{mc_name}_offset_mc_{i:03d}"
            write_folder(folder, deck, circuit)
            mc_jobs.append({"folder": folder, "deck": i, "seeds": seeds, "cond": cond, "prints": prints,
                            "copies": per_deck})
        mc_record = {"corner": mc_name, "case": "offset_mc", "rc_corner": rc, "status": "failed", "reason": "",
                     "figures": {}}
    print(f"{len(jobs)} corner runs and {len(mc_jobs)} Monte Carlo decks, {a.jobs} at a time")
    with cf.ThreadPoolExecutor(max_workers=a.jobs) as pool:
        futs = [pool.submit(run_mc_deck, j) for j in mc_jobs] + [pool.submit(run_case, j) for j in jobs]
        results = [f.result() for f in futs]
    mc_res, records = results[:len(mc_jobs)], results[len(mc_jobs):]
    if mc_record is not None:
        probs = [f"deck {r['deck']} (seeds {r['seeds'][0]}-{r['seeds'][-1]}): {p}" for r in mc_res for p in r["problems"]]
        offs = [x for r in mc_res for x in r["offsets"]]
        hys = [x for r in mc_res for x in r["hyst"]]
        try:
            if probs:
                raise RunError("; ".join(probs[:6]) + (f" (+{len(probs) - 6} more)" if len(probs) > 6 else ""))
            if len(offs) != int(mc["count"][a.mc]):
                raise RunError(f"{len(offs)} offsets, expected {mc['count'][a.mc]}")
            mc_record["figures"] = offset_stats(offs, hys)
            mc_record["status"] = "ok"
        except RunError as e:
            mc_record["reason"] = str(e)
        mc_record["draws"] = {"offsets": offs, "hysteresis": hys,
                              "seeds": [s for r in mc_res for s in r["seeds"]],
                              "draws_per_deck": int(cond["draws_per_deck"])}
        records = [mc_record] + records
    out = {"cell": CELL, "view": a.view, "command": command, "commit": paths.git_commit(), "records": records}
    view_dir.mkdir(parents=True, exist_ok=True)
    results_file.write_text(json.dumps(out, indent=1) + "\n")
    n_fail = sum(r["status"] != "ok" for r in records)
    for r in records:
        figs = ", ".join(f"{k}={v:.4g}" for k, v in r["figures"].items())
        print(f"{r['corner']:>10} {r['case']:<10} {r['status']:<6} {figs} {r['reason'][:300]}")
    print(f"wrote {results_file}: {len(records) - n_fail} ok, {n_fail} failed")
    return 1 if n_fail else 0


if __name__ == "__main__":
    sys.exit(main())
