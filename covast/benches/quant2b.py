"""The 2-bit quantizer's bench (bench kind: script): thresholds by bisection, Monte Carlo, ramp, code.

    python -m covast.benches.quant2b --cell quant2b --view sch|pex --corners <set|tokens>
                                     [--jobs N] [--netlist PATH] [--mc ci|release|none]
                                     [--cases thresholds,mc,ramp,code]

One xschem testbench (benches/quant2b/quant2b_tb.sch) serves every case: the quantizer (DUT x1),
its lower-domain supply VDD, the divider enable EN and the comparator clock CLK (the duty cycle
of the divider's sizing file: period t_q_s, EN high for t_en_s from t_lead after the period
start, CLK rising t_clk_s after EN and falling with it, both at VDD's amplitude) and the VIN
stimulus xstim. The stimulus is bench only (behavioural sources, allowed in benches): this
module writes its subcircuit per case.

Case `thresholds` (every corner of the set, no mismatch) and case `mc` (the Monte Carlo set of
the specification, divider and comparators mismatched together): each threshold i is found by
bisection on VIN, in one transient, by a successive-approximation loop in the stimulus. The
bracket is the designed threshold +- BRACKET_HALF_V, tested STEPS times; threshold i has a block
of STEPS + 1 periods, one at its centre (conditioning, not judged) and then its tests one after
the other (period sar_period(i, m)), so each test follows a VIN close to it as in operation; the
m-th test applies x_m; after the decision the
stimulus holds D_i on a bit node (a sample-and-hold on a capacitor) and the next test value is
x_{m+1} = x_m - H / 2^(m+1) when D_i = 1 (VIN above the threshold), + H / 2^(m+1) when D_i = 0.
After STEPS tests the found threshold is the middle of the last bracket, x_STEPS (resolution:
the bracket's width 2 H / 2^STEPS, error at most H / 2^STEPS). A decision that is the same in
every test (the threshold outside the bracket) fails the run. ngspice reports x_STEPS from the
stimulus's node est_i; this module replays the bisection from the waveforms (the VIN at each
CLK rising edge, each D_i after its decision) and the two must agree.

Monte Carlo (run after the bisection at the nominal corner, like the ramp): the same bisection,
each threshold's bracket the nominal corner's found threshold (no mismatch: the systematic error,
measured there over +- BRACKET_HALF_V) +- MC_BRACKET_HALF_V, MC_STEPS tests (coarser than the
thresholds case's: the figure is a spread of 3 to 4 mV, the rounding of each draw at most
0.3125 mV; see the design note, "Cost"); the error is still found minus designed. One quantizer
per circuit; draw k runs with `setseed seed_base + k` before its
circuit is sourced (the specification's seed rule), so every draw has its own mismatch of every
device (the kit's tt_mm section) and is repeatable on its own. The draws are split into --jobs
chunks, each one ngspice process looping over its draws. Figures per threshold: err_mean_i,
err_sigma_i (sample deviation, n-1), err_3sig_i = |mean| + 3 sigma of found - designed; the
row's figure thr_err_3sig_max is the greatest err_3sig_i; n_draws. The draws must differ.

Case `ramp` (the nominal corner, run after the bisection there): the same thresholds by a
different method, a rising staircase of VIN, one decision per period, RAMP_STEP_V per period
from the bisection's threshold - RAMP_HALF_V to + RAMP_HALF_V, one transient per threshold;
thr_i_ramp = the first step where D_i is 1 minus half a step (D_i must be 0 before it and 1 from
it on; a switching point outside the window fails the run).

Case `code`: VIN at 3.0 V, 1.3 V and between each pair of thresholds (the middle of the pair,
the thresholds scaled with VDD), first at VDD 1.1 V then at 1.3 V (VDD steps while EN is low):
code_errors = number of periods whose D1..D4 differ from the expected thermometer code. The
device check reads these runs (VIN 3.0 V with EN pulsing is the worst stress).

Run folders <build>/<cell>/<view>/runs/<corner>_<case>/ hold run.json, nodes.npz (time and every
DUT node of the first circuit: ports and x1.<node>, lower case) and one folder per chunk
(c0, c1, ...) with circuit files, stimulus, deck.cir, .spiceinit, ngspice's output. A run is ok
only when every ngspice process exited 0, printed the settings line and the end sentinel, no
error line, every figure present and finite, the replay agrees, every decision is a clean logic
level. results.json as the flow's contract; the limits are applied by covast.check.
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
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from covast import corners as corners_mod
from covast import paths, xschem

CELL = "quant2b"
BENCH_DIR = paths.BENCHES / CELL
TESTBENCH = "quant2b_tb.sch"
DUT_INSTANCE = "x1"
PORTS = ("vin", "en", "clk", "vdd", "vss", "d1", "d2", "d3", "d4")
CASES = ("thresholds", "mc", "ramp", "code")
N_THR = 4

# ---- bench choices (counts, never seconds; each stated in the design note)
BRACKET_HALF_V = 0.080     # bisection bracket: designed threshold +- 80 mV (3 times row 5's limit)
STEPS = 11                 # bisection tests per threshold: the last bracket 160 mV / 2^11 = 0.078 mV wide,
                           # the found value within 0.039 mV of the comparator's switching point
                           # (case thresholds: the ramp is held to it within 0.25 mV)
MC_BRACKET_HALF_V = 0.020  # Monte Carlo: the nominal corner's bisection (no mismatch, +- 80 mV, 11 steps:
                           # it measures the systematic error) +- 20 mV, about 4.9 of the largest
                           # threshold sigma (4.1 mV measured, 4.6 mV Pelgrom); a draw beyond it makes
                           # every decision alike and fails the run
MC_STEPS = 6               # Monte Carlo: the last bracket 40 mV / 2^6 = 0.625 mV wide, each draw's value
                           # within 0.3125 mV of its switching point (1.25 % of row 5's 25 mV; a uniform
                           # rounding of 0.18 mV rms beside draw sigmas of 3 to 4 mV: see the design note)
SAMPLE_EDGE_FRACTION = 0.25  # the stimulus's sampling pulse: edges a quarter of its window
SAMPLE_TAU_FRACTION = 1 / 32  # the bit node's tracking time constant, a fraction of the window
RAMP_HALF_V = 0.0015       # ramp: the bisection's threshold - 1.5 mV .. + 1.5 mV
RAMP_STEP_V = 0.00025      # ramp: 0.25 mV per period (resolution of the ramp)
VDD_NOMINAL = 1.2          # VDD held by the bench for the threshold cases
CODE_VDDS = (1.1, 1.3)     # VDD of the code case (the window of the lower domain)
CODE_VIN_ENDS = (3.0, 1.3) # VIN at both ends of the discharge
T_EDGE_S = 2e-9            # edges of EN, CLK, VDD and the stimulus
LOW_MIN_EDGES = 100        # EN low for at least 100 edges: VIN's step, its settling and the sampling
RELTOL = 1e-4              # ngspice reltol: the StrongARM's decision needs it (see the design note)
T_MAX_FRACTION = 0.05      # largest transient step, as a fraction of the period
LOGIC_MARGIN = 0.1         # a decision is clean when D is within 10 % of VDD from a rail
TIMEOUT_PER_PERIOD_S = 60  # hang guard per simulated period (a time-out is a failure)
SETTINGS_LINE = "COVAST_SETTINGS num_threads=1 ngbehavior=hsa"

SPICEINIT = """\
* written by covast.benches.quant2b for one run folder
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set strict_errorhandling
optran 1 1 1 0 0 0
"""
ERROR_PATTERNS = [re.compile(p, re.I) for p in (
    r"timestep too small", r"\berror\b", r"\bfailed\b", r"\baborted\b", r"singular matrix",
    r"no such vector", r"unknown (?:parameter|model|subckt)", r"could not find",
    r"not found", r"cannot", r"can't", r"gmin stepping", r"source stepping",
    r"too many iterations", r"no convergence", r"fatal", r"undefined",
)]


class BenchError(RuntimeError):
    """The bench's inputs cannot be used or a run cannot be judged."""


