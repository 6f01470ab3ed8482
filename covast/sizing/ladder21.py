"""Sizing of the 2:1 ladder cell (`ladder21`): charge-multiplier loss versus switch loss.

Model (two interleaved flying capacitors A and B, docs/ladder21.md):
- The ladder carries the imbalance current I_mid = I_upper - I_lower into (or out of)
  the middle node. The middle node then sits off VTOP/2 by dev = I_mid * R_out.
- Slow-switching limit (charge multipliers): each flying capacitor moves I_mid/(4 f)
  per phase, so R_SSL = 1 / (4 f C_tot), C_tot = C_A + C_B.
- Fast-switching limit (switch resistance): in each phase a capacitor conducts through
  two switches in series (two pFETs in phase 1, two nFETs in phase 2), conduction
  fraction D = 1/2 - t_dead f, so R_FSL = (R_p + R_n) / (4 D).
- R_out = sqrt(R_SSL^2 + R_FSL^2).
  The closed form assumes a well-decoupled middle node (the load domains' own
  decoupling, modelled in the bench); there the mean deviation is largest. Less
  decoupling shares the charge packets and lowers the mean deviation (and raises the
  ripple): tests/test_sizing.py checks the mean deviation's part against an exact periodic
  solution.
Losses at the nominal point (tt, 27 C, 10 % imbalance):
- conduction: I_mid^2 R_out;
- gate drive: f V^2 (4 W_p cg_p + 4 W_n cg_n) (1 + k_drv), k_drv for the drivers' own load;
- bottom plate: alpha_bp C_tot V^2 f, alpha_bp = met3-to-substrate area capacitance over the
  MIM density, read from the kit's Magic technology file, doubled for fringe.
Bottom-plate offset of the middle node (extracted view): each flying capacitor's bottom
plate (met3 over the substrate) is charged from VMID in the phase where the bottom plate
sits at VMID and emptied into VSS in the other, every cycle. That is a load on the lower
domain of I_bp = 2 C_bp V_DOM f = alpha_off C_tot V_DOM f (C_bp the ground capacitance of
one flying capacitor's bottom plate), drawn as a charge packet at each switching instant.
The ladder returns it through its charge-multiplier resistance only: the middle node sits
I_bp R_SSL = alpha_off V_DOM / 4 low whatever the imbalance and the switch resistance
(tests/test_sizing.py holds this against the exact periodic solution of the network with
bottom-plate capacitances, where I_bp R_out would overstate it by R_out / R_SSL). alpha_off
is the met3-to-substrate
area capacitance of the kit's high-C extraction variant times each unit's share of the
array (unit plus spacing) over the unit's MIM capacitance; the top plate's smaller ground
capacitance, which pulls the other way, is left out (conservative). The extraction
reports about -2 mV at tt and up to -2.6 mV at the high-RC corner; the schematic, which
has no bottom-plate capacitance, has none.
The constraint holds at the worst corner of the release set at the largest imbalance
(30 %), with the offset on the side where it adds:
I_mid R_out + I_bp R_SSL <= share / (1 + margin), where share is the ladder static deviation
share of the domain window budget (a derived design budget in the specification file,
not a specification limit) and margin is the design margin below.
The decoupling capacitors CDU and CDL set the ripple: half peak-to-peak about
I_mid / (4 f (C_tot + CDU + CDL)), held under the ripple share.

`python -m covast.sizing.ladder21` writes cells/ladder21/sizing.json,
cells/ladder21/sizing_report.md and the schematic's parameter file
cells/ladder21/ladder21_sizes.spice (`--params` rewrites only that one from sizing.json).
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

from covast import spec as specmod
from covast.paths import CELLS, pdk_root

CELL = "ladder21"

# Design choices (not specification limits).
V_DOM = 1.2              # V, nominal domain voltage (the specification's 1.2 V domains)
MARGIN = 0.15            # design margin on the ladder deviation at the worst corner
T_DEAD = 2e-9            # s, non-overlap between phases
F_CHOICES = (5e6, 10e6, 20e6)   # Hz, switching frequencies considered
L_SW = 0.15              # um, switch length (minimum: lowest resistance per gate charge)
W_FINGER_SW = 5.0        # um, switch finger width
W_FINGER_MIN = 0.42      # um, smallest transistor width the sizing rounds up to
CAP_UNIT = 25.0          # um, MIM unit W = L
CAP_SP = 0.84            # um, capm to capm spacing in an array (the layout's area estimate)
CD_MIN_UNITS = 4         # smallest decoupling capacitor per domain, in units
K_DRV = 0.5              # drivers' own switched charge relative to the switch gates
K_SAT = 1.5              # inverter switching resistance over linear on-resistance
MIM_CA = 2e-15           # F/um2, the kit's MIM density (sw_cap_mim_ca)
MIM_DW = 0.15            # um, the kit's MIM size bias (sw_cap_mim_dw)
LADDER_AREA_SHARE_UM2 = 0.1e6   # derived share of row 6's area for the ladder's capacitors


# --------------------------------------------------------------------------- the sizing file
# The one reader of cells/ladder21/sizing.json: the schematic's parameter file, the netlist
# checks and the layout all take the sizes through it.
NMOS, PMOS, MIM = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1"
DEVICE_MODELS = {"S1": PMOS, "S2": PMOS, "S3": NMOS, "S4": NMOS,
                 "INV1N": NMOS, "INV1P": PMOS, "INV2N": NMOS, "INV2P": PMOS}
CAP_MODELS = {"CF": MIM, "CD": MIM}


class SizingError(ValueError):
    """The sizing file is missing, does not parse, or does not describe this cell."""


def _positive(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) and v > 0


def _count(v) -> bool:
    return isinstance(v, int) and not isinstance(v, bool) and v >= 1


def load_sizing(path: Path | None = None) -> dict:
    """Read and check the sizing file: every device and capacitor class, exactly its keys and
    model, positive sizes, whole finger and unit counts, the switching frequency and dead time."""
    path = Path(path) if path else CELLS / CELL / "sizing.json"
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"sizing file {path} does not exist") from None
    except (OSError, json.JSONDecodeError) as e:
        raise SizingError(f"sizing file {path} does not parse: {e}") from None
    if not isinstance(data, dict):
        raise SizingError("sizing file: top level is not an object")
    if data.get("cell") != CELL:
        raise SizingError(f"sizing file is for cell {data.get('cell')!r}, not {CELL}")
    for key in ("f_sw_hz", "t_dead_s"):
        if not _positive(data.get(key)):
            raise SizingError(f"sizing file: {key} missing or not a positive number")
    for group, models, keys, counter in (("devices", DEVICE_MODELS, ("model", "L", "w_finger", "nf"), "nf"),
                                         ("caps", CAP_MODELS, ("model", "W", "L", "count"), "count")):
        items = data.get(group)
        if not isinstance(items, dict):
            raise SizingError(f"sizing file: '{group}' missing")
        if set(items) != set(models):
            raise SizingError(f"sizing file: {group} classes {sorted(items)}, expected {sorted(models)}")
        for cls, d in items.items():
            if not isinstance(d, dict) or set(d) != set(keys):
                raise SizingError(f"sizing file: {cls} keys {sorted(d) if isinstance(d, dict) else d!r}, "
                                  f"expected {sorted(keys)}")
            if d["model"] != models[cls]:
                raise SizingError(f"sizing file: {cls} model {d['model']!r}, expected {models[cls]}")
            for k in keys[1:-1]:
                if not _positive(d[k]):
                    raise SizingError(f"sizing file: {cls}.{k} missing or not positive")
            if not _count(d[counter]):
                raise SizingError(f"sizing file: {cls}.{counter} must be a positive integer")
    return data


def unit_cap(w=CAP_UNIT, l=CAP_UNIT) -> float:
    return MIM_CA * (w + MIM_DW) * (l + MIM_DW)


def _magic_tech_text() -> tuple:
    tech = pdk_root() / "libs.tech" / "magic" / f"{pdk_root().name}.tech"
    return tech, tech.read_text()


def alpha_bottom_plate() -> float:
    """Bottom-plate (met3 to substrate) capacitance per MIM capacitance, from the kit's Magic tech."""
    tech, text = _magic_tech_text()
    m = re.search(r"^\s*defaultareacap\s+allm3\s+metal3\s+([0-9.]+)", text, re.M)
    if not m:
        raise RuntimeError(f"no metal3 area capacitance in {tech}")
    area_cap = float(m.group(1)) * 1e-18   # aF/um2 -> F/um2
    return 2.0 * area_cap / MIM_CA          # doubled for fringe and the top plate's share


