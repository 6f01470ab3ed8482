"""Independent model of the quantizer's divider (`qdiv`): hand analysis of every bench figure.

It shares no code with the bench (covast/benches/qdiv.py) or its measures, nor with the sizing's
equations: it reads the specification (the cell's conditions and budgets), the sizing file
(segments, sizes, timing) and the element values it measures itself, per corner, with one small
ngspice run of single devices (`element_deck`): one device of each string segment's length and
one pull-up strip (DC resistance, 1 V across), one device's capacitance to the substrate and one
MIM unit's capacitance (1 MHz AC runs), the input switch at its drawn size at each VIN the
figures need (gate at 0 V, 10 mV across), the reference switch and the gate pull-down at their
drawn sizes with the gate at VDD, the input switch's gate charge over a VIN swing.

- Ratios (case ratios): the resistor network solved by nodal analysis (numpy): VIN - R_p(VIN)
  - TOP - the tap string's devices - VSS; VDD - RR1's devices - VREF - RR0's devices - RB -
  R_r - VSS; the reference nodes R1..R4 hang from VREF on one device each and carry no DC
  current, so each sits at VREF. Pulse i is at the sizing's realized threshold i; ratio_i =
  V(Ti) / VIN, ref_frac_i = V(Ri) / VDD, thr_i = V(Ri) / ratio_i.
- Settling (case settle): the same network with every device's capacitance halved to its two
  nodes, each tap's and each reference node's load (the bench's comparator input plus the MIM
  units) and VREF's MIM, R1..R4 behind their devices from VREF, integrated in time by backward
  Euler at a fixed step (T_STEP) from the off state (the tap string at 0 V, the reference string
  and R1..R4 at VDD); t_settle_max: the last step a tap or reference node is
  farther than the settling budget from its final value; settle_err_max: the distance at t_clk.
- Currents (case current): over a clock period, EN high for t_en: the string's and the
  pull-up's DC currents for t_en / t_q, plus the charge drawn from VIN each period: the
  input switch's gate charged back to VIN through the pull-up; the string and its loads lose
  only part of their charge while EN is low (the string discharging through itself with the
  switch open, backward Euler over t_q - t_en), which VIN supplies again. VDD: the reference string's
  current for the same fraction plus VREF's MIM, R1..R4's loads, MIM and devices recharged from
  their on-value to VDD.
  EN low: no current path (the switch's gate at VIN): the model predicts 0.
- Stress (case stress): the largest of T1's value at VIN 3.0 V (EN high) and R1..R4 with EN low
  (VDD).
- Extracted view: the wiring's capacitance from the extracted netlist of the corner's RC pair
  (every capacitor summed onto both of its nets, a node NET.x counted as NET): each string
  node's mean extra capacitance (the nets between two devices that carry no name of the cell)
  is added to every inner node, each tap's, reference node's and VREF's own to its load. The schematic view has
  none.
"""
from __future__ import annotations

import json
import math
import re
import subprocess
from pathlib import Path

import numpy as np

from covast import corners as corners_mod
from covast import spec as spec_mod
from covast.paths import CELLS

CELL = "qdiv"
V_LIN = 0.01
AC_F = 1e6
T_EDGE = 2e-9          # the bench's EN edge (the model's assumption: an edge of a few ns)
T_STEP = 2e-9          # backward Euler step of the settling (a fixed count of steps to t_en)


class ModelError(RuntimeError):
    """The model cannot predict."""


# --------------------------------------------------------------------------- element values
def seg_list(sz: dict) -> list[dict]:
    """Every segment whose device the element run measures: both strings' and the isolation
    devices RI1..RI4 (VREF to R1..R4)."""
    return list(sz["string"]["segments"]) + list(sz["reference"]["segments"]) + list(sz["isolation"]["segments"])


