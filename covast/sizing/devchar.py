"""Device figures the sizing code needs, measured with ngspice on the kit's models.

For each corner token it measures, for the 1.8 V switches at the gate drive they get
in a 1.2 V domain (|Vgs| = 1.2 V, body tied to source):
- rho_n, rho_p: on-resistance times width (ohm*um) at |Vds| = 50 mV, L = 0.15 um;
- cg_n, cg_p: gate charge per unit width divided by the swing (F/um), for a full
  1.2 V gate swing with drain, source and body on one rail (the charge the driver
  delivers every cycle, so the switching loss is cg * W * V^2 * f).

One ngspice process per corner, `set num_threads=1`, fixed step count.
"""
from __future__ import annotations

import json
import re
import subprocess
from pathlib import Path

from covast import corners
from covast.paths import build_dir

W_TEST = 10.0      # um, one test device per kind
L_SW = 0.15        # um
V_DRIVE = 1.2      # V, one domain
V_DS = 0.05        # V, linear region

DECK = """* device characterisation for the sizing code
.include {models}
.temp {temp}
* on-resistance, n: gate at V_DRIVE, source/body at 0
Vdn dn 0 {vds}
Vgn gn 0 {vdrive}
XN1 dn gn 0 0 sky130_fd_pr__nfet_01v8 W={w} L={l}
* on-resistance, p: source/body at V_DRIVE, gate at 0
Vsp sp 0 {vdrive}
Vdp dp 0 {vdp}
XP1 dp 0 sp sp sky130_fd_pr__pfet_01v8 W={w} L={l}
* gate charge, n: d=s=b=0, gate ramps 0 -> V_DRIVE
Vqn qn 0 PWL(0 0 100p {vdrive})
XN2 0 qn 0 0 sky130_fd_pr__nfet_01v8 W={w} L={l}
* gate charge, p: d=s=b=V_DRIVE, gate ramps V_DRIVE -> 0
Vqs qs 0 {vdrive}
Vqp qp 0 PWL(0 {vdrive} 100p 0)
XP2 qs qp qs qs sky130_fd_pr__pfet_01v8 W={w} L={l}
.control
set num_threads=1
op
let rn = v(dn)/(-i(vdn))
let rp = ({vdrive}-v(dp))/(i(vdp))
print rn rp
tran 1p 1n
let qn_tot = integ(-i(vqn))
let qp_tot = integ(i(vqp))
meas tran qn find qn_tot at=1n
meas tran qp find qp_tot at=1n
echo "DEVCHAR_DONE"
.endc
.end
"""

_NUM = r"([-+0-9.eE]+)"


def parse_output(text: str) -> dict:
    """Read rn, rp, qn, qp from ngspice's printout. Anything missing is an error."""
    out = {}
    for key in ("rn", "rp", "qn", "qp"):
        m = re.findall(rf"^\s*{key}\s*=\s*{_NUM}", text, re.M)
        if not m:
            raise RuntimeError(f"device characterisation: no value for {key} in ngspice output")
        out[key] = float(m[-1])
    if "DEVCHAR_DONE" not in text:
        raise RuntimeError("device characterisation: ngspice did not reach the end of its script")
    return out


def characterise(token: str) -> dict:
    c = corners.parse(token)
    process, temp = c.process, c.temp
    run = build_dir() / "sizing" / "devchar" / token
    run.mkdir(parents=True, exist_ok=True)
    models = corners.model_include(process, build_dir())
    deck = DECK.format(models=models, temp=temp, vds=V_DS, vdrive=V_DRIVE,
                       vdp=V_DRIVE - V_DS, w=W_TEST, l=L_SW)
    (run / "devchar.sp").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", "devchar.sp"], cwd=run, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL, timeout=300)
    text = proc.stdout + proc.stderr
    (run / "ngspice.out").write_text(text)
    if proc.returncode != 0:
        raise RuntimeError(f"device characterisation at {token}: ngspice exit {proc.returncode}")
    v = parse_output(text)
    res = {
        "rho_n": v["rn"] * W_TEST,
        "rho_p": v["rp"] * W_TEST,
        "cg_n": v["qn"] / V_DRIVE / W_TEST,
        "cg_p": v["qp"] / V_DRIVE / W_TEST,
    }
    for k, x in res.items():
        if not (x > 0):
            raise RuntimeError(f"device characterisation at {token}: {k} = {x} is not positive")
    return res


