"""Independent model of the 2:1 ladder cell (`ladder21`): the periodic steady state of its
switched network, computed exactly, one prediction per corner and imbalance case.

It shares no code with the bench (benches/, covast/sim/) or its measures: it reads the
specification (conditions), the sizing file (sizes, f_sw, dead time), the device figures it
measures itself with ngspice (covast.sizing.devchar.characterise_model, cached per corner in
the build folder) and, for the extracted view, the extraction at the RC corner the
specification pairs with the process: its report (build/<cell>/signoff/pex_<rc>.json: per-net
capacitances, its mode, the extracted netlist's path) and the capacitors, resistors and
devices of that netlist.

The network (the cell's design note "The 2:1 ladder cell, small form", section "Independent
model of every figure"). Nodes VMID, TA, BA, TB, BB
are unknown; VTOP is held at the specification's VTOP and VSS at 0, as the bench holds them.
- Each switch is a conductance: on, the device's on-conductance at |Vgs| = its domain's mean
  voltage (interpolated over the characterisation's domain voltages, iterated to agree with
  the solution), in series, on the extracted view, with the extracted wiring of its path
  (below); off, its off-current at |Vds| = one domain over one domain. In phase 1
  S1A, S2A, S3B, S4B are on; in phase 2 S3A, S4A, S1B, S2B. Phase 1 runs from 0 to
  T/2 - t_dead, phase 2 from T/2 to T - t_dead (the phase inputs' 50 % points, as the bench
  drives them); each switch turns on and off later by its driver's measured delay (one
  inverter for the pFETs, two for the nFETs), so the network changes at every such instant.
- Capacitors: each flying capacitor (count x the kit's MIM unit) between its plates; each
  switch's drain capacitance (its measured drain charge over one domain's swing, divided by
  the swing) between its drain node and its source rail; each domain's decoupling (the
  specification's load decoupling plus CDU or CDL); on the extracted view every capacitor of
  the extracted netlist between TA, BA, TB, BB, VMID, VTOP and VSS (a node NET.n0 of an R+C
  network counts as NET), the ground capacitances held equal to the report's per_net (on the
  schematic view none: the schematic's MIM devices have no bottom-plate capacitance).
- Currents: the loads (the specification's currents for the case, VTOP to VMID and VMID to
  VSS); each domain's two driver chains as their measured mean supply current (scaled with
  the domain voltage), plus, on the extracted view, the extraction's capacitance of the
  gate nets switched through one domain every cycle.
- Wiring (extracted view, R+C extraction): from the reduced R+C netlist of the RC corner, per
  switch, the DC resistance from its rail's port (the node named VTOP, VMID or VSS, where the
  bench holds the rail) to its source terminals, plus the DC resistance from its drain
  terminals to the terminals of its flying capacitor's units on that plate (TA, BA, TB or BB:
  the plate's spreading resistance to the units). Each is a nodal solve of that one net's
  resistor network (`group_resistance`, the model's own sparse solve) with each group of
  terminals joined into one node: a switch's fingers are the netlist's FETs of its type
  between its drain net and its rail (their widths must sum to the sizing file's), a plate's
  units the MIM capacitors between its two plates (as many as the sizing file's CF count).
  The sum is in series with the switch's channel whenever it is on. Joining each group's
  terminals leaves out the spread of current among the fingers and the units (a solve with
  each finger's channel in the network, at tt_27's on-resistance at 1.2 V, moved the sum by
  under 1.5 ohm at every RC corner). A
  C-only extraction (report mode "C") has no resistor: the wiring is zero there; a netlist
  whose resistors contradict its report's mode, or whose wiring cannot be read, is a
  ModelError.
Between switching instants the network is linear: dx/dt = A_k x + c_k. Each segment is
advanced exactly with the matrix exponential of [[A_k, c_k], [0, 0]]; the period map's fixed
point is the periodic steady state; the waveform is then sampled at SAMPLES_PER_SEGMENT
points per segment (exact at every sample) for the least and greatest values; the means and
the charge drawn from VTOP are exact integrals over each segment.

Figures, as the bench defines them (its control script): v_upper = VTOP - VMID, v_lower = VMID;
their least, greatest and mean values over a period; dev_mid = mean(v_lower) - mean(VTOP)/2
(sign kept); ripple half peak-to-peak = (max - min)/2 per domain; eff_ladder = load power over
all input power, (mean(v_upper) i_upper + mean(v_lower) i_lower) / (VTOP mean(i_VTOP) + the
phase inputs' power), where i_VTOP holds the upper load, the upper drivers and the switches
joined to VTOP, and the phase inputs' power is the driver chains' input power measured in the
characterisation plus, on the extracted view, the input nets' capacitance switched every cycle.

API (what covast.independent calls): FIGURES; prepare(spec, view, build_root) -> context;
predict(context, corner, case) -> {figure: value}; ModelError for anything that cannot be
predicted.
"""
from __future__ import annotations