# --------------------------------------------------------------------------- inputs
@dataclass(frozen=True)
class Timing:
    t_q: float      # period
    t_en: float     # EN high time from its rising edge
    t_clk: float    # CLK rising edge after EN's
    t_edge: float = T_EDGE_S

    @property
    def t_lead(self) -> float:
        """EN rises this long after the period start (VIN changes at the period start)."""
        return (self.t_q - self.t_en) / 2

    def clk_rise(self, p: int) -> float:
        return p * self.t_q + self.t_lead + self.t_clk

    def en_fall(self, p: int) -> float:
        return p * self.t_q + self.t_lead + self.t_en

    def sample(self, p: int) -> tuple[float, float]:
        """Window after EN falls in which the stimulus holds the decisions (bit sampling)."""
        low = self.t_q - self.t_en
        a = self.en_fall(p) + low / 8
        return a, a + low / 8

    def read(self, p: int) -> float:
        """When the replay reads each D of period p (inside the sampling window)."""
        a, b = self.sample(p)
        return (a + b) / 2

    def check(self) -> None:
        for k in ("t_q", "t_en", "t_clk", "t_edge"):
            v = getattr(self, k)
            if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
                raise BenchError(f"timing {k} = {v!r} is not a positive number")
        if not self.t_clk + 4 * self.t_edge < self.t_en:
            raise BenchError(f"CLK rises at {self.t_clk} s, not inside the EN pulse of {self.t_en} s")
        if not self.t_q - self.t_en >= LOW_MIN_EDGES * self.t_edge * (1 - 1e-9):
            raise BenchError(f"EN high for {self.t_en} s of a {self.t_q} s period: the bench needs EN low for "
                             f"at least {LOW_MIN_EDGES} edges (VIN changes and the stimulus samples while EN is low)")


def _read_json(rel: str) -> dict:
    f = paths.REPO / rel
    try:
        doc = json.loads(f.read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise BenchError(f"{rel} cannot be read: {e}") from None
    if not isinstance(doc, dict):
        raise BenchError(f"{rel} is not a mapping")
    return doc


def _number(doc: dict, key: str, where: str) -> float:
    v = doc
    for part in key.split("."):
        v = v.get(part) if isinstance(v, dict) else None
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise BenchError(f"{where}: {key} is {v!r}, not a number")
    return float(v)


def cell_conditions(spec: dict) -> dict:
    try:
        return spec["cells"][CELL]["conditions"]
    except (KeyError, TypeError):
        raise BenchError(f"the specification has no conditions for cell {CELL}") from None


def _cond_from(cond: dict, name: str) -> float:
    ref = cond.get(name)
    if not isinstance(ref, dict) or "from" not in ref or "key" not in ref:
        raise BenchError(f"conditions.{name}: expected {{from, key}}")
    return _number(_read_json(ref["from"]), ref["key"], ref["from"])


def timing_from_spec(spec: dict) -> Timing:
    cond = cell_conditions(spec)
    t = Timing(_cond_from(cond, "t_q"), _cond_from(cond, "t_en"), _cond_from(cond, "t_clk"))
    t.check()
    return t


def designed_thresholds(spec: dict) -> list[float]:
    """The designed thresholds at VDD 1.2 V (the divider sizing's realized ones), lowest first."""
    cond = cell_conditions(spec)
    ref = cond.get("designed_thresholds")
    if not isinstance(ref, dict) or "from" not in ref or "key" not in ref:
        raise BenchError("conditions.designed_thresholds: expected {from, key}")
    doc = _read_json(ref["from"])
    v = doc
    for part in ref["key"].split("."):
        v = v.get(part) if isinstance(v, dict) else None
    if not isinstance(v, list) or len(v) != N_THR or not all(
            isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x) for x in v):
        raise BenchError(f"{ref['from']}: {ref['key']} is {v!r}, not {N_THR} numbers")
    v = [float(x) for x in v]
    if not all(a < b for a, b in zip(v, v[1:])):
        raise BenchError(f"designed thresholds {v} are not increasing")
    if not (CODE_VIN_ENDS[1] < v[0] and v[-1] < CODE_VIN_ENDS[0]):
        raise BenchError(f"designed thresholds {v} are not inside the discharge {CODE_VIN_ENDS[1]}..{CODE_VIN_ENDS[0]} V")
    return v


# --------------------------------------------------------------------------- stimuli
def _pwl_step(t0: float, t_edge: float) -> str:
    """0 before t0, 1 after t0 + t_edge (a PWL, so ngspice steps on its corners)."""
    return f"PWL(0 0 {t0:.12g} 0 {t0 + t_edge:.12g} 1)"


def sar_period(i: int, m: int, steps: int) -> int:
    """The period of threshold i's m-th test: each threshold has a block of steps + 1 periods, a
    conditioning period at its centre, then its tests one after the other (so each test follows a
    VIN within the last step of it, as a slowly moving VIN in operation does)."""
    return i * (steps + 1) + 1 + m


def n_periods_sar(steps: int) -> int:
    return N_THR * (steps + 1)