def characterise_all(tokens) -> dict:
    return {t: characterise(t) for t in tokens}


# --------------------------------------------------------------------------- switch figures
# The figures the independent model of a switched-capacitor cell needs (see the cell's model
# module), measured on the devices at their drawn sizes. One ngspice run per corner and set of
# sizes; the result is cached in the build folder under a name made from the deck's own text, so a
# change of sizes, frequency or models makes a new run.
V_DOMAINS = (1.1, 1.2, 1.3)   # V, gate drives (= domain voltages) the on-conductance is measured at
V_LIN = 0.01                  # V, drain-source voltage of the on-conductance measurement
N_DRV_PERIODS = 4             # periods of the driver chain's transient; the last one is measured

MODEL_DECK = """* switch and driver figures for the independent model of a switched-capacitor cell
.include {models}
.temp {temp}
{body}
.control
set num_threads=1
op
{op_prints}
tran {t_step} {t_stop} 0 {t_step}
{tran_meas}
echo "MODELCHAR_DONE"
.endc
.end
"""


def diffusion(w: float, nf: int) -> str:
    """Drain and source geometry as the kit's schematic symbols default it (0.29 um diffusion
    beyond the gate, the source on the outer fingers)."""
    wf = w / nf
    ad = int((nf + 1) / 2) * wf * 0.29
    as_ = int((nf + 2) / 2) * wf * 0.29
    pd = 2 * int((nf + 1) / 2) * (wf + 0.29)
    ps = 2 * int((nf + 2) / 2) * (wf + 0.29)
    return f"L={L_SW} W={w:g} nf={nf} ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g} nrd={0.29 / w:.6g} nrs={0.29 / w:.6g}"


def _dev(kind: str, w: float, nf: int) -> str:
    return f"sky130_fd_pr__{kind}_01v8 {diffusion(w, nf)}"