import json
import math
import re
from pathlib import Path

import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as sparse_linalg
from scipy.linalg import expm

from covast import spec as spec_mod
from covast.sizing import devchar
from covast.sizing import ladder21 as sizing_mod

CELL = "ladder21"
FIGURES = ("v_upper_min", "v_upper_max", "v_lower_min", "v_lower_max", "v_upper_mean", "v_lower_mean",
           "dev_mid", "ripple_upper_hpp", "ripple_lower_hpp", "eff_ladder")
NODES = ("VMID", "TA", "BA", "TB", "BB")        # unknown node voltages, in this order
SWITCHING_NETS = ("TA", "BA", "TB", "BB")
GATE_NETS = {"upper": ("G1U", "G1UB", "G2U", "G2UB"), "lower": ("G1L", "G1LB", "G2L", "G2LB")}
INPUT_NETS = ("P1U", "P2U", "P1L", "P2L")
# switch: (drain node, source rail, kind, domain, phase it is on in)
SWITCHES = {
    "S1A": ("TA", "VTOP", "p", "upper", 1), "S1B": ("TB", "VTOP", "p", "upper", 2),
    "S3A": ("TA", "VMID", "n", "upper", 2), "S3B": ("TB", "VMID", "n", "upper", 1),
    "S2A": ("BA", "VMID", "p", "lower", 1), "S2B": ("BB", "VMID", "p", "lower", 2),
    "S4A": ("BA", "VSS", "n", "lower", 2), "S4B": ("BB", "VSS", "n", "lower", 1),
}
FLYING = (("TA", "BA"), ("TB", "BB"))
RAILS = ("VTOP", "VMID", "VSS")     # the ports the bench holds; each is the node of that name
# the switch classes of the sizing file, per switch: S1 (S1A, S1B), S2, S3, S4
SWITCH_CLASS = {name: name[:2] for name in SWITCHES}
SAMPLES_PER_SEGMENT = 400
T_EDGE = 1e-10              # s, the phase inputs' edge the driver characterisation uses
ITERATIONS = 6              # on-conductance vs domain voltage: fixed-point iterations (at most)
SIZING_FILE = None          # None: the committed sizing file (the one the bench's netlist follows)


class ModelError(RuntimeError):
    """The record cannot be predicted (a missing input, an unknown corner or case, ...)."""


# --------------------------------------------------------------------------- inputs
_CAP_LINE = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)(f|p|a|n)?F?\s*$", re.I)
_SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, None: 1.0}


def _net_of(node: str) -> str:
    """The net a node of the extracted netlist belongs to: the node name up to its first '.'
    (Magic names the nodes of a net's R+C network NET.n0, NET.t0, ...), without a trailing '#'."""
    return node.split(".")[0].rstrip("#")