def met3_area_cap_high() -> float:
    """The largest met3-to-substrate area capacitance (F/um2) over the extraction variants of the
    kit's Magic technology file (the high-C variants give it)."""
    tech, text = _magic_tech_text()
    vals = [float(x) for x in re.findall(r"^\s*defaultareacap\s+allm3\s+metal3\s+([0-9.]+)\s*$",
                                          text, re.M)]
    if not vals:
        raise RuntimeError(f"no metal3 area capacitance in {tech}")
    return max(vals) * 1e-18


def alpha_offset() -> float:
    """Ground capacitance of a flying capacitor's bottom plate per unit of its MIM capacitance,
    for the bottom-plate offset: the high-C met3 area capacitance over each unit's share of the
    array (the unit and its spacing to the next), divided by the unit's MIM capacitance."""
    return met3_area_cap_high() * (CAP_UNIT + CAP_SP) ** 2 / unit_cap()


def i_bottom_plate(c_tot, f, alpha_off, v=V_DOM):
    """The lower-domain load the bottom plates make: 2 C_bp V f with C_bp = alpha_off C_tot / 2."""
    return alpha_off * c_tot * v * f


def bp_offset(c_tot, f, alpha_off, v=V_DOM):
    """The middle node's bottom-plate offset (negative): -I_bp R_SSL = -alpha_off v / 4."""
    return -i_bottom_plate(c_tot, f, alpha_off, v) / (4.0 * f * c_tot)


