"""Device figures the qdiv sizing needs, measured with ngspice on the kit's models, per corner.

For each corner token (one ngspice process, `set num_threads=1`, fixed step count):
- rho_p_<v>: on-resistance times width (ohm um) of the thick-oxide input switch
  (pfet_g5v0d10v5, L = 0.5 um), source and body at VIN = v, gate at 0 V, |Vds| = 10 mV,
  for v in the input voltages asked for (1.3 V and each threshold);
- rho_n_hv: the same for the thick-oxide gate pull-down (nfet_g5v0d10v5, L = 0.5 um) with
  its gate at the lowest lower-domain logic level (1.1 V), Vds = 10 mV;
- rho_n_lv: the same for the reference switch (nfet_01v8, L = 0.15 um), gate at 1.1 V;
- r_slope_<w> (ohm/um) and r_off_<w> (ohm) of the res_xhigh_po width bins used: a device's
  resistance is r_slope * L + r_off (two lengths measured, 10 and 100 um, 10 mV across and both
  ends at the substrate's potential, so that the model's voltage and substrate coefficients are 1;
  the sizing applies them itself, covast.sizing.qdiv.res_factor);
- c_mim_per_um2: the capacitance of cap_mim_m3_1 per (W + 0.15)(L + 0.15) (F/um2), from a 1 MHz
  AC run of a 20 x 20 um unit;
- c_res_per_um2: the resistor model's capacitance to the substrate per drawn area (F/um2),
  from a 1 MHz AC run of a 5.73 x 20 um unit with both ends driven;
- cg_p: the input switch's gate charge per width over the swing (F/um) for a gate moving from
  3.0 V to 0 with source, drain and body at 3.0 V.
"""
from __future__ import annotations

import re
import subprocess

from covast import corners
from covast.paths import build_dir

W_TEST = 10.0
L_HV = 0.5
L_LV = 0.15
V_LIN = 0.01
V_EN_MIN = 1.1
V_GATE_SWING = 3.0
RES_BINS = {"5p73": 5.73, "0p35": 0.35}
RES_L = (10.0, 100.0)
V_RES = 0.01
MIM_WL = 20.0
C_TEST_L = 20.0

_NUM = r"([-+0-9.eE]+)"


def _vkey(v: float) -> str:
    return f"{v:.3f}".replace(".", "p")


def deck(models, temp, vins) -> str:
    lines = ["* qdiv device characterisation (covast.sizing.qdiv_devchar)", f'.include "{models}"',
             f".temp {temp!r}"]
    prints = []
    for v in vins:
        k = _vkey(v)
        lines += [f"Vsp{k} sp{k} 0 {v!r}", f"Vdp{k} dp{k} 0 {v - V_LIN!r}",
                  f"XP{k} dp{k} 0 sp{k} sp{k} sky130_fd_pr__pfet_g5v0d10v5 W={W_TEST} L={L_HV}"]
        prints.append(f"let rp_{k}={V_LIN}/i(vdp{k})\nprint rp_{k}")
    lines += ["Ven en 0 {!r}".format(V_EN_MIN),
              f"Vdnh dnh 0 {V_LIN}", f"XNH dnh en 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={W_TEST} L={L_HV}",
              f"Vdnl dnl 0 {V_LIN}", f"XNL dnl en 0 0 sky130_fd_pr__nfet_01v8 W={W_TEST} L={L_LV}"]
    prints += [f"let rnh={V_LIN}/(-i(vdnh))", "print rnh", f"let rnl={V_LIN}/(-i(vdnl))", "print rnl"]
    for b, w in RES_BINS.items():
        for L in RES_L:
            n = f"r{b}_{int(L)}"
            lines += [f"V{n} {n} 0 {V_RES}", f"X{n} {n} 0 0 sky130_fd_pr__res_xhigh_po_{b} W={w} L={L}"]
            prints.append(f"let {n}=-{V_RES}/i(v{n})\nprint {n}")
    lines += ["Vac ac 0 dc 0 ac 1", f"XRC ac ac 0 sky130_fd_pr__res_xhigh_po_5p73 W=5.73 L={C_TEST_L}"]
    lines += ["Vacm acm 0 dc 0 ac 1", f"XCM acm 0 sky130_fd_pr__cap_mim_m3_1 W={MIM_WL} L={MIM_WL}"]
    lines += [f"Vqs qs 0 {V_GATE_SWING}", f"Vqg qg 0 PWL(0 {V_GATE_SWING} 1n 0)",
              f"XPQ qs qg qs qs sky130_fd_pr__pfet_g5v0d10v5 W={W_TEST} L={L_HV}"]
    body = "\n".join(lines)
    return body + f"""
.control
set num_threads=1
op
{chr(10).join(prints)}
ac lin 1 1e6 1e6
let cres = -imag(i(vac))/(2*pi*1e6)
print cres
let cmim = -imag(i(vacm))/(2*pi*1e6)
print cmim
tran 10p 2n 0 10p
let qg = integ(i(vqg))
meas tran qgate find qg at=2n
echo "QDIVCHAR_DONE"
.endc
.end
"""


