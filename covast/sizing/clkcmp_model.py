"""Independent model of the clocked comparator (`clkcmp`): every figure of its bench predicted by
other means than the bench's (no transient of the comparator, no bisection, no code shared with
covast.benches.clkcmp or its measures).

- offset (case offset_mc): the Pelgrom fit of the sizing (cells/clkcmp/sizing.json, "pelgrom":
  the input pair's coefficient A from the sizing's Monte Carlo of device pairs, the latch devices'
  measured sigmas and their sensitivities G): sigma = sqrt((A / sqrt(W L))^2 + (G_n s_n)^2 +
  (G_p s_p)^2); mean 0 and hysteresis 0 (a symmetric circuit whose SR latch loads both outputs
  alike); offset_3sig = 3 sigma; n_draws the count of the Monte Carlo set's CI form.
- decision time (case decision, VDD = vdd_decision): a small-signal model of the StrongARM's
  phases from operating-point values of the devices at their drawn sizes (one ngspice run per
  corner of separate device test circuits, each device biased by ideal sources):
    integration: the pair's current I1 per side (tail on, inputs at vcm, drains at VDD)
    discharges XP/XN until the latch nFETs conduct, t_a = C_X Vth_n / I1, then the outputs down
    to the latch inverter's threshold V_M, t_b = C_O (VDD - V_M) / I1; the differential current
    gm1 dVin over t_a + t_b leaves dV0 = gm1 dVin (t_a + t_b) / (C_X + C_O);
    regeneration: tau = C_O / (gm_n + gm_p) at V_M, t_c = tau ln(max(1, (VDD/2) / dV0));
    SR latch: the NAND pFET lifts its output to VDD/2, t_d = Q_L(VDD/2) / I_p.
  C_X, C_O, Q_L are charges the test circuits draw when a node is ramped (each node with the
  devices the schematic hangs on it, their other terminals at the reset phase's levels, plus the
  output load c_out); the decision time is t_a + t_b + t_c + t_d.
- energy (case energy, VDD = vdd): switched charge times VDD: each decision empties XP, XN and
  the tail node, one StrongARM output and toggles one SR-latch output (with c_out); the reset
  refills them from VDD. Q_R: the charge a test circuit of the X/tail network (RSTI pFETs, the
  pair, tail and dummy off, latch nFETs) draws when reset from empty (the pair's channel in
  triode included); Q_O, Q_L: node ramps as above. E = VDD (Q_R + Q_O + Q_L).
- kickback (case kickback): charge sharing on a floating input: an input pair device's gate left
  floating (the source impedance is far slower than the clock edge) while, at the decision edge,
  its source falls from V_T0 to 0 and its drain from VDD to 0, and, at the reset edge, the
  reverse; the kick is the larger move of the gate from vcm.
- function: rail-to-rail CMOS outputs: function_level 1, function_errors 0.
- extracted view: the wiring capacitance of XP/XN, SETB/RSTB, OUTP/OUTN, TAIL and INP/INN (every
  capacitor of the extracted netlist at the corner's RC pair touching the net) is added on the test
  circuits' nodes of those nets; everything else as on the schematic view.

API: prepare(spec, view, build_root) -> ctx; predict(ctx, corner, case) -> {figure: value};
ModelError for anything it cannot predict. Device runs are cached per corner and supply in the
build folder under a name made from the deck's text.
"""
from __future__ import annotations

import hashlib
import json
import math
import re
import subprocess
from pathlib import Path

from covast import corners as corners_mod
from covast import paths
from covast import spec as spec_mod

CELL = "clkcmp"
SIZING_FILE = paths.CELLS / CELL / "sizing.json"
CELL_SPEC = paths.SPEC_DIR / "cells" / f"{CELL}.yaml"
RAMP = 2e-9          # s, node ramps of the charge measurements
HOLD = 2e-9          # s, held after the ramp
T_TAIL = 20e-9       # s, the tail node's charging window (the bench's reset phase)
T_PRE = 5e-9         # s, the X/tail network emptied before its reset
V_REG = 0.75         # outputs' level (fraction of VDD) where the latch's gm is taken
DV_DIFF = 5e-3       # V, the output difference of the differential transconductance's test
TIMEOUT_S = 600      # hang guard of one device run; reaching it is a ModelError


