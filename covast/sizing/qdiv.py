"""Sizing of the quantizer's duty-cycled divider (`qdiv`), attempt 2: segments, lengths, caps, timing.

The cell (design brief of the quantizer, cell qdiv; docs/qdiv.md):
- tap string from the string top TOP to VSS in five segments (VSS-T4 RS0, T4-T3 RS1, T3-T2 RS2,
  T2-T1 RS3, T1-TOP RS4), each a few res_xhigh_po_5p73 devices in series of one length per
  segment (about L_TARGET, every device of the cell close to one length, so that the heads'
  share of a device, and the heads' tempco against the body's, is nearly the same everywhere);
- input switch MP (pfet_g5v0d10v5) from VIN to TOP, body at VIN; its gate GP pulled up to VIN
  by NPU res_xhigh_po_0p35 strips and pulled down by MN (nfet_g5v0d10v5, gate EN);
- reference string RB-VREF (RR0) and VREF-VDD (RR1), the reference switch MR (nfet_01v8, gate
  EN) from RB to VSS;
- MIM capacitors (cap_mim_m3_1 units) from each tap and from VREF to VSS: the comparators' input
  pairs kick their inputs at each CLK edge; VREF, which feeds four comparator inputs, holds four
  times a tap's units.

Lengths are continuous (on the L_GRID grid), not integer units: the sizing solves the five tap
segments' lengths (their sum fixed: TAP_LEN_UM, the area of attempt 1, so the matching is the
same) so that at VIN = threshold i the tap Ti equals VREF, with the kit model's own resistance
(r_slope L + r_off measured at 10 mV, times the model's voltage and substrate factors,
`res_factor`) and the switches' nominal on-resistances; the reference segments likewise give
VREF / VDD = RHO_TARGET. The realized thresholds at every corner follow from the same solver.

Matching: every device's body draws A_R / sqrt(W L), its heads A_HEAD / sqrt(W) (one draw for
both heads of a device); each threshold's relative sigma is the root sum of squares of its
sensitivities to each device (`threshold_sigma_rel`, exported for the quantizer's Monte Carlo).

Settling: both strings as RC networks (each device's capacitance halved to its ends, wiring per
node, the tap's MIM, the comparator input and wiring on the taps and VREF), step response from
the off state (taps at 0, VREF at VDD) by the generalized eigenproblem; the MIM units per tap are
the most that settle to V_SETTLE within SETTLE_SAFETY x t_settle + T_DECIDE <= T_EN_MAX at every
corner of the release set.

`python -m covast.sizing.qdiv` writes cells/qdiv/sizing.json, cells/qdiv/sizing_report.md and the
schematic's parameter file cells/qdiv/qdiv_sizes.spice; `--check` holds the committed files equal
to what the code computes; `--params` rewrites the parameter file only.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path

from covast.paths import CELLS, REPO

CELL = "qdiv"
PORTS = ("VIN", "EN", "VDD", "VSS", "T1", "T2", "T3", "T4", "R1", "R2", "R3", "R4")
STATEMAP = CELLS / "quant2b" / "statemap.json"
SPEC_FILE = REPO / "spec" / "cells" / "qdiv.yaml"
# used only while cells/quant2b/statemap.json does not exist (the brief's provisional values)
PROVISIONAL_THRESHOLDS = (1.66, 2.30, 2.50, 2.88)

# ---- design choices (not specification limits)
VDD_NOM, VDD_MIN, VDD_MAX = 1.2, 1.1, 1.3     # V, the lower domain (the stack's VMID)
VIN_MIN, VIN_MAX = 1.3, 3.0                   # V, the storage capacitor's range
V_TAP_LIMIT = 1.8                             # V, thin-oxide comparator inputs
TAP_MARGIN = 0.10                             # the tap bound holds with 10 % margin
MARGIN = 0.15                                 # design margin on the ratio budget
A_R = 0.0464                                  # um, body mismatch (sw_mm_..._res_xhigh_po)
A_HEAD = 0.063                                # sqrt(um), head mismatch (sw_mm_..._res_generic_po_head)
W_U = 5.73                                    # um, the strips' width bin (res_xhigh_po_5p73)
U_MODEL = "sky130_fd_pr__res_xhigh_po_5p73"
L_GRID = 0.005                                # um, device lengths on the manufacturing grid
# attempt 1's resistor area (209 + 29 units of 5.73 x 10.2 um): the same matching
TAP_LEN_UM = 209 * 10.2
REF_LEN_UM = 29 * 10.2
RHO_TARGET = 20 / 29                          # VREF / VDD at VDD_NOM (attempt 1's reference)
L_TARGET = 100.0                              # um, the devices' length (about)
L_TARGET_SEARCH = (80.0, 130.0, 0.5)          # the common length searched for the least spread
# the kit model's voltage and substrate coefficients (sky130_fd_pr__res_xhigh_po,
# libs.tech/combined/continuous/models_resistors.spice)
BP2, BQ2, BP22, BP23 = -0.1228, 1.304, -0.2874, 0.5252
SUB1, SUB2, SUB3, SUB4, SUB5 = 1.2, 41.26e-3, 8.697e-3, 24.0, 39.86
ROUND_MAX_V = 0.5e-3                          # realized threshold within this of the statemap's (tt)
CORNER_SHIFT_MAX = 0.0005                     # switch on-resistance shift across corners, relative
# input switch: on-resistance at VIN = 1.3 V, slowest corner, at most RON_FRAC of the string
RON_FRAC = 0.005
W_FINGER_P, L_P = 10.0, 0.5
# gate pull-up: NPU strips of the 0p35 bin; R_pu = PU_OVER_STRING x the tap string
PU_MODEL, W_PU, NPU, PU_OVER_STRING = "sky130_fd_pr__res_xhigh_po_0p35", 0.35, 4, 2.0
PU_GRID = 0.1
# gate pull-down: GP within V_GP_MAX of VSS at VIN 3.0 V, EN at 1.1 V, slowest corner
V_GP_MAX = 0.015
W_FINGER_N, L_N = 5.0, 0.5
# reference switch: its corner spread moves VREF by at most REF_SW_SHIFT (relative)
REF_SW_SHIFT = 0.0002
W_FINGER_R, L_R = 5.0, 0.15
# MIM capacitors on the taps and VREF (cap_mim_m3_1 units)
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
MIM_UNIT = 10.0                               # um, a unit's W = L
VREF_CAP_RATIO = 4                            # VREF's units per tap's (the common node behind R1..R4)
# per-comparator reference nodes (attempt 3): Ri, comparator i's INN, joined to VREF by one
# res_xhigh_po_5p73 device RIi (no DC current) and holding the tap's MIM units. The kit model puts
# half of a device's capacitance (W (L + ISO_HEAD_UM)) at each end, so RIi's base length is the two
# string devices' beside tap Ti plus ISO_HEAD_UM: Ri then carries the device capacitance Ti does.
# ISO_KICK_UM[i] is added from the kick measurements with the four comparators (python -m
# covast.sizing.qdiv_kick, docs/qdiv.md attempt 3): T4 and T1 sit next to the long end segments,
# whose inner nodes take up part of the kick, so R4 and R1 need a little more capacitance;
# ISO_WIRE_UM[i] is the extracted wiring's difference between Ti and Ri (their wiring capacitance
# on the extracted view over half a device's capacitance per um)
ISO_HEAD_UM = 2.08
ISO_KICK_UM = (70.0, 10.0, -15.0, 35.0)
ISO_WIRE_UM = (-4.155, -35.945, 40.935, -57.675)
# timing
T_Q = 10e-6                                   # s, quantizer clock period of the benches
T_EN_MAX = 9.0e-6                             # s, EN high at most (the period's last microsecond low: the
                                              # gate is back at VIN within 0.1 us, the comparators reset)
V_SETTLE = 0.1e-3                             # V, taps within this of their final value at t_clk
SETTLE_SAFETY = 1.3                           # times the computed settling time
T_DECIDE = 0.1e-6                             # s, comparator decision before EN (and CLK) fall
T_GRID = 0.05e-6                              # s, t_clk and t_en rounded up to this
# one comparator input (clkcmp's sizing report: C_in ~ Cox W L of its input device, 316 fF)
C_CMP_IN = 0.32e-12
# wiring (attempt 1's extraction, R+C at the nominal corner): 5.0-5.4 fF per string node;
# 45-52 fF per tap's met3 column and met4 track
C_NODE_WIRE = 5.5e-15
C_TAP_WIRE = 55e-15
SECANT_STEPS = 8                              # secant steps of the string solvers (a fixed count)
TAP_SEGS = ("RS0", "RS1", "RS2", "RS3", "RS4")
TAP_NETS = ("VSS", "T4", "T3", "T2", "T1", "TOP")
REF_SEGS = ("RR0", "RR1")
REF_NETS = ("RB", "VREF", "VDD")
ISO_SEGS = ("RI1", "RI2", "RI3", "RI4")
ISO_NETS = ("R1", "R2", "R3", "R4")


# --------------------------------------------------------------------------- inputs
class SizingError(ValueError):
    """The sizing file is missing, does not parse, or does not describe this cell."""


def read_thresholds(path: Path | None = None) -> tuple[tuple[float, ...], str]:
    """The four thresholds (input voltages, T1 the lowest) from the statemap file's
    four_threshold_map.thresholds (each {"name": "Ti", "vin": V}), else, while the file does not
    exist, the brief's provisional ones. Returns (thresholds, source). A file that exists but does
    not give four rising thresholds T1..T4 is an error."""
    path = Path(path) if path else STATEMAP
    if not path.is_file():
        return PROVISIONAL_THRESHOLDS, "provisional (cells/quant2b/statemap.json not yet written)"
    try:
        data = json.loads(path.read_text())
        th = data["four_threshold_map"]["thresholds"]
        by_name = {t["name"]: t["vin"] for t in th}
    except (json.JSONDecodeError, KeyError, TypeError) as e:
        raise SizingError(f"{path}: no four_threshold_map.thresholds with name and vin ({e})") from None
    if len(th) != 4 or sorted(by_name) != ["T1", "T2", "T3", "T4"]:
        raise SizingError(f"{path}: four_threshold_map.thresholds must name T1..T4 once each")
    vals = [by_name[f"T{i}"] for i in range(1, 5)]
    if not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in vals) \
            or not vals[0] < vals[1] < vals[2] < vals[3]:
        raise SizingError(f"{path}: thresholds T1..T4 must be rising numbers, got {vals}")
    rel = path.relative_to(REPO) if path.is_relative_to(REPO) else path
    return tuple(float(v) for v in vals), f"{rel} (four_threshold_map.thresholds)"


def read_budget(path: Path | None = None) -> float:
    """The derived ratio budget (|mean| + 3 sigma, relative) from spec/cells/qdiv.yaml."""
    import yaml
    path = Path(path) if path else SPEC_FILE
    try:
        data = yaml.safe_load(path.read_text())
        b = data[CELL]["budgets"]["ratio_err"]
    except (OSError, yaml.YAMLError, KeyError, TypeError) as e:
        raise SizingError(f"no budgets.ratio_err in {path}: {e}") from None
    if b.get("unit") != "1" or not b.get("derived") or not (0 < float(b["value"]) < 0.05):
        raise SizingError(f"{path}: budgets.ratio_err must be a derived ratio (unit '1') below 5 %")
    return float(b["value"])


def release_corners() -> list[str]:
    from covast import spec as specmod
    return list(specmod.load_spec()["corners"]["sets"]["release"])



# --------------------------------------------------------------------------- the analysis
def res_factor(v_across: float, v_r1: float, L: float, W: float = W_U) -> float:
    """The kit model's factor on a res_xhigh_po body: voltage coefficient (|V| across, the
    field through Efac) times the substrate coefficient (v(sub, r1), the substrate at VSS = 0,
    r1 the device's upper end). The heads (0.1 % of a 100 um device) get it too: below 1e-6."""
    leff = L - 0.0592
    efac = 1 / leff * (1 + BP22 / W + BP23 * min(0.2, leff - 0.5) * math.log(leff / W))
    fv = 1 - BP2 + BP2 * math.sqrt(1 + (BQ2 * abs(v_across) * efac) ** 2)
    fs = (SUB1 + SUB2 * math.tanh(SUB3 * (min(-2 * v_r1, SUB4) + SUB5))) / (SUB1 + SUB2 * math.tanh(SUB3 * SUB5))
    return fv * fs


def dev_r(dev: dict, L: float, bin_="5p73") -> float:
    """Small-signal resistance of one device (10 mV, ends at the substrate's potential)."""
    return dev[f"r_slope_{bin_}"] * L + dev[f"r_off_{bin_}"]


def chain_lengths(segs: list[dict]) -> list[float]:
    """Every device's length, from the chain's bottom up."""
    return [float(s["L"]) for s in segs for _ in range(int(s["count"]))]


def chain_nodes(dev: dict, lengths, v_top: float, r_top: float, r_bot: float, v_bot: float = 0.0):
    """Node voltages of a chain of devices (bottom first) driven from v_top through r_top, its
    bottom through r_bot to v_bot: [V(bottom end of device 0), V(top of device 0), ...]. The
    current is found by bisection (a fixed count of steps), each device's drop by fixed point."""
    r0 = [dev_r(dev, L) for L in lengths]

    def walk(i_a):
        v = v_bot + i_a * r_bot
        nodes = [v]
        for L, r in zip(lengths, r0):
            d = i_a * r
            for _ in range(4):
                d = i_a * r * res_factor(d, v + d, L)
            v += d
            nodes.append(v)
        return nodes

    def f(i_a):
        return walk(i_a)[-1] + i_a * r_top - v_top

    a = (v_top - v_bot) / (sum(r0) + r_bot + r_top)
    b = a * 1.001
    fa, fb = f(a), f(b)
    for _ in range(SECANT_STEPS):
        if fb == fa:
            break
        a, b = b, b - fb * (b - a) / (fb - fa)
        fa, fb = fb, f(b)
    return walk(b), b


def _tap_index(segs) -> dict:
    """Node index of each tap in chain_nodes' list (segments RS0..RS4 from VSS)."""
    out, k = {}, 0
    for s, top in zip(segs, TAP_NETS[1:]):
        k += int(s["count"])
        out[top] = k
    return out


def vref_of(dev: dict, ref: list[dict], r_mr: float, vdd: float) -> float:
    nodes, _ = chain_nodes(dev, chain_lengths(ref), vdd, 0.0, r_mr)
    return nodes[int(ref[0]["count"])]


def threshold_of(dev, tap, ref, i, r_p_of, r_mr, vdd=VDD_NOM, guess=None) -> float:
    """The input voltage where tap T(i+1) equals VREF (bisection, fixed count)."""
    vref = vref_of(dev, ref, r_mr, vdd)
    idx = _tap_index(tap)[f"T{i + 1}"]
    lengths = chain_lengths(tap)

    def tapv(vin):
        return chain_nodes(dev, lengths, vin, r_p_of(vin), 0.0)[0][idx]

    n_tot = sum(int(s["count"]) for s in tap)
    a = vref * n_tot / idx                   # a first guess (equal devices)
    b = a * 1.001
    fa, fb = tapv(a) - vref, tapv(b) - vref
    for _ in range(SECANT_STEPS):
        if fb == fa:
            break
        a, b = b, b - fb * (b - a) / (fb - fa)
        fa, fb = fb, tapv(b) - vref
    return b


def thresholds_all(dev, tap, ref, r_p_of, r_mr, vdd=VDD_NOM) -> list[float]:
    return [threshold_of(dev, tap, ref, i, r_p_of, r_mr, vdd) for i in range(4)]


def interp_rho_p(dev: dict, v: float, points) -> float:
    """The input switch's on-resistance x width at VIN = v, interpolated in 1/rho (conductance)
    between the measured points (held flat outside them)."""
    from covast.sizing.qdiv_devchar import rho_p
    pts = sorted(points)
    if v <= pts[0]:
        return rho_p(dev, pts[0])
    if v >= pts[-1]:
        return rho_p(dev, pts[-1])
    for lo, hi in zip(pts, pts[1:]):
        if lo <= v <= hi:
            g0, g1 = 1 / rho_p(dev, lo), 1 / rho_p(dev, hi)
            return 1 / (g0 + (g1 - g0) * (v - lo) / (hi - lo))
    raise AssertionError


def choose_counts(seg_len: list[float]) -> tuple[list[int], float]:
    """Devices per segment: the common length (searched) that gives the least spread of the
    devices' lengths over every segment (max / min), n_k = round(length_k / L) (at least 1)."""
    best = None
    lo, hi, st = L_TARGET_SEARCH
    n = int(round((hi - lo) / st))
    for j in range(n + 1):
        lt = lo + j * st
        counts = [max(1, round(x / lt)) for x in seg_len]
        ls = [x / c for x, c in zip(seg_len, counts)]
        key = (round(max(ls) / min(ls), 9), abs(lt - L_TARGET))
        if best is None or key < best[0]:
            best = (key, counts, lt)
    return best[1], best[2]


def _segs(names, nets, counts, lengths):
    return [{"name": n, "bot": b, "top": t, "count": int(c), "L": float(L)}
            for n, b, t, c, L in zip(names, nets[:-1], nets[1:], counts, lengths)]


def snap(L: float) -> float:
    return round(round(L / L_GRID) * L_GRID, 6)


def solve_reference(dev, counts, r_mr) -> list[float]:
    """Device lengths of RR0 and RR1 (sum of all devices REF_LEN_UM) for VREF / VDD = RHO_TARGET."""
    lo, hi = 0.05 * REF_LEN_UM, 0.95 * REF_LEN_UM
    for _ in range(60):
        x = (lo + hi) / 2
        ref = _segs(REF_SEGS, REF_NETS, counts, [x / counts[0], (REF_LEN_UM - x) / counts[1]])
        if vref_of(dev, ref, r_mr, VDD_NOM) / VDD_NOM < RHO_TARGET:
            lo = x
        else:
            hi = x
    x = (lo + hi) / 2
    return [x / counts[0], (REF_LEN_UM - x) / counts[1]]


def solve_taps(dev, thr, counts, ref, r_p_of, r_mr) -> list[float]:
    """Device lengths of RS0..RS4 (sum TAP_LEN_UM) that put every threshold on its target:
    Newton on the four lower segments' total lengths (the top segment takes the rest), the
    Jacobian by differences; a fixed count of steps."""
    import numpy as np
    vref = vref_of(dev, ref, r_mr, VDD_NOM)
    # start: the ideal ratios (no switch, no coefficients)
    rho = vref / VDD_NOM
    frac = [rho * VDD_NOM / t for t in thr]             # T1..T4 fractions of the string
    below = [frac[3], frac[2] - frac[3], frac[1] - frac[2], frac[0] - frac[1]]
    x = np.array([b * TAP_LEN_UM for b in below])

    def resid(xv):
        lens = list(xv) + [TAP_LEN_UM - float(sum(xv))]
        tap = _segs(TAP_SEGS, TAP_NETS, counts, [a / c for a, c in zip(lens, counts)])
        lengths = chain_lengths(tap)
        idx = _tap_index(tap)
        out = []
        for i in range(4):
            nodes, _ = chain_nodes(dev, lengths, thr[i], r_p_of(thr[i]), 0.0)
            out.append(nodes[idx[f"T{i + 1}"]] - vref)
        return np.array(out)

    for _ in range(6):
        f = resid(x)
        jac = np.zeros((4, 4))
        for k in range(4):
            dx = np.zeros(4)
            dx[k] = 0.01
            jac[:, k] = (resid(x + dx) - f) / 0.01
        x = x - np.linalg.solve(jac, f)
    lens = list(x) + [TAP_LEN_UM - float(sum(x))]
    return [a / c for a, c in zip(lens, counts)]


def device_sigma(L: float, r_dev: float, r_head_pair: float, W: float = W_U) -> float:
    """Relative sigma of one device: body A_R / sqrt(W L) on the body's share, heads
    A_HEAD / sqrt(W) on their share (the model draws both heads of a device together)."""
    body = r_dev - r_head_pair
    return math.hypot(body * A_R / math.sqrt(W * L), r_head_pair * A_HEAD / math.sqrt(W)) / r_dev


def threshold_sigma_rel_of(tap, ref, r_slope, r_off, r_head_pair) -> list[float]:
    """Each threshold's relative sigma from the devices' (first order, the ideal divider):
    Vin_i = VREF R_tot / R_below_i, VREF = VDD R_lo / R_ref."""
    def devs(segs):
        return [(float(s["L"]), r_slope * float(s["L"]) + r_off, j) for j, s in enumerate(segs)
                for _ in range(int(s["count"]))]
    td, rd = devs(tap), devs(ref)
    r_tot = sum(r for _L, r, _j in td)
    r_ref = sum(r for _L, r, _j in rd)
    r_lo = sum(r for _L, r, j in rd if j == 0)
    var_ref = sum(((r / r_lo if j == 0 else 0) - r / r_ref) ** 2 * device_sigma(L, r, r_head_pair) ** 2
                  for L, r, j in rd)
    out = []
    for i in range(4):
        below_segs = 4 - i                  # T1 is above RS0..RS3, T4 above RS0 only
        r_below = sum(r for _L, r, j in td if j < below_segs)
        var = sum((r / r_tot - (r / r_below if j < below_segs else 0)) ** 2 * device_sigma(L, r, r_head_pair) ** 2
                  for L, r, j in td)
        out.append(math.sqrt(var + var_ref))
    return out


def settle_time(dev: dict, lengths, c_node_extra: dict, v_src: float, r_top: float, r_bot: float,
                x0: float, watch, branches=()) -> tuple[float, float]:
    """Step response of a chain (bottom first; node 0 the chain's bottom end, behind r_bot to
    ground; the last node behind r_top to the source v_src) from every node at x0: the time after
    which every watched node stays within V_SETTLE of its final value (bisection on the time,
    fixed count), and the slowest time constant. c_node_extra: node index -> added capacitance.
    branches: (chain node index, device length, capacitance): a device from that node to a node of
    its own holding that capacitance (watched too; no DC current)."""
    import numpy as np
    from scipy.linalg import eigh
    n0 = len(lengths) + 1
    n = n0 + len(branches)
    g = np.zeros((n, n))
    c = np.zeros(n)
    b = np.zeros(n)
    cu = dev["c_res_per_um2"] * W_U
    for k, L in enumerate(lengths):
        gk = 1 / dev_r(dev, L)
        g[k, k] += gk
        g[k + 1, k + 1] += gk
        g[k, k + 1] -= gk
        g[k + 1, k] -= gk
        c[k] += cu * L / 2
        c[k + 1] += cu * L / 2
    c += C_NODE_WIRE
    for k, cx in c_node_extra.items():
        c[k] += cx
    watch = list(watch)
    for j, (k, L, cx) in enumerate(branches):
        m = n0 + j
        gk = 1 / dev_r(dev, L)
        g[k, k] += gk
        g[m, m] += gk
        g[k, m] -= gk
        g[m, k] -= gk
        c[k] += cu * L / 2
        c[m] += cu * L / 2 + cx - C_NODE_WIRE
        watch.append(m)
    g[0, 0] += 1 / r_bot
    g[n0 - 1, n0 - 1] += 1 / r_top
    b[n0 - 1] = v_src / r_top
    xf = np.linalg.solve(g, b)
    lam, vec = eigh(g, np.diag(c))
    y0 = np.full(n, x0) - xf
    coef = vec.T @ (c * y0)

    def err(t):
        y = vec @ (coef * np.exp(-lam * t))
        return max(abs(y[k]) for k in watch)

    lo, hi = 0.0, 1e-6
    while err(hi) > V_SETTLE:
        hi *= 2
        if hi > 1e-3:
            raise RuntimeError("a string does not settle within 1 ms")
    for _ in range(60):
        mid = (lo + hi) / 2
        if err(mid) > V_SETTLE:
            lo = mid
        else:
            hi = mid
    return hi, 1 / float(min(lam))


def c_mim_unit(dev: dict) -> float:
    return dev["c_mim_per_um2"] * (MIM_UNIT + 0.15) ** 2


def settling(dev, tap, ref, k_tap: int, w_p, w_r, points, iso=()) -> dict:
    """Tap string at VIN 3.0 V (the largest step) and the reference at VDD 1.3 V with R1..R4
    behind their devices, from the off state (taps at 0 V, the reference string floating at VDD)."""
    ct = k_tap * c_mim_unit(dev) + C_CMP_IN + C_TAP_WIRE
    cv = VREF_CAP_RATIO * k_tap * c_mim_unit(dev) + C_TAP_WIRE
    idx = _tap_index(tap)
    lengths = chain_lengths(tap)
    r_p = interp_rho_p(dev, VIN_MAX, points) / w_p
    taps = [idx[f"T{i}"] for i in range(1, 5)]
    t_tap, tau_tap = settle_time(dev, lengths, {k: ct for k in taps}, VIN_MAX, r_p, 1e-3, 0.0, taps)
    ia = int(ref[0]["count"])
    r_mr = dev["rho_n_lv"] / w_r
    t_ref, tau_ref = settle_time(dev, chain_lengths(ref), {ia: cv}, VDD_MAX, 1e-3, r_mr, VDD_MAX, [ia],
                                 [(ia, float(g["L"]), ct) for g in iso])
    return {"t_tap": t_tap, "tau_tap": tau_tap, "t_ref": t_ref, "tau_ref": tau_ref, "c_tap": ct, "c_vref": cv}


def iso_lengths(tap) -> list[float]:
    """RI1..RI4's lengths: the two string devices beside Ti (Ti's device capacitance) plus
    ISO_HEAD_UM, plus the kick balance and the wiring trim; on the L_GRID grid."""
    by = {g["name"]: float(g["L"]) for g in tap}
    beside = [("RS4", "RS3"), ("RS3", "RS2"), ("RS2", "RS1"), ("RS1", "RS0")]
    return [snap(by[a] + by[b] + ISO_HEAD_UM + k + w) for (a, b), k, w in zip(beside, ISO_KICK_UM, ISO_WIRE_UM)]


def size(devtable: dict, thr, thr_source: str, budget: float, nominal: str = "tt_27"):
    """Return (sizing dict, report lines)."""
    dn = devtable[nominal]
    points = [VIN_MIN] + list(thr)
    slowest_p = max(devtable, key=lambda c: devtable[c][f"rho_p_{_k(VIN_MIN)}"])
    slowest_nhv = max(devtable, key=lambda c: devtable[c]["rho_n_hv"])
    rho_max = V_TAP_LIMIT / (1 + TAP_MARGIN) * thr[0] / (VDD_MAX * VIN_MAX)
    if RHO_TARGET > rho_max:
        raise RuntimeError(f"RHO_TARGET {RHO_TARGET:.4f} over the tap bound's {rho_max:.4f}")
    # ---- switches (as attempt 1: they depend on the string's total resistance only)
    r_str = dev_r(dn, 0) * 0 + dn["r_slope_5p73"] * TAP_LEN_UM     # body of the whole string
    w_p_need = devtable[slowest_p][f"rho_p_{_k(VIN_MIN)}"] / (RON_FRAC * r_str)
    nf_p = max(1, math.ceil(w_p_need / W_FINGER_P - 1e-9))
    w_p = nf_p * W_FINGER_P
    l_pu = round(math.ceil((PU_OVER_STRING * r_str / NPU - dn["r_off_0p35"]) / dn["r_slope_0p35"]
                           / PU_GRID - 1e-9) * PU_GRID, 6)
    r_pu = NPU * dev_r(dn, l_pu, "0p35")
    r_n_max = V_GP_MAX * r_pu / (VIN_MAX - V_GP_MAX)
    nf_n = max(1, math.ceil(devtable[slowest_nhv]["rho_n_hv"] / r_n_max / W_FINGER_N - 1e-9))
    w_n = nf_n * W_FINGER_N
    r_unit_ref = dn["r_slope_5p73"] * REF_LEN_UM
    spread = max(x["rho_n_lv"] for x in devtable.values()) - min(x["rho_n_lv"] for x in devtable.values())
    # dVREF/VREF = dR (1/R_lo - 1/R_ref), R_lo = rho R_ref
    nf_r = max(1, math.ceil(spread * (1 / (RHO_TARGET * r_unit_ref) - 1 / r_unit_ref) / REF_SW_SHIFT
                            / W_FINGER_R - 1e-9))
    w_r = nf_r * W_FINGER_R

    def rp_of(dev):
        return lambda v: interp_rho_p(dev, v, points) / w_p

    r_mr_n = dn["rho_n_lv"] / w_r
    # ---- counts (ideal ratios), then lengths
    rho0 = RHO_TARGET
    frac = [rho0 * VDD_NOM / t for t in thr]
    seg_tap = [frac[3], frac[2] - frac[3], frac[1] - frac[2], frac[0] - frac[1], 1 - frac[0]]
    seg_len = [f * TAP_LEN_UM for f in seg_tap] + [rho0 * REF_LEN_UM, (1 - rho0) * REF_LEN_UM]
    counts, l_common = choose_counts(seg_len)
    ref_l = [snap(L) for L in solve_reference(dn, counts[5:], r_mr_n)]
    ref = _segs(REF_SEGS, REF_NETS, counts[5:], ref_l)
    tap_l = [snap(L) for L in solve_taps(dn, thr, counts[:5], ref, rp_of(dn), r_mr_n)]
    tap = _segs(TAP_SEGS, TAP_NETS, counts[:5], tap_l)
    iso = [{"name": n, "bot": "VREF", "top": r, "count": 1, "L": L}
           for n, r, L in zip(ISO_SEGS, ISO_NETS, iso_lengths(tap))]

    def realized(dev, vdd=VDD_NOM):
        return thresholds_all(dev, tap, ref, rp_of(dev), dev["rho_n_lv"] / w_r, vdd)

    real_nom = realized(dn)
    dist_v = [r - t for r, t in zip(real_nom, thr)]
    if max(abs(x) for x in dist_v) > ROUND_MAX_V:
        raise RuntimeError(f"realized thresholds {real_nom} not within {ROUND_MAX_V} V of {thr}")
    per_corner = {c: [v / t - 1 for v, t in zip(realized(devtable[c]), real_nom)] for c in sorted(devtable)}
    shift = max(abs(x) for xs in per_corner.values() for x in xs)
    if shift > CORNER_SHIFT_MAX:
        raise RuntimeError(f"corner shift {shift:.3%} over {CORNER_SHIFT_MAX:.3%}")
    dist = [v / t - 1 for v, t in zip(real_nom, thr)]
    r_head_pair = dn["r_off_5p73"] + dn["r_slope_5p73"] * 0.0592   # the heads: 2 rhead
    sig = threshold_sigma_rel_of(tap, ref, dn["r_slope_5p73"], dn["r_off_5p73"], r_head_pair)
    total = [abs(d) + shift + 3 * s for d, s in zip(dist, sig)]
    if max(total) > budget / (1 + MARGIN):
        raise RuntimeError(f"ratio error {max(total):.3%} over the budget {budget:.2%} / {1 + MARGIN:g}")
    # ---- caps and timing: the most MIM units per tap that settle in time at every corner
    c_gp = max(d["cg_p"] for d in devtable.values()) * w_p
    r_n_slow = devtable[slowest_nhv]["rho_n_hv"] / w_n
    t_gate = 3 * r_n_slow * c_gp

    def worst(k):
        per = {c: settling(devtable[c], tap, ref, k, w_p, w_r, points, iso) for c in sorted(devtable)}
        wc = max(per, key=lambda c: max(per[c]["t_tap"], per[c]["t_ref"]))
        return wc, per[wc], t_gate + max(per[wc]["t_tap"], per[wc]["t_ref"])

    k_tap = 0
    while True:
        _wc, _st, ts = worst(k_tap + 1)
        if SETTLE_SAFETY * ts + T_DECIDE > T_EN_MAX:
            break
        k_tap += 1
        if k_tap > 400:
            raise RuntimeError("MIM search ran past 400 units")
    if k_tap < 1:
        raise RuntimeError("not one MIM unit per tap settles within T_EN_MAX")
    wc, st, t_settle = worst(k_tap)
    t_clk = math.ceil(SETTLE_SAFETY * t_settle / T_GRID - 1e-9) * T_GRID
    t_en = t_clk + T_DECIDE
    duty = t_en / T_Q
    tau_off = r_pu * c_gp
    lengths = chain_lengths(tap)
    idx = _tap_index(tap)
    r_tot_n = sum(dev_r(dn, L) for L in lengths)
    nominal_settle = settling(dn, tap, ref, k_tap, w_p, w_r, points, iso)

    def i_avg(vin, dev=dn):
        rp = interp_rho_p(dev, vin, points) / w_p
        nodes, i_s = chain_nodes(dev, lengths, vin, rp, 0.0)
        i_on = i_s + vin / (r_pu + dev["rho_n_hv"] / w_n)
        # charge per period: the switch's gate, the string's and the taps' capacitances
        q = c_gp * vin + sum(nodes[idx[f"T{i}"]] for i in range(1, 5)) * nominal_settle["c_tap"] \
            + sum(nodes) * (dev["c_res_per_um2"] * W_U * sum(lengths) / len(lengths) + C_NODE_WIRE)
        return i_on * duty + q / T_Q

    def thev(dev, i):
        rp = interp_rho_p(dev, VIN_MAX, points) / w_p
        k = idx[f"T{i}"]
        below = sum(dev_r(dev, L) for L in lengths[:k])
        above = sum(dev_r(dev, L) for L in lengths[k:]) + rp
        return below * above / (below + above)

    r_th = [thev(dn, i) for i in range(1, 5)]
    ref_len = chain_lengths(ref)
    r_lo = sum(dev_r(dn, L) for L in ref_len[:int(ref[0]["count"])]) + r_mr_n
    r_hi = sum(dev_r(dn, L) for L in ref_len[int(ref[0]["count"]):])
    r_ref_th = r_lo * r_hi / (r_lo + r_hi)
    nodes_top, _ = chain_nodes(dn, lengths, VIN_MAX, interp_rho_p(dn, VIN_MAX, points) / w_p, 0.0)
    tap_max = nodes_top[idx["T1"]]
    vref_n = vref_of(dn, ref, r_mr_n, VDD_NOM)
    all_l = [s["L"] for s in tap + ref]
    sizing = {
        "cell": CELL,
        "generated_by": "python -m covast.sizing.qdiv",
        "ports": list(PORTS),
        "thresholds_source": thr_source,
        "thresholds_target_v": list(thr),
        "vdd_nominal_v": VDD_NOM,
        "t_q_s": T_Q, "t_en_s": round(t_en, 12), "t_clk_s": round(t_clk, 12),
        "r_tap_thevenin_ohm": max(r_th),
        "strip": {"model": U_MODEL, "W": W_U, "l_common_search": l_common},
        "string": {"segments": tap, "total_L": TAP_LEN_UM},
        "reference": {"segments": ref, "total_L": REF_LEN_UM, "rho_target": RHO_TARGET},
        "isolation": {"segments": iso, "head_um": ISO_HEAD_UM, "kick_um": list(ISO_KICK_UM),
                      "wire_um": list(ISO_WIRE_UM)},
        "dummy": {"L": max(all_l)},
        "caps": {"model": MIM_MODEL, "W": MIM_UNIT, "L": MIM_UNIT, "tap_units": k_tap,
                 "vref_units": VREF_CAP_RATIO * k_tap},
        "pullup": {"model": PU_MODEL, "W": W_PU, "L": l_pu, "count": NPU},
        "devices": {
            "MP": {"model": "sky130_fd_pr__pfet_g5v0d10v5", "L": L_P, "w_finger": W_FINGER_P, "nf": nf_p},
            "MN": {"model": "sky130_fd_pr__nfet_g5v0d10v5", "L": L_N, "w_finger": W_FINGER_N, "nf": nf_n},
            "MR": {"model": "sky130_fd_pr__nfet_01v8", "L": L_R, "w_finger": W_FINGER_R, "nf": nf_r},
        },
        "predicted": {
            "rho": vref_n / VDD_NOM,
            "r_string_ohm": r_tot_n, "r_ref_string_ohm": sum(dev_r(dn, L) for L in ref_len),
            "r_pullup_ohm": r_pu, "r_head_pair_ohm": r_head_pair,
            "r_slope_ohm_per_um": dn["r_slope_5p73"], "r_off_ohm": dn["r_off_5p73"],
            "device_length_spread": max(all_l) / min(all_l),
            "thresholds_realized_v": real_nom,
            "threshold_distance_v": dist_v, "threshold_distance_rel": dist,
            "threshold_sigma_rel": sig, "ratio_err_total_rel": total,
            "budget_rel": budget, "design_margin": MARGIN,
            "corner_shift_rel": per_corner, "corner_shift_max_rel": shift,
            "r_tap_thevenin_ohm": r_th, "r_vref_thevenin_ohm": r_ref_th,
            "r_on_p_vin_min_slowest_ohm": devtable[slowest_p][f"rho_p_{_k(VIN_MIN)}"] / w_p,
            "r_on_p_vin_min_slowest_corner": slowest_p,
            "r_on_p_nominal_ohm": {f"{v:g}": interp_rho_p(dn, v, points) / w_p for v in points + [VIN_MAX]},
            "v_gp_on_max_v": VIN_MAX * r_n_slow / (r_pu + r_n_slow),
            "r_on_ref_nominal_ohm": r_mr_n,
            "c_gate_p_f": c_gp, "c_mim_unit_f": c_mim_unit(dn),
            "c_tap_total_f": nominal_settle["c_tap"], "c_vref_total_f": nominal_settle["c_vref"],
            "settle_worst_corner": wc, "tau_tap_s": st["tau_tap"], "tau_vref_s": st["tau_ref"],
            "t_tap_settle_s": st["t_tap"], "t_vref_settle_s": st["t_ref"],
            "t_gate_s": t_gate, "t_settle_s": t_settle, "tau_gate_off_s": tau_off,
            "i_vin_avg_a": {"3.0": i_avg(3.0), "2.4": i_avg(2.4)},
            "i_vin_on_3v0_a": 3.0 / r_tot_n + 3.0 / r_pu,
            "i_vdd_avg_a": VDD_NOM / (r_lo + r_hi) * duty,
            "tap_max_v": tap_max, "tap_bound_brief_v": RHO_TARGET * VDD_MAX * VIN_MAX / thr[0],
        },
    }
    return sizing, _report(sizing, devtable, thr)


def _k(v):
    from covast.sizing.qdiv_devchar import _vkey
    return _vkey(v)


def threshold_sigma_rel(sizing: dict | None = None) -> list[float]:
    """Pelgrom estimate of each threshold's relative sigma (threshold 1 first) from the sizing
    file: every device of both strings, first order. Multiply by the threshold (V) for its sigma
    in volts. The quantizer's independent check compares its Monte Carlo sigma with this."""
    s = sizing if sizing is not None else load_sizing()
    p = s["predicted"]
    return threshold_sigma_rel_of(s["string"]["segments"], s["reference"]["segments"],
                                  p["r_slope_ohm_per_um"], p["r_off_ohm"], p["r_head_pair_ohm"])


def threshold_sigma_v(sizing: dict | None = None) -> list[float]:
    """Each threshold's sigma in volts at its realized value."""
    s = sizing if sizing is not None else load_sizing()
    return [r * v for r, v in zip(threshold_sigma_rel(s), s["predicted"]["thresholds_realized_v"])]


def _report(s, devtable, thr):
    p = s["predicted"]
    tap, ref, cp = s["string"]["segments"], s["reference"]["segments"], s["caps"]
    lines = [
        f"# Sizing of {CELL}", "",
        "Written by `python -m covast.sizing.qdiv`; the model is in covast/sizing/qdiv.py.", "",
        f"- thresholds from {s['thresholds_source']}: " + ", ".join(f"{t:.3f}" for t in thr) + " V",
        f"- derived ratio budget |mean| + 3 sigma <= {p['budget_rel']:.2%} (design margin {MARGIN:.0%})",
        f"- strips {s['strip']['model']} W = {s['strip']['W']} um; tap string {s['string']['total_L']:.1f} um of "
        f"length in all ({p['r_string_ohm']/1e3:.1f} kohm), reference {s['reference']['total_L']:.1f} um; "
        f"device lengths within {p['device_length_spread']:.3f} x of each other",
        "", "| segment | nets | devices | L (um) |", "|---|---|---|---|",
    ]
    for sg in tap + ref + s["isolation"]["segments"]:
        lines.append(f"| {sg['name']} | {sg['bot']}-{sg['top']} | {sg['count']} | {sg['L']:.3f} |")
    lines += [
        "", f"- VREF / VDD = {p['rho']:.6f} (target {s['reference']['rho_target']:.6f})",
        "", "| threshold | target (V) | realized, tt_27 (V) | distance (mV) | sigma (Pelgrom) | |dist|+shift+3 sigma |",
        "|---|---|---|---|---|---|",
    ]
    for i in range(4):
        lines.append(f"| T{i+1} | {thr[i]:.4f} | {p['thresholds_realized_v'][i]:.5f} | "
                     f"{p['threshold_distance_v'][i]*1e3:+.3f} | {p['threshold_sigma_rel'][i]:.3%} | "
                     f"{p['ratio_err_total_rel'][i]:.3%} |")
    d = s["devices"]
    lines += [
        "",
        f"- isolation devices RI1..RI4 (VREF to R1..R4, no DC current): the two string devices' lengths beside "
        f"each tap plus {ISO_HEAD_UM} um, plus {list(ISO_KICK_UM)} um (kick balance) and {list(ISO_WIRE_UM)} um "
        "(extracted wiring)",
        f"- MIM: {cp['tap_units']} units of {cp['W']} x {cp['L']} um on each tap and each of R1..R4 "
        f"({p['c_tap_total_f']*1e12:.3f} pF with the comparator input and wiring), {cp['vref_units']} on VREF "
        f"({p['c_vref_total_f']*1e12:.3f} pF)",
        f"- largest tap Thevenin resistance {s['r_tap_thevenin_ohm']/1e3:.1f} kohm; VREF's {p['r_vref_thevenin_ohm']/1e3:.1f} kohm",
        f"- input switch MP pfet_g5v0d10v5 {d['MP']['nf']} x {d['MP']['w_finger']} um / {d['MP']['L']} um: "
        f"R_on {p['r_on_p_vin_min_slowest_ohm']:.0f} ohm at VIN {VIN_MIN} V, {p['r_on_p_vin_min_slowest_corner']}",
        f"- gate pull-up {s['pullup']['count']} x {s['pullup']['model']} L = {s['pullup']['L']} um: "
        f"{p['r_pullup_ohm']/1e3:.0f} kohm; gate off time constant {p['tau_gate_off_s']*1e9:.1f} ns",
        f"- pull-down MN nfet_g5v0d10v5 {d['MN']['nf']} x {d['MN']['w_finger']} um / {d['MN']['L']} um: "
        f"GP at most {p['v_gp_on_max_v']*1e3:.1f} mV",
        f"- reference switch MR nfet_01v8 {d['MR']['nf']} x {d['MR']['w_finger']} um / {d['MR']['L']} um: "
        f"{p['r_on_ref_nominal_ohm']:.0f} ohm nominal",
        f"- corner shift of the thresholds: at most {p['corner_shift_max_rel']:.3%}",
        f"- settling at {p['settle_worst_corner']}: taps {p['t_tap_settle_s']*1e6:.3f} us (slowest tau "
        f"{p['tau_tap_s']*1e9:.0f} ns), VREF {p['t_vref_settle_s']*1e6:.3f} us (tau {p['tau_vref_s']*1e9:.0f} ns), "
        f"gate {p['t_gate_s']*1e9:.1f} ns -> t_clk = {s['t_clk_s']*1e6:.2f} us ({SETTLE_SAFETY:g} x), "
        f"t_en = {s['t_en_s']*1e6:.2f} us (at most {T_EN_MAX*1e6:g} us), t_q = {s['t_q_s']*1e6:.0f} us",
        f"- average VIN current {p['i_vin_avg_a']['3.0']*1e9:.0f} nA at 3.0 V, "
        f"{p['i_vin_avg_a']['2.4']*1e9:.0f} nA at 2.4 V; VDD {p['i_vdd_avg_a']*1e9:.0f} nA",
        f"- largest tap at VIN 3.0 V: {p['tap_max_v']:.3f} V (the brief's bound {p['tap_bound_brief_v']:.3f} V)",
        "", "Device figures per corner:", "",
        "| corner | rho_p at 1.3 V (kohm um) | rho_n hv (kohm um) | rho_n 1.8 V (kohm um) | r_slope (ohm/um) | MIM (fF/um2) |",
        "|---|---|---|---|---|---|",
    ]
    for c in sorted(devtable):
        dv = devtable[c]
        lines.append(f"| {c} | {dv[f'rho_p_{_k(VIN_MIN)}']/1e3:.1f} | {dv['rho_n_hv']/1e3:.2f} | "
                     f"{dv['rho_n_lv']/1e3:.2f} | {dv['r_slope_5p73']:.2f} | {dv['c_mim_per_um2']*1e15:.3f} |")
    return lines


# --------------------------------------------------------------------------- the sizing file
def _positive(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) and v > 0


def _check_segs(segs, names, nets, what, bots=None):
    """Segments named `names` from nets[k] to nets[k + 1], or (bots given) from bots[k] to nets[k]."""
    if not isinstance(segs, list) or len(segs) != len(names):
        raise SizingError(f"sizing file: {what} must list {len(names)} segments")
    ends = zip(bots, nets) if bots is not None else zip(nets[:-1], nets[1:])
    for sg, n, (b, t) in zip(segs, names, ends):
        if not isinstance(sg, dict) or (sg.get("name"), sg.get("bot"), sg.get("top")) != (n, b, t):
            raise SizingError(f"sizing file: {what} segment {sg!r} is not {n} from {b} to {t}")
        c = sg.get("count")
        if not (isinstance(c, int) and not isinstance(c, bool) and c >= 1):
            raise SizingError(f"sizing file: segment {n} count must be a positive integer")
        if not _positive(sg.get("L")):
            raise SizingError(f"sizing file: segment {n} length missing or not positive")


def load_sizing(path: Path | None = None) -> dict:
    """Read and check the sizing file: segments, strips, caps, pull-up, devices, timing."""
    path = Path(path) if path else CELLS / CELL / "sizing.json"
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"sizing file {path} does not exist") from None
    except (OSError, json.JSONDecodeError) as e:
        raise SizingError(f"sizing file {path} does not parse: {e}") from None
    if not isinstance(data, dict) or data.get("cell") != CELL:
        raise SizingError(f"sizing file {path} is not for cell {CELL}")
    for k in ("t_q_s", "t_en_s", "t_clk_s", "r_tap_thevenin_ohm"):
        if not _positive(data.get(k)):
            raise SizingError(f"sizing file: {k} missing or not positive")
    if not data["t_clk_s"] < data["t_en_s"] < data["t_q_s"]:
        raise SizingError("sizing file: need t_clk_s < t_en_s < t_q_s")
    try:
        st, rf, u, pu, devs, cp = (data["string"], data["reference"], data["strip"], data["pullup"],
                                   data["devices"], data["caps"])
        _check_segs(st["segments"], TAP_SEGS, TAP_NETS, "string")
        _check_segs(rf["segments"], REF_SEGS, REF_NETS, "reference")
        iso = data["isolation"]["segments"]
        _check_segs(iso, ISO_SEGS, ISO_NETS, "isolation", bots=("VREF",) * 4)
        if any(g["count"] != 1 for g in iso):
            raise SizingError("sizing file: each isolation segment is one device")
    except (KeyError, TypeError) as e:
        raise SizingError(f"sizing file: missing {e}") from None
    if not _positive((data.get("dummy") or {}).get("L")):
        raise SizingError("sizing file: dummy.L missing or not positive")
    if u.get("model") != U_MODEL or pu.get("model") != PU_MODEL or cp.get("model") != MIM_MODEL:
        raise SizingError("sizing file: device models are not the cell's")
    if not (isinstance(pu.get("count"), int) and pu["count"] >= 1):
        raise SizingError("sizing file: pull-up count must be a positive integer")
    for d in (pu, cp):
        if not (_positive(d.get("W")) and _positive(d.get("L"))):
            raise SizingError("sizing file: W/L missing or not positive")
    for k in ("tap_units", "vref_units"):
        if not (isinstance(cp.get(k), int) and not isinstance(cp.get(k), bool) and cp[k] >= 1):
            raise SizingError(f"sizing file: caps.{k} must be a positive integer")
    want = {"MP": "sky130_fd_pr__pfet_g5v0d10v5", "MN": "sky130_fd_pr__nfet_g5v0d10v5",
            "MR": "sky130_fd_pr__nfet_01v8"}
    if set(devs) != set(want):
        raise SizingError(f"sizing file: devices {sorted(devs)}, expected {sorted(want)}")
    for k, m in want.items():
        d = devs[k]
        if d.get("model") != m or not (_positive(d.get("L")) and _positive(d.get("w_finger"))) \
                or not (isinstance(d.get("nf"), int) and d["nf"] >= 1):
            raise SizingError(f"sizing file: device {k} malformed")
    return data