def sar_stimulus(centres: list[float], half: float, steps: int, tm: Timing) -> str:
    """The successive-approximation stimulus (bench only): subcircuit quant2b_stim with ports
    VIN D1 D2 D3 D4 VDD VSS. Threshold i's block: period i (steps + 1) at its centre (not judged),
    then its tests. The sampling pulse has edges of a quarter of its window and the bit node
    tracks D with a time constant of 1/32 of the window (the held D is a rail since the
    decision, long before: slow edges cost the simulator fewer steps than 2 ns ones)."""
    if len(centres) != N_THR or not half > 0 or not steps >= 1:
        raise BenchError("bisection needs four centres, a positive half-width and at least one step")
    P = n_periods_sar(steps)
    e = tm.t_edge
    a, b = tm.sample(0)
    es = (b - a) * SAMPLE_EDGE_FRACTION
    g_track = 1e-12 / ((b - a) * SAMPLE_TAU_FRACTION)      # 1 pF bit capacitor
    out = [f"* successive-approximation VIN stimulus: {steps} bisection steps per threshold, bracket "
           f"+-{half!r} V around {', '.join(repr(c) for c in centres)} (written by covast.benches.quant2b)",
           ".subckt quant2b_stim VIN D1 D2 D3 D4 VDD VSS",
           f"Vsmp smp VSS PULSE(0 1 {a:.12g} {es:.12g} {es:.12g} {b - a - 2 * es:.12g} {tm.t_q:.12g})"]
    for p in range(P):
        # w<p>: 1 from the end of period p on (the next period's VIN uses period p's decision)
        out.append(f"Vw{p} w{p} VSS {_pwl_step((p + 1) * tm.t_q - e, e)}")
    terms = [[] for _ in range(N_THR)]
    for i in range(N_THR):
        for m in range(steps):
            p = sar_period(i, m, steps)
            bit = f"b{i + 1}_{m}"
            out.append(f"C{bit} {bit} VSS 1p")
            out.append(f"R{bit} {bit} VSS 1e12")
            # tracks D_i only in the sampling window of period p: (w<p-1> - w<p>) is 1 in period p
            out.append(f"B{bit} VSS {bit} I = {g_track:.6g}*v(smp)*(v(w{p - 1})-v(w{p}))*(v(D{i + 1})-v({bit}))")
            terms[i].append(f"{half / 2 ** (m + 1)!r}*v(w{p})*(v({bit}) > 0.5*v(VDD,VSS) ? -1 : 1)")
    for i in range(N_THR):
        out.append(f"Best{i + 1} est{i + 1} VSS V = {centres[i]!r} + " + " + ".join(terms[i]))
        out.append(f"Rest{i + 1} est{i + 1} VSS 1e9")
    # sel<i>: 1 in threshold i's block (VIN changes at the block's first period start)
    B = steps + 1
    for i in range(N_THR):
        t0, t1 = i * B * tm.t_q, (i + 1) * B * tm.t_q
        pts = [f"0 {1 if i == 0 else 0}"]
        if i > 0:
            pts += [f"{t0 - e:.12g} 0", f"{t0:.12g} 1"]
        if i < N_THR - 1:
            pts += [f"{t1 - e:.12g} 1", f"{t1:.12g} 0"]
        out.append(f"Vsel{i + 1} sel{i + 1} VSS PWL({' '.join(pts)})")
    out.append("Bvin VIN VSS V = " + " + ".join(f"v(sel{i + 1})*v(est{i + 1})" for i in range(N_THR)))
    out.append(".ends quant2b_stim")
    return "\n".join(out) + "\n"


def staircase_stimulus(values: list[float], tm: Timing, what: str) -> str:
    """VIN = values[p] in period p (changing at the period start, while EN is low)."""
    if not values:
        raise BenchError("a staircase needs at least one value")
    pts = [f"0 {values[0]!r}"]
    for p in range(1, len(values)):
        t0 = p * tm.t_q
        pts.append(f"{t0 - tm.t_edge:.12g} {values[p - 1]!r}")
        pts.append(f"{t0:.12g} {values[p]!r}")
    body = "\n+ ".join(" ".join(pts[k:k + 6]) for k in range(0, len(pts), 6))
    return (f"* {what} (written by covast.benches.quant2b)\n"
            ".subckt quant2b_stim VIN D1 D2 D3 D4 VDD VSS\n"
            f"Vvin VIN VSS PWL(\n+ {body})\n"
            "Rload1 D1 VSS 1e12\nRload2 D2 VSS 1e12\nRload3 D3 VSS 1e12\nRload4 D4 VSS 1e12\n"
            ".ends quant2b_stim\n")


def ramp_values(centre: float) -> list[float]:
    """Period 0 (warm-up) at the ramp's start, then the rising staircase."""
    n = int(round(2 * RAMP_HALF_V / RAMP_STEP_V))
    start = centre - RAMP_HALF_V
    return [start] + [start + k * RAMP_STEP_V for k in range(n + 1)]


def code_plan(designed: list[float]) -> list[tuple[float, float, tuple[int, ...]]]:
    """(VDD, VIN, expected D1..D4) of each period of the code case, a warm-up period first at
    each VDD. Thresholds scale with VDD (the divider's VREF = rho * VDD, behind each comparator's reference node Ri); VIN between two thresholds is the
    middle of the pair. A VIN within 5 % of a threshold's spacing to a scaled threshold would
    make the expected code ambiguous: BenchError."""
    plan = []
    for vdd in CODE_VDDS:
        thr = [x * vdd / VDD_NOMINAL for x in designed]
        vins = [CODE_VIN_ENDS[0], CODE_VIN_ENDS[1]] + [(thr[k] + thr[k + 1]) / 2 for k in range(N_THR - 1)]
        gap = min(b - a for a, b in zip(thr, thr[1:]))
        for v in vins:
            if min(abs(v - x) for x in thr) < 0.05 * gap:
                raise BenchError(f"code case: VIN {v:.4f} V at VDD {vdd} V lies on a threshold {thr}")
        plan.append((vdd, vins[0], tuple(int(vins[0] > x) for x in thr)))   # warm-up (not judged)
        plan += [(vdd, v, tuple(int(v > x) for x in thr)) for v in vins]
    return plan


# --------------------------------------------------------------------------- measures (pure)
def decisions(t, vin, ds, vdd, tm: Timing, n_periods: int) -> list[dict]:
    """Per period p: VIN at CLK's rising edge and each D_i read after the decision, as 0/1,
    with the problems found (a level not within LOGIC_MARGIN of a rail)."""
    out = []
    for p in range(n_periods):
        tc = tm.clk_rise(p) + tm.t_edge / 2
        tr = tm.read(p)
        if tr > t[-1]:
            raise BenchError(f"the waveform ends at {t[-1]:.6g} s, before period {p} is read")
        v_dd = float(np.interp(tr, t, vdd))
        bits, bad = [], []
        for i, d in enumerate(ds):
            x = float(np.interp(tr, t, d))
            if x > (1 - LOGIC_MARGIN) * v_dd:
                bits.append(1)
            elif x < LOGIC_MARGIN * v_dd:
                bits.append(0)
            else:
                bits.append(None)
                bad.append(f"period {p}: D{i + 1} = {x:.4f} V is not a logic level (VDD {v_dd:.4f} V)")
        out.append({"p": p, "vin": float(np.interp(tc, t, vin)), "d": bits, "vdd": v_dd, "problems": bad})
    return out


