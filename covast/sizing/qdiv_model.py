"""Independent model of the quantizer's divider (`qdiv`): hand analysis of every bench figure.

It shares no code with the bench (covast/benches/qdiv.py) or its measures, nor with the sizing's
equations: it reads the specification (the cell's conditions and budgets), the sizing file
(counts, sizes, timing) and the element values it measures itself, per corner, with one small
ngspice run of single devices (`element_deck`): one string unit and one pull-up strip (DC
resistance and, by a 1 MHz AC run with both ends driven, the capacitance to the substrate),
the input switch at its drawn size at each VIN the figures need (gate at 0 V, 10 mV across),
the reference switch and the gate pull-down at their drawn sizes with the gate at VDD, the
input switch's gate charge over a VIN swing.

- Ratios (case ratios): the resistor network solved by nodal analysis (numpy): VIN - R_p(VIN)
  - TOP - N units - VSS, taps n_i units above VSS; VDD - (M - a) units - VREF - a units - RB -
  R_r - VSS. Pulse i is at the sizing's realized threshold i; ratio_i = V(Ti) / VIN, vref_frac =
  VREF / VDD, thr_i = VREF / ratio_i.
- Settling (case settle): at each VIN level the taps start at 0 V (EN low) and move to the
  network's solution; the string is a distributed RC line (R_str, C_str) between two held
  ends, its slowest mode tau1 = R_str C_str / pi^2, excited with amplitude (2/pi) VIN sin(pi x)
  at the tap at fraction x; each tap's lumped load adds R_th C_tap. The time to come within
  the settling budget: t_edge / 2 + tau ln(amplitude / budget), the worst node and level;
  settle_err_max: the tail left at t_clk.
- Currents (case current): over a clock period, EN high for t_en: VIN / (R_str + R_p) and
  VIN / (R_pu + R_n) for t_en / t_q, plus the charge drawn from VIN each period: the string's
  capacitance charged to half of VIN on average, the taps' loads to their values, the input
  switch's gate charged back to VIN through the pull-up. VDD: VDD / (M R_u + R_r) for the same
  fraction plus VREF's load recharged from its on-value to VDD. EN low: no current path (the
  switch's gate at VIN): the model predicts 0.
- Stress (case stress): the largest of T1's value at VIN 3.0 V (EN high) and VREF with EN low
  (VDD).
- Extracted view: the wiring's capacitance from the extracted netlist of the corner's RC pair
  (every capacitor summed onto both of its nets, a node NET.x counted as NET): each string
  node's mean extra capacitance (the nets between two units that carry no name of the cell)
  is added to the unit's, each tap's and VREF's own to its load. The schematic view has none.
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


class ModelError(RuntimeError):
    """The model cannot predict."""


# --------------------------------------------------------------------------- element values
def element_deck(models: Path, temp: float, sz: dict, vins: list[float], vdd: float) -> str:
    u, pu, d = sz["unit"], sz["pullup"], sz["devices"]
    mp, mn, mr = d["MP"], d["MN"], d["MR"]

    def w(x):
        return float(x["w_finger"]) * int(x["nf"])

    lines = ["* qdiv independent model: element values", f'.include "{models}"', f".temp {temp!r}",
             f"Vu u 0 1", f"XU u 0 0 {u['model']} L={u['L']}",
             f"Vp p 0 1", f"XPU p 0 0 {pu['model']} L={pu['L']}",
             "Vc c 0 dc 0 ac 1", f"XC c c 0 {u['model']} L={u['L']}",
             f"Ven en 0 {vdd!r}",
             f"Vdr dr 0 {V_LIN}", f"XR dr en 0 0 {mr['model']} W={w(mr)} L={mr['L']} nf={mr['nf']}",
             f"Vdn dn 0 {V_LIN}", f"XN dn en 0 0 {mn['model']} W={w(mn)} L={mn['L']} nf={mn['nf']}"]
    prints = ["let r_u = -1/i(vu)", "print r_u", "let r_pu = -1/i(vp)", "print r_pu",
              f"let r_r = {V_LIN}/(-i(vdr))", "print r_r", f"let r_n = {V_LIN}/(-i(vdn))", "print r_n"]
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
    e = {"r_u": _val(text, "r_u"), "r_pu": _val(text, "r_pu"), "r_r": _val(text, "r_r"),
         "r_n": _val(text, "r_n"), "c_u": _val(text, "c_u"), "q_g": abs(_val(text, "q_g")),
         "r_p": {v: _val(text, f"r_p{k}") for k, v in enumerate(ctx["vins"])}}
    for k, v in e.items():
        if k != "r_p" and not (v > 0 and math.isfinite(v)):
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


def solve_network(N: int, taps, M: int, a: int, r_u: float, r_p: float, r_r: float, vin: float,
                  vdd: float) -> dict:
    """Both strings by nodal analysis: the taps, TOP, VREF and RB."""
    g = 1.0 / r_u
    vss, vinn, vddn = ("fixed", 0.0), ("fixed", vin), ("fixed", vdd)
    # tap string: free node k-1 is k units above VSS (k = 1..N; k = N is TOP)
    br = [((k - 2) if k > 1 else vss, k - 1, g) for k in range(1, N + 1)] + [(N - 1, vinn, 1.0 / r_p)]
    v = _solve(N, br)
    out = {f"T{i + 1}": float(v[t - 1]) for i, t in enumerate(taps)}
    out["TOP"] = float(v[N - 1])
    # reference string: free node k is k units above RB (k = 0..M-1), VDD M units above
    br = [(vss, 0, 1.0 / r_r)] + [(k, (k + 1) if k + 1 < M else vddn, g) for k in range(M)]
    v = _solve(M, br)
    out["VREF"] = float(v[a])
    out["RB"] = float(v[0])
    return out


NAMED = ("T1", "T2", "T3", "T4", "VREF", "VDD", "RB", "TOP", "VSS", "VIN", "EN", "GP", "J")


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
        _ = (sz["string"]["N"], sz["string"]["taps"], sz["reference"]["M"], sz["reference"]["a"],
             sz["t_q_s"], sz["t_en_s"], sz["t_clk_s"])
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
        ctx["wiring"][rc] = wiring(path, ctx["sizing"]["unit"]["model"])
    return ctx["wiring"][rc]


def _net(ctx, e, vin, vdd):
    s = ctx["sizing"]
    return solve_network(s["string"]["N"], s["string"]["taps"], s["reference"]["M"], s["reference"]["a"],
                         e["r_u"], e["r_p"][vin], e["r_r"], vin, vdd)


def predict(ctx: dict, corner: str, case: str) -> dict:
    try:
        spec_mod.parse_corner(corner, ctx["spec"]["corners"]["processes"])
    except spec_mod.SpecError as ex:
        raise ModelError(f"corner {corner!r}: {ex}") from None
    e = elements(ctx, corner)
    s, cond = ctx["sizing"], ctx["cond"]
    N, taps, M, a = s["string"]["N"], s["string"]["taps"], s["reference"]["M"], s["reference"]["a"]
    t_q, t_en, t_clk = s["t_q_s"], s["t_en_s"], s["t_clk_s"]
    vdd = cond["vdd"]
    if case == "ratios":
        out = {}
        for i in range(4):
            vin = ctx["thr"][i]
            v = _net(ctx, e, vin, vdd)
            r = v[f"T{i + 1}"] / vin
            out[f"ratio{i + 1}"] = r
            out[f"thr{i + 1}"] = v["VREF"] / r
        out["vref_frac"] = _net(ctx, e, ctx["thr"][0], vdd)["VREF"] / vdd
        return out
    w = wire(ctx, corner)
    c_node = e["c_u"] + w["node_mean"]
    if case == "settle":
        r_str = N * e["r_u"]
        c_str = N * c_node
        tau1 = r_str * c_str / math.pi ** 2
        worst_t, worst_err = 0.0, 0.0
        for vin in (cond["vin_settle_lo"], cond["vin_settle_hi"]):
            v = _net(ctx, e, vin, vdd)
            rp = e["r_p"][vin]
            for i, n in enumerate(taps):
                x = n / N
                top = (N - n) * e["r_u"] + rp
                r_th = top * n * e["r_u"] / (top + n * e["r_u"])
                tau = tau1 + r_th * (cond["c_tap"] + w["named"][f"T{i + 1}"])
                amp = 2 / math.pi * vin * math.sin(math.pi * x)
                t_s = T_EDGE / 2 + tau * math.log(max(amp / ctx["budget"], 1.0))
                worst_t = max(worst_t, t_s)
                worst_err = max(worst_err, amp * math.exp(-(t_clk - T_EDGE / 2) / tau))
            # VREF: the reference string's own line and its load
            r_ref = M * e["r_u"]
            tau_r = r_ref * M * c_node / math.pi ** 2 + \
                (a * e["r_u"] + e["r_r"]) * (M - a) * e["r_u"] / (r_ref + e["r_r"]) * (cond["c_vref"] + w["named"]["VREF"])
            amp_r = vdd - v["VREF"]
            worst_t = max(worst_t, T_EDGE / 2 + tau_r * math.log(max(amp_r / ctx["budget"], 1.0)))
        return {"settle_err_max": worst_err, "t_settle_max": worst_t}
    if case == "current":
        duty = t_en / t_q
        c_tap = cond["c_tap"]
        out = {}
        for key, vin in (("i_vin_avg_3v0", cond["vin_current_hi"]), ("i_vin_avg_2v4", cond["vin_current_mid"])):
            v = _net(ctx, e, vin, vdd)
            i_on = vin / (N * e["r_u"] + e["r_p"][vin]) + vin / (e["r_pu"] * s["pullup"]["count"] + e["r_n"])
            q = (N * c_node) * vin / 2 + sum((c_tap + w["named"][f"T{i}"]) * v[f"T{i}"] for i in range(1, 5)) \
                + e["q_g"] / max(ctx["vins"]) * vin + w["named"]["TOP"] * v["TOP"]
            out[key] = i_on * duty + q / t_q
        v = _net(ctx, e, cond["vin_current_hi"], vdd)
        i_ref = vdd / (M * e["r_u"] + e["r_r"])
        q_ref = (cond["c_vref"] + w["named"]["VREF"]) * (vdd - v["VREF"]) + M * c_node * (vdd - v["VREF"]) / 2
        out["i_vdd_avg"] = i_ref * duty + q_ref / t_q
        out["i_vin_leak_3v0"] = 0.0
        return out
    if case == "stress":
        v = _net(ctx, e, cond["vin_stress"], cond["vdd_stress"])
        return {"tap_max": max(v["T1"], cond["vdd_stress"])}
    raise ModelError(f"case {case!r} is not one of qdiv's")