class ModelError(RuntimeError):
    """A prediction cannot be made."""


# --------------------------------------------------------------------------- inputs
def _cell(spec: dict) -> dict:
    if isinstance(spec, dict) and CELL in spec.get("cells", {}):
        return spec["cells"][CELL]
    try:
        return spec_mod.strict_yaml(CELL_SPEC.read_text(), str(CELL_SPEC))[CELL]
    except (OSError, spec_mod.SpecError, KeyError, TypeError) as e:
        raise ModelError(f"no specification section for {CELL}: {e}") from None


def prepare(spec: dict, view: str, build_root: Path, sizing_file: Path | None = None) -> dict:
    if view not in ("sch", "pex"):
        raise ModelError(f"view {view!r}: the model knows sch and pex")
    c = _cell(spec)
    try:
        cond = {k: float(v["value"]) for k, v in c["conditions"].items()}
        mc = spec_mod.monte_carlo(spec, c["monte_carlo"])
        n_ci = int(mc["count"]["ci"])
    except (KeyError, TypeError, ValueError) as e:
        raise ModelError(f"conditions of {CELL} cannot be read: {e}") from None
    try:
        sz = json.loads(Path(sizing_file or SIZING_FILE).read_text())
        devs, pel = sz["devices"], sz["pelgrom"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as e:
        raise ModelError(f"sizing file cannot be read: {e}") from None
    return {"spec": spec, "view": view, "build_root": Path(build_root), "cond": cond, "devs": devs,
            "pelgrom": pel, "n_ci": n_ci, "cache": {}}


# --------------------------------------------------------------------------- offset
def offset_sigma(devs: dict, pel: dict) -> float:
    d = devs["PAIR"]
    area = float(d["w_finger"]) * int(d["nf"]) * float(d["L"])
    if area <= 0:
        raise ModelError("pair area is not positive")
    s_pair = float(pel["a_pair_v_um"]) / math.sqrt(area)
    s_n = float(pel["g_latn"]) * float(pel["sigma_latn_v"])
    s_p = float(pel["g_latp"]) * float(pel["sigma_latp_v"])
    return math.sqrt(s_pair ** 2 + s_n ** 2 + s_p ** 2)


# --------------------------------------------------------------------------- device runs
def _m(d: dict, model_only=False):
    w = float(d["w_finger"]) * int(d["nf"])
    return f"{d['model']} W={w!r} L={float(d['L'])!r} nf={int(d['nf'])}"


def device_deck(devs: dict, vdd: float, vcm: float, c_out: float, temp: float,
                par: dict | None = None) -> tuple[str, list]:
    """Test circuits of the devices (ideal sources only); returns (deck, printed names). par: the
    extracted view's wiring capacitance (F) of the nets X (XP/XN), O (SETB/RSTB), L (OUTP/OUTN),
    T (TAIL) and IN (INP/INN), added on the test circuits' nodes of those nets (none on the
    schematic view)."""
    par_in = par
    par = {k: float((par or {}).get(k, 0.0)) for k in ("X", "O", "L", "T", "IN", "M")}
    # a group's nets move together while the tail empties them: the capacitance between them is
    # not charged then (it enters the regeneration's differential capacitance, decision_time)
    for k, kc in (("X", "XC"), ("O", "OC"), ("L", "LC"), ("IN", "INC")):
        par[k] = max(0.0, par[k] - float((par_in or {}).get(kc, 0.0)))
    P, T, LN, LP = devs["PAIR"], devs["TAIL"], devs["LATN"], devs["LATP"]
    RO, RI, NN, NP, DM = devs["RSTO"], devs["RSTI"], devs["NANDN"], devs["NANDP"], devs["DUM"]
    L = [f"* {CELL} independent model: device test circuits", ".include @MODELS@", f".temp {temp!r}",
         f"Vdd vdd 0 {vdd!r}", f"Vcm cm 0 {vcm!r}", f"Vhalf half 0 {vdd / 2!r}",
         # integration: tail on, both pair devices, drains held at VDD by sense sources
         f"Vda da 0 {vdd!r}", f"Vdb db 0 {vdd!r}",
         f"XTI ti vdd 0 0 {_m(T)}", f"XPA da cm ti 0 {_m(P)}", f"XPB db cm ti 0 {_m(P)}",
         # latch devices carrying the pair's current I1 (diode-connected, fed by a copy of it)
         "Fn 0 gn Vda -1", f"XLN gn gn 0 0 {_m(LN)}",
         "Fp gp 0 Vda -1", f"XLP gp gp vdd vdd {_m(LP)}",
         # the StrongARM core while it regenerates: CLK high, both inputs at vcm, both outputs held
         # at V_REG x VDD (the middle of their fall from VDD to the SR latch's threshold VDD/2)
         f"Vreg moa 0 {V_REG * vdd!r}", f"Vreg2 mob 0 {V_REG * vdd!r}",
         f"XMT mt vdd 0 0 {_m(T)}", f"XMPA mxa cm mt 0 {_m(P)}", f"XMPB mxb cm mt 0 {_m(P)}",
         f"XMLA moa mob mxa 0 {_m(LN)}", f"XMLB mob moa mxb 0 {_m(LN)}",
         f"XMQA moa mob vdd vdd {_m(LP)}", f"XMQB mob moa vdd vdd {_m(LP)}",
         # the same core with one output DV_DIFF higher: each side's current change gives the
         # latch's differential transconductance in the stack (the latch nFETs' sources on XP/XN,
         # degenerated by the pair and the shared tail node), not a lone device's gm
         f"Vdra dma 0 {V_REG * vdd!r}", f"Vdrb dmb 0 {V_REG * vdd + DV_DIFF!r}",
         f"XDT dmt vdd 0 0 {_m(T)}", f"XDPA dxa cm dmt 0 {_m(P)}", f"XDPB dxb cm dmt 0 {_m(P)}",
         f"XDLA dma dmb dxa 0 {_m(LN)}", f"XDLB dmb dma dxb 0 {_m(LN)}",
         f"XDQA dma dmb vdd vdd {_m(LP)}", f"XDQB dmb dma vdd vdd {_m(LP)}",
         # the SR latch alone: OUTP low before; its set input falls from VDD to 0 in tf_p (a
         # parameter set from the regeneration time constant), the reset input stays at VDD
         ".param tf_p=1n",
         f"Vsa sa 0 PWL(0 {vdd!r} 1n {vdd!r} {{1n + tf_p}} 0)",
         f"XSA1 sn1 sa 0 0 {_m(NN)}", f"XSA2 so sob sn1 0 {_m(NN)}", f"XSA3 so sa vdd vdd {_m(NP)}",
         f"XSA4 so sob vdd vdd {_m(NP)}",
         f"XSB1 sn2 vdd 0 0 {_m(NN)}", f"XSB2 sob so sn2 0 {_m(NN)}", f"XSB3 sob vdd vdd vdd {_m(NP)}",
         f"XSB4 sob so vdd vdd {_m(NP)}", f"CSO so 0 {c_out + par['L']!r}", f"CSB sob 0 {c_out + par['L']!r}",
         f"CSN1 sn1 0 {par['M'] + 1e-21!r}", f"CSN2 sn2 0 {par['M'] + 1e-21!r}",
         f".ic v(so)=0 v(sob)={vdd!r}",
         # latch nFET threshold at the start of integration (gate VDD, drain VDD, source at VDD - 0.5)
         f"Vxs xs 0 {vdd - 0.5!r}", f"XLT vdd vdd xs 0 {_m(LN)}",
         # NAND pFET pulling its output up
         f"Vqo nqo 0 {vdd / 2!r}", f"XNP nqo 0 vdd vdd {_m(NP)}",
         # reset level of the tail node: pair on vcm, drains at VDD, tail and dummy off
         f"XT0 nt0 0 0 0 {_m(T)}", f"XD0 nt0 0 0 0 {_m(DM)}",
         f"XP0 vdd cm nt0 0 {_m(P)}", f"XQ0 vdd cm nt0 0 {_m(P)}",
         # ---- charges (transient). Node X ramped 0 -> VDD, every device on it off (reset-phase
         # levels: the pair's source at the tail's reset level), so only capacitance is charged
         f"Vrx rx 0 PWL(0 0 {RAMP!r} {vdd!r})",
         f"Vtz tz 0 {{vt0}}", f"XX1 rx cm tz 0 {_m(P)}", f"XX2 vdd 0 rx 0 {_m(LN)}", f"XX3 rx vdd vdd vdd {_m(RI)}",
         f"CPX rx 0 {par['X'] + 1e-21!r}",
         # node O ramped 0 -> VDD: its own latch nFET, latch pFET and reset pFET (off); the other
         # side's latch gates and the NAND inputs (gates)
         f"Vro ro 0 PWL(0 0 {RAMP!r} {vdd!r})",
         f"XO1 ro 0 vdd 0 {_m(LN)}", f"XO2 ro vdd vdd vdd {_m(LP)}", f"XO3 ro vdd vdd vdd {_m(RO)}",
         f"XO4 vdd ro vdd 0 {_m(LN)}", f"XO5 vdd ro vdd vdd {_m(LP)}",
         f"XO6 0 ro 0 0 {_m(NN)}", f"XO7 half ro vdd vdd {_m(NP)}", f"CPO ro 0 {par['O'] + 1e-21!r}",
         # SR output ramped 0 -> VDD: its NAND's drains (off), the other NAND's gates, the load
         f"Vrl rl 0 PWL(0 0 {RAMP!r} {vdd!r})",
         f"XL1 rl vdd nml 0 {_m(NN)}", f"XL6 nml 0 0 0 {_m(NN)}",
         f"XL2 rl vdd vdd vdd {_m(NP)}", f"XL3 rl vdd vdd vdd {_m(NP)}",
         f"XL4 vdd rl 0 0 {_m(NN)}", f"XL5 vdd rl vdd vdd {_m(NP)}", f"CL rl 0 {c_out + par['L']!r}",
         # tail node: held at 0 by the tail device (gate high) until 1 ns, then charged by the pair
         # (drains at VDD through Vtd) as in the reset phase; the charge Vtd gives is Q_T
         f"Vtg tg 0 PWL(0 {vdd!r} 1n {vdd!r} 1.1n 0)", f"Vtd td 0 {vdd!r}",
         f"XT1 td cm rt 0 {_m(P)}", f"XT2 td cm rt 0 {_m(P)}", f"XT3 rt tg 0 0 {_m(T)}", f"XT4 rt 0 0 0 {_m(DM)}",
         f"CPT rt 0 {par['T'] + 1e-21!r}",
         # reset of the X and tail network from its state after a decision: until T_PRE the tail
         # device is on (gate tg2), the RSTI pFETs off (gate rg) and the latch nFETs off (gate rn), so the pair empties XP, XN and
         # the tail node; then the tail turns off and both RSTI pFETs charge XP and XN from VDD
         # (source Vrs) while the pair conducts into the tail node; the latch nFETs on XP/XN have
         # drain at VDD (Vrs) and gate rising to VDD with the reset (rn). The charge Vrs gives over T_TAIL after T_PRE
         # is Q_R (both X nodes and the tail node, the pair's channel included)
         f"Vrs rsv 0 {vdd!r}", f"Vrg rg 0 PWL(0 {vdd!r} {T_PRE!r} {vdd!r} {T_PRE + 1e-10!r} 0)",
         f"Vrn rn 0 PWL(0 0 {T_PRE!r} 0 {T_PRE + 1e-10!r} {vdd!r})",
         f"Vrt2 tg2 0 PWL(0 {vdd!r} {T_PRE!r} {vdd!r} {T_PRE + 1e-10!r} 0)",
         f"XR1 rxa rg rsv rsv {_m(RI)}", f"XR2 rxb rg rsv rsv {_m(RI)}",
         f"XR3 rxa cm rtl 0 {_m(P)}", f"XR4 rxb cm rtl 0 {_m(P)}",
         f"XR5 rtl tg2 0 0 {_m(T)}", f"XR6 rtl 0 0 0 {_m(DM)}",
         f"XR7 rsv rn rxa 0 {_m(LN)}", f"XR8 rsv rn rxb 0 {_m(LN)}",
         f"CPRA rxa 0 {par['X'] + 1e-21!r}", f"CPRB rxb 0 {par['X'] + 1e-21!r}", f"CPRT rtl 0 {par['T'] + 1e-21!r}",
         # kickback: a pair device's gate floating (1 TOhm to vcm, 1 fF to ground) at vcm, its source
         # falling from the tail's reset level to 0 and its drain from VDD to 0 within 1 ns
         ".param vt0=0.3",
         f"Vks ks 0 PWL(0 {{vt0}} {HOLD!r} {{vt0}} {HOLD + 1e-9!r} 0)",
         f"Vkd kd 0 PWL(0 {vdd!r} {HOLD!r} {vdd!r} {HOLD + 1e-9!r} 0)",
         f"XK1 kd kg ks 0 {_m(P)}", f"Ck kg 0 {1e-15 + par['IN']!r}", "Rk kg cm 1e12",
         # and the reset edge: source 0 -> V_T0, drain 0 -> VDD, the gate floating at vcm before
         f"Vks2 ks2 0 PWL(0 0 {HOLD!r} 0 {HOLD + 1e-9!r} {{vt0}})",
         f"Vkd2 kd2 0 PWL(0 0 {HOLD!r} 0 {HOLD + 1e-9!r} {vdd!r})",
         f"XK2 kd2 kg2 ks2 0 {_m(P)}", f"Ck2 kg2 0 {1e-15 + par['IN']!r}", "Rk2 kg2 cm 1e12",
         ]
    dev = lambda x, kind: f"@m.{x}.msky130_fd_pr__{kind}_01v8"  # noqa: E731
    names = ["i1", "gm1", "vtn", "vm", "gmn", "gmp", "ip", "vt0", "gmrn", "gmrp", "vmeta", "vti",
             "qx", "qo", "ql", "qlh", "qt", "qr", "vkg", "vkg2", "tsr", "gdiff"]
    ctl = [".control"] + [f"let {n} = 0" for n in names] + ["op",
           f"let i1 = {dev('xpa', 'nfet')}[id]", f"let gm1 = {dev('xpa', 'nfet')}[gm]",
           f"let vtn = {dev('xlt', 'nfet')}[vth]",
           "let vm = v(gn)", "let vti = v(ti)", f"let gmn = {dev('xln', 'nfet')}[gm]", f"let gmp = {dev('xlp', 'pfet')}[gm]",
           f"let ip = abs({dev('xnp', 'pfet')}[id])", "let vt0 = v(nt0)",
           f"let gmrn = {dev('xmla', 'nfet')}[gm]", f"let gmrp = {dev('xmqa', 'pfet')}[gm]", "let vmeta = v(mxa)",
           f"let gdiff = abs((i(vdra) - i(vreg)) - (i(vdrb) - i(vreg2))) / {DV_DIFF!r}",
           "alterparam vt0 = $&vt0", "reset",
           f"tran 5p {T_PRE + T_TAIL!r}",
           f"meas tran m_qx INTEG i(vrx) FROM=0 TO={RAMP + HOLD!r}", "let qx = m_qx",
           f"meas tran m_qo INTEG i(vro) FROM=0 TO={RAMP + HOLD!r}", "let qo = m_qo",
           f"meas tran m_ql INTEG i(vrl) FROM=0 TO={RAMP + HOLD!r}", "let ql = m_ql",
           f"meas tran m_qlh INTEG i(vrl) FROM=0 TO={RAMP / 2!r}", "let qlh = m_qlh",
           f"meas tran m_qt INTEG i(vtd) FROM=1n TO={T_TAIL!r}", "let qt = m_qt",
           f"meas tran m_qr INTEG i(vrs) FROM={T_PRE!r} TO={T_PRE + T_TAIL!r}", "let qr = m_qr",
           f"meas tran m_vkg FIND v(kg) AT={RAMP + HOLD + 1.9e-9!r}", "let vkg = m_vkg",
           f"meas tran m_vkg2 FIND v(kg2) AT={RAMP + HOLD + 1.9e-9!r}", "let vkg2 = m_vkg2",
           # the SR latch's input falls in the time one side's pair current I1 empties the winning
           # output and its X node together (in series, the same current empties both)
           "let tfp = (abs(qo) + abs(qx)) / i1", "alterparam tf_p = $&tfp", "reset",
           "tran 5p 20n",
           f"meas tran m_tsr TRIG v(sa) VAL={vdd / 2!r} FALL=1 TARG v(so) VAL={vdd / 2!r} RISE=1", "let tsr = m_tsr",
           "set numdgt=10", "echo MODEL_BEGIN",
           ] + [f"print {n}" for n in names] + ["echo MODEL_END", "quit 0", ".endc", ".end"]
    return "\n".join(L + ctl) + "\n", names


def parse_model_output(text: str, names: list) -> dict:
    if "MODEL_BEGIN" not in text or "MODEL_END" not in text:
        raise ModelError("device run did not reach its end")
    body = text.split("MODEL_BEGIN", 1)[1].split("MODEL_END", 1)[0]
    out = {}
    for n in names:
        m = re.findall(rf"^\s*{n}\s*=\s*([-+0-9.eE]+)\s*$", body, re.M)
        if len(m) != 1:
            raise ModelError(f"device run: {n} printed {len(m)} times")
        v = float(m[0])
        if not math.isfinite(v):
            raise ModelError(f"device run: {n} is not finite")
        out[n] = v
    return out


NET_GROUPS = {"X": ("XP", "XN"), "O": ("SETB", "RSTB"), "L": ("OUTP", "OUTN"), "T": ("TAIL",),
              "IN": ("INP", "INN")}
_UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "": 1.0}