def replay_bisection(dec: list[dict], centres: list[float], half: float, steps: int,
                     tol_v: float = 1e-6) -> tuple[list[float], list[str]]:
    """The bisection replayed from the decisions: the VIN of every test must be the value the
    previous decisions give (within tol_v), and the result is the middle of the last bracket.
    A threshold whose decisions are all alike (outside the bracket) is a problem."""
    problems = []
    found = []
    for i in range(N_THR):
        x = centres[i]
        seen = []
        for m in range(steps):
            p = sar_period(i, m, steps)
            if p >= len(dec):
                problems.append(f"threshold {i + 1}: period {p} missing")
                break
            rec = dec[p]
            if abs(rec["vin"] - x) > tol_v:
                problems.append(f"threshold {i + 1} test {m}: VIN {rec['vin']:.9f} V, the bisection asks {x:.9f} V")
            d = rec["d"][i]
            if d is None:
                problems.append(f"threshold {i + 1} test {m}: undecided")
                break
            seen.append(d)
            x = x - half / 2 ** (m + 1) if d == 1 else x + half / 2 ** (m + 1)
        if len(seen) == steps and len(set(seen)) == 1:
            problems.append(f"threshold {i + 1}: every decision was {seen[0]}: the threshold is outside "
                            f"{centres[i] - half:.4f}..{centres[i] + half:.4f} V")
        found.append(x)
    return found, problems


def ramp_threshold(vins: list[float], ds: list[int | None], step: float) -> tuple[float | None, str]:
    """The rising ramp's threshold: the first VIN where D is 1, minus half a step; D must be 0
    before it and 1 from it on. Returns (value or None, problem)."""
    if any(d is None for d in ds):
        return None, "an undecided period on the ramp"
    if not ds or ds[0] == 1:
        return None, "D is already 1 at the ramp's start (threshold below the ramp)"
    if 1 not in ds:
        return None, "D never 1 on the ramp (threshold above the ramp)"
    k = ds.index(1)
    if any(d != 1 for d in ds[k:]):
        return None, f"D falls back to 0 after its first 1 at {vins[k]:.6f} V (not monotonic)"
    return vins[k] - step / 2, ""


def mc_statistics(errors: list[list[float]]) -> dict:
    """Per threshold i over the draws: err_mean_i, err_sigma_i (n-1), err_3sig_i = |mean| + 3
    sigma; thr_err_3sig_max = the greatest err_3sig_i; n_draws. errors[k][i]: draw k."""
    arr = np.asarray(errors, dtype=float)
    if arr.ndim != 2 or arr.shape[1] != N_THR or arr.shape[0] < 2:
        raise BenchError(f"Monte Carlo statistics need at least 2 draws of {N_THR} errors, got shape {arr.shape}")
    if not np.all(np.isfinite(arr)):
        raise BenchError("a Monte Carlo error is not finite")
    out = {}
    for i in range(N_THR):
        mean = float(np.mean(arr[:, i]))
        sig = float(np.std(arr[:, i], ddof=1))
        out[f"err_mean_{i + 1}"] = mean
        out[f"err_sigma_{i + 1}"] = sig
        out[f"err_3sig_{i + 1}"] = abs(mean) + 3 * sig
    out["thr_err_3sig_max"] = max(out[f"err_3sig_{i + 1}"] for i in range(N_THR))
    out["n_draws"] = int(arr.shape[0])
    return out


def draws_differ(found: list[list[float]]) -> str:
    """'' when every draw's thresholds differ from every other's, else the problem."""
    seen = {}
    for k, row in enumerate(found):
        key = tuple(round(x, 12) for x in row)
        if key in seen:
            return f"draws {seen[key]} and {k} found the same thresholds {list(key)}: the mismatch did not change"
        seen[key] = k
    return ""


# --------------------------------------------------------------------------- ngspice output
DRAW_RE = re.compile(r"^COVAST_DRAW_BEGIN (\d+)\s*$(.*?)^COVAST_DRAW_END \1\s*$", re.M | re.S)


def parse_output(text: str, names: tuple[str, ...], circuits) -> tuple[dict, list[str]]:
    """{circuit index: {name: value}} from ngspice's output and every problem found in it: the
    settings line, error lines, an unparsed or missing value, a missing circuit block, the end
    sentinel."""
    problems = []
    if not re.search(rf"^{re.escape(SETTINGS_LINE)}\s*$", text, re.M):
        problems.append("settings line missing or wrong (the .spiceinit was not read: need num_threads=1, ngbehavior=hsa)")
    for line in text.splitlines():
        if line.startswith("COVAST_"):
            continue
        for pat in ERROR_PATTERNS:
            if pat.search(line):
                problems.append(f"ngspice output: {line.strip()[:200]}")
                break
    values: dict = {}
    for m in DRAW_RE.finditer(text):
        k = int(m.group(1))
        if k in values:
            problems.append(f"circuit {k} printed twice")
            continue
        vals = {}
        for line in m.group(2).splitlines():
            s = line.strip()
            if not s:
                continue
            mm = re.fullmatch(r"([a-z_0-9]+)\s*=\s*(\S+)", s)
            if not mm:
                problems.append(f"circuit {k}: unparsed line: {s[:200]}")
                continue
            try:
                vals[mm.group(1)] = float(mm.group(2))
            except ValueError:
                problems.append(f"circuit {k}: {mm.group(1)} is not a number: {mm.group(2)}")
        for nme in names:
            if nme not in vals:
                problems.append(f"circuit {k}: {nme} missing")
            elif not math.isfinite(vals[nme]):
                problems.append(f"circuit {k}: {nme} is {vals[nme]}")
        values[k] = vals
    circuits = list(circuits)
    for k in circuits:
        if k not in values:
            problems.append(f"circuit {k}: no output block")
    extra = sorted(set(values) - set(circuits))
    if extra:
        problems.append(f"output blocks of unknown circuits {extra}")
    if not re.search(r"^COVAST_END\s*$", text, re.M):
        problems.append("end sentinel missing: the control script did not finish")
    return values, problems


def read_raw(path: Path) -> dict:
    """ngspice binary raw file (one real plot) -> {vector name: array}."""
    data = Path(path).read_bytes()
    key = b"Binary:\n"
    i = data.find(key)
    if i < 0:
        raise BenchError(f"{path.name}: not a binary raw file")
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
        raise BenchError(f"{path.name}: raw header not understood")
    arr = np.frombuffer(data[i + len(key):], dtype="<f8")
    if arr.size != nvar * npts:
        raise BenchError(f"{path.name}: {arr.size} values, expected {nvar} x {npts}")
    arr = arr.reshape(npts, nvar)
    return {n.lower(): arr[:, k].copy() for k, n in enumerate(names)}


# --------------------------------------------------------------------------- testbench
def strip_subckts(text: str) -> str:
    """The testbench netlist without .subckt blocks (xschem's expansion of the DUT) and .end."""
    out, inside = [], None
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            if inside is not None:
                raise BenchError("testbench netlist: .subckt inside .subckt")
            inside = line.split()[1] if len(line.split()) > 1 else "?"
            continue
        if low.startswith(".ends"):
            if inside is None:
                raise BenchError("testbench netlist: .ends without .subckt")
            inside = None
            continue
        if inside is not None or low == ".end":
            continue
        out.append(line)
    if inside is not None:
        raise BenchError(f"testbench netlist: .subckt {inside} not closed")
    return "\n".join(out) + "\n"