# --------------------------------------------------------------------------- the schematic's side
PARAMS_FILE = CELLS / CELL / f"{CELL}_sizes.spice"


def all_segments(s: dict) -> list[dict]:
    """Every segment: the tap string's, the reference string's, the isolation devices RI1..RI4."""
    return s["string"]["segments"] + s["reference"]["segments"] + s["isolation"]["segments"]


def dummy_groups(s: dict) -> list[str]:
    """The layout's blocks, each with a dummy strip at both ends: one per string segment, and one
    block RI holding RI1..RI4."""
    return [g["name"] for g in s["string"]["segments"] + s["reference"]["segments"]] + ["RI"]


def segments(s: dict) -> list[tuple[str, str, str, int]]:
    """(name, bottom net, top net, devices) of every string segment, the tap string's first."""
    return [(g["name"], g["bot"], g["top"], int(g["count"]))
            for g in all_segments(s)]


def param_values(s: dict) -> dict:
    d = s["devices"]
    out = {}
    for k in sorted(d):
        out[f"{k}_W"] = float(d[k]["w_finger"]) * int(d[k]["nf"])
        out[f"{k}_L"] = float(d[k]["L"])
        out[f"{k}_NF"] = int(d[k]["nf"])
    for g in all_segments(s):
        out[f"{g['name']}_L"] = float(g["L"])
    out["RD_L"] = float(s["dummy"]["L"])
    out["RPU_L"] = float(s["pullup"]["L"])
    out["CM_W"] = float(s["caps"]["W"])
    out["CM_L"] = float(s["caps"]["L"])
    return out