def r_out(c_tot, w_p, w_n, rho_p, rho_n, f, t_dead=T_DEAD):
    d = 0.5 - t_dead * f
    r_ssl = 1.0 / (4.0 * f * c_tot)
    r_fsl = (rho_p / w_p + rho_n / w_n) / (4.0 * d)
    return math.hypot(r_ssl, r_fsl), r_ssl, r_fsl


def losses(c_tot, w_p, w_n, dev, f, i_mid, alpha_bp, t_dead=T_DEAD):
    r, _, _ = r_out(c_tot, w_p, w_n, dev["rho_p"], dev["rho_n"], f, t_dead)
    p_cond = i_mid ** 2 * r
    p_gate = f * V_DOM ** 2 * 4 * (w_p * dev["cg_p"] + w_n * dev["cg_n"]) * (1 + K_DRV)
    p_bp = alpha_bp * c_tot * V_DOM ** 2 * f
    return {"cond": p_cond, "gate": p_gate, "bottom_plate": p_bp,
            "total": p_cond + p_gate + p_bp}


def optimise(f, dev_nom, dev_worst, r_target, i_nom, alpha_bp):
    """Minimise the nominal loss subject to R_out(worst) <= r_target. Variables in log space."""
    def unpack(x):
        return math.exp(x[0]) * 1e-12, math.exp(x[1]), math.exp(x[2])

    def obj(x):
        c, wp, wn = unpack(x)
        return losses(c, wp, wn, dev_nom, f, i_nom, alpha_bp)["total"] * 1e6

    def con(x):
        c, wp, wn = unpack(x)
        return 1.0 - r_out(c, wp, wn, dev_worst["rho_p"], dev_worst["rho_n"], f)[0] / r_target

    x0 = np.log([100.0, 50.0, 20.0])
    res = minimize(obj, x0, method="SLSQP", constraints=[{"type": "ineq", "fun": con}],
                   options={"maxiter": 500, "ftol": 1e-10})
    if not res.success:
        raise RuntimeError(f"sizing optimisation did not converge at f={f}: {res.message}")
    return unpack(res.x)