def _pex_caps(build_root: Path, rc: str, sizes: dict, n_fly: int) -> dict:
    """The extraction at RC corner rc: {'pairs': {(net, net): F} for the capacitors between the
    model's nodes and rails, 'total': {net: F} per net (the report's per_net total), 'mode':
    the report's mode, 'wiring': {switch: {'source': ohm, 'drain': ohm}} (see `_wiring`; zero
    on a C-only extraction, which has no resistor)}. The pair capacitances to the substrate
    are held equal to the report's per_net ground capacitance."""
    f = build_root / CELL / "signoff" / f"pex_{rc}.json"
    try:
        rep = json.loads(f.read_text())
    except FileNotFoundError:
        raise ModelError(f"no extraction report {f}") from None
    except (OSError, json.JSONDecodeError) as e:
        raise ModelError(f"extraction report {f} does not parse: {e}") from None
    per = rep.get("per_net") if isinstance(rep, dict) else None
    if not isinstance(per, dict):
        raise ModelError(f"extraction report {f} has no per_net section")
    total, ground = {}, {}
    for net in SWITCHING_NETS + ("VMID",) + GATE_NETS["upper"] + GATE_NETS["lower"] + INPUT_NETS:
        d = per.get(net)
        if not isinstance(d, dict):
            raise ModelError(f"extraction report {f}: no capacitance for net {net}")
        for out, key in ((total, "total_fF"), (ground, "ground_fF")):
            v = d.get(key)
            if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v) or v < 0:
                raise ModelError(f"extraction report {f}: {net}.{key} = {v!r} is not a capacitance")
            out[net] = v * 1e-15
    mode = rep.get("mode")
    if mode not in ("R+C", "C"):
        raise ModelError(f"extraction report {f}: mode {mode!r}, the model knows 'R+C' and 'C'")
    sub = rep.get("substrate_node")
    if sub != "VSS":
        raise ModelError(f"extraction report {f}: substrate node {sub!r}, the model expects VSS")
    out_path = rep.get("output")
    netlist = Path(out_path) if isinstance(out_path, str) and out_path else \
        build_root / CELL / "pex" / f"{CELL}_pex_{rc}.spice"
    try:
        lines = netlist.read_text().splitlines()
    except OSError as e:
        raise ModelError(f"extracted netlist {netlist}: {e}") from None
    known = set(NODES) | {"VTOP", "VSS"}
    pairs: dict = {}
    n_caps = 0
    resistors, devices = [], []
    for line in lines:
        if line[:1] in ("R", "r"):
            m = _RES_LINE.match(line.strip())
            if not m or not float(m.group(3)) > 0:
                raise ModelError(f"extracted netlist {netlist}: resistor line not understood: {line.strip()!r}")
            resistors.append((m.group(1), m.group(2),
                              float(m.group(3)) * _R_SCALE[(m.group(4) or "").lower() or None]))
            continue
        if line[:1] in ("X", "x"):
            dev = _device(line)
            if dev is None:
                raise ModelError(f"extracted netlist {netlist}: device line not understood: {line.strip()!r}")
            devices.append(dev)
            continue
        if not line[:1] in ("C", "c"):
            continue
        m = _CAP_LINE.match(line.strip())
        if not m:
            raise ModelError(f"extracted netlist {netlist}: capacitor line not understood: {line.strip()!r}")
        n_caps += 1
        a, b = _net_of(m.group(1)), _net_of(m.group(2))
        if a == b or a not in known or b not in known:
            continue
        key = tuple(sorted((a, b)))
        pairs[key] = pairs.get(key, 0.0) + float(m.group(3)) * _SCALE[(m.group(4) or "").lower() or None]
    if n_caps == 0:
        raise ModelError(f"extracted netlist {netlist} holds no capacitor")
    for net in SWITCHING_NETS + ("VMID",):
        got = pairs.get(tuple(sorted((net, "VSS"))), 0.0)
        if abs(got - ground[net]) > 1e-3 * ground[net] + 1e-18:
            raise ModelError(f"extracted netlist {netlist}: {net} to substrate {got * 1e15:.3f} fF, the "
                             f"report says {ground[net] * 1e15:.3f} fF")
    if mode == "C":
        if resistors:
            raise ModelError(f"extracted netlist {netlist} holds {len(resistors)} resistors, its report "
                             f"says C only")
        wiring = {k: {"source": 0.0, "drain": 0.0} for k in SWITCHES}
    else:
        if not resistors:
            raise ModelError(f"extracted netlist {netlist} holds no resistor, its report says R+C")
        wiring = _wiring(netlist, resistors, devices, sizes, n_fly)
    return {"pairs": pairs, "total": total, "netlist": str(netlist), "mode": mode, "wiring": wiring}