def _num(x) -> str:
    x = float(x)
    return str(int(x)) if x == int(x) and abs(x) < 1e15 else repr(x)


def param_text(s: dict) -> str:
    v = param_values(s)
    segs = [g["name"] for g in all_segments(s)]
    lines = [f"* {CELL}: device sizes of the schematic, written by `python -m covast.sizing.{CELL} --params`",
             "* from sizing.json; `make sizing-check` holds this file equal to it. Do not edit by hand.",
             "* <dev>_W is the total width (fingers x finger width) in um, <dev>_NF the finger count;",
             "* <segment>_L the length of every device of that string segment, RD_L every dummy's (the",
             "* longest device's: a dummy covers its neighbour's whole length), RPU_L one pull-up strip's (the widths are the models' bins, res_xhigh_po_5p73 and _0p35);",
             "* CM_W, CM_L one MIM unit's; the counts are the schematic's vector instances."]
    for k in sorted(s["devices"]):
        lines.append(".param " + " ".join(f"{n}={_num(v[n])}" for n in (f"{k}_W", f"{k}_L", f"{k}_NF")))
    lines.append(".param " + " ".join(f"{n}_L={_num(v[n + '_L'])}" for n in segs))
    lines.append(f".param RD_L={_num(v['RD_L'])} RPU_L={_num(v['RPU_L'])} CM_W={_num(v['CM_W'])} CM_L={_num(v['CM_L'])}")
    return "\n".join(lines) + "\n"