def inverter_width(c_load, rho, t_edge):
    """Width that switches c_load through 10-90 % in t_edge: 2.2 * K_SAT * rho / W * C = t_edge."""
    return max(W_FINGER_MIN, 2.2 * K_SAT * rho * c_load / t_edge)


def fingers(w_total, w_finger):
    nf = max(1, math.ceil(w_total / w_finger - 1e-9))
    return nf


def round_w(w, grid=0.01):
    return round(math.ceil(w / grid - 1e-9) * grid, 2)


def worst_corner(devtable):
    """The corner with the highest switch resistance (rho_p + rho_n, as R_FSL weighs them)."""
    return max(devtable, key=lambda t: devtable[t]["rho_p"] + devtable[t]["rho_n"])


def size(devtable, nominal, budget, i_load, imb_max, imb_nom):
    """Return (sizing dict, report lines). devtable: corner -> device figures."""
    share_dev = budget["ladder_deviation"]
    share_rip = budget["ripple"]
    worst = worst_corner(devtable)
    dev_w, dev_n = devtable[worst], devtable[nominal]
    # imbalance current: the difference of the loads, x * I_load
    i_max, i_nom = imb_max * i_load, imb_nom * i_load
    v_target = share_dev / (1.0 + MARGIN)
    alpha_bp = alpha_bottom_plate()
    alpha_off = alpha_offset()
    # the bottom-plate offset, -alpha_off V / 4, does not depend on the sizes: on the side where
    # it adds, it takes its part of the target before the imbalance gets the rest
    r_target = (v_target + bp_offset(1.0, 1.0, alpha_off)) / i_max
    rows, best = [], None
    for f in F_CHOICES:
        c, wp, wn = optimise(f, dev_n, dev_w, r_target, i_nom, alpha_bp)
        loss = losses(c, wp, wn, dev_n, f, i_nom, alpha_bp)
        area = c / unit_cap() * (CAP_UNIT + CAP_SP) ** 2   # capm spacing between units
        rows.append((f, c, wp, wn, loss, area))
        if area <= LADDER_AREA_SHARE_UM2 and (best is None or loss["total"] < best[4]["total"]):
            best = rows[-1]
    if best is None:
        raise RuntimeError("no switching frequency meets the ladder's area share")
    f, c, wp, wn, loss, area = best
    # discretise: capacitor units per flying capacitor, switch fingers (always rounding up,
    # which only lowers R_out)
    cf_units = math.ceil(c / 2 / unit_cap() - 1e-9)
    c_tot = 2 * cf_units * unit_cap()
    nf_p = fingers(wp, W_FINGER_SW)
    nf_n = fingers(wn, W_FINGER_SW)
    wp_r, wn_r = nf_p * W_FINGER_SW, nf_n * W_FINGER_SW
    # decoupling for the ripple share
    c_node = i_max / (4 * f * share_rip)
    cd_units = max(CD_MIN_UNITS, math.ceil((c_node - c_tot) / 2 / unit_cap() - 1e-9))
    # drivers: edge within half the dead time at the worst corner
    t_edge = T_DEAD / 2
    inv2n = inverter_width(dev_w["cg_n"] * wn_r, dev_w["rho_n"], t_edge)
    inv2p = inverter_width(dev_w["cg_n"] * wn_r, dev_w["rho_p"], t_edge)
    c_inv1 = dev_w["cg_p"] * wp_r + dev_w["cg_n"] * inv2n + dev_w["cg_p"] * inv2p
    inv1n = inverter_width(c_inv1, dev_w["rho_n"], t_edge)
    inv1p = inverter_width(c_inv1, dev_w["rho_p"], t_edge)

    def dev(model, w, wf_max):
        nf = fingers(w, wf_max)
        wf = round_w(max(W_FINGER_MIN, w / nf))
        return {"model": f"sky130_fd_pr__{model}", "L": L_SW, "w_finger": wf, "nf": nf}

    r_w, rs_w, rf_w = r_out(c_tot, wp_r, wn_r, dev_w["rho_p"], dev_w["rho_n"], f)
    r_n, rs_n, rf_n = r_out(c_tot, wp_r, wn_r, dev_n["rho_p"], dev_n["rho_n"], f)
    i_bp = i_bottom_plate(c_tot, f, alpha_off)
    off = bp_offset(c_tot, f, alpha_off)
    sizing = {
        "cell": CELL,
        "generated_by": "python -m covast.sizing.ladder21",
        "f_sw_hz": f,
        "t_dead_s": T_DEAD,
        "devices": {
            "S1": {"model": "sky130_fd_pr__pfet_01v8", "L": L_SW, "w_finger": W_FINGER_SW, "nf": nf_p},
            "S2": {"model": "sky130_fd_pr__pfet_01v8", "L": L_SW, "w_finger": W_FINGER_SW, "nf": nf_p},
            "S3": {"model": "sky130_fd_pr__nfet_01v8", "L": L_SW, "w_finger": W_FINGER_SW, "nf": nf_n},
            "S4": {"model": "sky130_fd_pr__nfet_01v8", "L": L_SW, "w_finger": W_FINGER_SW, "nf": nf_n},
            "INV1N": dev("nfet_01v8", inv1n, 2.0),
            "INV1P": dev("pfet_01v8", inv1p, 4.0),
            "INV2N": dev("nfet_01v8", inv2n, 2.0),
            "INV2P": dev("pfet_01v8", inv2p, 4.0),
        },
        "caps": {
            "CF": {"model": "sky130_fd_pr__cap_mim_m3_1", "W": CAP_UNIT, "L": CAP_UNIT, "count": cf_units},
            "CD": {"model": "sky130_fd_pr__cap_mim_m3_1", "W": CAP_UNIT, "L": CAP_UNIT, "count": cd_units},
        },
        "predicted": {
            "worst_corner": worst,
            "r_target_ohm": r_target,
            "r_out_worst_ohm": r_w, "r_ssl_ohm": rs_w, "r_fsl_worst_ohm": rf_w,
            "r_out_nominal_ohm": r_n, "r_fsl_nominal_ohm": rf_n,
            "i_bottom_plate_a": i_bp,
            "bp_offset_v": off,
            "dev_worst_v": i_max * r_w - off,
            "dev_nominal_imb_max_v": i_max * r_n - off,
            "ripple_hpp_v": i_max / (4 * f * (c_tot + 2 * cd_units * unit_cap())),
            "c_tot_f": c_tot,
            "loss_nominal_w": losses(c_tot, wp_r, wn_r, dev_n, f, i_nom, alpha_bp),
        },
    }
    report = [
        f"# Sizing of {CELL}",
        "",
        "Written by `python -m covast.sizing.ladder21`; the model is in covast/sizing/ladder21.py.",
        "",
        f"- ladder static deviation share (derived budget): {share_dev*1e3:.1f} mV; design margin {MARGIN:.0%}",
        f"- largest imbalance current: {i_max*1e6:.1f} uA; bottom-plate load {i_bp*1e6:.2f} uA, offset "
        f"{off*1e3:.2f} mV -> R_out target {r_target:.1f} ohm at {worst}",
        f"- bottom-plate fraction alpha_bp = {alpha_bp:.4f} (kit's Magic met3 area capacitance, doubled)",
        f"- bottom-plate offset fraction alpha_off = {alpha_off:.5f} (high-C met3 area capacitance "
        f"over each unit's share of the array): middle node {off*1e3:.2f} mV on the extracted view "
        f"(-alpha_off V / 4, at every corner)",
        "",
        "| f_sw (MHz) | C_tot (pF) | W_p (um) | W_n (um) | loss at tt, 10 % (uW) | MIM area (um2) |",
        "|---|---|---|---|---|---|",
    ]
    for (ff, cc, wpp, wnn, ll, aa) in rows:
        report.append(f"| {ff/1e6:g} | {cc*1e12:.1f} | {wpp:.1f} | {wnn:.1f} | {ll['total']*1e6:.2f} | {aa:.0f} |")
    report += [
        "",
        f"Chosen: f_sw = {f/1e6:g} MHz (lowest loss within the ladder's area share of "
        f"{LADDER_AREA_SHARE_UM2:.0f} um2).",
        f"Rounded: 2 x {cf_units} units of {CAP_UNIT:g} x {CAP_UNIT:g} um (C_tot {c_tot*1e12:.1f} pF), "
        f"pFET switches {wp_r:g} um, nFET switches {wn_r:g} um, CD 2 x {cd_units} units.",
        f"Predicted R_out: {r_w:.1f} ohm at {worst} (SSL {rs_w:.1f}, FSL {rf_w:.1f}); "
        f"deviation at {imb_max:.0%} imbalance {i_max*r_w*1e3:.2f} mV worst, {i_max*r_n*1e3:.2f} mV nominal "
        f"without the bottom-plate offset; with it, on the side where it adds, "
        f"{(i_max*r_w-off)*1e3:.2f} mV worst, {(i_max*r_n-off)*1e3:.2f} mV nominal.",
        "",
        "Device figures per corner (|Vgs| = 1.2 V, L = 0.15 um):",
        "",
        "| corner | rho_n (ohm um) | rho_p (ohm um) | cg_n (fF/um) | cg_p (fF/um) |",
        "|---|---|---|---|---|",
    ]
    for t in sorted(devtable):
        d = devtable[t]
        report.append(f"| {t} | {d['rho_n']:.0f} | {d['rho_p']:.0f} | {d['cg_n']*1e15:.3f} | {d['cg_p']*1e15:.3f} |")
    return sizing, report