def check_testbench(text: str) -> None:
    """The DUT instance once, on the cell's ports in order; the stimulus instance once."""
    lines = [ln.split() for ln in text.splitlines() if ln.strip() and not ln.lstrip().startswith("*")]
    dut = [t for t in lines if t[0].lower() == DUT_INSTANCE]
    if len(dut) != 1:
        raise BenchError(f"testbench: DUT instance {DUT_INSTANCE} appears {len(dut)} times")
    if dut[0][-1].lower() != CELL or tuple(x.lower() for x in dut[0][1:-1]) != PORTS:
        raise BenchError(f"testbench: {' '.join(dut[0])} is not the cell on its ports {' '.join(PORTS)} in order")
    stim = [t for t in lines if t[-1].lower() == "quant2b_stim"]
    if len(stim) != 1:
        raise BenchError(f"testbench: the stimulus instance appears {len(stim)} times")
    if any("is missing" in " ".join(t).lower() for t in lines):
        raise BenchError("testbench: xschem could not find a symbol")


def netlist_testbench(out_dir: Path) -> Path:
    """Netlist the xschem testbench in batch (old netlist deleted first; the new one must exist),
    strip the DUT's subcircuits; returns the stripped netlist."""
    out_dir.mkdir(parents=True, exist_ok=True)
    sch = BENCH_DIR / TESTBENCH
    produced = out_dir / f"{sch.stem}.spice"
    stripped = out_dir / f"{sch.stem}.bench.spice"
    for p in (produced, stripped):
        if p.exists():
            p.unlink()
    if not sch.is_file():
        raise BenchError(f"testbench {sch} does not exist")
    try:
        proc = xschem.run(["-o", out_dir, sch], workdir=out_dir, log=out_dir / "xschem.out.txt", cwd=BENCH_DIR)
    except xschem.XschemError as e:
        raise BenchError(f"the testbench cannot be netlisted: {e}") from None
    if not produced.is_file():
        raise BenchError(f"xschem wrote no netlist (exit {proc.returncode}): {proc.stderr.strip()[-300:]}")
    text = produced.read_text()
    if "IS MISSING" in text.upper():
        raise BenchError("xschem could not find a symbol the testbench places")
    body = strip_subckts(text)
    check_testbench(body)
    stripped.write_text(f"* {sch.name} netlisted by xschem in batch; the DUT's subcircuits removed\n" + body)
    return stripped


# --------------------------------------------------------------------------- runs
@dataclass
class Circuit:
    """One transient: its stimulus, parameters, stop time, seed (Monte Carlo) and the values
    ngspice prints for it."""
    name: str
    stimulus: str
    params: dict
    t_stop: float
    n_periods: int
    seed: int | None = None
    meas: tuple = ()          # (name, node) pairs read at t_stop
    info: dict = field(default_factory=dict)


@dataclass
class Run:
    corner: object
    case: str
    circuits: list
    folder: Path
    chunks: int = 1


def circuit_text(c: Circuit, k: int, model: Path, dut: Path, tb: Path, temp: float) -> str:
    params = " ".join(f"{n}={v!r}" for n, v in c.params.items())
    return "\n".join([
        f"* quant2b bench circuit {k} ({c.name}), written by covast.benches.quant2b",
        f'.include "{model}"',
        f'.include "{dut}"',
        f'.include "stim{k}.spice"',
        f".param {params}",
        f".temp {temp!r}",
        f".option reltol={RELTOL!r}",
        f'.include "{tb}"',
        ".end",
    ]) + "\n"


def control_text(items: list[tuple[int, Circuit]], tm: Timing, save_all_first: bool) -> str:
    """The ngspice control deck of one chunk: per circuit, setseed (Monte Carlo) then source,
    one transient, the printed values between sentinels, the waveforms written, the circuit
    removed."""
    out = ["* quant2b bench control (written by covast.benches.quant2b)", ".control",
           "echo COVAST_SETTINGS num_threads=$num_threads ngbehavior=$ngbehavior",
           "set numdgt=15", "set filetype=binary"]
    tmax = tm.t_q * T_MAX_FRACTION
    for j, (k, c) in enumerate(items):
        if c.seed is not None:
            out.append(f"setseed {int(c.seed)}")
        out.append(f"source circuit{k}.cir")
        out.append(f"tran {tm.t_edge:.12g} {c.t_stop:.12g} 0 {tmax:.12g}")
        names = []
        for name, node in c.meas:
            out.append(f"meas tran {name} find v({node}) at={c.t_stop - tm.t_edge:.12g}")
            names.append(name)
        out.append(f"echo COVAST_DRAW_BEGIN {k}")
        if names:
            out.append("print " + " ".join(names))
        out.append(f"echo COVAST_DRAW_END {k}")
        vecs = "allv" if (save_all_first and j == 0) else "v(vin) v(vdd) v(vss) v(en) v(clk) v(d1) v(d2) v(d3) v(d4)"
        out.append(f"write circuit{k}.raw {vecs}")
        out.append("remcirc")
        out.append("destroy all")
    out += ["echo COVAST_END", "quit 0", ".endc", ".end"]
    return "\n".join(out) + "\n"


def run_chunk(job: dict) -> dict:
    """One ngspice process over its circuits; returns {'values', 'problems', 'seconds'}."""
    folder: Path = job["folder"]
    t0 = time.monotonic()
    res = {"values": {}, "problems": [], "seconds": None, "folder": folder}
    try:
        proc = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True,
                              timeout=job["timeout_s"], stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        res["problems"].append(f"ngspice still running after {job['timeout_s']} s: killed (a time-out is a failure)")
        return res
    except OSError as e:
        res["problems"].append(f"ngspice cannot run: {e}")
        return res
    res["seconds"] = time.monotonic() - t0
    out = proc.stdout + "\n" + proc.stderr
    (folder / "ngspice.out.txt").write_text(out)
    ks = job["circuits"]
    values, problems = parse_output(out, job["names"], ks)
    if proc.returncode != 0:
        problems.insert(0, f"ngspice exit status {proc.returncode}")
    res["values"] = values
    res["problems"] = problems
    return res


# --------------------------------------------------------------------------- plans of the cases
def _params(tm: Timing, vdd_a: float, vdd_b: float | None = None, t_vdd: float | None = None) -> dict:
    return {"vdd_a": vdd_a, "vdd_b": vdd_a if vdd_b is None else vdd_b,
            "t_vdd": (t_vdd if t_vdd is not None else 1.0), "t_q": tm.t_q, "t_en": tm.t_en,
            "t_clk": tm.t_clk, "t_lead": tm.t_lead, "t_edge": tm.t_edge}