def _chain(name: str, bot: str, top: str, k: int, net: str):
    """Devices of a series chain from bot to top: [(path, r0 = lower end, r1 = upper end)] (the
    kit symbol's pin order: r0 is its M pin, drawn below, r1 its P pin, drawn above).
    xschem expands name[k-1:0]: device j (0 = lowest) joins net[j] (below) and net[j+1] (above),
    with net[0] = bot, net[k] = top, inner nodes <net>[<j>] (xschem's bus bits)."""
    nodes = [bot] + [f"{net}[{j}]" for j in range(1, k)] + [top]
    if k == 1:
        return [(f"X{name}", bot, top)]
    return [(f"X{name}[{j}]", nodes[j], nodes[j + 1]) for j in range(k)]


CAP_NODES = ("T1", "T2", "T3", "T4", "R1", "R2", "R3", "R4", "VREF")


def cap_instances(s: dict) -> list[tuple[str, str, int]]:
    """(instance name, node, units) of every MIM vector instance: CT1..CT4 on the taps, CR1..CR4
    on the reference nodes (as many as a tap's), CV on VREF."""
    cp = s["caps"]
    return [(f"C{n}" if n != "VREF" else "CV", n, cp["vref_units"] if n == "VREF" else cp["tap_units"])
            for n in CAP_NODES]