_RES_LINE = re.compile(r"^R\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)(meg|k|m|u)?\s*$", re.I)
_R_SCALE = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, None: 1.0}
_PARAM = re.compile(r"^(\w+)=([0-9.eE+-]+)$")


def _device(line: str):
    """(nodes, model, {param: value}) of an X line, or None for a line that is not one."""
    tok = line.split()
    params, i = {}, len(tok)
    while i > 1 and "=" in tok[i - 1]:
        m = _PARAM.match(tok[i - 1])
        if not m:
            return None
        params[m.group(1).lower()] = float(m.group(2))
        i -= 1
    if i < 3:
        return None
    return tok[1:i - 1], tok[i - 1], params


def group_resistance(resistors, a_nodes, b_nodes) -> float:
    """DC resistance (ohm) between two groups of nodes of a resistor network, each group's nodes
    joined (as a device's terminals are by the device, or a rail's by its port): the nodal
    equations of the network with group b as reference and 1 A into group a, solved exactly
    (sparse LU). Raises ModelError when the groups are not joined or overlap."""
    a_nodes, b_nodes = set(a_nodes), set(b_nodes)
    if not a_nodes or not b_nodes or a_nodes & b_nodes:
        raise ModelError("terminal groups empty or overlapping")
    name = {}
    for n in sorted(a_nodes):
        name[n] = "\0A"
    for n in sorted(b_nodes):
        name[n] = "\0B"
    adj: dict = {}
    for x, y, r in resistors:
        x, y = name.get(x, x), name.get(y, y)
        if x == y:
            continue
        adj.setdefault(x, {})
        adj.setdefault(y, {})
        adj[x][y] = adj[x].get(y, 0.0) + 1.0 / r
        adj[y][x] = adj[y].get(x, 0.0) + 1.0 / r
    # the piece of the network that holds group a
    if "\0A" not in adj or "\0B" not in adj:
        raise ModelError("a terminal group touches no resistor")
    seen, stack = {"\0A"}, ["\0A"]
    while stack:
        for y in adj[stack.pop()]:
            if y not in seen:
                seen.add(y)
                stack.append(y)
    if "\0B" not in seen:
        raise ModelError("the two terminal groups are not joined by the resistor network")
    nodes = sorted(seen - {"\0B"})
    idx = {n: i for i, n in enumerate(nodes)}
    rows, cols, vals = [], [], []
    for n in nodes:
        for y, g in adj[n].items():
            rows.append(idx[n])
            cols.append(idx[n])
            vals.append(g)
            if y in idx:
                rows.append(idx[n])
                cols.append(idx[y])
                vals.append(-g)
    m = sparse.csc_matrix((vals, (rows, cols)), shape=(len(nodes), len(nodes)))
    rhs = np.zeros(len(nodes))
    rhs[idx["\0A"]] = 1.0
    v = sparse_linalg.splu(m).solve(rhs)
    return float(v[idx["\0A"]])