def net_capacitance(text: str, between: tuple | None = None):
    """Total capacitance (F) of each net in an extracted netlist: every C element between two
    different nets counts for both (a node NET.xxx of an R+C network counts as NET). between:
    two nets; then the capacitance between these two alone (F)."""
    tot: dict = {}
    pair = {n.upper() for n in between} if between else None
    c_between = 0.0
    for line in text.splitlines():
        t = line.split()
        if len(t) < 4 or not re.fullmatch(r"[Cc]\w*", t[0]):
            continue
        m = re.fullmatch(r"([-+0-9.eE]+)([fpna]?)", t[3])
        if not m:
            raise ModelError(f"extracted capacitor value not read: {line.strip()}")
        c = float(m.group(1)) * _UNITS[m.group(2)]
        a, b = t[1].split(".")[0].upper(), t[2].split(".")[0].upper()
        if a == b:
            continue
        if pair is not None and {a, b} == pair:
            c_between += c
        tot[a] = tot.get(a, 0.0) + c
        tot[b] = tot.get(b, 0.0) + c
    return c_between if pair is not None else tot


def parasitics(ctx: dict, corner: str) -> dict:
    """The wiring capacitance of the model's nets on the extracted view at the corner's RC pair
    (mean over the nets of a group); zero on the schematic view."""
    if ctx["view"] != "pex":
        return {}
    c = corners_mod.parse(corner, ctx["spec"])
    rc = ctx["spec"]["corners"]["rc_pairs"][c.process]
    f = paths.build_dir() / CELL / "pex" / f"{CELL}_pex_{rc}.spice"
    if not f.is_file():
        raise ModelError(f"extracted netlist {f} missing")
    text = f.read_text()
    tot = net_capacitance(text)
    out = {}
    for k, nets in NET_GROUPS.items():
        vals = [tot.get(n) for n in nets]
        if any(v is None for v in vals):
            raise ModelError(f"extracted netlist {f.name} has no capacitance on {nets}")
        out[k] = sum(vals) / len(vals)
        if len(nets) == 2:
            out[k + "C"] = net_capacitance(text, between=nets)
    # the NAND gates' stack nodes (unnamed in the layout): the net between the nFET whose gate is
    # SETB (RSTB) and VSS and the nFET above it
    nm = nand_stack_nets(text)
    out["M"] = sum(tot.get(n, 0.0) for n in nm) / len(nm)
    return out