def parse(text: str, vins) -> dict:
    if "QDIVCHAR_DONE" not in text:
        raise RuntimeError("qdiv device characterisation: ngspice did not reach the end of its script")

    def val(key):
        m = re.findall(rf"^\s*{re.escape(key)}\s*=\s*{_NUM}", text, re.M)
        if not m:
            raise RuntimeError(f"qdiv device characterisation: no value for {key}")
        return float(m[-1])

    out = {f"rho_p_{_vkey(v)}": val(f"rp_{_vkey(v)}") * W_TEST for v in vins}
    out["rho_n_hv"] = val("rnh") * W_TEST
    out["rho_n_lv"] = val("rnl") * W_TEST
    for b in RES_BINS:
        r1, r2 = val(f"r{b}_{int(RES_L[0])}"), val(f"r{b}_{int(RES_L[1])}")
        slope = (r2 - r1) / (RES_L[1] - RES_L[0])
        out[f"r_slope_{b}"] = slope
        out[f"r_off_{b}"] = r1 - slope * RES_L[0]
    out["c_res_per_um2"] = val("cres") / (RES_BINS["5p73"] * C_TEST_L)
    out["c_mim_per_um2"] = val("cmim") / (MIM_WL + 0.15) ** 2
    out["cg_p"] = abs(val("qgate")) / V_GATE_SWING / W_TEST
    for k, x in out.items():
        if k.startswith("r_off"):
            continue
        if not (x > 0):
            raise RuntimeError(f"qdiv device characterisation: {k} = {x} is not positive")
    return out


def characterise(token: str, vins) -> dict:
    c = corners.parse(token)
    run = build_dir() / "sizing" / "qdiv_devchar" / token
    run.mkdir(parents=True, exist_ok=True)
    models = corners.model_include(c.process, build_dir())
    (run / "devchar.sp").write_text(deck(models, c.temp, vins))
    proc = subprocess.run(["ngspice", "-b", "devchar.sp"], cwd=run, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=300)
    text = proc.stdout + proc.stderr
    (run / "ngspice.out").write_text(text)
    if proc.returncode != 0:
        raise RuntimeError(f"qdiv device characterisation at {token}: ngspice exit {proc.returncode}")
    return parse(text, vins)


def characterise_all(tokens, vins) -> dict:
    return {t: characterise(t, vins) for t in tokens}


def rho_p(dev: dict, v: float) -> float:
    """The input switch's on-resistance x width at VIN = v (one of the measured points)."""
    k = f"rho_p_{_vkey(v)}"
    if k not in dev:
        raise KeyError(f"no input-switch figure at VIN = {v} V")
    return dev[k]
