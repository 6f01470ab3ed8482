"""Sizing of the quantizer's duty-cycled divider (`qdiv`): unit counts, unit area, switches, timing.

The cell (design brief of the quantizer, cell qdiv; docs/qdiv.md):
- tap string: N identical res_xhigh_po units (width bin W_U, length L_U) from the string top
  TOP to VSS; tap Ti sits n_i units above VSS (n_1 > n_2 > n_3 > n_4);
- input switch MP (pfet_g5v0d10v5) from VIN to TOP, body at VIN; its gate GP is pulled up to
  VIN by NPU res_xhigh_po_0p35 strips in series (R_pu) and pulled down by MN
  (nfet_g5v0d10v5, gate EN): EN high = divider on;
- reference string: M units of the same kind from VDD down to RB, VREF a units above RB;
  the reference switch MR (nfet_01v8, gate EN) from RB to VSS.
Threshold i (input voltage where Ti crosses VREF) with the switches' on-resistances:

    Vin_i = VREF (N R_u + R_p(Vin_i)) / (n_i R_u),   VREF = VDD (a R_u + R_r) / (M R_u + R_r)

(R_p: the input switch at |Vgs| = Vin_i; R_r: the reference switch at Vgs = EN).

Matching (the kit's resistor mismatch, sigma(R)/R = A_R / sqrt(W L) with A_R = 0.0464 um on
the body and 0.063 / sqrt(W) on each unit's heads, libs.tech/combined/continuous): a tap k units
above VSS out of n has sigma(ratio)/ratio = sigma_u sqrt((n - k) / (n k)); so has VREF with
(a, M). The two strings are independent, so each threshold's relative sigma is the root sum of
squares of its tap's and the reference's (`threshold_sigma_rel`, exported for the quantizer's
Monte Carlo check).

Budget (derived, spec/cells/qdiv.yaml budgets.ratio_err): |mean| + 3 sigma of each threshold's
ratio error <= 0.45 %, with the design margin MARGIN. |mean| at tt is the distance of the
realized threshold from the statemap's (integer counts); the corners' shifts through the switch
on-resistances are reported beside it and held under CORNER_SHIFT_MAX.

`python -m covast.sizing.qdiv` writes cells/qdiv/sizing.json, cells/qdiv/sizing_report.md and
the schematic's parameter file cells/qdiv/qdiv_sizes.spice; `--check` holds the committed files
equal to what the code computes; `--params` rewrites the parameter file only.
"""
from __future__ import annotations

import argparse
import itertools
import json
import math
import sys
from pathlib import Path

from covast.paths import CELLS, REPO

CELL = "qdiv"
PORTS = ("VIN", "EN", "VDD", "VSS", "T1", "T2", "T3", "T4", "VREF")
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
W_U = 5.73                                    # um, unit width bin (res_xhigh_po_5p73)
U_MODEL = "sky130_fd_pr__res_xhigh_po_5p73"
L_GRID = 0.1                                  # um, unit lengths rounded up to this
N_MAX, M_MAX = 300, 40                        # largest unit counts searched
RHO_RANGE = (0.55, 0.75)                      # reference fraction searched (about 2/3)
ROUND_MAX = 0.0010                            # realized threshold within 0.10 % of the statemap's
CORNER_SHIFT_MAX = 0.0005                     # switch on-resistance shift across corners, relative
# layout plan (the schematic holds the dummies too): the units of both strings in rows of
# row_units strips (the last row may be shorter), one dummy strip at each end of every row;
# row_units makes the array about square (strip pitch 6.21 um, row pitch about 15.6 um)
STRIP_PITCH_UM, ROW_PITCH_UM = 6.21, 15.6
# input switch: on-resistance at VIN = 1.3 V, slowest corner, at most RON_FRAC of the string
RON_FRAC = 0.005
W_FINGER_P, L_P = 10.0, 0.5
# gate pull-up: NPU strips of the 0p35 bin; R_pu = PU_OVER_STRING x the tap string
PU_MODEL, W_PU, NPU, PU_OVER_STRING = "sky130_fd_pr__res_xhigh_po_0p35", 0.35, 4, 2.0
# gate pull-down: GP within V_GP_MAX of VSS at VIN 3.0 V, EN at 1.1 V, slowest corner
V_GP_MAX = 0.015
W_FINGER_N, L_N = 5.0, 0.5
# reference switch: its corner spread moves VREF by at most REF_SW_SHIFT (relative)
REF_SW_SHIFT = 0.0002
W_FINGER_R, L_R = 5.0, 0.15
# timing
T_Q = 10e-6                                   # s, quantizer clock period of the benches
V_SETTLE = 0.1e-3                             # V, taps within this of their final value at t_clk
SETTLE_SAFETY = 1.3                           # times the estimated settling time
T_DECIDE = 0.1e-6                             # s, comparator decision before EN (and CLK) fall
T_GRID = 0.05e-6                              # s, t_clk and t_en rounded up to this
C_CMP_IN = 30e-15                             # F, one comparator input (estimate; the bench's load)
C_VREF_IN = 4 * C_CMP_IN                      # F, VREF drives four comparator inputs
# wiring (the extraction of the first layout, R+C at the nominal corner): each string node's
# metal (heads, links; Magic also counts the poly heads outside the resistor id, which the
# device model already holds) 5.0-5.4 fF; each tap's met3 column and met4 track 45-52 fF
C_NODE_WIRE = 5.5e-15
C_TAP_WIRE = 55e-15