def nand_stack_nets(text: str) -> list:
    """The two nets each a NAND's lower nFET (gate SETB or RSTB, one terminal on VSS) shares with
    the nFET above it, from the extracted netlist's device lines (X<n> d g s b model ...)."""
    found = {}
    for line in text.splitlines():
        t = line.split()
        if len(t) < 6 or not t[0].upper().startswith("X") or "nfet" not in t[5].lower():
            continue
        d, g, src = (x.split(".")[0].upper() for x in t[1:4])
        if g in ("SETB", "RSTB") and "VSS" in (d, src):
            other = src if d == "VSS" else d
            if other not in ("XP", "XN", "VSS"):
                found.setdefault(g, set()).add(other)
    if sorted(found) != ["RSTB", "SETB"] or any(len(v) != 1 for v in found.values()):
        raise ModelError(f"the NAND stack nodes are not found in the extracted netlist: {found}")
    return [next(iter(found["SETB"])), next(iter(found["RSTB"]))]


def device_values(ctx: dict, corner: str, vdd: float) -> dict:
    key = (corner, vdd)
    if key in ctx["cache"]:
        return ctx["cache"][key]
    try:
        c = corners_mod.parse(corner, ctx["spec"])
    except corners_mod.CornerError as e:
        raise ModelError(str(e)) from None
    cond = ctx["cond"]
    deck, names = device_deck(ctx["devs"], vdd, cond["vcm"], cond["c_out"], c.temp, parasitics(ctx, corner))
    h = hashlib.sha256(deck.encode()).hexdigest()[:16]
    folder = ctx["build_root"] / CELL / "model" / f"{corner}_{vdd:g}_{h}"
    res_file = folder / "values.json"
    if res_file.is_file():
        vals = json.loads(res_file.read_text())
    else:
        folder.mkdir(parents=True, exist_ok=True)
        try:
            model = corners_mod.model_include(c.process, ctx["build_root"] / CELL / "model", ctx["spec"])
        except (corners_mod.CornerError, RuntimeError) as e:
            raise ModelError(str(e)) from None
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset strict_errorhandling\n")
        (folder / "deck.cir").write_text(deck.replace("@MODELS@", str(model)))
        try:
            p = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True,
                               timeout=TIMEOUT_S, stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise ModelError(f"device run at {corner} still running after {TIMEOUT_S} s") from None
        (folder / "ngspice.out.txt").write_text(p.stdout + p.stderr)
        if p.returncode != 0 or re.search(r"singular matrix|gmin stepping|not available", p.stdout + p.stderr):
            raise ModelError(f"device run at {corner}: ngspice exit {p.returncode}")
        vals = parse_model_output(p.stdout, names)
        res_file.write_text(json.dumps(vals, indent=1))
    ctx["cache"][key] = vals
    return vals