def sar_circuit(name: str, centres: list[float], tm: Timing, seed: int | None,
                half: float = BRACKET_HALF_V, steps: int = STEPS) -> Circuit:
    """A bisection transient: each threshold's bracket centres[i] +- half, `steps` tests."""
    P = n_periods_sar(steps)
    # the stop lies after the last test's next-value step (period P's start) and before EN rises
    return Circuit(name=name, stimulus=sar_stimulus(centres, half, steps, tm),
                   params=_params(tm, VDD_NOMINAL), t_stop=P * tm.t_q + tm.t_lead / 2, n_periods=P, seed=seed,
                   meas=tuple((f"thr{i + 1}", f"xstim.est{i + 1}") for i in range(N_THR)),
                   info={"kind": "sar", "half": half, "steps": steps, "centres": list(centres)})


def ramp_circuit(i: int, centres: list[float], tm: Timing) -> Circuit:
    vals = ramp_values(centres[i])
    return Circuit(name=f"ramp{i + 1}", stimulus=staircase_stimulus(
        vals, tm, f"rising VIN staircase of {RAMP_STEP_V!r} V per period around threshold {i + 1}"),
        params=_params(tm, VDD_NOMINAL), t_stop=len(vals) * tm.t_q, n_periods=len(vals),
        info={"kind": "ramp", "threshold": i, "vins": vals, "centre": centres[i]})


def code_circuit(designed: list[float], tm: Timing) -> Circuit:
    plan = code_plan(designed)
    n_first = sum(1 for v, _x, _c in plan if v == CODE_VDDS[0])
    return Circuit(name="code", stimulus=staircase_stimulus(
        [x for _v, x, _c in plan], tm, "VIN steps of the code case"),
        params=_params(tm, CODE_VDDS[0], CODE_VDDS[1], n_first * tm.t_q - tm.t_edge),
        t_stop=len(plan) * tm.t_q, n_periods=len(plan), info={"kind": "code", "plan": plan})


# --------------------------------------------------------------------------- judging
def judge_sar(c: Circuit, values: dict, waves: dict, tm: Timing, designed: list[float]) -> tuple[list, list]:
    dec = decisions(waves["time"], waves["v(vin)"], [waves[f"v(d{i + 1})"] for i in range(N_THR)],
                    waves["v(vdd)"] - waves["v(vss)"], tm, c.n_periods)
    problems = [p for d in dec for p in d["problems"]]
    found, rp = replay_bisection(dec, c.info["centres"], c.info["half"], c.info["steps"])
    problems += rp
    for i in range(N_THR):
        ng = values.get(f"thr{i + 1}")
        if ng is None or abs(ng - found[i]) > 1e-6:
            problems.append(f"threshold {i + 1}: ngspice {ng!r} V, replay {found[i]!r} V")
    return found, problems


def judge(run: Run, results: dict, tm: Timing, designed: list[float]) -> dict:
    rec = {"corner": run.corner.token if hasattr(run.corner, "token") else str(run.corner),
           "case": run.case, "rc_corner": run.info_rc, "status": "failed", "reason": "", "figures": {}}
    problems = []
    for r in results:
        problems += r["problems"]
    values = {}
    for r in results:
        values.update(r["values"])
    per = {}
    try:
        for k, c in enumerate(run.circuits):
            sub = run.folder / f"c{run.chunk_of[k]}"
            raw = sub / f"circuit{k}.raw"
            if not raw.is_file():
                problems.append(f"circuit {k}: waveform file missing")
                continue
            waves = read_raw(raw)
            for key in ("time", "v(vin)", "v(vdd)", "v(vss)", "v(d1)", "v(d2)", "v(d3)", "v(d4)"):
                if key not in waves:
                    raise BenchError(f"circuit {k}: raw file lacks {key}")
            if run.first_in_chunk.get(k):
                # the device check reads every run folder and chunk folder: each holds the nodes
                # of its first circuit (every node written for it)
                save_nodes(waves, sub / "nodes.npz")
                if k == 0:
                    save_nodes(waves, run.folder / "nodes.npz")
            if c.info["kind"] == "sar":
                found, pr = judge_sar(c, values.get(k, {}), waves, tm, designed)
                problems += [f"circuit {k}: {p}" for p in pr]
                per[k] = found
            elif c.info["kind"] == "ramp":
                dec = decisions(waves["time"], waves["v(vin)"], [waves[f"v(d{i + 1})"] for i in range(N_THR)],
                                waves["v(vdd)"] - waves["v(vss)"], tm, c.n_periods)
                i = c.info["threshold"]
                vins, ds = [d["vin"] for d in dec[1:]], [d["d"][i] for d in dec[1:]]
                for want, got in zip(c.info["vins"][1:], vins):
                    if abs(want - got) > 1e-6:
                        problems.append(f"ramp {i + 1}: VIN {got} V where the staircase gives {want} V")
                        break
                thr, why = ramp_threshold(vins, ds, RAMP_STEP_V)
                if why:
                    problems.append(f"ramp {i + 1}: {why}")
                per[k] = thr
            elif c.info["kind"] == "code":
                dec = decisions(waves["time"], waves["v(vin)"], [waves[f"v(d{i + 1})"] for i in range(N_THR)],
                                waves["v(vdd)"] - waves["v(vss)"], tm, c.n_periods)
                errors, lines = 0, []
                for p, (vdd, vin, want) in enumerate(c.info["plan"]):
                    got = tuple(dec[p]["d"])
                    if abs(dec[p]["vdd"] - vdd) > 1e-3 or abs(dec[p]["vin"] - vin) > 1e-6:
                        problems.append(f"code period {p}: VDD {dec[p]['vdd']:.4f} V, VIN {dec[p]['vin']:.6f} V; "
                                        f"planned {vdd} V, {vin:.6f} V")
                    warm = p == 0 or c.info["plan"][p - 1][0] != vdd
                    lines.append({"p": p, "vdd": vdd, "vin": vin, "want": want, "got": got, "judged": not warm})
                    if not warm and got != want:
                        errors += 1
                per[k] = errors
                run.detail = lines
    except BenchError as e:
        problems.append(str(e))
    figures = {}
    if not problems:
        try:
            figures = case_figures(run, per, designed)
        except BenchError as e:
            problems.append(str(e))
    rec["figures"] = figures
    if not problems:
        bad = [k for k, v in figures.items() if not (isinstance(v, (int, float)) and math.isfinite(v))]
        if bad:
            problems.append(f"figures not finite: {bad}")
    rec["reason"] = "; ".join(problems[:8]) + (f" (+{len(problems) - 8} more)" if len(problems) > 8 else "")
    rec["status"] = "ok" if not problems else "failed"
    rec["per_circuit"] = {str(k): v for k, v in per.items()}
    if not problems:
        # the waveform files are large; nodes.npz keeps what the device check reads
        for raw in run.folder.glob("c*/circuit*.raw"):
            raw.unlink()
    return rec