def _wiring(netlist: Path, resistors: list, devices: list, sizes: dict, n_fly: int) -> dict:
    """Per switch, the extracted wiring in series with its channel (ohm):
    'source', from its rail's port (the node named as the rail) to the switch's source
    terminals (all its fingers' terminals on the rail's net, joined), through the rail's
    resistor network; 'drain', from its drain terminals (joined) to the terminals of the
    flying capacitor's units on that plate (joined), through the plate net's network.
    sizes: {switch class: (total width um, 'n'|'p')}; the switches found must have them."""
    by_net: dict = {}
    for a, b, r in resistors:
        na, nb = _net_of(a), _net_of(b)
        if na != nb:
            raise ModelError(f"extracted netlist {netlist}: resistor between nets {na} and {nb}")
        by_net.setdefault(na, []).append((a, b, r))
    plate: dict = {n: set() for pair in FLYING for n in pair}
    units = {pair: 0 for pair in FLYING}
    sw = {k: {"src": set(), "drn": set(), "w": 0.0} for k in SWITCHES}
    for nodes, model, params in devices:
        nets = [_net_of(x) for x in nodes]
        if "cap_mim" in model:
            for t, b_ in FLYING:
                if sorted(nets) == sorted((t, b_)):
                    units[(t, b_)] += 1
                    for x in nodes:
                        plate[_net_of(x)].add(x)
            continue
        kind = "p" if "pfet" in model else "n" if "nfet" in model else None
        if kind is None or len(nodes) != 4:
            continue
        d, s = nodes[0], nodes[2]
        for name, (drain, rail, k, _dom, _ph) in SWITCHES.items():
            if k == kind and {_net_of(d), _net_of(s)} == {drain, rail}:
                if _net_of(d) == rail:
                    d, s = s, d
                sw[name]["src"].add(s)
                sw[name]["drn"].add(d)
                sw[name]["w"] += params.get("w", 0.0)     # a device's w is its total width (with nf too)
    for pair, n in units.items():
        if n != n_fly:
            raise ModelError(f"extracted netlist {netlist}: {n} capacitor units between {pair[0]} and "
                             f"{pair[1]}, the sizing file says {n_fly}")
    out = {}
    for name, (drain, rail, kind, _dom, _ph) in SWITCHES.items():
        w_want = sizes[SWITCH_CLASS[name]]
        if abs(sw[name]["w"] - w_want) > 1e-6 * w_want:
            raise ModelError(f"extracted netlist {netlist}: switch {name} ({kind}FET between {drain} and "
                             f"{rail}) has {sw[name]['w']:g} um of width, the sizing file {w_want:g} um")
        try:
            r_src = group_resistance(by_net.get(rail, []), {rail}, sw[name]["src"])
            r_drn = group_resistance(by_net.get(drain, []), sw[name]["drn"], plate[drain])
        except ModelError as e:
            raise ModelError(f"extracted netlist {netlist}: wiring of {name}: {e}") from None
        out[name] = {"source": r_src, "drain": r_drn}
    return out


def _dev(d: dict) -> tuple:
    return (d["w_finger"] * d["nf"], d["nf"])


def prepare(spec: dict, view: str, build_root: Path, sizing_file: Path | None = None) -> dict:
    """Everything that does not depend on the corner and case: conditions, sizes, parasitics."""
    if view not in ("sch", "pex"):
        raise ModelError(f"view {view!r}: the model knows sch and pex")
    try:
        c = spec["cells"][CELL]
        cond = c["conditions"]
        vtop = float(cond["vtop"]["value"])
        c_load = float(cond.get("load_decoupling", {"value": 0.0})["value"])
        cases = list(cond["loads"]["cases"])
        rc_pairs = dict(spec["corners"]["rc_pairs"])
    except (KeyError, TypeError) as e:
        raise ModelError(f"the specification has no conditions for {CELL}: {e}") from None
    try:
        sz = sizing_mod.load_sizing(sizing_file or SIZING_FILE)
    except sizing_mod.SizingError as e:
        raise ModelError(str(e)) from None
    d, caps = sz["devices"], sz["caps"]
    unit = {k: sizing_mod.unit_cap(caps[k]["W"], caps[k]["L"]) for k in ("CF", "CD")}
    ctx = {
        "spec": spec, "view": view, "build_root": Path(build_root), "vtop": vtop, "c_load": c_load,
        "cases": cases, "rc_pairs": rc_pairs, "f_sw": float(sz["f_sw_hz"]), "t_dead": float(sz["t_dead_s"]),
        "c_fly": caps["CF"]["count"] * unit["CF"], "c_dec": caps["CD"]["count"] * unit["CD"],
        "sw": {"n": _dev(d["S3"]), "p": _dev(d["S1"])},
        "sw_lower": {"n": _dev(d["S4"]), "p": _dev(d["S2"])},
        "drv": {k: _dev(d[k]) for k in ("INV1N", "INV1P", "INV2N", "INV2P")},
        "pex": {}, "devices": {},
        # total channel width per switch class (um), for matching the extraction's devices
        "sizes": {k: d[k]["w_finger"] * d[k]["nf"] for k in ("S1", "S2", "S3", "S4")},
        "n_fly": int(caps["CF"]["count"]),
    }
    if ctx["sw"] != ctx["sw_lower"]:
        raise ModelError("the model takes S1/S2 and S3/S4 of one size each; the sizing file differs")
    return ctx