def model_deck(models: Path, temp: float, sw: dict, drv: dict, f_sw: float, t_dead: float,
               t_edge: float, v_dom: float = V_DRIVE) -> str:
    """The deck: sw = {'n': (W, nf), 'p': (W, nf)} the switches; drv = {'INV1N': (W, nf), ...} the
    driver chain (INV1 drives the pFET switch's gate and INV2, INV2 drives the nFET switch's)."""
    (wn, nfn), (wp, nfp) = sw["n"], sw["p"]
    b, prints = [], []
    for k, v in enumerate(V_DOMAINS):
        # on-conductance, n: gate at v, source and body at 0, drain at V_LIN
        b += [f"Vdn{k} dn{k} 0 {V_LIN}", f"Vgn{k} gn{k} 0 {v}", f"XN{k} dn{k} gn{k} 0 0 {_dev('nfet', wn, nfn)}"]
        # on-conductance, p: source and body at v, gate at 0, drain at v - V_LIN
        b += [f"Vsp{k} sp{k} 0 {v}", f"Vdp{k} dp{k} 0 {v - V_LIN}", f"XP{k} dp{k} 0 sp{k} sp{k} {_dev('pfet', wp, nfp)}"]
        prints += [f"let gn{k} = -i(vdn{k})/{V_LIN}", f"let gp{k} = i(vdp{k})/{V_LIN}",
                   f'echo "MODELCHAR g_on_n_{k} $&gn{k}"', f'echo "MODELCHAR g_on_p_{k} $&gp{k}"']
    # off current at |Vds| = v_dom, gate at the source
    b += [f"Vlon lon 0 {v_dom}", f"XLN lon 0 0 0 {_dev('nfet', wn, nfn)}",
          f"Vlsp lsp 0 {v_dom}", f"Vlop lop 0 0", f"XLP lop lsp lsp lsp {_dev('pfet', wp, nfp)}"]
    prints += ["let ioffn = -i(vlon)", "let ioffp = i(vlop)",
               'echo "MODELCHAR i_off_n $&ioffn"', 'echo "MODELCHAR i_off_p $&ioffp"']
    # drain charge of an off switch over a v_dom swing (gate, source and body on one rail)
    b += [f"Vqdn qdn 0 PWL(0 0 1n {v_dom})", f"XQN qdn 0 0 0 {_dev('nfet', wn, nfn)}",
          f"Vqsp qsp 0 {v_dom}", f"Vqdp qdp 0 PWL(0 {v_dom} 1n 0)", f"XQP qdp qsp qsp qsp {_dev('pfet', wp, nfp)}"]
    # one driver chain in a domain of v_dom: INV1 -> gb (pFET switch gate, INV2), INV2 -> g (nFET switch gate)
    t_per = 1.0 / f_sw
    t_half = t_per / 2
    b += [f"Vdd vdd 0 {v_dom}",
          f"Vin in 0 PULSE({v_dom} 0 {t_half - t_dead - t_edge / 2:.6g} {t_edge:.6g} {t_edge:.6g} "
          f"{t_half + t_dead - t_edge:.6g} {t_per:.6g})",
          f"XI1N gb in 0 0 {_dev('nfet', *drv['INV1N'])}", f"XI1P gb in vdd vdd {_dev('pfet', *drv['INV1P'])}",
          f"XI2N g gb 0 0 {_dev('nfet', *drv['INV2N'])}", f"XI2P g gb vdd vdd {_dev('pfet', *drv['INV2P'])}",
          f"XSP vdd gb vdd vdd {_dev('pfet', wp, nfp)}", f"XSN 0 g 0 0 {_dev('nfet', wn, nfn)}"]
    t_stop = N_DRV_PERIODS * t_per
    t_a = (N_DRV_PERIODS - 1) * t_per
    tran = ["let qdn_t = integ(-i(vqdn))", "let qdp_t = integ(i(vqdp))",
            "meas tran qdn find qdn_t at=1n", "meas tran qdp find qdp_t at=1n",
            f"meas tran idrv avg i(vdd) from={t_a:.6g} to={t_stop:.6g}",
            "let pin_t = -v(in)*i(vin)",
            f"meas tran pin avg pin_t from={t_a:.6g} to={t_stop:.6g}",
            "let idrv_a = -idrv",
            # switch-gate delays from the input's 50 % point to the gate's, in the last period:
            # the input rises at (N-1) T (its rise N-1), the pFET switch's gate (INV1) falls and
            # the nFET switch's (INV2) rises; the input falls T/2 - t_dead later (its fall N)
            f"meas tran d_p_on trig v(in) val={v_dom / 2} rise={N_DRV_PERIODS - 1} "
            f"targ v(gb) val={v_dom / 2} fall={N_DRV_PERIODS - 1}",
            f"meas tran d_n_on trig v(in) val={v_dom / 2} rise={N_DRV_PERIODS - 1} "
            f"targ v(g) val={v_dom / 2} rise={N_DRV_PERIODS - 1}",
            f"meas tran d_p_off trig v(in) val={v_dom / 2} fall={N_DRV_PERIODS} "
            f"targ v(gb) val={v_dom / 2} rise={N_DRV_PERIODS}",
            f"meas tran d_n_off trig v(in) val={v_dom / 2} fall={N_DRV_PERIODS} "
            f"targ v(g) val={v_dom / 2} fall={N_DRV_PERIODS}",
            'echo "MODELCHAR d_p_on $&d_p_on"', 'echo "MODELCHAR d_n_on $&d_n_on"',
            'echo "MODELCHAR d_p_off $&d_p_off"', 'echo "MODELCHAR d_n_off $&d_n_off"',
            'echo "MODELCHAR q_d_n $&qdn"', 'echo "MODELCHAR q_d_p $&qdp"',
            'echo "MODELCHAR i_drv $&idrv_a"', 'echo "MODELCHAR p_in $&pin"']
    return MODEL_DECK.format(models=models, temp=temp, body="\n".join(b), op_prints="\n".join(prints),
                             t_step=f"{t_edge / 4:.6g}", t_stop=f"{t_stop:.6g}", tran_meas="\n".join(tran))


MODEL_KEYS = tuple([f"g_on_{t}_{k}" for k in range(len(V_DOMAINS)) for t in "np"]
                   + ["i_off_n", "i_off_p", "q_d_n", "q_d_p", "i_drv", "p_in",
                      "d_p_on", "d_n_on", "d_p_off", "d_n_off"])