class SizingError(ValueError):
    """The sizing file is missing, does not parse, or does not describe this cell."""


# --------------------------------------------------------------------------- inputs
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
def row_plan(units: int) -> dict:
    """Units per row (about a square array), rows, and dummies: one at each end of every row,
    and the last row filled up to row_units with dummy strips (every row the same)."""
    sq = math.sqrt(units * ROW_PITCH_UM / STRIP_PITCH_UM)

    def fill(r):
        return -(-units // r) * r - units

    # the fewest fillers within 0.8 to 1.25 times the square's row length, then the closest to it;
    # the last row's units must form a chain of at least two
    cands = [r for r in range(max(2, math.floor(0.8 * sq)), math.ceil(1.25 * sq) + 1)
             if units - (-(-units // r) - 1) * r >= 2]
    ru = min(cands, key=lambda r: (fill(r), abs(r - sq)))
    rows = -(-units // ru)
    return {"row_units": ru, "rows": rows, "dummies": 2 * rows + rows * ru - units}


def unit_r(dev: dict, L: float, bin_="5p73") -> float:
    return dev[f"r_slope_{bin_}"] * L + dev[f"r_off_{bin_}"]


def sigma_unit(L: float, r_unit: float, r_head_pair: float, W: float = W_U) -> float:
    """Relative sigma of one unit: body A_R / sqrt(W L) on the body's share, heads A_HEAD / sqrt(W)
    on their share (the model draws both heads of a unit together)."""
    body = r_unit - r_head_pair
    return math.hypot(body * A_R / math.sqrt(W * L), r_head_pair * A_HEAD / math.sqrt(W)) / r_unit


def ratio_sigma(k: int, n: int, s_u: float) -> float:
    """Relative sigma of the ratio k/n of a string of n units of relative sigma s_u."""
    return s_u * math.sqrt((n - k) / (n * k))


def thresholds_of(N, taps, M, a, r_u, r_p_of, r_ref, vdd=VDD_NOM, iters=40) -> list[float]:
    """Realized thresholds (input voltages) with the switches' on-resistances. r_p_of(v): the
    input switch's resistance at VIN = v (solved by fixed point: it depends on the threshold)."""
    vref = vdd * (a * r_u + r_ref) / (M * r_u + r_ref)
    out = []
    for n in taps:
        v = vref * N / n
        for _ in range(iters):
            v = vref * (N * r_u + r_p_of(v)) / (n * r_u)
        out.append(v)
    return out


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


def choose_counts(thr, rho_max, room_total):
    """Integer counts (N, taps, M, a) of the least total resistor area (N + M + dummies units of
    the area the budget needs): every ideal threshold (no switches) within ROUND_MAX of its
    target, rho within RHO_RANGE and at most rho_max. The unit area needed follows from
    3 sigma_i <= room_total - |rounding_i| with sigma_u = A_R / sqrt(A) (the body only; the exact
    length with the heads is found afterwards)."""
    best = None
    for N, M in itertools.product(range(8, N_MAX + 1), range(3, M_MAX + 1)):
        for a in range(1, M):
            rho = a / M
            if not (RHO_RANGE[0] <= rho <= RHO_RANGE[1]) or rho > rho_max or math.gcd(a, M) != 1:
                continue
            taps = [round(rho * VDD_NOM * N / t) for t in thr]
            if len(set(taps)) != 4 or min(taps) < 1 or max(taps) >= N:
                continue
            errs = [abs(rho * VDD_NOM * N / n / t - 1) for n, t in zip(taps, thr)]
            if max(errs) > ROUND_MAX:
                continue
            s_u = min((room_total - e) / 3 / math.sqrt((N - n) / (N * n) + (M - a) / (M * a))
                      for e, n in zip(errs, taps))
            area = (N + M) * (A_R / s_u) ** 2
            key = (round(area, 6), N + M)
            if best is None or key < best[0]:
                best = (key, N, tuple(taps), M, a)
    if best is None:
        raise RuntimeError(f"no unit counts with N <= {N_MAX}, M <= {M_MAX} meet {ROUND_MAX:.2%}")
    return best[1:]


def _design(devtable, dn, counts, thr, points, room_total, slowest_p, slowest_nhv) -> dict:
    """Unit length, switches and realized thresholds for given counts."""
    N, taps, M, a = counts
    d = {}
    for _ in range(4):   # the length needs the realized distances, which need the switches
        dist = d.get("dist", [rho_v / t - 1 for rho_v, t in
                              zip([a / M * VDD_NOM * N / n for n in taps], thr)])
        room = [room_total - abs(e) for e in dist]
        if min(room) <= 0:
            raise RuntimeError("the thresholds' distance leaves no room for mismatch in the budget")
        L = L_GRID
        while True:
            r_u = unit_r(dn, L)
            s_u = sigma_unit(L, r_u, dn["r_off_5p73"])
            sig = [math.hypot(ratio_sigma(n, N, s_u), ratio_sigma(a, M, s_u)) for n in taps]
            if all(3 * x <= rm for x, rm in zip(sig, room)):
                break
            L = round(L + L_GRID, 6)
            if L > 500:
                raise RuntimeError("no unit length up to 500 um meets the budget")
        r_str, r_ref_str = N * r_u, M * r_u
        # input switch: R_on(VIN_MIN, slowest corner) <= RON_FRAC * string
        w_p_need = devtable[slowest_p][f"rho_p_{_k(VIN_MIN)}"] / (RON_FRAC * r_str)
        nf_p = max(1, math.ceil(w_p_need / W_FINGER_P - 1e-9))
        w_p = nf_p * W_FINGER_P
        # pull-up: NPU strips, R_pu about PU_OVER_STRING x string
        l_pu = round(math.ceil((PU_OVER_STRING * r_str / NPU - dn["r_off_0p35"]) / dn["r_slope_0p35"]
                               / L_GRID - 1e-9) * L_GRID, 6)
        r_pu = NPU * unit_r(dn, l_pu, "0p35")
        # pull-down: V_GP = VIN_MAX R_n / (R_pu + R_n) <= V_GP_MAX at the slowest corner
        r_n_max = V_GP_MAX * r_pu / (VIN_MAX - V_GP_MAX)
        nf_n = max(1, math.ceil(devtable[slowest_nhv]["rho_n_hv"] / r_n_max / W_FINGER_N - 1e-9))
        w_n = nf_n * W_FINGER_N
        # reference switch: the spread of R_r over the corners moves VREF by <= REF_SW_SHIFT:
        # dVREF/VREF = dR (1/(a R_u) - 1/(M R_u)) = dR (M - a) / (a M R_u)
        spread = max(x["rho_n_lv"] for x in devtable.values()) - min(x["rho_n_lv"] for x in devtable.values())
        nf_r = max(1, math.ceil(spread * (M - a) / (a * M * r_u) / REF_SW_SHIFT / W_FINGER_R - 1e-9))
        w_r = nf_r * W_FINGER_R
        real = thresholds_of(N, taps, M, a, r_u, lambda v: interp_rho_p(dn, v, points) / w_p,
                             dn["rho_n_lv"] / w_r)
        new_dist = [v / t - 1 for v, t in zip(real, thr)]
        if d.get("dist") == new_dist:
            break
        d = {"dist": new_dist}
    return {"L": L, "r_u": r_u, "r_str": r_str, "r_ref_str": r_ref_str, "w_p": w_p, "nf_p": nf_p,
            "l_pu": l_pu, "r_pu": r_pu, "w_n": w_n, "nf_n": nf_n, "w_r": w_r, "nf_r": nf_r,
            "ideal": [a / M * VDD_NOM * N / n for n in taps], "real_nom": real}


def size(devtable: dict, thr, thr_source: str, budget: float, nominal: str = "tt_27"):
    """Return (sizing dict, report lines)."""
    dn = devtable[nominal]
    points = [VIN_MIN] + list(thr)
    slowest_p = max(devtable, key=lambda c: devtable[c][f"rho_p_{_k(VIN_MIN)}"])
    slowest_nhv = max(devtable, key=lambda c: devtable[c]["rho_n_hv"])
    # the brief's tap bound: rho * VDD_MAX * VIN_MAX / Vin_1 <= 1.8 V with margin
    rho_max = V_TAP_LIMIT / (1 + TAP_MARGIN) * thr[0] / (VDD_MAX * VIN_MAX)
    room_total = budget / (1 + MARGIN) - CORNER_SHIFT_MAX
    # The switches' nominal on-resistances raise every threshold a little (eps_i); the counts are
    # chosen for the targets divided by (1 + eps_i), and eps_i recomputed, until the counts repeat.
    eps = [0.0] * 4
    seen = []
    for _ in range(8):
        counts = choose_counts([t / (1 + e) for t, e in zip(thr, eps)], rho_max, room_total)
        d = _design(devtable, dn, counts, thr, points, room_total, slowest_p, slowest_nhv)
        eps = [r / i - 1 for r, i in zip(d["real_nom"], d["ideal"])]
        if counts in seen:
            break
        seen.append(counts)
    else:
        raise RuntimeError("the unit counts do not settle with the switches' offsets")
    N, taps, M, a = counts
    rho = a / M
    L, r_u, r_str, r_ref_str, w_p, nf_p, l_pu, r_pu, w_n, nf_n, w_r, nf_r, ideal, real_nom = (
        d[k] for k in ("L", "r_u", "r_str", "r_ref_str", "w_p", "nf_p", "l_pu", "r_pu", "w_n", "nf_n",
                       "w_r", "nf_r", "ideal", "real_nom"))

    def realized(dev, vdd=VDD_NOM):
        return thresholds_of(N, taps, M, a, unit_r(dev, L), lambda v: interp_rho_p(dev, v, points) / w_p,
                             dev["rho_n_lv"] / w_r, vdd)

    real_nom = realized(dn)
    per_corner = {c: [v / t - 1 for v, t in zip(realized(devtable[c]), real_nom)] for c in sorted(devtable)}
    shift = max(abs(x) for xs in per_corner.values() for x in xs)
    if shift > CORNER_SHIFT_MAX:
        raise RuntimeError(f"switch corner shift {shift:.3%} over {CORNER_SHIFT_MAX:.3%}")
    dist = [v / t - 1 for v, t in zip(real_nom, thr)]
    sig = threshold_sigma_rel_of(N, taps, M, a, L, r_u, dn["r_off_5p73"])
    total = [abs(d) + shift + 3 * s for d, s in zip(dist, sig)]
    # Thevenin resistance of each tap (the input switch's nominal R at 3.0 V on top)
    r_p_nom_top = interp_rho_p(dn, VIN_MAX, points) / w_p

    def thev(n):
        top = (N - n) * r_u + r_p_nom_top
        bot = n * r_u
        return top * bot / (top + bot)

    r_th = [thev(n) for n in taps]
    r_ref_th = (a * r_u + dn["rho_n_lv"] / w_r) * ((M - a) * r_u) / (M * r_u + dn["rho_n_lv"] / w_r)
    # settling: the string's own distributed RC (slowest mode R C / pi^2, the device's and the
    # wiring's capacitance) plus the largest tap's Thevenin resistance on its lumped load
    # (comparator input and wiring); the gate pull-down's edge before it
    c_u = dn["c_res_per_um2"] * W_U * L
    c_gp = max(d["cg_p"] for d in devtable.values()) * w_p
    tau_str = r_str * N * (c_u + C_NODE_WIRE) / math.pi ** 2 + max(r_th) * (C_CMP_IN + C_TAP_WIRE)
    tau_ref = r_ref_str * M * (c_u + C_NODE_WIRE) / math.pi ** 2 + r_ref_th * (C_VREF_IN + C_TAP_WIRE)
    r_n_slow = devtable[slowest_nhv]["rho_n_hv"] / w_n
    t_gate = 3 * r_n_slow * c_gp
    n_tau = math.log(VIN_MAX / V_SETTLE)
    t_settle = t_gate + n_tau * max(tau_str, tau_ref)
    t_clk = math.ceil(SETTLE_SAFETY * t_settle / T_GRID - 1e-9) * T_GRID
    t_en = t_clk + T_DECIDE
    duty = t_en / T_Q
    # gate rise after EN falls (the switch must be off well before the next pulse)
    tau_off = r_pu * c_gp

    def i_avg(vin, dev=dn):
        rp = interp_rho_p(dev, vin, points) / w_p
        i_on = vin / (r_str + rp) + vin / (r_pu + dev["rho_n_hv"] / w_n)
        q = (c_gp + N * (c_u + C_NODE_WIRE) / 2 + 4 * C_TAP_WIRE / 2) * vin   # gate, string, taps: once per period
        return i_on * duty + q / T_Q

    tap_max = VIN_MAX * taps[0] * r_u / (r_str + interp_rho_p(dn, VIN_MAX, points) / w_p)
    tap_bound = rho * VDD_MAX * VIN_MAX / thr[0]
    sizing = {
        "cell": CELL,
        "generated_by": "python -m covast.sizing.qdiv",
        "ports": list(PORTS),
        "thresholds_source": thr_source,
        "thresholds_target_v": list(thr),
        "vdd_nominal_v": VDD_NOM,
        "t_q_s": T_Q, "t_en_s": round(t_en, 12), "t_clk_s": round(t_clk, 12),
        "r_tap_thevenin_ohm": max(r_th),
        "unit": {"model": U_MODEL, "W": W_U, "L": L},
        "string": {"N": N, "taps": list(taps), **row_plan(N + M)},
        "reference": {"M": M, "a": a},
        "pullup": {"model": PU_MODEL, "W": W_PU, "L": l_pu, "count": NPU},
        "devices": {
            "MP": {"model": "sky130_fd_pr__pfet_g5v0d10v5", "L": L_P, "w_finger": W_FINGER_P, "nf": nf_p},
            "MN": {"model": "sky130_fd_pr__nfet_g5v0d10v5", "L": L_N, "w_finger": W_FINGER_N, "nf": nf_n},
            "MR": {"model": "sky130_fd_pr__nfet_01v8", "L": L_R, "w_finger": W_FINGER_R, "nf": nf_r},
        },
        "predicted": {
            "rho": rho,
            "r_unit_ohm": r_u, "r_head_pair_ohm": dn["r_off_5p73"], "r_string_ohm": r_str, "r_ref_string_ohm": r_ref_str, "r_pullup_ohm": r_pu,
            "sigma_unit_rel": sigma_unit(L, r_u, dn["r_off_5p73"]),
            "thresholds_ideal_v": ideal, "thresholds_realized_v": real_nom,
            "threshold_distance_rel": dist, "threshold_sigma_rel": sig, "ratio_err_total_rel": total,
            "budget_rel": budget, "design_margin": MARGIN,
            "corner_shift_rel": per_corner, "corner_shift_max_rel": shift,
            "r_tap_thevenin_ohm": r_th, "r_vref_thevenin_ohm": r_ref_th,
            "r_on_p_vin_min_slowest_ohm": devtable[slowest_p][f"rho_p_{_k(VIN_MIN)}"] / w_p,
            "r_on_p_vin_min_slowest_corner": slowest_p,
            "r_on_p_nominal_ohm": {f"{v:g}": interp_rho_p(dn, v, points) / w_p for v in points + [VIN_MAX]},
            "v_gp_on_max_v": VIN_MAX * r_n_slow / (r_pu + r_n_slow),
            "r_on_ref_nominal_ohm": dn["rho_n_lv"] / w_r,
            "c_unit_f": c_u, "c_gate_p_f": c_gp,
            "tau_string_s": tau_str, "tau_vref_s": tau_ref, "t_gate_s": t_gate, "t_settle_s": t_settle,
            "tau_gate_off_s": tau_off,
            "i_vin_avg_a": {"3.0": i_avg(3.0), "2.4": i_avg(2.4)},
            "i_vin_on_3v0_a": 3.0 / r_str + 3.0 / r_pu,
            "i_vdd_avg_a": VDD_NOM / r_ref_str * duty,
            "tap_max_v": tap_max, "tap_bound_brief_v": tap_bound,
        },
    }
    report = _report(sizing, devtable, thr)
    return sizing, report


def _k(v):
    from covast.sizing.qdiv_devchar import _vkey
    return _vkey(v)


def threshold_sigma_rel_of(N, taps, M, a, L, r_u, r_head_pair, W=W_U) -> list[float]:
    s_u = sigma_unit(L, r_u, r_head_pair, W)
    return [math.hypot(ratio_sigma(n, N, s_u), ratio_sigma(a, M, s_u)) for n in taps]


def threshold_sigma_rel(sizing: dict | None = None) -> list[float]:
    """Pelgrom estimate of each threshold's relative sigma (threshold 1 first) from the sizing
    file: the tap's ratio and the reference's ratio, independent. Multiply by the threshold
    (V) for its sigma in volts. The quantizer's independent check compares its Monte Carlo
    sigma with this."""
    s = sizing if sizing is not None else load_sizing()
    p = s["predicted"]
    return threshold_sigma_rel_of(s["string"]["N"], s["string"]["taps"], s["reference"]["M"],
                                  s["reference"]["a"], s["unit"]["L"], p["r_unit_ohm"], p["r_head_pair_ohm"])


def threshold_sigma_v(sizing: dict | None = None) -> list[float]:
    """Each threshold's sigma in volts at its realized value."""
    s = sizing if sizing is not None else load_sizing()
    return [r * v for r, v in zip(threshold_sigma_rel(s), s["predicted"]["thresholds_realized_v"])]


def _report(s, devtable, thr):
    p = s["predicted"]
    N, taps, M, a = s["string"]["N"], s["string"]["taps"], s["reference"]["M"], s["reference"]["a"]
    lines = [
        f"# Sizing of {CELL}", "",
        "Written by `python -m covast.sizing.qdiv`; the model is in covast/sizing/qdiv.py.", "",
        f"- thresholds from {s['thresholds_source']}: " + ", ".join(f"{t:.3f}" for t in thr) + " V",
        f"- derived ratio budget |mean| + 3 sigma <= {p['budget_rel']:.2%} (design margin {MARGIN:.0%})",
        f"- unit {s['unit']['model']} W = {s['unit']['W']} um, L = {s['unit']['L']} um: "
        f"{p['r_unit_ohm']/1e3:.3f} kohm, sigma {p['sigma_unit_rel']:.3%}",
        f"- tap string N = {N}, taps n = {taps} (T1..T4); layout rows of {s['string']['row_units']} units, "
        f"{s['string']['rows']} rows, {s['string']['dummies']} dummies (one at each end of every row, the last row "
        f"filled up); "
        f"{p['r_string_ohm']/1e3:.1f} kohm",
        f"- reference string M = {M}, VREF {a} units above RB: rho = {p['rho']:.5f}, "
        f"VREF = {p['rho']*VDD_NOM:.4f} V at VDD {VDD_NOM} V",
        "", "| threshold | target (V) | ideal counts (V) | realized, switches (V) | distance | sigma (Pelgrom) | |mean|+3 sigma |",
        "|---|---|---|---|---|---|---|",
    ]
    for i in range(4):
        lines.append(f"| T{i+1} (n = {taps[i]}) | {thr[i]:.4f} | {p['thresholds_ideal_v'][i]:.4f} | "
                     f"{p['thresholds_realized_v'][i]:.4f} | {p['threshold_distance_rel'][i]:+.3%} | "
                     f"{p['threshold_sigma_rel'][i]:.3%} | {p['ratio_err_total_rel'][i]:.3%} |")
    d = s["devices"]
    lines += [
        "",
        f"- largest tap Thevenin resistance {s['r_tap_thevenin_ohm']/1e3:.1f} kohm; VREF's {p['r_vref_thevenin_ohm']/1e3:.1f} kohm",
        f"- input switch MP pfet_g5v0d10v5 {d['MP']['nf']} x {d['MP']['w_finger']} um / {d['MP']['L']} um: "
        f"R_on {p['r_on_p_vin_min_slowest_ohm']:.0f} ohm at VIN {VIN_MIN} V, {p['r_on_p_vin_min_slowest_corner']} "
        f"({p['r_on_p_vin_min_slowest_ohm']/p['r_string_ohm']:.2%} of the string); nominal "
        + ", ".join(f"{k} V: {v:.0f}" for k, v in p["r_on_p_nominal_ohm"].items()) + " ohm",
        f"- gate pull-up {s['pullup']['count']} x {s['pullup']['model']} L = {s['pullup']['L']} um: "
        f"{p['r_pullup_ohm']/1e3:.0f} kohm; gate off time constant {p['tau_gate_off_s']*1e9:.1f} ns",
        f"- pull-down MN nfet_g5v0d10v5 {d['MN']['nf']} x {d['MN']['w_finger']} um / {d['MN']['L']} um: "
        f"GP at most {p['v_gp_on_max_v']*1e3:.1f} mV with EN = {1.1} V, VIN 3.0 V, slowest corner",
        f"- reference switch MR nfet_01v8 {d['MR']['nf']} x {d['MR']['w_finger']} um / {d['MR']['L']} um: "
        f"{p['r_on_ref_nominal_ohm']:.0f} ohm nominal",
        f"- corner shift of the thresholds through the switches: at most {p['corner_shift_max_rel']:.3%}",
        f"- settling: string tau {p['tau_string_s']*1e9:.2f} ns, VREF tau {p['tau_vref_s']*1e9:.2f} ns, "
        f"gate {p['t_gate_s']*1e9:.2f} ns: {p['t_settle_s']*1e9:.0f} ns to {V_SETTLE*1e3:.1f} mV "
        f"-> t_clk = {s['t_clk_s']*1e6:.2f} us ({SETTLE_SAFETY:g} x), t_en = {s['t_en_s']*1e6:.2f} us, "
        f"t_q = {s['t_q_s']*1e6:.0f} us",
        f"- average VIN current {p['i_vin_avg_a']['3.0']*1e9:.0f} nA at 3.0 V, "
        f"{p['i_vin_avg_a']['2.4']*1e9:.0f} nA at 2.4 V (on: {p['i_vin_on_3v0_a']*1e6:.2f} uA at 3.0 V); "
        f"VDD {p['i_vdd_avg_a']*1e9:.0f} nA",
        f"- largest tap at VIN 3.0 V: {p['tap_max_v']:.3f} V (the brief's bound rho x 1.3 x 3.0 / Vin_1 = "
        f"{p['tap_bound_brief_v']:.3f} V) under {V_TAP_LIMIT} V / {1+TAP_MARGIN:g}",
        "", "Device figures per corner:", "",
        "| corner | rho_p at 1.3 V (kohm um) | rho_n hv (kohm um) | rho_n 1.8 V (kohm um) | R unit (kohm) |",
        "|---|---|---|---|---|",
    ]
    for c in sorted(devtable):
        dv = devtable[c]
        lines.append(f"| {c} | {dv[f'rho_p_{_k(VIN_MIN)}']/1e3:.1f} | {dv['rho_n_hv']/1e3:.2f} | "
                     f"{dv['rho_n_lv']/1e3:.2f} | {unit_r(dv, s['unit']['L'])/1e3:.3f} |")
    return lines


# --------------------------------------------------------------------------- the sizing file
def _positive(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) and v > 0


def load_sizing(path: Path | None = None) -> dict:
    """Read and check the sizing file: counts, unit, pull-up, devices, timing."""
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
        st, rf, u, pu, devs = data["string"], data["reference"], data["unit"], data["pullup"], data["devices"]
        N, taps, M, a = st["N"], st["taps"], rf["M"], rf["a"]
    except (KeyError, TypeError) as e:
        raise SizingError(f"sizing file: missing {e}") from None
    ints = [N, M, a, st.get("row_units"), st.get("rows"), st.get("dummies"), pu.get("count")] + list(taps if isinstance(taps, list) else [None])
    if not all(isinstance(x, int) and not isinstance(x, bool) for x in ints):
        raise SizingError("sizing file: unit counts must be integers")
    if len(taps) != 4 or not (N > taps[0] > taps[1] > taps[2] > taps[3] >= 1) or not (0 < a < M):
        raise SizingError(f"sizing file: counts N={N} taps={taps} M={M} a={a} do not form the divider")
    if row_plan(N + M) != {k: st[k] for k in ("row_units", "rows", "dummies")}:
        raise SizingError("sizing file: row plan (row_units, rows, dummies) does not follow the unit count")
    if u.get("model") != U_MODEL or pu.get("model") != PU_MODEL:
        raise SizingError("sizing file: resistor models are not the cell's")
    for d in (u, pu):
        if not (_positive(d.get("W")) and _positive(d.get("L"))):
            raise SizingError("sizing file: resistor W/L missing or not positive")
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

# The drawn schematic (cells/qdiv/qdiv.sch): one vector instance per string segment, one unit
# device per unit the layout draws (series units are separate devices: the heads of each unit
# are in the ratio). Segment name, bottom net, top net, count key.
def segments(s: dict) -> list[tuple[str, str, str, int]]:
    N, (n1, n2, n3, n4) = s["string"]["N"], s["string"]["taps"]
    M, a = s["reference"]["M"], s["reference"]["a"]
    return [("RS0", "VSS", "T4", n4), ("RS1", "T4", "T3", n3 - n4), ("RS2", "T3", "T2", n2 - n3),
            ("RS3", "T2", "T1", n1 - n2), ("RS4", "T1", "TOP", N - n1),
            ("RR0", "RB", "VREF", a), ("RR1", "VREF", "VDD", M - a)]


def param_values(s: dict) -> dict:
    d = s["devices"]
    out = {}
    for k in sorted(d):
        out[f"{k}_W"] = float(d[k]["w_finger"]) * int(d[k]["nf"])
        out[f"{k}_L"] = float(d[k]["L"])
        out[f"{k}_NF"] = int(d[k]["nf"])
    out["RU_L"] = float(s["unit"]["L"])
    out["RPU_L"] = float(s["pullup"]["L"])
    return out


def _num(x) -> str:
    x = float(x)
    return str(int(x)) if x == int(x) and abs(x) < 1e15 else repr(x)


def param_text(s: dict) -> str:
    v = param_values(s)
    lines = [f"* {CELL}: device sizes of the schematic, written by `python -m covast.sizing.{CELL} --params`",
             "* from sizing.json; `make sizing-check` holds this file equal to it. Do not edit by hand.",
             "* <dev>_W is the total width (fingers x finger width) in um, <dev>_NF the finger count;",
             "* RU_L one string unit's length, RPU_L one pull-up strip's (the widths are the models' bins,",
             "* res_xhigh_po_5p73 and _0p35); the unit counts are the schematic's vector instances."]
    for k in sorted(s["devices"]):
        lines.append(".param " + " ".join(f"{n}={_num(v[n])}" for n in (f"{k}_W", f"{k}_L", f"{k}_NF")))
    lines.append(f".param RU_L={_num(v['RU_L'])} RPU_L={_num(v['RPU_L'])}")
    return "\n".join(lines) + "\n"


def _chain(name: str, bot: str, top: str, k: int, net: str):
    """Units of a series chain from bot to top: [(path, r0 = lower end, r1 = upper end)] (the kit
    symbol's pin order: r0 is its M pin, drawn below, r1 its P pin, drawn above).
    xschem expands name[k-1:0]: unit j (0 = lowest) joins net[j] (below) and net[j+1] (above),
    with net[0] = bot, net[k] = top, inner nodes <net>[<j>] (xschem's bus bits)."""
    nodes = [bot] + [f"{net}[{j}]" for j in range(1, k)] + [top]
    if k == 1:
        return [(f"X{name}", bot, top)]
    return [(f"X{name}[{j}]", nodes[j], nodes[j + 1]) for j in range(k)]


def expected_devices(s: dict) -> dict:
    """Every device of the flattened schematic netlist: path -> (model, nets in the kit's pin
    order (MOS d g s b; resistor r0 r1 sub), sizes)."""
    exp = {}
    d = s["devices"]

    def mos(path, k, nets):
        exp[path] = (d[k]["model"], tuple(nets), {"W": float(d[k]["w_finger"]) * int(d[k]["nf"]),
                                                  "L": float(d[k]["L"]), "nf": int(d[k]["nf"])})

    mos("XMP", "MP", ("TOP", "GP", "VIN", "VIN"))
    mos("XMN", "MN", ("GP", "EN", "VSS", "VSS"))
    mos("XMR", "MR", ("RB", "EN", "VSS", "VSS"))
    u = {"L": float(s["unit"]["L"])}   # the width is the model's bin (no W on the device)
    for name, bot, top, k in segments(s):
        for path, r0, r1 in _chain(name, bot, top, k, name.lower()):  # noqa: B007
            exp[path] = (s["unit"]["model"], (r0, r1, "VSS"), dict(u))
    nd = s["string"]["dummies"]
    for j in range(nd):
        exp[f"XRD[{j}]" if nd > 1 else "XRD"] = (s["unit"]["model"], ("VSS", "VSS", "VSS"), dict(u))
    pu = {"L": float(s["pullup"]["L"])}
    for path, r0, r1 in _chain("RPU", "GP", "VIN", s["pullup"]["count"], "rpu"):
        exp[path] = (s["pullup"]["model"], (r0, r1, "VSS"), dict(pu))
    return exp


def expected_counts(s: dict) -> dict:
    """Counted from the structure: three MOS; the resistors are the N + M string units, the
    dummies and the pull-up strips."""
    n_res = s["string"]["N"] + s["reference"]["M"] + s["string"]["dummies"] + s["pullup"]["count"]
    return {"mos": 3, "cap": 0, "res": n_res}


def check_params_file(s: dict | None = None, path: Path | None = None) -> str | None:
    s = s if s is not None else load_sizing()
    path = Path(path) if path else PARAMS_FILE
    if not path.is_file():
        return f"parameter file {path} does not exist"
    if path.read_text() != param_text(s):
        return f"{path.name} differs from what sizing.json gives (python -m covast.sizing.{CELL} --params)"
    return None


COMPARED = ("thresholds_target_v", "t_q_s", "t_en_s", "t_clk_s", "unit", "string", "reference", "pullup", "devices")


def compute():
    from covast.sizing import qdiv_devchar
    thr, src = read_thresholds()
    budget = read_budget()
    toks = release_corners()
    devtable = qdiv_devchar.characterise_all(toks, [VIN_MIN] + list(thr) + [VIN_MAX])
    return size(devtable, thr, src, budget)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=CELLS / CELL)
    ap.add_argument("--check", action="store_true",
                    help="do not write: exit 1 if the committed sizing.json or parameter file differs")
    ap.add_argument("--params", action="store_true", help="only rewrite the parameter file from sizing.json")
    a = ap.parse_args(argv)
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