def _devices(ctx: dict, corner: str) -> dict:
    if corner not in ctx["devices"]:
        try:
            ctx["devices"][corner] = devchar.characterise_model(
                corner, ctx["sw"], ctx["drv"], ctx["f_sw"], ctx["t_dead"], T_EDGE)
        except Exception as e:          # a failed characterisation: the record cannot be predicted
            raise ModelError(f"device characterisation at {corner}: {e}") from None
    return ctx["devices"][corner]


def _parasitics(ctx: dict, corner: str):
    if ctx["view"] == "sch":
        return None
    proc = corner.split("_")[0]
    rc = ctx["rc_pairs"].get(proc)
    if rc is None:
        raise ModelError(f"corner {corner}: the specification pairs no RC corner with process {proc!r}")
    if rc not in ctx["pex"]:
        ctx["pex"][rc] = _pex_caps(ctx["build_root"], rc, ctx["sizes"], ctx["n_fly"])
    return ctx["pex"][rc]


# --------------------------------------------------------------------------- the network
def _g_on(dev: dict, kind: str, v_dom: float) -> float:
    """On-conductance at gate drive v_dom: the parabola through the three measured points."""
    vs, gs = dev["v_domains"], dev[f"g_on_{kind}"]
    coef = np.polyfit(vs, gs, len(vs) - 1)
    return float(np.polyval(coef, v_dom))


def network(p: dict) -> dict:
    """The linear network for given element values. p: vtop, f_sw, t_dead, c_fly, c_up, c_lo
    (decoupling of each domain), c_pairs {(net, net): F} (extracted capacitors), c_d {'n','p'},
    g_on {switch: S} (on: channel and wiring in series; or {('n'|'p', domain): S}, one value per
    kind and domain, no wiring), g_off {'n','p'}, i_vmid (A, constant current into VMID: upper load and drivers minus lower
    ones). Returns the capacitance matrix and per-segment (G, b) and the segment durations."""
    idx = {n: i for i, n in enumerate(NODES)}
    n = len(NODES)
    fixed = {"VTOP": p["vtop"], "VSS": 0.0}
    cm = np.zeros((n, n))

    def stamp(mat, a, b_, val, vec=None):
        for x, y in ((a, b_), (b_, a)):
            if x in idx:
                mat[idx[x], idx[x]] += val
                if y in idx:
                    mat[idx[x], idx[y]] -= val
                elif vec is not None:
                    vec[idx[x]] += val * fixed[y]

    stamp(cm, "VTOP", "VMID", p["c_up"])
    stamp(cm, "VMID", "VSS", p["c_lo"])
    for t, b_ in FLYING:
        stamp(cm, t, b_, p["c_fly"])
    for name, (drain, rail, kind, _dom, _ph) in SWITCHES.items():
        stamp(cm, drain, rail, p["c_d"][kind])
    for (a, b_), cval in p["c_pairs"].items():
        stamp(cm, a, b_, cval)
    # each switch conducts from its phase's start to its end (the phase inputs' 50 % points),
    # each edge delayed by its driver (INV1 for the pFETs, INV1 and INV2 for the nFETs)
    t_per = 1.0 / p["f_sw"]
    t_half = t_per / 2
    on = {}
    for name, (_drain, _rail, kind, _dom, ph) in SWITCHES.items():
        start = (ph - 1) * t_half
        on[name] = (start + p["delay"][f"{kind}_on"], start + t_half - p["t_dead"] + p["delay"][f"{kind}_off"])
    edges = sorted({0.0, t_per} | {x % t_per for a, b_ in on.values() for x in (a, b_)})
    out = []
    for t_a, t_b in zip(edges[:-1], edges[1:]):
        if t_b - t_a <= 0:
            continue
        mid = (t_a + t_b) / 2
        g = np.zeros((n, n))
        b = np.zeros(n)
        b[idx["VMID"]] += p["i_vmid"]
        conds = {}
        for name, (drain, rail, kind, dom, _ph) in SWITCHES.items():
            a, e = on[name]
            is_on = (a <= mid < e) or (a <= mid + t_per < e) or (a <= mid - t_per < e)
            if is_on:
                gv = p["g_on"][name] if name in p["g_on"] else p["g_on"][(kind, dom)]
            else:
                gv = p["g_off"][kind]
            conds[name] = gv
            stamp(g, drain, rail, gv, b)
        out.append({"t": t_b - t_a, "G": g, "b": b, "g": conds})
    return {"C": cm, "segments": out, "idx": idx}