# --------------------------------------------------------------------------- the schematic's side
# The drawn schematic (cells/ladder21/ladder21.sch with its phase-driver block
# ladder21_drv.sch) reads every device size from parameters: W={S1_W}, L={S1_L},
# nf={S1_NF} for each transistor class and W={CF_W}, L={CF_L} for each capacitor class.
# The values are in cells/ladder21/ladder21_sizes.spice, written here from sizing.json
# (`python -m covast.sizing.ladder21 --params`; `--check` holds it equal). The generic
# netlisting (covast.sim.netlist) loads this module by the cell's name and takes the
# parameter file, the expected devices and their count from it.
PARAMS_FILE = CELLS / CELL / f"{CELL}_sizes.spice"

# The circuit the schematic must hold (design note "The 2:1 ladder cell, small form").
SWITCHES = (
    # name, class, drain, gate, source, body
    ("S1A", "S1", "TA", "G1UB", "VTOP", "VTOP"),
    ("S1B", "S1", "TB", "G2UB", "VTOP", "VTOP"),
    ("S3A", "S3", "TA", "G2U", "VMID", "VMID"),
    ("S3B", "S3", "TB", "G1U", "VMID", "VMID"),
    ("S2A", "S2", "BA", "G1LB", "VMID", "VMID"),
    ("S2B", "S2", "BB", "G2LB", "VMID", "VMID"),
    ("S4A", "S4", "BA", "G2L", "VSS", "VSS"),
    ("S4B", "S4", "BB", "G1L", "VSS", "VSS"),
)
PHASES = ("P1U", "P2U", "P1L", "P2L")
# each phase drives one block XDRV_<phase> (two inverters) in its domain: supply, ground
# (= the bodies: the upper-domain nMOS sit in a deep n-well with their p-well at VMID)
DOMAIN_RAILS = {"U": ("VTOP", "VMID"), "L": ("VMID", "VSS")}
CAPS = (
    # name, class, c0 (top plate), c1
    ("CFA", "CF", "TA", "BA"),
    ("CFB", "CF", "TB", "BB"),
    ("CDU", "CD", "VTOP", "VMID"),
    ("CDL", "CD", "VMID", "VSS"),
)