def expected_devices(s: dict) -> dict:
    """Every device of the flattened schematic netlist: path -> (model, nets in the kit's pin
    order (MOS d g s b; resistor r0 r1 sub; MIM c0 c1), sizes)."""
    exp = {}
    d = s["devices"]

    def mos(path, k, nets):
        exp[path] = (d[k]["model"], tuple(nets), {"W": float(d[k]["w_finger"]) * int(d[k]["nf"]),
                                                  "L": float(d[k]["L"]), "nf": int(d[k]["nf"])})

    mos("XMP", "MP", ("TOP", "GP", "VIN", "VIN"))
    mos("XMN", "MN", ("GP", "EN", "VSS", "VSS"))
    mos("XMR", "MR", ("RB", "EN", "VSS", "VSS"))
    model = s["strip"]["model"]
    for g in all_segments(s):
        u = {"L": float(g["L"])}
        for path, r0, r1 in _chain(g["name"], g["bot"], g["top"], int(g["count"]), g["name"].lower()):
            exp[path] = (model, (r0, r1, "VSS"), dict(u))
    for name in dummy_groups(s):
        for j in range(2):
            exp[f"XD{name}[{j}]"] = (model, ("VSS", "VSS", "VSS"), {"L": float(s["dummy"]["L"])})
    pu = {"L": float(s["pullup"]["L"])}
    for path, r0, r1 in _chain("RPU", "GP", "VIN", s["pullup"]["count"], "rpu"):
        exp[path] = (s["pullup"]["model"], (r0, r1, "VSS"), dict(pu))
    cp = s["caps"]
    for name, node, k in cap_instances(s):
        for j in range(k):
            exp[f"X{name}[{j}]" if k > 1 else f"X{name}"] = (cp["model"], (node, "VSS"),
                                                              {"W": float(cp["W"]), "L": float(cp["L"])})
    return exp