def case_figures(run: Run, per: dict, designed: list[float]) -> dict:
    if run.case == "thresholds":
        found = per[0]
        f = {f"thr{i + 1}": found[i] for i in range(N_THR)}
        f.update({f"err{i + 1}": found[i] - designed[i] for i in range(N_THR)})
        return f
    if run.case == "mc":
        found = [per[k] for k in range(len(run.circuits))]
        why = draws_differ(found)
        if why:
            raise BenchError(why)
        return mc_statistics([[row[i] - designed[i] for i in range(N_THR)] for row in found])
    if run.case == "ramp":
        return {f"thr{i + 1}_ramp": per[i] for i in range(N_THR)}
    if run.case == "code":
        return {"code_errors": per[0]}
    raise BenchError(f"unknown case {run.case}")


def save_nodes(waves: dict, path: Path) -> None:
    """time and every DUT node voltage (ports and x1.<node>), keys lower case without v()."""
    out = {"time": waves["time"]}
    for name, v in waves.items():
        m = re.fullmatch(r"v\((.+)\)", name)
        if not m or "#" in m.group(1):
            continue
        n = m.group(1)
        if n in PORTS or n.startswith(DUT_INSTANCE + "."):
            out[n] = v
    np.savez_compressed(path, **out)


# --------------------------------------------------------------------------- main
def check_dut(dut: Path) -> Path:
    dut = Path(dut).resolve()
    if not dut.is_file():
        raise BenchError(f"DUT netlist {dut} does not exist")
    subs = re.findall(rf"^\s*\.subckt\s+{CELL}\s+(.*)$", dut.read_text(), re.M | re.I)
    if len(subs) != 1 or tuple(x.lower() for x in subs[0].split() if "=" not in x) != PORTS:
        raise BenchError(f"DUT netlist {dut.name}: .subckt {CELL} must appear once with ports {' '.join(PORTS)}")
    return dut


def prepare_duts(view: str, netlist_arg: str | None, spec: dict, corners: list) -> dict:
    """{process: (rc corner, DUT netlist)} for every process the runs use: the given netlist,
    the schematic netlisted afresh, or (extracted view) the netlist extracted at the RC corner the
    specification pairs with the process (the Monte Carlo entry's section with its process)."""
    from covast.sim import netlist as nl
    out = {}
    if netlist_arg:
        d = check_dut(Path(netlist_arg))
        return {c.process: ("given" if view == "pex" else "schematic", d) for c in corners}
    if view == "sch":
        d, _counts = nl.netlist_schematic(CELL)
        d = check_dut(d)
        return {c.process: ("schematic", d) for c in corners}
    from covast.signoff.pex import pex_netlist
    for c in corners:
        rc = spec["corners"]["rc_pairs"][c.process]
        out[c.process] = (rc, check_dut(pex_netlist(CELL, rc)))
    return out


def mc_draws(spec: dict, mode: str) -> tuple[str, dict, int]:
    sets = spec["corners"].get("monte_carlo", {})
    name = spec["cells"][CELL].get("monte_carlo")
    if not name or name not in sets:
        raise BenchError(f"the cell names no Monte Carlo set of the specification ({name!r})")
    mc = sets[name]
    n = mc["count"][mode]
    return name, mc, int(n)


def plan_runs(spec: dict, corners: list, cases: list[str], mc_mode: str, designed: list[float],
              tm: Timing, runs_dir: Path, jobs: int) -> list[Run]:
    runs = []
    if "thresholds" in cases:
        for c in corners:
            runs.append(Run(c, "thresholds", [sar_circuit("bisection", designed, tm, None)],
                            runs_dir / f"{c.token}_thresholds"))
    if "mc" in cases and mc_mode != "none":
        name, mc, n = mc_draws(spec, mc_mode)
        mcc = _mc_corner(spec, name, mc)
        if "thresholds" not in cases or not [c for c in corners if c.token == spec["corners"]["nominal"]]:
            raise BenchError(f"case mc is centred on the bisection at {spec['corners']['nominal']}: run it with "
                             "case thresholds at that corner")
        r = Run(mcc, "mc", [], runs_dir / f"{name}_mc", chunks=max(1, jobs))
        r.seeds = [int(mc["seed_base"]) + k for k in range(n)]      # circuits made once the centres are known
        runs.append(r)
    if "ramp" in cases:
        nominal = [c for c in corners if c.token == spec["corners"]["nominal"]]
        if not nominal:
            raise BenchError(f"case ramp runs at {spec['corners']['nominal']}, which the corners given do not hold")
        if "thresholds" not in cases:
            raise BenchError("case ramp is centred on the bisection at the nominal corner: run it with case thresholds")
        runs.append(Run(nominal[0], "ramp", [], runs_dir / f"{nominal[0].token}_ramp", chunks=max(1, jobs)))
    if "code" in cases:
        for c in corners:
            runs.append(Run(c, "code", [code_circuit(designed, tm)], runs_dir / f"{c.token}_code"))
    return runs


@dataclass(frozen=True)
class McCorner:
    token: str
    section: str
    temp: float
    process: str


def _mc_corner(spec: dict, name: str, mc: dict) -> McCorner:
    proc = [p for p, d in spec["corners"]["processes"].items() if d["section"] == mc["section"].split("_")[0]]
    if len(proc) != 1:
        raise BenchError(f"Monte Carlo entry {name}: no single process for section {mc['section']}")
    return McCorner(token=name, section=mc["section"], temp=float(mc["temperature"]), process=proc[0])


def load_spec() -> dict:
    """The validated specification (the loader merges spec/cells/<cell>.yaml)."""
    spec = corners_mod.load_spec()
    if CELL not in (spec.get("cells") or {}):
        raise BenchError(f"the specification has no cell {CELL}")
    return spec