# --------------------------------------------------------------------------- closed forms
def decision_time(v: dict, vdd: float, dvin: float, c_couple: float = 0.0) -> dict:
    """The phases of the decision (s) from device values v (SI; Q_* are the charges the test
    circuits draw, C = Q / VDD):
    t_dis: the tail current 2 I1 (inputs at vcm, CLK high) empties the tail node from its reset
      level V_T0 to its conducting level V_Ti, XP and XN, and both outputs from VDD to the latch
      inverter's threshold V_M: t_dis = (Q_T (V_T0 - V_Ti) / V_T0 + 2 Q_X + 2 Q_O (VDD - V_M) / VDD) / (2 I1);
    dV0 = A_int dVin with A_int = gm1 (C_X Vth_n / I1) / C_X = gm1 Vth_n / I1 (the pair's
      differential current over the time it takes to empty XP/XN by the latch nFETs' threshold);
    tau = (C_O + C_X + 2 c_couple) / G_diff: G_diff the latch's differential transconductance in
      the stack at the core's operating point with both outputs at V_REG VDD (CLK high, inputs at
      vcm), from the change of both sides' currents when one output is DV_DIFF higher (the latch
      nFETs' sources are on XP/XN, degenerated by the pair and the shared tail node: G_diff is
      about 0.6-0.7 of the lone devices' gm_n + gm_p); the XP/XN nodes move with the differential
      signal, so both nodes' capacitance is charged; c_couple (extracted view): the wiring
      capacitance between XP and XN and between SETB and RSTB, which the difference charges from
      both sides; t_reg = tau ln(max(1, (VDD/2) / dV0));
    t_sr: the SR latch's delay (input 50 % to output 50 %) with its input falling from VDD to 0
      in the time half the tail current needs to empty one output (2 Q_O / (2 I1))."""
    c_x, c_o = abs(v["qx"]) / vdd, abs(v["qo"]) / vdd
    i1, gm1 = v["i1"], v["gm1"]
    gsum = v["gdiff"]
    if not (i1 > 0 and gm1 > 0 and gsum > 0 and c_x > 0 and c_o > 0 and v["vt0"] > 0):
        raise ModelError("device values not positive")
    q = (abs(v["qt"]) * max(0.0, v["vt0"] - v["vti"]) / v["vt0"] + 2 * abs(v["qx"])
         + 2 * abs(v["qo"]) * max(0.0, vdd - v["vm"]) / vdd)
    t_dis = q / (2 * i1)
    a_int = gm1 * v["vtn"] / i1
    dv0 = a_int * abs(dvin)
    tau = (c_o + c_x + 2 * c_couple) / gsum
    t_reg = tau * math.log(max(1.0, (vdd / 2) / dv0))
    t_sr = v["tsr"]
    if not t_sr > 0:
        raise ModelError("SR latch delay not positive")
    return {"t_dis": t_dis, "a_int": a_int, "tau": tau, "t_reg": t_reg, "t_sr": t_sr, "dv0": dv0,
            "total": t_dis + t_reg + t_sr}