def _param_number(x) -> str:
    """Exact text of a size (Python's shortest round-trip form; whole numbers without '.0')."""
    x = float(x)
    return str(int(x)) if x == int(x) and abs(x) < 1e15 else repr(x)


def param_values(sizing: dict) -> dict:
    """Parameter name -> value: <class>_W (total width), <class>_L, <class>_NF for each
    transistor class; <class>_W, <class>_L for each capacitor class (one unit)."""
    out = {}
    for cls in sorted(sizing["devices"]):
        d = sizing["devices"][cls]
        out[f"{cls}_W"] = float(d["w_finger"]) * int(d["nf"])
        out[f"{cls}_L"] = float(d["L"])
        out[f"{cls}_NF"] = int(d["nf"])
    for cls in sorted(sizing["caps"]):
        c = sizing["caps"][cls]
        out[f"{cls}_W"] = float(c["W"])
        out[f"{cls}_L"] = float(c["L"])
    return out


def param_text(sizing: dict) -> str:
    """The parameter file's text (deterministic): one .param line per device class."""
    vals = param_values(sizing)
    lines = [f"* {CELL}: device sizes of the schematic, written by `python -m covast.sizing.{CELL} --params`",
             "* from sizing.json; `make sizing-check` holds this file equal to it. Do not edit by hand.",
             "* <class>_W is the total width (fingers x finger width) in um, <class>_NF the finger count;",
             "* capacitor classes give one unit's W and L; the unit count is the schematic's vector instance."]
    classes = list(sorted(sizing["devices"])) + list(sorted(sizing["caps"]))
    for cls in classes:
        keys = [k for k in (f"{cls}_W", f"{cls}_L", f"{cls}_NF") if k in vals]
        lines.append(".param " + " ".join(f"{k}={_param_number(vals[k])}" for k in keys))
    return "\n".join(lines) + "\n"