def periodic_steady_state(net: dict, samples: int = SAMPLES_PER_SEGMENT) -> dict:
    """Exact periodic steady state. Returns t (s) and x (samples x nodes) over one period, and
    per segment the exact integral of x over it (for the means and the mean currents)."""
    cinv = np.linalg.inv(net["C"])
    n = net["C"].shape[0]
    maps = []
    for s in net["segments"]:
        # y = [x, integral of x, 1]: x' = A x + c, (integral)' = x
        aug = np.zeros((2 * n + 1, 2 * n + 1))
        aug[:n, :n] = -cinv @ s["G"]
        aug[:n, 2 * n] = cinv @ s["b"]
        aug[n:2 * n, :n] = np.eye(n)
        maps.append((s, aug))
    phi, d = np.eye(n), np.zeros(n)
    for s, aug in maps:
        e = expm(aug * s["t"])
        phi, d = e[:n, :n] @ phi, e[:n, :n] @ d + e[:n, 2 * n]
    x0 = np.linalg.solve(np.eye(n) - phi, d)
    ts, xs, integrals = [0.0], [x0.copy()], []
    x, t0 = x0.copy(), 0.0
    for s, aug in maps:
        y0 = np.concatenate((x, np.zeros(n), [1.0]))
        whole = expm(aug * s["t"]) @ y0
        integrals.append(whole[n:2 * n])
        e = expm(aug * (s["t"] / samples))
        y = y0
        for j in range(samples):
            y = e @ y
            ts.append(t0 + s["t"] * (j + 1) / samples)
            xs.append(y[:n].copy())
        x = whole[:n]
        t0 += s["t"]
    xa = np.array(xs)
    if not (np.allclose(xa[-1], x0, rtol=0, atol=1e-9) and np.allclose(x, x0, rtol=0, atol=1e-9)):
        raise ModelError("the period map's fixed point does not close the period")
    return {"t": np.array(ts), "x": xa, "integral": integrals, "period": t0}


def solve(p: dict, samples: int = SAMPLES_PER_SEGMENT) -> dict:
    """The figures for one set of element values (p as `network` takes, plus i_up, i_lo,
    p_in_extra: the mean power of VTOP not through the network's elements other than the
    switches, i.e. the upper load's and upper drivers' current, and p_ph, the phase inputs' power)."""
    net = network(p)
    pss = periodic_steady_state(net, samples)
    idx = net["idx"]
    vmid = pss["x"][:, idx["VMID"]]
    vt = p["vtop"]
    period = pss["period"]
    lo_mean = float(sum(z[idx["VMID"]] for z in pss["integral"])) / period
    up_mean = vt - lo_mean
    # mean current out of VTOP through the switches joined to it (exact charge per segment)
    q_top = 0.0
    for s, z in zip(net["segments"], pss["integral"]):
        for name, (drain, rail, _k, _d, _ph) in SWITCHES.items():
            if rail == "VTOP":
                q_top += s["g"][name] * (vt * s["t"] - z[idx[drain]])
    i_sw_top = q_top / period
    p_load = up_mean * p["i_up"] + lo_mean * p["i_lo"]
    p_in = vt * (p["i_top_other"] + i_sw_top) + p["p_ph"]
    return {
        "v_upper_min": vt - float(vmid.max()), "v_upper_max": vt - float(vmid.min()),
        "v_lower_min": float(vmid.min()), "v_lower_max": float(vmid.max()),
        "v_upper_mean": up_mean, "v_lower_mean": lo_mean,
        "dev_mid": lo_mean - vt / 2,
        "ripple_upper_hpp": (float(vmid.max()) - float(vmid.min())) / 2,
        "ripple_lower_hpp": (float(vmid.max()) - float(vmid.min())) / 2,
        "eff_ladder": p_load / p_in,
    }


