"""Sizing of the clocked comparator (`clkcmp`): StrongARM latch and NAND SR latch, 1.8 V devices,
supply VDD = the lower domain (1.2 V nominal, 1.1-1.3 V), input common mode 0.8 V.

The circuit (docs/clkcmp.md, cells/clkcmp/clkcmp.sch): the clocked tail TAIL (gate CLK) feeds the
nFET input pair (INP drives XINP with drain XP, INN drives XINN with drain XN); the cross-coupled
nFETs XLNP (SETB over XP) and XLNN (RSTB over XN) and pFETs XLPP, XLPN regenerate; pFET reset
switches pull SETB, RSTB (RSTO) and XP, XN (RSTI) to VDD while CLK is low. SETB falls when
INP > INN and sets the NAND SR latch (OUTP = NAND(SETB, OUTN), OUTN = NAND(RSTB, OUTP)), which
holds through the reset phase. In each NAND the StrongARM output drives the nFET next to VSS, so
the load each StrongARM output sees does not depend on the latch's state (with the output on
the top nFET the latch's state changes that load and the comparator's offset with it: at
ss_m40 and 1.1 V a 1 mV decision came out wrong during the design of this cell).

What the sizing sets and how (each measurement is an ngspice run on the kit's models):
1. Offset. The input pair's mismatch: Monte Carlo (section tt_mm, fixed seed SEED, one ngspice
   process, N_MC copies of each geometry in one deck) of dVth = Vgs(a) - Vgs(b) of two
   diode-connected devices at a fixed current per square, for a few pair widths at the pair's
   length; sigma = A / sqrt(W L) fitted by least squares (the Pelgrom coefficient A). The latch
   devices (XLN*, XLP*) are measured the same way at their own geometry, and their mismatch is
   referred to the input by the sensitivity G = (input offset shift) / (gate offset), found by
   bisection of the comparator's offset with a deliberate 10 mV gate offset on one latch device
   (tt_27, VDD 1.2 V, common mode 0.8 V). The pair's finger width is the smallest on a
   W_GRID grid with 3 sqrt(sigma_pair^2 + (G_n sigma_n)^2 + (G_p sigma_p)^2) within the derived
   offset budget (spec/cells/clkcmp.yaml, budgets.offset_3sig) divided by (1 + MARGIN_OFFSET)
   (the margin also covers the mean, zero on the symmetric schematic).
2. Decision time: from CLK 50 % to the toggling output's 50 % with 1 mV overdrive at the worst
   corner (ss_m40, VDD 1.1 V, common mode 0.8 V), within the derived budget (budgets.decision_time)
   divided by (1 + MARGIN_TIME); the latch widths and lengths below were chosen for it
   (a latch nFET length of 0.25 um or more misses 20 ns there: its threshold is too high at
   -40 C for 1.1 V; a long pFET conducts under 1 uA at ss_m40 and 1.1 V).
3. Kickback: each input behind R_SRC (100 kOhm, the order of the divider's tap impedance). The
   pair's channel charge, drawn from the input when CLK rises, is estimated as Cox W L (Vcm - Vth);
   its simulated peak disturbance and the input's recovery time R_SRC C_in are reported, and the
   recovery to a hundredth of the offset budget must fit in half of the quantizer period T_Q.
4. Energy per decision from VDD (tt_27, 1.2 V), simulated and reported with its switched-
   capacitance estimate.

Measurements are cached in cells/clkcmp/sizing_measurements.json, keyed by a hash of each
deck's text: `--check` recomputes the sizing from the cache and never simulates (a measurement
missing from the cache fails the check); `python -m covast.sizing.clkcmp` simulates what the
cache lacks; `--remeasure` simulates everything again.

`python -m covast.sizing.clkcmp` writes cells/clkcmp/sizing.json, cells/clkcmp/clkcmp_sizes.spice
(the schematic's parameters) and cells/clkcmp/sizing_report.md.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from covast import corners
from covast import spec as specmod
from covast.paths import CELLS, REPO, build_dir

CELL = "clkcmp"
SPEC_FILE = REPO / "spec" / "cells" / f"{CELL}.yaml"
MEAS_FILE = CELLS / CELL / "sizing_measurements.json"
PARAMS_FILE = CELLS / CELL / f"{CELL}_sizes.spice"

NMOS, PMOS = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"

# --------------------------------------------------------------------------- design choices
VDD_NOM, VDD_MIN, VDD_MAX = 1.2, 1.1, 1.3   # V, the lower domain
VCM = 0.8                  # V, input common mode (the reference is 2/3 of VDD)
R_SRC = 100e3              # ohm, source impedance of each input for the kickback
T_Q = 10e-6                # s, quantizer clock period of the benches (qdiv's t_q_s)
MARGIN_OFFSET = 0.35       # design margin on the offset budget (also covers the 32-draw estimate of CI)
MARGIN_TIME = 0.5          # design margin on the decision time budget
OD_DECISION = 1e-3         # V, overdrive of the decision-time sizing
WORST_TIME_CORNER = "ss_m40"
PAIR_L = 1.0               # um, input pair length (area for matching at moderate speed)
PAIR_NF = 8                # fingers per side: ABBA ABBA units of two fingers (common centroid)
W_GRID = 0.25              # um, grid of the pair's finger width
W_MIN, W_MAX = 1.0, 12.0   # um, range of the pair's finger width
SEED = 7                   # setseed of the sizing's Monte Carlo (its own, not the bench's set)
N_MC = 200                 # copies per geometry
J_BIAS = 1e-6              # A per square (W/L = 1) forced through each diode-connected device
PAIR_W_FIT = (2.0, 4.0, 8.0, 16.0, 32.0, 64.0)   # um, total widths measured at PAIR_L
PAIR_FIT_MIN_AREA = 8.0    # um2, smallest W L the Pelgrom fit takes
BISECT_RANGE = 0.03        # V, bisection interval of the sensitivity runs (+-)
BISECT_STEPS = 14          # fixed step count
GATE_OFFSET = 0.01         # V, deliberate latch gate offset of the sensitivity runs
T_RESET = 10e-9            # s, reset phase of the characterisation transients
T_DECIDE = 30e-9           # s, decision phase
T_STEP = 20e-12            # s, largest internal step of the characterisation transients
NGSPICE_TIMEOUT_S = 900    # hang guard (a count of seconds); reaching it is a failure

# fixed device classes: (model, L, w_finger, nf). PAIR's w_finger is sized; DUM takes PAIR's
# finger and length (one dummy finger at each end of the pair's row)
FIXED = {
    "TAIL": (NMOS, 0.5, 2.0, 2),
    "LATN": (NMOS, 0.15, 3.0, 2),
    "LATP": (PMOS, 0.15, 2.0, 2),
    "RSTO": (PMOS, 0.15, 1.0, 1),
    "RSTI": (PMOS, 0.15, 1.0, 1),
    "NANDN": (NMOS, 0.15, 6.0, 2),
    "NANDP": (PMOS, 0.15, 2.0, 1),
}
CLASSES = ("TAIL", "PAIR", "DUM", "LATN", "LATP", "RSTO", "RSTI", "NANDN", "NANDP")
DEVICE_MODELS = {k: (FIXED[k][0] if k in FIXED else NMOS) for k in CLASSES}


class SizingError(ValueError):
    """The sizing file is missing, does not parse, or does not describe this cell."""


class MeasureError(RuntimeError):
    """A characterisation run failed or its measurement is not in the cache (--check)."""


# --------------------------------------------------------------------------- the sizing file
def _positive(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) and v > 0


def load_sizing(path: Path | None = None) -> dict:
    """Read and check the sizing file: every device class with exactly its keys and model,
    positive sizes, whole finger counts."""
    path = Path(path) if path else CELLS / CELL / "sizing.json"
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"sizing file {path} does not exist") from None
    except (OSError, json.JSONDecodeError) as e:
        raise SizingError(f"sizing file {path} does not parse: {e}") from None
    if not isinstance(data, dict) or data.get("cell") != CELL:
        raise SizingError(f"sizing file {path} is not for cell {CELL}")
    devs = data.get("devices")
    if not isinstance(devs, dict) or set(devs) != set(CLASSES):
        raise SizingError(f"sizing file: device classes {sorted(devs) if isinstance(devs, dict) else devs!r}, "
                          f"expected {sorted(CLASSES)}")
    for cls, d in devs.items():
        if not isinstance(d, dict) or set(d) != {"model", "L", "w_finger", "nf"}:
            raise SizingError(f"sizing file: {cls} keys {sorted(d) if isinstance(d, dict) else d!r}")
        if d["model"] != DEVICE_MODELS[cls]:
            raise SizingError(f"sizing file: {cls} model {d['model']!r}, expected {DEVICE_MODELS[cls]}")
        for k in ("L", "w_finger"):
            if not _positive(d[k]):
                raise SizingError(f"sizing file: {cls}.{k} missing or not positive")
        if not (isinstance(d["nf"], int) and not isinstance(d["nf"], bool) and d["nf"] >= 1):
            raise SizingError(f"sizing file: {cls}.nf must be a positive integer")
    return data


def make_devices(pair_wf: float) -> dict:
    devs = {k: {"model": m, "L": l, "w_finger": wf, "nf": nf} for k, (m, l, wf, nf) in FIXED.items()}
    devs["PAIR"] = {"model": NMOS, "L": PAIR_L, "w_finger": pair_wf, "nf": PAIR_NF}
    devs["DUM"] = {"model": NMOS, "L": PAIR_L, "w_finger": pair_wf, "nf": 2}
    return devs


def total_w(d: dict) -> float:
    return round(float(d["w_finger"]) * int(d["nf"]), 6)


# --------------------------------------------------------------------------- the schematic's side
# The drawn schematic cells/clkcmp/clkcmp.sch (with the NAND block clkcmp_nand2.sch, placed twice)
# reads every size from the parameters <CLASS>_W (total width), <CLASS>_L, <CLASS>_NF in
# cells/clkcmp/clkcmp_sizes.spice, written here from sizing.json.
MOS = (
    # instance, class, drain, gate, source, body
    ("XTAIL", "TAIL", "TAIL", "CLK", "VSS", "VSS"),
    ("XINP", "PAIR", "XP", "INP", "TAIL", "VSS"),
    ("XINN", "PAIR", "XN", "INN", "TAIL", "VSS"),
    ("XDUM", "DUM", "TAIL", "VSS", "VSS", "VSS"),
    ("XLNP", "LATN", "SETB", "RSTB", "XP", "VSS"),
    ("XLNN", "LATN", "RSTB", "SETB", "XN", "VSS"),
    ("XLPP", "LATP", "SETB", "RSTB", "VDD", "VDD"),
    ("XLPN", "LATP", "RSTB", "SETB", "VDD", "VDD"),
    ("XRSP", "RSTO", "SETB", "CLK", "VDD", "VDD"),
    ("XRSN", "RSTO", "RSTB", "CLK", "VDD", "VDD"),
    ("XRXP", "RSTI", "XP", "CLK", "VDD", "VDD"),
    ("XRXN", "RSTI", "XN", "CLK", "VDD", "VDD"),
)
# the two NAND2 blocks: instance, A (StrongARM output, nFET next to VSS), B (the other output), Y
NANDS = (("XSRP", "SETB", "OUTN", "OUTP"), ("XSRN", "RSTB", "OUTP", "OUTN"))
# inside a NAND2 block: instance, class, drain, gate, source, body (NM: the nFET stack's middle)
NAND_MOS = (
    ("XMA", "NANDN", "NM", "A", "VSS", "VSS"),
    ("XMB", "NANDN", "Y", "B", "NM", "VSS"),
    ("XPA", "NANDP", "Y", "A", "VDD", "VDD"),
    ("XPB", "NANDP", "Y", "B", "VDD", "VDD"),
)


def _param_number(x) -> str:
    x = float(x)
    return str(int(x)) if x == int(x) and abs(x) < 1e15 else repr(x)


def param_values(sizing: dict) -> dict:
    out = {}
    for cls in sorted(sizing["devices"]):
        d = sizing["devices"][cls]
        out[f"{cls}_W"] = total_w(d)
        out[f"{cls}_L"] = float(d["L"])
        out[f"{cls}_NF"] = int(d["nf"])
    return out


def param_text(sizing: dict) -> str:
    vals = param_values(sizing)
    lines = [f"* {CELL}: device sizes of the schematic, written by `python -m covast.sizing.{CELL}`",
             "* from sizing.json; `make sizing-check` holds this file equal to it. Do not edit by hand.",
             "* <class>_W is the total width (fingers x finger width) in um, <class>_NF the finger count."]
    for cls in sorted(sizing["devices"]):
        lines.append(".param " + " ".join(f"{k}={_param_number(vals[k])}"
                                          for k in (f"{cls}_W", f"{cls}_L", f"{cls}_NF")))
    return "\n".join(lines) + "\n"


def expected_devices(sizing: dict) -> dict:
    """Every device of the flattened schematic netlist: path -> (model, (d, g, s, b), sizes)."""
    devs = sizing["devices"]
    exp = {}

    def mos(path, cls, nets):
        d = devs[cls]
        exp[path] = (d["model"], tuple(nets), {"W": total_w(d), "L": float(d["L"]), "nf": int(d["nf"])})

    for name, cls, *nets in MOS:
        mos(name, cls, nets)
    for blk, a, b, y in NANDS:
        sub = {"A": a, "B": b, "Y": y, "VDD": "VDD", "VSS": "VSS", "NM": f"{blk}.NM"}
        for name, cls, *nets in NAND_MOS:
            mos(f"{blk}.{name}", cls, [sub[n] for n in nets])
    return exp


def expected_counts(sizing: dict) -> dict:
    return {"mos": len(MOS) + 4 * len(NANDS), "cap": 0}


def check_params_file(sizing: dict, path: Path | None = None) -> str | None:
    path = Path(path) if path else PARAMS_FILE
    if not path.is_file():
        return f"parameter file {path} does not exist"
    if path.read_text() != param_text(sizing):
        return f"{path.name} differs from what sizing.json gives (python -m covast.sizing.{CELL})"
    return None


# --------------------------------------------------------------------------- specification
def sizing_inputs(spec_file: Path | None = None) -> dict:
    """The derived budgets this sizing meets (spec/cells/clkcmp.yaml, budgets), read strictly."""
    f = Path(spec_file) if spec_file else SPEC_FILE
    try:
        doc = specmod.strict_yaml(f.read_text(), str(f))
    except (OSError, specmod.SpecError) as e:
        raise SizingError(f"cell specification {f} does not load: {e}") from None
    try:
        b = doc[CELL]["budgets"]
        out = {"offset_3sig": float(b["offset_3sig"]["value"]),
               "decision_time": float(b["decision_time"]["value"])}
    except (KeyError, TypeError, ValueError) as e:
        raise SizingError(f"{f}: budgets.offset_3sig / budgets.decision_time missing: {e}") from None
    for k, v in out.items():
        if not (math.isfinite(v) and v > 0):
            raise SizingError(f"{f}: budget {k} = {v} is not a positive number")
    return out


# --------------------------------------------------------------------------- measurement cache
class Meter:
    """Runs characterisation decks through ngspice, or reads their results from the cache.

    The cache maps sha256(deck text, with the model file named by its kit section only) to the
    parsed values. With simulate=False a deck missing from the cache raises MeasureError."""

    def __init__(self, cache_file: Path = MEAS_FILE, simulate: bool = True, fresh: bool = False):
        self.file = Path(cache_file)
        self.simulate = simulate
        self.used: dict = {}
        self.cache = {}
        if self.file.is_file() and not fresh:
            try:
                self.cache = json.loads(self.file.read_text())["runs"]
            except (json.JSONDecodeError, KeyError, TypeError) as e:
                raise MeasureError(f"measurement cache {self.file} does not parse: {e}") from None
        self.run_dir = build_dir() / CELL / "sizing"

    def measure(self, name: str, deck: str, section: str, keys: tuple) -> dict:
        key = hashlib.sha256(deck.encode()).hexdigest()[:20]
        if key in self.cache:
            vals = self.cache[key]["values"]
        else:
            if not self.simulate:
                raise MeasureError(f"measurement {name} ({key}) is not in {self.file.name}: "
                                   f"run python -m covast.sizing.{CELL}")
            vals = self._run(name, deck, section, keys)
            self.cache[key] = {"name": name, "values": vals}
            self._write(self.cache)
        missing = [k for k in keys if k not in vals or not math.isfinite(vals[k])]
        if missing:
            raise MeasureError(f"measurement {name}: no finite {', '.join(missing)}")
        self.used[key] = {"name": name, "values": {k: vals[k] for k in keys}}
        return vals

    def _run(self, name, deck, section, keys) -> dict:
        folder = self.run_dir / name
        folder.mkdir(parents=True, exist_ok=True)
        model = corners.section_include(section, build_dir())
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset strict_errorhandling\n")
        (folder / "deck.cir").write_text(deck.replace("@MODELS@", str(model)))
        try:
            proc = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True,
                                  stdin=subprocess.DEVNULL, timeout=NGSPICE_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{name}: ngspice still running after {NGSPICE_TIMEOUT_S} s") from None
        out = proc.stdout + proc.stderr
        (folder / "ngspice.out.txt").write_text(out)
        if proc.returncode != 0:
            raise MeasureError(f"{name}: ngspice exit {proc.returncode} (see {folder}/ngspice.out.txt)")
        return parse_values(out, keys, name)

    def save(self):
        self._write(self.used)

    def _write(self, runs: dict):
        self.file.parent.mkdir(parents=True, exist_ok=True)
        self.file.write_text(json.dumps({
            "note": (f"ngspice measurements of the {CELL} sizing (python -m covast.sizing.{CELL}); "
                     "key: sha256 of the deck text; --check reads these and never simulates"),
            "runs": dict(sorted(runs.items()))}, indent=1, sort_keys=True) + "\n")


def parse_values(text: str, keys, name="run") -> dict:
    """`KEY = number` lines between SIZING_BEGIN and SIZING_END; every key once."""
    if "SIZING_BEGIN" not in text or "SIZING_END" not in text:
        raise MeasureError(f"{name}: ngspice did not reach the end of its script")
    body = text.split("SIZING_BEGIN", 1)[1].split("SIZING_END", 1)[0]
    out = {}
    for k in keys:
        m = re.findall(rf"^\s*{re.escape(k)}\s*=\s*([-+0-9.eE]+)\s*$", body, re.M)
        if len(m) != 1:
            raise MeasureError(f"{name}: value {k} printed {len(m)} times")
        out[k] = float(m[0])
    return out


# --------------------------------------------------------------------------- decks
def mc_deck(geoms: list) -> tuple[str, tuple]:
    """Monte Carlo of diode-connected pairs: geoms = [(tag, model, W, L)]; sigma and mean of
    dVgs per tag."""
    lines = [f"* {CELL} sizing: mismatch of device pairs (section tt_mm, seed {SEED}, {N_MC} pairs per geometry)",
             ".include @MODELS@", ".temp 27"]
    keys = []
    for tag, model, w, l in geoms:
        i = J_BIAS * w / l
        for k in range(N_MC):
            for s in "ab":
                n = f"g_{tag}_{k}{s}"
                if model == NMOS:
                    lines.append(f"I_{tag}_{k}{s} 0 {n} {i!r}")
                    lines.append(f"X_{tag}_{k}{s} {n} {n} 0 0 {model} W={w!r} L={l!r}")
                else:
                    lines.append(f"I_{tag}_{k}{s} {n} 0 {i!r}")
                    lines.append(f"X_{tag}_{k}{s} {n} {n} vp vp {model} W={w!r} L={l!r}")
        keys += [f"s_{tag}", f"m_{tag}"]
    lines.append("Vp vp 0 1.8")
    lines += [".control", f"setseed {SEED}", "reset", "op"]
    for tag, *_ in geoms:
        lines.append(f"let d_{tag} = vector({N_MC})")
        for k in range(N_MC):
            lines.append(f"let d_{tag}[{k}] = v(g_{tag}_{k}a) - v(g_{tag}_{k}b)")
        lines.append(f"let m_{tag} = mean(d_{tag})")
        lines.append(f"let s_{tag} = sqrt(mean((d_{tag} - m_{tag})*(d_{tag} - m_{tag})) * {N_MC}/{N_MC - 1})")
    lines += ["set numdgt=10", "echo SIZING_BEGIN"] + [f"print {k}" for k in keys] + ["echo SIZING_END", ".endc", ".end"]
    return "\n".join(lines) + "\n", tuple(keys)


def comparator_subckt(devs: dict, name: str = "cmp") -> str:
    """The sizing's own netlist of the comparator, with a 0 V source in series with the gates of
    XLNP and XLPP (parameters os_n, os_p) for the sensitivity runs."""
    def line(inst, cls, d, g, s, b):
        dv = devs[cls]
        return f"{inst} {d} {g} {s} {b} {dv['model']} W={total_w(dv)!r} L={dv['L']!r} nf={dv['nf']}"
    out = [f".subckt {name} INP INN CLK OUTP OUTN VDD VSS os_n=0 os_p=0",
           "Vosn GN RSTB {os_n}", "Vosp GP RSTB {os_p}"]
    for inst, cls, d, g, s, b in MOS:
        if inst == "XLNP":
            g = "GN"
        if inst == "XLPP":
            g = "GP"
        out.append(line(inst, cls, d, g, s, b))
    for blk, a, bb, y in NANDS:
        sub = {"A": a, "B": bb, "Y": y, "VDD": "VDD", "VSS": "VSS", "NM": f"NM_{blk}"}
        for inst, cls, *nets in NAND_MOS:
            out.append(line(f"{inst}_{blk}", cls, *[sub[n] for n in nets]))
    out.append(".ends")
    return "\n".join(out) + "\n"


def sensitivity_deck(devs: dict) -> tuple[str, tuple]:
    """Offsets (bisection, BISECT_STEPS steps) at tt_27, VDD 1.2 V, Vcm 0.8 V of three circuits,
    none, +GATE_OFFSET on XLNP's gate, +GATE_OFFSET on XLPP's gate, each from both states of the
    SR latch (OUTP low, OUTP high: set by .ic before the operating point; a latch left at its
    metastable operating point makes decisions within a few hundred uV erratic)."""
    vdd = VDD_NOM
    copies = [(f"{tag}{st}", on, op, st) for tag, on, op in (("c0", 0.0, 0.0), ("cn", GATE_OFFSET, 0.0),
                                                             ("cp", 0.0, GATE_OFFSET)) for st in (0, 1)]
    t_end = T_RESET + T_DECIDE
    lines = [f"* {CELL} sizing: offset sensitivity to latch gate offsets", ".include @MODELS@", ".temp 27",
             comparator_subckt(devs),
             f"Vdd vdd 0 {vdd!r}", f"Vclk clk 0 PULSE(0 {vdd!r} {T_RESET!r} 50p 50p {T_DECIDE!r} 1)"]
    for tag, on, op, st in copies:
        lines += [f"Vp_{tag} inp_{tag} 0 {VCM!r}", f"Vn_{tag} inn_{tag} 0 {VCM!r}",
                  f"X_{tag} inp_{tag} inn_{tag} clk outp_{tag} outn_{tag} vdd 0 cmp os_n={on!r} os_p={op!r}",
                  f".ic v(outp_{tag})={vdd * st!r} v(outn_{tag})={vdd * (1 - st)!r}"]
    lines += [".control"]
    for tag, *_ in copies:
        lines += [f"let lo_{tag} = {-BISECT_RANGE!r}", f"let hi_{tag} = {BISECT_RANGE!r}"]
    lines += [f"repeat {BISECT_STEPS}"]
    for tag, *_ in copies:
        lines += [f"let mid_{tag} = (lo_{tag} + hi_{tag})/2", f"let a = {VCM!r} + mid_{tag}/2",
                  f"alter vp_{tag} dc = $&a", f"let a = {VCM!r} - mid_{tag}/2", f"alter vn_{tag} dc = $&a"]
    lines += [f"tran {T_STEP!r} {t_end!r}"]
    for tag, *_ in copies:
        lines += [f"meas tran o_{tag} FIND v(outp_{tag}) AT={t_end - 0.5e-9!r}",
                  f"if o_{tag} > {vdd / 2!r}", f"let hi_{tag} = mid_{tag}", "else", f"let lo_{tag} = mid_{tag}", "end"]
    lines += ["destroy all", "end"]
    keys = []
    for tag, *_ in copies:
        lines.append(f"let off_{tag} = (lo_{tag} + hi_{tag})/2")
        keys.append(f"off_{tag}")
    lines += ["set numdgt=10", "echo SIZING_BEGIN"] + [f"print {k}" for k in keys] + ["echo SIZING_END", ".endc", ".end"]
    return "\n".join(lines) + "\n", tuple(keys)


def transient_deck(devs: dict, corner: str, vdd: float, od: float, r_src: float) -> tuple[str, tuple]:
    """Two decisions: the first at -od (sets OUTP low), the second at +od; decision time of the
    second (CLK 50 % to OUTP 50 %), energy from VDD over the second period, and the greatest
    disturbance of the INP node (behind r_src) from its source over the second period."""
    c = corners.parse(corner)
    per = T_RESET + T_DECIDE
    lines = [f"* {CELL} sizing: decision, energy and kickback at {corner}, VDD {vdd} V, overdrive {od} V",
             ".include @MODELS@", f".temp {c.temp!r}", comparator_subckt(devs),
             f"Vdd vdd 0 {vdd!r}",
             f"Vclk clk 0 PULSE(0 {vdd!r} {T_RESET!r} 50p 50p {T_DECIDE - 1e-9!r} {per!r})",
             f"Vp sp 0 PWL(0 {VCM - od / 2!r} {per - 2e-9!r} {VCM - od / 2!r} {per - 1e-9!r} {VCM + od / 2!r})",
             f"Vn sn 0 PWL(0 {VCM + od / 2!r} {per - 2e-9!r} {VCM + od / 2!r} {per - 1e-9!r} {VCM - od / 2!r})",
             f"Rp sp inp {r_src!r}", f"Rn sn inn {r_src!r}",
             "X1 inp inn clk outp outn vdd 0 cmp",
             ".control", f"tran {T_STEP!r} {2 * per - 0.5e-9!r}",
             f"meas tran before FIND v(outp) AT={per - 0.5e-9!r}",
             f"meas tran td TRIG v(clk) VAL={vdd / 2!r} RISE=2 TARG v(outp) VAL={vdd / 2!r} TD={per!r} RISE=1",
             "let pw = -v(vdd)*i(vdd)",
             f"meas tran energy INTEG pw FROM={per - 0.5e-9!r} TO={2 * per - 0.5e-9!r}",
             "let dist = abs(v(inp) - v(sp))",
             f"meas tran kick MAX dist FROM={per - 0.5e-9!r} TO={2 * per - 0.5e-9!r}",
             "set numdgt=10", "echo SIZING_BEGIN", "print before", "print td", "print energy", "print kick",
             "echo SIZING_END", ".endc", ".end"]
    return "\n".join(lines) + "\n", ("before", "td", "energy", "kick")


# --------------------------------------------------------------------------- the sizing
def pelgrom_fit(points: list) -> float:
    """A of sigma = A / sqrt(W L), least squares in relative terms (each point's error over its
    sigma): A = sum(x/s) / sum(x^2/s^2) with x = 1/sqrt(W L). points: [(W*L in um2, sigma in V)]."""
    x = np.array([1.0 / math.sqrt(a) for a, _ in points])
    y = np.array([s for _, s in points])
    if len(x) < 2 or not np.all(np.isfinite(y)) or np.any(y <= 0) or np.any(~np.isfinite(x)):
        raise SizingError("Pelgrom fit needs two or more positive sigmas")
    return float(np.sum(x / y) / np.sum(x * x / (y * y)))


def offset_sigma(a_pair: float, pair_area: float, s_n: float, g_n: float, s_p: float, g_p: float) -> dict:
    """Input-referred offset sigma: the pair's Pelgrom sigma with the latch devices' measured
    sigmas times their sensitivities, added in quadrature."""
    sp = a_pair / math.sqrt(pair_area)
    tot = math.sqrt(sp ** 2 + (g_n * s_n) ** 2 + (g_p * s_p) ** 2)
    return {"pair": sp, "latch_n": g_n * s_n, "latch_p": g_p * s_p, "total": tot}


def cox_per_um2(corner="tt_27") -> float:
    """Gate oxide capacitance per area (F/um2) of nfet_01v8 (toxe from the kit's model file)."""
    # 4.148 nm effective oxide: eps_ox / tox = 3.9 * 8.854e-12 / 4.148e-9 F/m2
    return 3.9 * 8.854e-12 / 4.148e-9 * 1e-12


def size(meter: Meter, budgets: dict) -> tuple[dict, list]:
    # 1. mismatch of the pair (several widths at PAIR_L) and of the latch devices
    ln, lp = FIXED["LATN"], FIXED["LATP"]
    geoms = [(f"pair{int(w)}", NMOS, w, PAIR_L) for w in PAIR_W_FIT]
    geoms += [("latn", NMOS, ln[2] * ln[3], ln[1]), ("latp", PMOS, lp[2] * lp[3], lp[1])]
    deck, keys = mc_deck(geoms)
    mc = meter.measure("mc_pairs", deck, "tt_mm", keys)
    # the fit takes the geometries from PAIR_FIT_MIN_AREA up (the range the pair is sized in:
    # the smallest devices sit above the area law)
    pts = [(w * PAIR_L, mc[f"s_pair{int(w)}"]) for w in PAIR_W_FIT if w * PAIR_L >= PAIR_FIT_MIN_AREA]
    a_pair = pelgrom_fit(pts)
    s_n, s_p = mc["s_latn"], mc["s_latp"]
    target_sigma = budgets["offset_3sig"] / (1 + MARGIN_OFFSET) / 3.0
    # 2. the smallest pair finger width on the grid that meets the target (sensitivities measured
    #    at each candidate)
    chosen, rows = None, []
    # start where the pair alone meets the target (the latch only adds)
    wf = max(W_MIN, math.ceil((a_pair / target_sigma) ** 2 / (PAIR_NF * PAIR_L) / W_GRID - 1e-9) * W_GRID)
    while wf <= W_MAX + 1e-9:
        devs = make_devices(wf)
        deck, keys = sensitivity_deck(devs)
        s = meter.measure(f"sens_w{wf:g}", deck, "tt", keys)
        thr = {t: (s[f"off_{t}0"] + s[f"off_{t}1"]) / 2 for t in ("c0", "cn", "cp")}
        g_n = abs(thr["cn"] - thr["c0"]) / GATE_OFFSET
        g_p = abs(thr["cp"] - thr["c0"]) / GATE_OFFSET
        hyst = (s["off_c00"] - s["off_c01"]) / 2
        sig = offset_sigma(a_pair, total_w(devs["PAIR"]) * PAIR_L, s_n, g_n, s_p, g_p)
        rows.append((wf, g_n, g_p, sig, thr["c0"], hyst))
        if sig["total"] <= target_sigma:
            chosen = rows[-1]
            break
        wf = round(wf + W_GRID, 6)
    if chosen is None:
        raise SizingError(f"no pair finger width up to {W_MAX} um meets the offset target")
    wf, g_n, g_p, sig, off0, hyst = chosen
    devs = make_devices(wf)
    # 3. decision time at the worst corner, energy and kickback
    deck, keys = transient_deck(devs, WORST_TIME_CORNER, VDD_MIN, OD_DECISION, 1.0)
    worst = meter.measure("decision_worst", deck, "ss", keys)
    t_target = budgets["decision_time"] / (1 + MARGIN_TIME)
    if worst["before"] > 0.1 * VDD_MIN:
        raise SizingError("decision-time run: OUTP was not low before the timed decision")
    if not (0 < worst["td"] <= t_target):
        raise SizingError(f"decision time {worst['td']:.3g} s at {WORST_TIME_CORNER} exceeds {t_target:.3g} s")
    deck, keys = transient_deck(devs, "tt_27", VDD_NOM, 10e-3, R_SRC)
    nom = meter.measure("nominal_kick_energy", deck, "tt", keys)
    # kickback estimate and the input's recovery
    cox = cox_per_um2()
    area = total_w(devs["PAIR"]) * PAIR_L
    vth_est = 0.45
    q_kick = cox * area * (VCM - vth_est)
    c_in = cox * area
    tau = R_SRC * c_in
    t_rec = tau * math.log(max(nom["kick"], 1e-6) / (0.01 * budgets["offset_3sig"]))
    if t_rec > T_Q / 2:
        raise SizingError(f"kickback recovery {t_rec:.3g} s longer than half the quantizer period")
    sizing = {
        "cell": CELL,
        "generated_by": f"python -m covast.sizing.{CELL}",
        "devices": devs,
        "conditions": {"vdd_nom": VDD_NOM, "vdd_min": VDD_MIN, "vdd_max": VDD_MAX, "vcm": VCM,
                       "r_src_ohm": R_SRC, "t_q_s": T_Q},
        "pelgrom": {"a_pair_v_um": a_pair, "pair_points": [[a, s] for a, s in pts],
                    "sigma_latn_v": s_n, "sigma_latp_v": s_p, "g_latn": g_n, "g_latp": g_p,
                    "seed": SEED, "n_per_geometry": N_MC, "section": "tt_mm", "j_bias_a_per_sq": J_BIAS},
        "predicted": {
            "offset_sigma_v": sig["total"], "offset_sigma_pair_v": sig["pair"],
            "offset_sigma_latn_v": sig["latch_n"], "offset_sigma_latp_v": sig["latch_p"],
            "offset_3sig_v": 3 * sig["total"], "offset_mean_v": off0, "target_sigma_v": target_sigma,
            "hysteresis_tt_v": hyst,
            "decision_time_worst_s": worst["td"], "decision_time_target_s": t_target,
            "energy_tt_j": nom["energy"], "kickback_tt_v": nom["kick"],
            "kick_charge_est_c": q_kick, "c_in_est_f": c_in, "kick_recovery_s": t_rec,
        },
    }
    report = [
        f"# Sizing of {CELL}", "",
        f"Written by `python -m covast.sizing.{CELL}`; the method is in covast/sizing/{CELL}.py. The",
        f"ngspice measurements are cached in {MEAS_FILE.name} (`--check` reads them and never simulates).", "",
        "## Mismatch (Monte Carlo, section tt_mm, 27 C)", "",
        f"{N_MC} pairs of diode-connected devices per geometry in one deck, seed {SEED}, "
        f"{J_BIAS * 1e6:g} uA per square.", "",
        "| geometry | W x L (um) | sigma dVth (mV) | A = sigma sqrt(WL) (mV um) |", "|---|---|---|---|"]
    for (tag, model, w, l) in geoms:
        s_ = mc[f"s_{tag}"]
        report.append(f"| {tag} ({'n' if model == NMOS else 'p'}) | {w:g} x {l:g} | {s_ * 1e3:.3f} | "
                      f"{s_ * 1e3 * math.sqrt(w * l):.2f} |")
    report += ["", f"Pelgrom fit of the pair at L = {PAIR_L:g} um: A = {a_pair * 1e3:.3f} mV um.", "",
               "## Offset", "",
               f"Target: 3 sigma <= {budgets['offset_3sig'] * 1e3:g} mV / (1 + {MARGIN_OFFSET:g}) "
               f"= {3 * target_sigma * 1e3:.2f} mV (sigma {target_sigma * 1e3:.3f} mV).", "",
               "| pair finger (um) | G latch n | G latch p | sigma pair (mV) | latch n (mV) | latch p (mV) | "
               "sigma total (mV) | 3 sigma (mV) | hysteresis (uV) |", "|---|---|---|---|---|---|---|---|---|"]
    for (w_, gn, gp, sg, _o, hy) in rows:
        report.append(f"| {w_:g} | {gn:.4f} | {gp:.4f} | {sg['pair'] * 1e3:.3f} | {sg['latch_n'] * 1e3:.3f} | "
                      f"{sg['latch_p'] * 1e3:.3f} | {sg['total'] * 1e3:.3f} | {3 * sg['total'] * 1e3:.3f} | "
                      f"{hy * 1e6:+.1f} |")
    report += ["", f"Chosen: pair {PAIR_NF} x {wf:g} um / {PAIR_L:g} um per side (W L = {area:g} um2), "
               f"predicted sigma {sig['total'] * 1e3:.3f} mV, 3 sigma {3 * sig['total'] * 1e3:.3f} mV; "
               f"the symmetric schematic's own offset {off0 * 1e6:.1f} uV (mean of the thresholds from both "
               f"states of the SR latch; half their difference, the hysteresis, {hyst * 1e6:+.1f} uV; bisection "
               f"resolution {2 * BISECT_RANGE / 2 ** BISECT_STEPS * 1e6:.1f} uV). G: the input offset shift per "
               f"volt of gate offset on one latch device.", "",
               "## Decision time, energy, kickback", "",
               f"- decision time at {WORST_TIME_CORNER}, VDD {VDD_MIN} V, Vcm {VCM} V, {OD_DECISION * 1e3:g} mV: "
               f"{worst['td'] * 1e9:.2f} ns (target {t_target * 1e9:.1f} ns = budget "
               f"{budgets['decision_time'] * 1e9:g} ns / (1 + {MARGIN_TIME:g}))",
               f"- energy per decision from VDD at tt_27, 1.2 V: {nom['energy'] * 1e15:.1f} fJ",
               f"- kickback at tt_27 behind {R_SRC / 1e3:g} kOhm: peak {nom['kick'] * 1e3:.1f} mV; estimate: channel "
               f"charge Cox W L (Vcm - Vth) = {q_kick * 1e15:.1f} fC over C_in ~ Cox W L = {c_in * 1e15:.1f} fF; "
               f"recovery R C_in = {tau * 1e9:.1f} ns, to 1 % of the offset budget in {t_rec * 1e9:.0f} ns "
               f"(half the quantizer period {T_Q / 2 * 1e6:g} us)", "",
               "## Devices", "", "| class | model | L (um) | finger W (um) | nf | total W (um) |", "|---|---|---|---|---|---|"]
    for cls in CLASSES:
        d = devs[cls]
        report.append(f"| {cls} | {d['model'].split('__')[1]} | {d['L']:g} | {d['w_finger']:g} | {d['nf']} | {total_w(d):g} |")
    return sizing, report


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=CELLS / CELL)
    ap.add_argument("--check", action="store_true",
                    help="recompute from the cached measurements (no simulation); exit 1 if a committed file differs")
    ap.add_argument("--remeasure", action="store_true", help="simulate every measurement again")
    a = ap.parse_args(argv)
    try:
        budgets = sizing_inputs()
        meter = Meter(simulate=not a.check, fresh=a.remeasure)
        sizing, report = size(meter, budgets)
    except (SizingError, MeasureError, corners.CornerError) as e:
        print(f"sizing: {e}")
        return 1
    text = json.dumps(sizing, indent=1, sort_keys=True) + "\n"
    files = {a.out / "sizing.json": text, a.out / PARAMS_FILE.name: param_text(sizing),
             a.out / "sizing_report.md": "\n".join(report) + "\n"}
    if a.check:
        bad = [p.name for p, t in files.items() if not p.is_file() or p.read_text() != t]
        if bad:
            print(f"sizing: {', '.join(bad)} differ from what the sizing code computes from the cached measurements")
            return 1
        print("sizing: committed sizing.json, parameter file and report agree (from cached measurements)")
        return 0
    for p, t in files.items():
        p.write_text(t)
    meter.save()
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