def expected_devices(sizing: dict) -> dict:
    """Every unit device of the flattened schematic netlist: instance path (upper case, as
    xschem names it, e.g. 'XS1A', 'XDRV_P1U.XINV1N', 'XCFA[39]') -> (model, nets in the kit
    symbol's pin order (MOS d g s b, MIM c0 c1), {'W', 'L'[, 'nf']} as numbers)."""
    exp = {}
    devs, caps = sizing["devices"], sizing["caps"]

    def mos(path, cls, nets):
        d = devs[cls]
        exp[path] = (d["model"], tuple(nets),
                     {"W": float(d["w_finger"]) * int(d["nf"]), "L": float(d["L"]), "nf": int(d["nf"])})

    for name, cls, d, g, s, b in SWITCHES:
        mos(f"X{name}", cls, (d, g, s, b))
    for ph in PHASES:
        k, dom = ph[1], ph[2]
        sup, gnd = DOMAIN_RAILS[dom]
        mid, out = f"G{k}{dom}B", f"G{k}{dom}"
        blk = f"XDRV_{ph}"
        mos(f"{blk}.XINV1N", "INV1N", (mid, ph, gnd, gnd))
        mos(f"{blk}.XINV1P", "INV1P", (mid, ph, sup, sup))
        mos(f"{blk}.XINV2N", "INV2N", (out, mid, gnd, gnd))
        mos(f"{blk}.XINV2P", "INV2P", (out, mid, sup, sup))
    for name, cls, c0, c1 in CAPS:
        c = caps[cls]
        n = int(c["count"])
        units = [f"X{name}[{i}]" for i in range(n)] if n > 1 else [f"X{name}"]
        for u in units:
            exp[u] = (c["model"], (c0, c1), {"W": float(c["W"]), "L": float(c["L"])})
    return exp


def expected_counts(sizing: dict) -> dict:
    """Device counts from the cell's structure, apart from the table above: 8 switches, four
    driver blocks of two inverters (2 MOS each); each flying and each decoupling capacitor
    is `count` units."""
    return {"mos": 8 + 4 * 2 * 2,
            "cap": 2 * int(sizing["caps"]["CF"]["count"]) + 2 * int(sizing["caps"]["CD"]["count"])}