def element_values(ctx: dict, corner: str, case: str, v_up: float, v_lo: float) -> dict:
    """The network's element values at one corner and case, switches driven at v_up / v_lo."""
    dev = _devices(ctx, corner)
    par = _parasitics(ctx, corner)
    i_up, i_lo = (float(i) for i in spec_mod.imbalance_loads(ctx["spec"], case))
    v_ch = dev["v_dom"]
    f = ctx["f_sw"]
    # each domain's two driver chains (mean supply current measured at v_ch, scaled with the
    # domain voltage), plus the extraction's gate-net capacitance switched through the domain
    i_drv = {"upper": 2 * dev["i_drv"] * v_up / v_ch, "lower": 2 * dev["i_drv"] * v_lo / v_ch}
    p_ph = 4 * dev["p_in"]
    c_pairs = {}
    g_ch = {(k, "upper"): _g_on(dev, k, v_up) for k in "np"} | {(k, "lower"): _g_on(dev, k, v_lo) for k in "np"}
    # on: the channel in series with the extracted wiring of its path (none on the schematic view)
    g_on = {}
    for name, (_drain, _rail, kind, dom, _ph) in SWITCHES.items():
        r_w = 0.0 if par is None else par["wiring"][name]["source"] + par["wiring"][name]["drain"]
        g_on[name] = 1.0 / (1.0 / g_ch[(kind, dom)] + r_w)
    if par is not None:
        i_drv["upper"] += sum(par["total"][n] for n in GATE_NETS["upper"]) * v_up * f
        i_drv["lower"] += sum(par["total"][n] for n in GATE_NETS["lower"]) * v_lo * f
        p_ph += (sum(par["total"][n] for n in INPUT_NETS[:2]) * v_up ** 2
                 + sum(par["total"][n] for n in INPUT_NETS[2:]) * v_lo ** 2) * f
        c_pairs = dict(par["pairs"])
    return {
        "vtop": ctx["vtop"], "f_sw": f, "t_dead": ctx["t_dead"], "c_fly": ctx["c_fly"],
        "c_up": ctx["c_load"] + ctx["c_dec"], "c_lo": ctx["c_load"] + ctx["c_dec"],
        "c_pairs": c_pairs, "c_d": {"n": dev["c_d_n"], "p": dev["c_d_p"]},
        "g_on": g_on,
        "g_off": {"n": dev["i_off_n"] / v_ch, "p": dev["i_off_p"] / v_ch},
        "delay": dict(dev["delay"]),
        "i_vmid": i_up + i_drv["upper"] - i_lo - i_drv["lower"],
        "i_up": i_up, "i_lo": i_lo,
        "i_top_other": i_up + i_drv["upper"], "p_ph": p_ph,
    }


def predict(ctx: dict, corner: str, case: str) -> dict:
    """The figures of one corner and imbalance case."""
    if case not in ctx["cases"]:
        raise ModelError(f"case {case!r} is not one of the cell's load cases")
    try:
        spec_mod.parse_corner(corner, ctx["spec"]["corners"]["processes"])
    except spec_mod.SpecError as e:
        raise ModelError(f"corner {corner!r}: {e}") from None
    v_up = v_lo = ctx["vtop"] / 2
    for _ in range(ITERATIONS):
        fig = solve(element_values(ctx, corner, case, v_up, v_lo))
        done = abs(fig["v_lower_mean"] - v_lo) < 1e-7
        v_up, v_lo = fig["v_upper_mean"], fig["v_lower_mean"]
        if done:
            break
    for k, v in fig.items():
        if not math.isfinite(v):
            raise ModelError(f"{corner} {case}: {k} is not finite")
    return fig