def execute(runs: list, ctx: dict, designed: list[float]) -> list[dict]:
    """Write every run's chunk folders, run the chunks (ctx['jobs'] at a time), judge each run,
    write its run.json; returns the records."""
    tm = ctx["tm"]
    jobs = []
    for r in runs:
        r.info_rc, r.dut = ctx["duts"][r.corner.process]
        r.chunk_of = {}
        r.first_in_chunk = {}
        n_ch = min(r.chunks, len(r.circuits))
        parts = [list(range(len(r.circuits)))[j::n_ch] for j in range(n_ch)]
        for j, ks in enumerate(parts):
            sub = r.folder / f"c{j}"
            sub.mkdir(parents=True, exist_ok=True)
            (sub / ".spiceinit").write_text(SPICEINIT)
            for k in ks:
                r.chunk_of[k] = j
                c = r.circuits[k]
                (sub / f"stim{k}.spice").write_text(c.stimulus)
                (sub / f"circuit{k}.cir").write_text(
                    circuit_text(c, k, ctx["models"][r.corner.section], r.dut, ctx["tb"], r.corner.temp))
            r.first_in_chunk[ks[0]] = True
            (sub / "deck.cir").write_text(control_text([(k, r.circuits[k]) for k in ks], tm, save_all_first=True))
            periods = sum(r.circuits[k].n_periods for k in ks)
            names = tuple(n for n, _node in r.circuits[ks[0]].meas)
            jobs.append({"run": r, "folder": sub, "circuits": ks, "names": names, "periods": periods,
                         "timeout_s": TIMEOUT_PER_PERIOD_S * periods + 60})
    jobs.sort(key=lambda j: -j["periods"])
    with cf.ThreadPoolExecutor(max_workers=ctx["jobs"]) as pool:
        done = list(pool.map(run_chunk, jobs))
    by_run = {}
    for j, res in zip(jobs, done):
        by_run.setdefault(id(j["run"]), []).append(res)
    records = []
    for r in runs:
        dut = r.dut
        rec = judge(r, by_run.get(id(r), []), tm, designed)
        secs = [x["seconds"] for x in by_run.get(id(r), []) if x["seconds"] is not None]
        rec["cpu_seconds"] = round(sum(secs), 1)
        records.append(rec)
        info = {"record": rec, "dut": paths.portable(dut), "dut_sha256": hashlib.sha256(dut.read_bytes()).hexdigest(),
                "testbench": paths.portable(ctx["tb"]), "timing": tm.__dict__, "designed_thresholds": designed,
                "bisection": ({"half_width_v": MC_BRACKET_HALF_V, "steps": MC_STEPS,
                               "centres": r.circuits[0].info["centres"] if r.circuits else None}
                              if r.case == "mc" else {"half_width_v": BRACKET_HALF_V, "steps": STEPS}),
                "ramp": {"half_width_v": RAMP_HALF_V, "step_v": RAMP_STEP_V},
                "seeds": [c.seed for c in r.circuits], "detail": getattr(r, "detail", None),
                "ramp_centres": [c.info.get("centre") for c in r.circuits] if r.case == "ramp" else None}
        (r.folder / "run.json").write_text(json.dumps(info, indent=1, default=str))
    return records


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m covast.benches.quant2b", description=__doc__.split("\n\n")[0])
    ap.add_argument("--cell", default=CELL)
    ap.add_argument("--view", required=True, choices=("sch", "pex"))
    ap.add_argument("--corners", required=True, help="ci, release or a comma list of tokens")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--netlist", help="DUT netlist (default: the view's netlist)")
    ap.add_argument("--mc", choices=("ci", "release", "none"), default="ci")
    ap.add_argument("--cases", default=",".join(CASES))
    argv = sys.argv[1:] if argv is None else argv
    args = ap.parse_args(argv)
    command = "python -m covast.benches.quant2b " + " ".join(paths.portable(a) for a in argv)
    if args.cell != CELL:
        print(f"RUN FAILED: this bench is the {CELL} cell's, not {args.cell!r}", file=sys.stderr)
        return 2
    cases = [x.strip() for x in args.cases.split(",") if x.strip()]
    if not cases or any(x not in CASES for x in cases) or len(set(cases)) != len(cases):
        print(f"RUN FAILED: cases {args.cases!r}; known: {', '.join(CASES)}", file=sys.stderr)
        return 2
    if args.jobs < 1:
        print("RUN FAILED: --jobs must be at least 1", file=sys.stderr)
        return 2
    view_dir = paths.build_dir() / CELL / args.view
    results_file = view_dir / "results.json"
    runs_dir = view_dir / "runs"
    if results_file.exists():
        results_file.unlink()
    if runs_dir.exists():
        shutil.rmtree(runs_dir)
    t_start = time.monotonic()
    try:
        spec = load_spec()
        tm = timing_from_spec(spec)
        designed = designed_thresholds(spec)
        corner_list = corners_mod.expand(args.corners, spec)
        tb = netlist_testbench(view_dir / "bench")
        runs = plan_runs(spec, corner_list, cases, args.mc, designed, tm, runs_dir, args.jobs)
        duts = prepare_duts(args.view, args.netlist, spec, [r.corner for r in runs])
        models = {}
        for r in runs:
            sec = r.corner.section
            if sec not in models:
                models[sec] = corners_mod.section_include(sec, view_dir)
    except (BenchError, corners_mod.CornerError, RuntimeError, OSError, KeyError) as e:
        print(f"RUN FAILED: {e}", file=sys.stderr)
        return 1
    ctx = {"models": models, "duts": duts, "tb": tb, "tm": tm, "view": args.view, "jobs": args.jobs}
    print(f"{len(runs)} runs, {args.jobs} ngspice processes at a time; testbench {paths.portable(tb)}, DUTs "
          + ", ".join(sorted({f"{rc}: {paths.portable(d)}" for rc, d in duts.values()})))
    # phase 1: every run but the Monte Carlo and the ramp; phase 2: both, centred on the nominal
    # corner's bisection
    later = ("mc", "ramp")
    records = execute([r for r in runs if r.case not in later], ctx, designed)
    nominal = spec["corners"]["nominal"]
    nom = [x for x in records if x["case"] == "thresholds" and x["corner"] == nominal]
    second = []
    for r in [r for r in runs if r.case in later]:
        if len(nom) == 1 and nom[0]["status"] == "ok":
            centres = [nom[0]["figures"][f"thr{i + 1}"] for i in range(N_THR)]
            if r.case == "ramp":
                r.circuits = [ramp_circuit(i, centres, tm) for i in range(N_THR)]
            else:
                r.circuits = [sar_circuit(f"draw{k}", centres, tm, seed, MC_BRACKET_HALF_V, MC_STEPS)
                              for k, seed in enumerate(r.seeds)]
            second.append(r)
        else:
            why = ("no thresholds record at {0} in this run" if not nom else
                   "the thresholds record at {0} failed").format(nominal)
            records.append({"corner": r.corner.token, "case": r.case, "rc_corner": duts[r.corner.process][0],
                            "status": "failed", "reason": f"the {r.case} case is centred on the bisection: {why}",
                            "figures": {}, "cpu_seconds": 0.0})
    if second:
        records += execute(second, ctx, designed)
    results = {"cell": CELL, "view": args.view, "command": command, "commit": paths.git_commit(),
               "wall_seconds": round(time.monotonic() - t_start, 1), "records": records}
    results_file.write_text(json.dumps(results, indent=1) + "\n")
    for rec in records:
        figs = ", ".join(f"{k}={v:.6g}" for k, v in rec["figures"].items())
        print(f"{rec['corner']:>10} {rec['case']:>10} {rec['status']:>6} {rec['cpu_seconds']:>7.1f}s  {figs}"
              + (f"\n{'':>12}reason: {rec['reason']}" if rec["status"] != "ok" else ""))
    n_fail = sum(r["status"] != "ok" for r in records)
    print(f"wrote {paths.portable(results_file)}: {len(records) - n_fail} ok, {n_fail} failed, "
          f"{results['wall_seconds']} s")
    return 1 if n_fail else 0


if __name__ == "__main__":
    sys.exit(main())
