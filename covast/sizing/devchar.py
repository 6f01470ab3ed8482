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


if __name__ == "__main__":
    import sys
    toks = sys.argv[1:] or ["tt_27"]
    print(json.dumps(characterise_all(toks), indent=1))