def expected_counts(s: dict) -> dict:
    """Counted from the structure: three MOS; the resistors are the strings' devices, two dummies
    per segment and the pull-up strips; the MIM units of the taps and VREF."""
    segs = all_segments(s)
    n_res = sum(int(g["count"]) for g in segs) + 2 * len(dummy_groups(s)) + s["pullup"]["count"]
    n_cap = sum(k for _n, _node, k in cap_instances(s))
    return {"mos": 3, "cap": n_cap, "res": n_res}


def check_params_file(s: dict | None = None, path: Path | None = None) -> str | None:
    s = s if s is not None else load_sizing()
    path = Path(path) if path else PARAMS_FILE
    if not path.is_file():
        return f"parameter file {path} does not exist"
    if path.read_text() != param_text(s):
        return f"{path.name} differs from what sizing.json gives (python -m covast.sizing.{CELL} --params)"
    return None


COMPARED = ("thresholds_target_v", "t_q_s", "t_en_s", "t_clk_s", "strip", "string", "reference", "isolation",
            "dummy", "caps",
            "pullup", "devices")


def compute():
    from covast.sizing import qdiv_devchar
    thr, src = read_thresholds()
    budget = read_budget()
    toks = release_corners()
    devtable = qdiv_devchar.characterise_all(toks, [VIN_MIN] + list(thr) + [VIN_MAX])
    return size(devtable, thr, src, budget)