def element_deck(models: Path, temp: float, sz: dict, vins: list[float], vdd: float) -> str:
    st, pu, d, cp = sz["strip"], sz["pullup"], sz["devices"], sz["caps"]
    mp, mn, mr = d["MP"], d["MN"], d["MR"]

    def w(x):
        return float(x["w_finger"]) * int(x["nf"])

    segs = seg_list(sz)
    lines = ["* qdiv independent model: element values", f'.include "{models}"', f".temp {temp!r}",
             f"Vp p 0 1", f"XPU p 0 0 {pu['model']} L={pu['L']}",
             "Vc c 0 dc 0 ac 1", f"XC c c 0 {st['model']} L={segs[0]['L']}",
             "Vm m 0 dc 0 ac 1", f"XM m 0 {cp['model']} W={cp['W']} L={cp['L']}",
             f"Ven en 0 {vdd!r}",
             f"Vdr dr 0 {V_LIN}", f"XR dr en 0 0 {mr['model']} W={w(mr)} L={mr['L']} nf={mr['nf']}",
             f"Vdn dn 0 {V_LIN}", f"XN dn en 0 0 {mn['model']} W={w(mn)} L={mn['L']} nf={mn['nf']}"]
    prints = ["let r_pu = -1/i(vp)", "print r_pu",
              f"let r_r = {V_LIN}/(-i(vdr))", "print r_r", f"let r_n = {V_LIN}/(-i(vdn))", "print r_n"]
    for g in segs:
        n = g["name"].lower()
        lines += [f"V{n} {n} 0 1", f"X{n} {n} 0 0 {st['model']} L={g['L']}"]
        prints += [f"let r_{n} = -1/i(v{n})", f"print r_{n}"]
    for k, v in enumerate(vins):
        lines += [f"Vs{k} s{k} 0 {v!r}", f"Vd{k} d{k} 0 {v - V_LIN!r}",
                  f"XP{k} d{k} 0 s{k} s{k} {mp['model']} W={w(mp)} L={mp['L']} nf={mp['nf']}"]
        prints += [f"let r_p{k} = {V_LIN}/i(vd{k})", f"print r_p{k}"]
    vg = max(vins)
    lines += [f"Vgs gs 0 {vg!r}", f"Vgg gg 0 PWL(0 {vg!r} 1n 0)",
              f"XPG gs gg gs gs {mp['model']} W={w(mp)} L={mp['L']} nf={mp['nf']}"]
    body = "\n".join(lines)
    return body + f"""
.control
set num_threads=1
op
{chr(10).join(prints)}
ac lin 1 {AC_F} {AC_F}
let c_u = -imag(i(vc))/(2*pi*{AC_F})
print c_u
let c_m = -imag(i(vm))/(2*pi*{AC_F})
print c_m
tran 10p 2n 0 10p
let qg = integ(i(vgg))
meas tran q_g find qg at=2n
echo QDIVMODEL_DONE
.endc
.end
"""