def check_params_file(sizing: dict | None = None, path: Path | None = None) -> str | None:
    """None when the parameter file holds exactly param_text(sizing); else the reason."""
    sizing = sizing if sizing is not None else load_sizing()
    path = Path(path) if path else PARAMS_FILE
    if not path.is_file():
        return f"parameter file {path} does not exist"
    if path.read_text() != param_text(sizing):
        return f"{path.name} differs from what sizing.json gives (python -m covast.sizing.{CELL} --params)"
    return None


def sizing_inputs(spec, cell: str = CELL) -> dict:
    """What this sizing code takes from the specification (the window shares it sizes the ladder
    against are named here, in the cell's own module, not in the generic loader).

    corners: the release set's tokens (the sizing holds its constraint at the worst of them);
    nominal_corner: the nominal corner token; budget: the window shares it sizes against
    (derived design budgets, not specification limits) as ladder_deviation and ripple, in V;
    i_load: the nominal load current, A; imbalance_max: the largest |x| of the cell's load
    cases; imbalance_nominal: |x| of binding row 2's imbalance cases (10 %).
    """
    c = spec["cells"][cell]
    cases = spec["imbalance"]["cases"]
    row2 = {abs(cases[k]) for k in specmod.binding_row(spec, 2)["conditions"]["imbalance"]}
    if len(row2) != 1:
        raise specmod.SpecError("binding row 2's imbalance cases do not share one |x|")
    return {
        "corners": list(spec["corners"]["sets"]["release"]),
        "nominal_corner": spec["corners"]["nominal"],
        "budget": {"ladder_deviation": specmod.budget_share(spec, "ladder_static_deviation"),
                   "ripple": specmod.budget_share(spec, "ripple_half_pp")},
        "i_load": spec["imbalance"]["nominal_load"],
        "imbalance_max": max(abs(cases[k]) for k in c["conditions"]["loads"]["cases"]),
        "imbalance_nominal": row2.pop(),
    }


def main(argv=None):
    from covast import spec as specmod
    from covast.sizing import devchar
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=CELLS / CELL)
    ap.add_argument("--check", action="store_true",
                    help="do not write: exit 1 if the committed sizing.json (or the parameter file) differs")
    ap.add_argument("--params", action="store_true",
                    help="only rewrite the schematic's parameter file from the committed sizing.json")
    a = ap.parse_args(argv)
    if a.params:
        try:
            (a.out / PARAMS_FILE.name).write_text(param_text(load_sizing(a.out / "sizing.json")))
        except SizingError as e:
            print(f"sizing: {e}")
            return 1
        print(f"wrote {a.out / PARAMS_FILE.name}")
        return 0
    sp = specmod.load_spec()
    params = sizing_inputs(sp, CELL)
    devtable = devchar.characterise_all(params["corners"])
    sizing, report = size(devtable, params["nominal_corner"], params["budget"],
                          params["i_load"], params["imbalance_max"], params["imbalance_nominal"])
    text = json.dumps(sizing, indent=1, sort_keys=True) + "\n"
    target = a.out / "sizing.json"
    if a.check:
        try:
            old = load_sizing(target)
        except SizingError as e:
            print(f"sizing: {e}")
            return 1
        differ = [k for k in ("f_sw_hz", "t_dead_s", "devices", "caps") if old[k] != sizing[k]]
        if differ:
            print(f"sizing: {target} differs from what the sizing code computes now in: {', '.join(differ)}")
            return 1
        why = check_params_file(old, a.out / PARAMS_FILE.name)
        if why:
            print(f"sizing: {why}")
            return 1
        print(f"sizing: committed sizing.json and {PARAMS_FILE.name} agree")
        return 0
    target.write_text(text)
    (a.out / PARAMS_FILE.name).write_text(param_text(sizing))
    (a.out / "sizing_report.md").write_text("\n".join(report) + "\n")
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