def parse_model_output(text: str) -> dict:
    """Every MODELCHAR value, each exactly once and finite; the end sentinel. Anything else is an error."""
    out = {}
    for m in re.finditer(r"^MODELCHAR\s+(\S+)\s+(\S+)\s*$", text, re.M):
        k, v = m.group(1), m.group(2)
        if k in out:
            raise RuntimeError(f"model characterisation: {k} printed twice")
        try:
            out[k] = float(v)
        except ValueError:
            raise RuntimeError(f"model characterisation: {k} = {v!r} is not a number") from None
    missing = [k for k in MODEL_KEYS if k not in out]
    if missing:
        raise RuntimeError(f"model characterisation: no value for {', '.join(missing)} in ngspice output")
    if "MODELCHAR_DONE" not in text:
        raise RuntimeError("model characterisation: ngspice did not reach the end of its script")
    return out


def characterise_model(token: str, sw: dict, drv: dict, f_sw: float, t_dead: float, t_edge: float,
                       v_dom: float = V_DRIVE) -> dict:
    """Switch and driver figures at one corner for the given sizes (cached per corner in the build
    folder). Returns: v_domains, g_on_n / g_on_p (S, one per domain voltage), i_off_n / i_off_p (A at
    |Vds| = v_dom), c_d_n / c_d_p (F: drain charge of the off switch over v_dom, divided by v_dom),
    i_drv (A: one driver chain's mean supply current at f_sw, with its switch gates as load),
    p_in (W: the mean power the chain's input source delivers), delay {p_on, p_off, n_on, n_off} (s:
    from the chain input's 50 % point to the 50 % point of the pFET switch's gate, driven by INV1,
    and of the nFET switch's gate, driven by INV2, as the switch turns on and off)."""
    import hashlib
    import math
    c = corners.parse(token)
    models = corners.model_include(c.process, build_dir())
    deck = model_deck(models, c.temp, sw, drv, f_sw, t_dead, t_edge, v_dom)
    key = hashlib.sha256(deck.encode()).hexdigest()[:16]
    run = build_dir() / "sizing" / "modelchar" / token
    run.mkdir(parents=True, exist_ok=True)
    cache = run / f"{key}.json"
    if cache.is_file():
        try:
            return json.loads(cache.read_text())
        except json.JSONDecodeError:
            cache.unlink()
    (run / f"{key}.sp").write_text(deck)
    # the bench's device settings: nf > 1 devices need ngbehavior=hsa (read before the deck)
    (run / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    proc = subprocess.run(["ngspice", "-b", f"{key}.sp"], cwd=run, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=600)
    text = proc.stdout + proc.stderr
    (run / f"{key}.out").write_text(text)
    if proc.returncode != 0:
        raise RuntimeError(f"model characterisation at {token}: ngspice exit {proc.returncode}")
    v = parse_model_output(text)
    res = {
        "corner": token, "v_domains": list(V_DOMAINS), "v_dom": v_dom,
        "g_on_n": [v[f"g_on_n_{k}"] for k in range(len(V_DOMAINS))],
        "g_on_p": [v[f"g_on_p_{k}"] for k in range(len(V_DOMAINS))],
        "i_off_n": v["i_off_n"], "i_off_p": v["i_off_p"],
        "c_d_n": v["q_d_n"] / v_dom, "c_d_p": v["q_d_p"] / v_dom,
        "i_drv": v["i_drv"], "p_in": v["p_in"],
        "delay": {"p_on": v["d_p_on"], "p_off": v["d_p_off"], "n_on": v["d_n_on"], "n_off": v["d_n_off"]},
    }
    for k in ("g_on_n", "g_on_p"):
        if not all(math.isfinite(x) and x > 0 for x in res[k]):
            raise RuntimeError(f"model characterisation at {token}: {k} = {res[k]} not all positive")
    for k in ("i_off_n", "i_off_p", "c_d_n", "c_d_p", "i_drv"):
        if not (math.isfinite(res[k]) and res[k] > 0):
            raise RuntimeError(f"model characterisation at {token}: {k} = {res[k]} is not positive")
    for k, x in res["delay"].items():
        if not (math.isfinite(x) and 0 < x < 0.25 / f_sw):
            raise RuntimeError(f"model characterisation at {token}: switch-gate delay {k} = {x} s is not "
                               f"between 0 and a quarter period")
    if not math.isfinite(res["p_in"]):
        raise RuntimeError(f"model characterisation at {token}: p_in is not a number")
    cache.write_text(json.dumps(res, indent=1) + "\n")
    return res


if __name__ == "__main__":
    import sys
    toks = sys.argv[1:] or ["tt_27"]
    print(json.dumps(characterise_all(toks), indent=1))