def _val(text: str, key: str) -> float:
    m = re.findall(rf"^\s*{re.escape(key)}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not m:
        raise ModelError(f"element run printed no {key}")
    return float(m[-1])


def elements(ctx: dict, corner: str) -> dict:
    """Element values at a corner (one ngspice run, cached in the build folder by its deck)."""
    if corner in ctx["cache"]:
        return ctx["cache"][corner]
    c = corners_mod.parse(corner, ctx["spec"])
    models = corners_mod.model_include(c.process, ctx["build_root"])
    deck = element_deck(models, c.temp, ctx["sizing"], ctx["vins"], ctx["vdd"])
    run = ctx["build_root"] / CELL / "model" / corner
    run.mkdir(parents=True, exist_ok=True)
    (run / "elements.cir").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", "elements.cir"], cwd=run, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=300)
    text = proc.stdout + proc.stderr
    (run / "ngspice.out.txt").write_text(text)
    if proc.returncode != 0 or "QDIVMODEL_DONE" not in text:
        raise ModelError(f"element run at {corner} failed (exit {proc.returncode})")
    segs = seg_list(ctx["sizing"])
    e = {"r_pu": _val(text, "r_pu"), "r_r": _val(text, "r_r"),
         "r_n": _val(text, "r_n"), "c_per_um": _val(text, "c_u") / float(segs[0]["L"]),
         "c_m": _val(text, "c_m"), "q_g": abs(_val(text, "q_g")),
         "r_seg": {g["name"]: _val(text, f"r_{g['name'].lower()}") for g in segs},
         "r_p": {v: _val(text, f"r_p{k}") for k, v in enumerate(ctx["vins"])}}
    for k, v in e.items():
        if k in ("r_seg", "r_p"):
            continue
        if not (v > 0 and math.isfinite(v)):
            raise ModelError(f"{corner}: element {k} = {v}")
    ctx["cache"][corner] = e
    return e


# --------------------------------------------------------------------------- the network
def _solve(n_free: int, branches: list) -> np.ndarray:
    """Nodal analysis: free nodes 0..n_free-1; each branch (i, j, g) joins two nodes, where a
    node given as ("fixed", V) is held at V. Returns the free nodes' voltages."""
    A = np.zeros((n_free, n_free))
    b = np.zeros(n_free)
    for i, j, g in branches:
        for p, q in ((i, j), (j, i)):
            if isinstance(p, tuple):
                continue
            A[p, p] += g
            if isinstance(q, tuple):
                b[p] += g * q[1]
            else:
                A[p, q] -= g
    return np.linalg.solve(A, b)


def chains(sz: dict, e: dict):
    """Both strings as lists of (resistance, length) from the bottom, and the tap nodes' indices
    (node k: k devices above the tap string's bottom) and VREF's (devices above RB)."""
    tap, ref = sz["string"]["segments"], sz["reference"]["segments"]
    tc, idx, k = [], {}, 0
    for g in tap:
        for _ in range(int(g["count"])):
            tc.append((e["r_seg"][g["name"]], float(g["L"])))
        k += int(g["count"])
        idx[g["top"]] = k
    rc = [(e["r_seg"][g["name"]], float(g["L"])) for g in ref for _ in range(int(g["count"]))]
    return tc, rc, idx, int(ref[0]["count"])


def _chain_matrix(devs, r_bot, r_top):
    """Conductance matrix of a chain: node 0 the bottom (r_bot to ground), node n the top (r_top
    to the source)."""
    n = len(devs) + 1
    G = np.zeros((n, n))
    for k, (r, _L) in enumerate(devs):
        g = 1 / r
        G[k, k] += g
        G[k + 1, k + 1] += g
        G[k, k + 1] -= g
        G[k + 1, k] -= g
    G[0, 0] += 1 / r_bot
    G[-1, -1] += 1 / r_top
    return G


def solve_network(sz: dict, e: dict, r_p: float, vin: float, vdd: float) -> dict:
    """Both strings by nodal analysis: the taps, TOP, VREF and RB."""
    tc, rc, idx, ia = chains(sz, e)
    G = _chain_matrix(tc, 1e-3, r_p)
    b = np.zeros(len(tc) + 1)
    b[-1] = vin / r_p
    v = np.linalg.solve(G, b)
    out = {n: float(v[k]) for n, k in idx.items() if n != "TOP"}
    out["TOP"] = float(v[-1])
    G = _chain_matrix(rc, e["r_r"], 1e-3)
    b = np.zeros(len(rc) + 1)
    b[-1] = vdd / 1e-3
    v = np.linalg.solve(G, b)
    out["VREF"] = float(v[ia])
    out["RB"] = float(v[0])
    return out


def settle(devs, r_bot, r_top, v_src, c_node, loads, x0, watch, budget, t_clk, t_end, hang=()):
    """Backward Euler (fixed step T_STEP) of a chain from every node at x0: the last time a
    watched node is farther than `budget` from its final value, and the largest distance at
    t_clk. Each device's capacitance is c_node per its length, halved to its two nodes.
    hang: (chain node, resistance, device capacitance, load): a device from that chain node to a
    node of its own holding the load (watched too)."""
    n0 = len(devs) + 1
    n = n0 + len(hang)
    G = np.zeros((n, n))
    G[:n0, :n0] = _chain_matrix(devs, r_bot, r_top)
    C = np.zeros(n)
    for k, (_r, cl) in enumerate(devs):
        C[k] += cl / 2
        C[k + 1] += cl / 2
    for k, c in loads.items():
        C[k] += c
    C[:n0] += c_node
    watch = list(watch)
    for j, (k, r, cd, cl) in enumerate(hang):
        m = n0 + j
        G[k, k] += 1 / r
        G[m, m] += 1 / r
        G[k, m] -= 1 / r
        G[m, k] -= 1 / r
        C[k] += cd / 2
        C[m] += cd / 2 + cl
        watch.append(m)
    b = np.zeros(n)
    b[n0 - 1] = v_src / r_top
    xf = np.linalg.solve(G, b)
    A = np.diag(C / T_STEP) + G
    Ainv = np.linalg.inv(A)
    x = np.full(n, x0)
    last, err_clk = 0.0, None
    steps = int(round(t_end / T_STEP))
    k_clk = int(round(t_clk / T_STEP))
    for s in range(1, steps + 1):
        x = Ainv @ (C / T_STEP * x + b)
        d = max(abs(x[k] - xf[k]) for k in watch)
        if d > budget:
            last = s * T_STEP
        if s == k_clk:
            err_clk = d
    return last, err_clk


NAMED = ("T1", "T2", "T3", "T4", "R1", "R2", "R3", "R4", "VREF", "VDD", "RB", "TOP", "VSS", "VIN", "EN", "GP")


def _cvalue(t: str) -> float:
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    t = t.strip().lower()
    if t and t[-1] in scale:
        return float(t[:-1]) * scale[t[-1]]
    return float(t)


def wiring(netlist: Path, unit_model: str) -> dict:
    """Extracted capacitance per net (every C summed onto both nets, NET.x as NET), the mean over
    the string's unnamed nodes (nets joining unit terminals), and the named nets'."""
    if not Path(netlist).is_file():
        raise ModelError(f"extracted netlist {netlist} does not exist")
    cap: dict = {}
    res_nets: dict = {}
    for line in Path(netlist).read_text().splitlines():
        t = line.split()
        if len(t) >= 4 and t[0][0] in "Cc":
            try:
                v = _cvalue(t[3])
            except ValueError:
                raise ModelError(f"capacitor line not understood: {line.strip()}") from None
            for n in t[1:3]:
                k = n.split(".")[0]
                cap[k] = cap.get(k, 0.0) + v
        elif len(t) >= 5 and t[0][0] in "Xx" and unit_model.lower() in line.lower():
            for n in t[1:3]:
                k = n.split(".")[0]
                res_nets[k] = res_nets.get(k, 0) + 1
    inner = [n for n, cnt in res_nets.items() if cnt == 2 and n.upper() not in NAMED]
    if not inner:
        raise ModelError(f"{netlist}: no string node found")
    return {"node_mean": sum(cap.get(n, 0.0) for n in inner) / len(inner),
            "named": {n: cap.get(n, 0.0) for n in NAMED}}


def prepare(spec: dict, view: str, build_root: Path, sizing_file: Path | None = None) -> dict:
    if view not in ("sch", "pex"):
        raise ModelError(f"view {view!r}: the model knows sch and pex")
    try:
        c = spec["cells"][CELL]
        cond = {k: float(v["value"]) for k, v in c["conditions"].items() if "value" in v}
        budget = float(c["budgets"]["settle_err"]["value"])
    except (KeyError, TypeError, ValueError) as e:
        raise ModelError(f"the specification's qdiv section cannot be read: {e}") from None
    path = Path(sizing_file) if sizing_file else CELLS / CELL / "sizing.json"
    try:
        sz = json.loads(path.read_text())
        thr = [float(x) for x in sz["predicted"]["thresholds_realized_v"]]
        _ = (sz["string"]["segments"], sz["reference"]["segments"], sz["isolation"]["segments"], sz["caps"]["tap_units"],
             sz["caps"]["vref_units"], sz["t_q_s"], sz["t_en_s"], sz["t_clk_s"])
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as e:
        raise ModelError(f"sizing file {path}: {e}") from None
    vins = sorted({cond["vin_settle_lo"], cond["vin_settle_hi"], cond["vin_current_hi"],
                   cond["vin_current_mid"], cond["vin_stress"], *thr})
    return {"spec": spec, "view": view, "build_root": Path(build_root), "sizing": sz, "cond": cond,
            "budget": budget, "thr": thr, "vins": vins, "vdd": cond["vdd"], "cache": {}, "wiring": {}}


def wire(ctx: dict, corner: str) -> dict:
    """The extracted wiring at the corner's RC pair (pex view), zero on the schematic view."""
    if ctx["view"] == "sch":
        return {"node_mean": 0.0, "named": {n: 0.0 for n in NAMED}}
    proc = corner.split("_")[0]
    rc = ctx["spec"]["corners"]["rc_pairs"][proc]
    if rc not in ctx["wiring"]:
        path = ctx["build_root"] / CELL / "pex" / f"{CELL}_pex_{rc}.spice"
        ctx["wiring"][rc] = wiring(path, ctx["sizing"]["strip"]["model"])
    return ctx["wiring"][rc]


def _net(ctx, e, vin, vdd):
    return solve_network(ctx["sizing"], e, e["r_p"][vin], vin, vdd)


def predict(ctx: dict, corner: str, case: str) -> dict:
    try:
        spec_mod.parse_corner(corner, ctx["spec"]["corners"]["processes"])
    except spec_mod.SpecError as ex:
        raise ModelError(f"corner {corner!r}: {ex}") from None
    e = elements(ctx, corner)
    s, cond = ctx["sizing"], ctx["cond"]
    t_q, t_en, t_clk = s["t_q_s"], s["t_en_s"], s["t_clk_s"]
    vdd = cond["vdd"]
    tc, rc, idx, ia = chains(s, e)
    c_tap_mim = s["caps"]["tap_units"] * e["c_m"]
    c_vref_mim = s["caps"]["vref_units"] * e["c_m"]
    if case == "ratios":
        out = {}
        for i in range(4):
            vin = ctx["thr"][i]
            v = _net(ctx, e, vin, vdd)
            r = v[f"T{i + 1}"] / vin
            out[f"ratio{i + 1}"] = r
            # Ri carries no DC current: it sits at VREF
            out[f"thr{i + 1}"] = v["VREF"] / r
            out[f"ref_frac{i + 1}"] = v["VREF"] / vdd
        return out
    w = wire(ctx, corner)
    cpl = e["c_per_um"]
    if case == "settle":
        worst_t, worst_err = 0.0, 0.0
        taps = [idx[f"T{i}"] for i in range(1, 5)]
        loads = {idx[f"T{i}"]: cond["c_tap"] + c_tap_mim + w["named"][f"T{i}"] for i in range(1, 5)}
        for vin in (cond["vin_settle_lo"], cond["vin_settle_hi"]):
            tl, el = settle([(r, cpl * L) for r, L in tc], 1e-3, e["r_p"][vin], vin, w["node_mean"], loads,
                            0.0, taps, ctx["budget"], t_clk, t_en)
            worst_t, worst_err = max(worst_t, tl), max(worst_err, el)
        hang = [(ia, e["r_seg"][g["name"]], cpl * float(g["L"]), cond["c_tap"] + c_tap_mim + w["named"][g["top"]])
                for g in s["isolation"]["segments"]]
        tl, el = settle([(r, cpl * L) for r, L in rc], e["r_r"], 1e-3, vdd, w["node_mean"],
                        {ia: c_vref_mim + w["named"]["VREF"]}, vdd, [], ctx["budget"],
                        t_clk, t_en, hang)
        return {"settle_err_max": max(worst_err, el), "t_settle_max": max(worst_t, tl)}
    c_str = cpl * sum(L for _r, L in tc) + len(tc) * w["node_mean"]

    def lost_charge(vin):
        """Charge the tap string's capacitances lose to VSS while EN is low (the switch open:
        the string discharges through itself for t_q - t_en, backward Euler), which VIN
        supplies again in the next pulse."""
        devs = [(r, cpl * L) for r, L in tc]
        n = len(devs) + 1
        G = _chain_matrix(devs, 1e-3, e["r_p"][vin])
        b = np.zeros(n)
        b[-1] = vin / e["r_p"][vin]
        xf = np.linalg.solve(G, b)
        C = np.zeros(n)
        for k, (_r, cl) in enumerate(devs):
            C[k] += cl / 2
            C[k + 1] += cl / 2
        C += w["node_mean"]
        for i in range(1, 5):
            C[idx[f"T{i}"]] += cond["c_tap"] + c_tap_mim + w["named"][f"T{i}"]
        C[-1] += w["named"]["TOP"]
        Goff = _chain_matrix(devs, 1e-3, 1e15)
        Ainv = np.linalg.inv(np.diag(C / T_STEP) + Goff)
        x = xf.copy()
        for _ in range(int(round((t_q - t_en) / T_STEP))):
            x = Ainv @ (C / T_STEP * x)
        return float(C @ (xf - x))
    c_ref = cpl * sum(L for _r, L in rc) + len(rc) * w["node_mean"]
    if case == "current":
        duty = t_en / t_q
        out = {}
        for key, vin in (("i_vin_avg_3v0", cond["vin_current_hi"]), ("i_vin_avg_2v4", cond["vin_current_mid"])):
            v = _net(ctx, e, vin, vdd)
            i_on = vin / (sum(r for r, _L in tc) + e["r_p"][vin]) + vin / (e["r_pu"] * s["pullup"]["count"] + e["r_n"])
            q = lost_charge(vin) + e["q_g"] / max(ctx["vins"]) * vin
            out[key] = i_on * duty + q / t_q
        v = _net(ctx, e, cond["vin_current_hi"], vdd)
        i_ref = vdd / (sum(r for r, _L in rc) + e["r_r"])
        # VREF, R1..R4 (their loads, MIM and the isolation devices) rise to VDD while EN is low
        c_r = sum(cond["c_tap"] + c_tap_mim + w["named"][g["top"]] + cpl * float(g["L"])
                  for g in s["isolation"]["segments"])
        q_ref = (c_vref_mim + w["named"]["VREF"] + c_r) * (vdd - v["VREF"]) + c_ref * (vdd - v["VREF"]) / 2
        out["i_vdd_avg"] = i_ref * duty + q_ref / t_q
        out["i_vin_leak_3v0"] = 0.0
        return out
    if case == "stress":
        v = _net(ctx, e, cond["vin_stress"], cond["vdd_stress"])
        return {"tap_max": max(v["T1"], cond["vdd_stress"])}
    raise ModelError(f"case {case!r} is not one of qdiv's")