def energy(v: dict, vdd: float) -> float:
    """E = VDD (Q_R + Q_O + Q_L): the reset refills XP, XN and the tail node (Q_R, drawn through
    the pair in triode), the output that fell (Q_O) and the SR-latch output that rose (Q_L)."""
    return vdd * (abs(v["qr"]) + abs(v["qo"]) + abs(v["ql"]))


def kickback(v: dict, vcm: float) -> float:
    """The larger kick of the two clock edges on a floating input (from vcm)."""
    return max(abs(vcm - v["vkg"]), abs(v["vkg2"] - vcm))


def predict(ctx: dict, corner: str, case: str) -> dict:
    cond = ctx["cond"]
    if case == "offset_mc":
        s = offset_sigma(ctx["devs"], ctx["pelgrom"])
        return {"offset_mean": 0.0, "offset_sigma": s, "offset_3sig": 3 * s, "offset_hyst": 0.0,
                "n_draws": float(ctx["n_ci"])}
    if case == "function":
        return {"function_level": 1.0, "function_errors": 0.0}
    if case == "decision":
        vdd = cond["vdd_decision"]
        v = device_values(ctx, corner, vdd)
        par = parasitics(ctx, corner)
        c_couple = par.get("XC", 0.0) + par.get("OC", 0.0)
        out = {}
        for key in ("od_small", "od_mid", "od_large"):
            od = cond[key]
            out[f"decision_time_{int(round(od * 1e3))}mv"] = decision_time(v, vdd, od, c_couple)["total"]
        return out
    if case == "energy":
        vdd = cond["vdd"]
        return {"energy_per_decision": energy(device_values(ctx, corner, vdd), vdd)}
    if case == "kickback":
        vdd = cond["vdd"]
        return {"kickback_peak": kickback(device_values(ctx, corner, vdd), cond["vcm"])}
    raise ModelError(f"case {case!r} is not one of the cell's cases")