def wire_caps(pex: Path) -> dict:
    """Extracted capacitance of T1..T4 and R1..R4 (every capacitor of the extracted netlist summed
    onto both its nets, a node NET.x counted as NET)."""
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}
    cap = {}
    for line in Path(pex).read_text().splitlines():
        t = line.split()
        if len(t) >= 4 and t[0][:1] in "Cc":
            v = t[3].lower()
            x = float(v[:-1]) * scale[v[-1]] if v[-1] in scale else float(v)
            for n in t[1:3]:
                k = n.split(".")[0].upper()
                cap[k] = cap.get(k, 0.0) + x
    return {n: cap.get(n, 0.0) for n in TAP_NETS[1:5] + ISO_NETS}


def wire_trim(pex: Path, devtable_nominal: dict | None = None) -> list[float]:
    """The lengths (um) to add to ISO_WIRE_UM so that each Ri's extracted wiring equals Ti's: the
    difference over half a device's capacitance per um (the model's, at tt_27)."""
    from covast.sizing import qdiv_devchar
    dn = devtable_nominal or qdiv_devchar.characterise_all(["tt_27"], [VIN_MIN, VIN_MAX])["tt_27"]
    per_um = dn["c_res_per_um2"] * W_U / 2
    c = wire_caps(pex)
    return [(c[f"T{i}"] - c[f"R{i}"]) / per_um for i in range(1, 5)]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=CELLS / CELL)
    ap.add_argument("--check", action="store_true",
                    help="do not write: exit 1 if the committed sizing.json or parameter file differs")
    ap.add_argument("--params", action="store_true", help="only rewrite the parameter file from sizing.json")
    ap.add_argument("--wire-trim", type=Path, default=None, metavar="PEX",
                    help="print each Ri's extracted wiring against Ti's from an extracted netlist and the "
                         "length to add to ISO_WIRE_UM (development; writes nothing)")
    a = ap.parse_args(argv)
    if a.wire_trim:
        c = wire_caps(a.wire_trim)
        add = wire_trim(a.wire_trim)
        for i in range(1, 5):
            print(f"T{i} {c[f'T{i}'] * 1e15:7.2f} fF  R{i} {c[f'R{i}'] * 1e15:7.2f} fF  "
                  f"T-R {(c[f'T{i}'] - c[f'R{i}']) * 1e15:+6.2f} fF  add {add[i - 1]:+7.2f} um to ISO_WIRE_UM[{i - 1}] "
                  f"(now {ISO_WIRE_UM[i - 1]:+.2f})")
        return 0
    if a.params:
        try:
            (a.out / PARAMS_FILE.name).write_text(param_text(load_sizing(a.out / "sizing.json")))
        except SizingError as e:
            print(f"sizing: {e}")
            return 1
        return 0
    try:
        sizing, report = compute()
    except (SizingError, RuntimeError) as e:
        print(f"sizing: {e}")
        return 1
    target = a.out / "sizing.json"
    if a.check:
        try:
            old = load_sizing(target)
        except SizingError as e:
            print(f"sizing: {e}")
            return 1
        differ = [k for k in COMPARED if old.get(k) != sizing[k]]
        if differ:
            print(f"sizing: {target} differs from what the sizing code computes now in: {', '.join(differ)}")
            return 1
        why = check_params_file(old, a.out / PARAMS_FILE.name)
        if why:
            print(f"sizing: {why}")
            return 1
        # the drawn schematic's unit counts follow the sizing (covast.sizing.qdiv_sch)
        from covast.sizing import qdiv_sch
        if qdiv_sch.main(["--check"]) != 0:
            return 1
        print(f"sizing: committed sizing.json, {PARAMS_FILE.name} and the drawing agree")
        return 0
    a.out.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(sizing, indent=1, sort_keys=True) + "\n")
    (a.out / PARAMS_FILE.name).write_text(param_text(sizing))
    (a.out / "sizing_report.md").write_text("\n".join(report) + "\n")
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
