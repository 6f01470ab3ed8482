"""State map of the two-domain converter and the quantizer's four thresholds (design note "State map
and quantizer thresholds").

What it computes, with ideal (lossless) switches and capacitors:
- every candidate state: load configuration (series: two domains stacked, VTOP = 2 x target;
  parallel: one domain carrying both loads), gearbox placement (rails VSS..node or VMID..VTOP,
  the middle placement only in series), gearbox ratio r (the specification's 1/2, 2/3, 3/4)
  used step-down (output = r x input, both relative to the gearbox's bottom rail) or step-up
  (input = r x output: the input lies between the gearbox's rails, as the movable input stage
  of "Boosting Wide-Range Conversion Efficiency With Dynamic Voltage-Domain Stacking",
  sections II-B and III-A), and the switch state: the input switch under the controller's
  stack lower bound, ONE state per load configuration with two parts, the regulated direct
  connection (pulse-skipped while VIN is high: stack held at target) and, once VIN falls into
  its direct window, the direct connection (switch closed: stack = VIN, unregulated), with no
  detector between them (the controller closes the switch whenever the stack is below its
  bound). In series an ideal 2:1 ladder always ties VMID to half the stack.
- its intrinsic efficiency by charge flow: each ideal converter is a ratio constraint; its
  charge vector a (current drawn from each terminal per unit throughput) is the one vector
  orthogonal to (1, ..., 1) (charge is conserved) and to the terminals' ideal voltages (no
  loss at the ideal ratio). The node currents (KCL at every internal node) give each
  element's throughput, hence the current from VIN; efficiency = load power / (VIN x I_VIN).
  A switch state's is its direct part's inside its direct window, its regulated part's above.
- where it serves: its ideal no-load node voltages (every element at its ratio) keep each
  domain at or above target x (1 + HEADROOM) (a regulated state), or (a direct state) inside
  the row-1 window narrowed on each side by the window budget's ladder, ripple and quantizer
  shares. A step-up gearbox also needs VIN at or below its top rail. A switch state serves
  from the top of its regulated part down to its direct window's lower edge.
- the unconstrained best map (most efficient serving state at each VIN, tie-break in `better`),
  its average efficiency weighted by the storage capacitor's energy (dE = C V dV over the
  discharge); and, for reference, the best four-change map of the regulated states only. Neither
  is used; both are written labelled so.
- the map the quantizer serves (`detected_map`): every change carried by one detector, the
  quantizer (ratiometric: VIN against a fixed fraction of the lower domain; only where the state
  above is regulated: a gearbox state, or a switch state above its direct window) or the
  controller's lower bound for the stack (an absolute level: a switch state's exit at its direct
  window's lower edge, section II-B of that paper); at most four changes by the quantizer (its
  thresholds T1 < T2 < T3 < T4), the series switch state kept at binding row 2's VIN, each
  threshold at least row 5's limit plus DESIGN_MARGIN inside both neighbours' serving edges and
  above a neighbouring switch state's direct window (where the comparators read a constant:
  what each reads there is recorded and must be what VIN does there). Exhaustive: a dynamic programme over the stretches between breakpoints (serving edges,
  crossings of two efficiency curves, and the least placement inside each serving edge; between
  two breakpoints no ranking and no detector's condition changes, so a change sits on one).
- each change's margins (to the serving edges, and how far VIN can move past it before the state
  on the wrong side leaves the window), and for a threshold next to an edge that does not scale
  with the domain (a direct window), the same at VMID = 1.1, 1.2 and 1.3 V.
- storage energy by equation (1) of section I of that paper.

`python -m covast.sizing.quant2b_statemap` writes cells/quant2b/statemap.json and statemap.md;
`--check` recomputes and exits 1 when the committed files differ.
"""
from __future__ import annotations

import argparse
import itertools
import json
import math
import re
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from functools import cmp_to_key, lru_cache
from pathlib import Path

import numpy as np
from scipy.linalg import null_space
from scipy.optimize import brentq

from covast import spec as specmod
from covast.paths import CELLS

SCHEMA = "covast-statemap/1"
OUT_DIR = CELLS / "quant2b"          # the quantizer cell's folder: the map's thresholds are its thresholds
JSON_NAME, MD_NAME = "statemap.json", "statemap.md"

# Design choices of this sizing (derived, not specification limits).
DESIGN_MARGIN = 0.025  # V, added to row 5's limit when a quantizer threshold is placed (derived, not a
#                        specification limit): what row 5 does not count (comparator noise, VIN falling
#                        during one quantizer period, the regulated states' real drop beyond the headroom)


def vmid_check(inp) -> tuple:
    """The lower domain's voltages at which a threshold next to a direct window (edges that do not
    scale with the domain) is checked: row 1's two sides and the target, as the inputs read them
    from the specification."""
    return (inp.window[0], inp.target, inp.window[1])
HEADROOM = 0.03        # a regulated state must reach target x (1 + HEADROOM) at no load: room for the
#                        converter's own drop (its output resistance at full load), a sizing choice
N_DOMAINS = 2          # the statement's two load domains
N_THRESHOLDS = 4       # the quantizer's four comparators
SAMPLE_STEP = 0.1      # V, efficiency-curve samples written for each state
TIE_REL = 1e-9         # relative difference below which two efficiencies (or integrals) tie
TIE_ABS = 1e-12        # V, tolerance of a voltage comparison on a range edge
N_GAUSS = 16           # Gauss-Legendre points per integration stretch
N_CROSS = 64           # samples per overlap when looking for crossing efficiency curves
DIGITS = 10            # significant digits of every float written

SERIES, PARALLEL = "series", "parallel"
NODES = {SERIES: ("VTOP", "VMID"), PARALLEL: ("VDOM",)}


class StatemapError(ValueError):
    """An input is missing or does not parse, or the state map cannot be computed."""


# --------------------------------------------------------------------------- inputs
@dataclass(frozen=True)
class Inputs:
    target: float                # V, each domain's regulation target
    window: tuple                # (min, max) V of each domain, binding row 1
    vin_high: float              # V, start of the discharge
    vin_low: float               # V, end of the discharge
    ratios: tuple                # gearbox ideal ratios (Fraction), ascending
    share_ladder: float          # V, window share: ladder static deviation (derived budget)
    share_ripple: float          # V, window share: ripple half peak-to-peak (derived budget)
    share_quantizer: float       # V, window share: quantizer threshold error (derived budget)
    row5_limit: float            # V, the specification's row-5 limit (max)
    i_load: float                # A, nominal load current
    row2_vin: float              # V, binding row 2's VIN (the direct series state is measured there)
    design_margin: float = DESIGN_MARGIN
    imbalance: tuple = ()        # ((case, x), ...) the specification's imbalance cases, for the report
    headroom: float = HEADROOM
    sources: dict = field(default_factory=dict, compare=False)

    @property
    def placement(self) -> float:
        """Least distance of a quantizer threshold from a serving edge of either neighbouring state."""
        return self.row5_limit + self.design_margin

    @property
    def direct_band(self) -> tuple:
        """Window a direct (unregulated) state must keep each domain in."""
        s = self.share_ladder + self.share_ripple + self.share_quantizer
        return (self.window[0] + s, self.window[1] - s)


def _num(v, where) -> float:
    if not specmod.is_number(v) or not math.isfinite(float(v)):
        raise StatemapError(f"{where}: not a finite number: {v!r}")
    return float(v)


def read_inputs(spec, headroom: float = HEADROOM) -> Inputs:
    """Everything the map takes from the specification, each with where it came from."""
    try:
        row1 = specmod.binding_row(spec, 1)
        lim1 = specmod.row_limit(spec, 1)
        lo, hi = _num(lim1["min"], "row 1 limit min"), _num(lim1["max"], "row 1 limit max")
        ramp = row1["conditions"]["vin_ramp"]
        vh, vl = _num(ramp["from"], "row 1 vin_ramp.from"), _num(ramp["to"], "row 1 vin_ramp.to")
        wb = spec["window_budget"]
        if wb["window_row"] != 1:
            raise StatemapError(f"window_budget.window_row is {wb['window_row']!r}, not 1")
        target = _num(wb["center"], "window_budget.center")
        shares = {k: _num(specmod.budget_share(spec, k), f"window share {k}")
                  for k in ("ladder_static_deviation", "ripple_half_pp", "quantizer_threshold")}
        row5 = _num(specmod.row_limit(spec, 5)["max"], "row 5 limit max")
        row2_vin = _num(specmod.binding_row(spec, 2)["conditions"]["vin"], "row 2 conditions: vin")
        i_load = _num(spec["imbalance"]["nominal_load"], "imbalance.nominal_load")
        imb = tuple((k, _num(v, f"imbalance case {k}")) for k, v in spec["imbalance"]["cases"].items())
        quote = next(it for it in spec["items"] if it["id"] == "m1.gearbox")["quote"]
    except (KeyError, TypeError, StopIteration) as e:
        raise StatemapError(f"specification: an input of the state map is missing: {e!r}") from None
    ratios = tuple(sorted(Fraction(int(a), int(b)) for a, b in re.findall(r"(\d+)\s*/\s*(\d+)", quote)))
    if len(ratios) != 3 or not all(0 < r < 1 for r in ratios):
        raise StatemapError(f"item m1.gearbox: expected three ratios below 1 in its quote, got {quote!r}")
    if not (lo < target < hi):
        raise StatemapError(f"target {target} V is not inside row 1's window {lo}..{hi} V")
    if not (vh > vl > 0):
        raise StatemapError(f"row 1's discharge {vh} -> {vl} V does not fall")
    if not (0 <= headroom < 1):
        raise StatemapError(f"headroom {headroom} is not a fraction")
    src = {
        "target": "window budget: center (the specification's 1.2 V domains)",
        "window": "the specification's binding row 1 limit (min, max)",
        "vin_high": "binding row 1 conditions: vin_ramp.from",
        "vin_low": "binding row 1 conditions: vin_ramp.to",
        "ratios": "item m1.gearbox: the statement's quote of the gearbox's ideal ratios",
        "share_ladder": "window budget share ladder_static_deviation (derived budget, not a limit)",
        "share_ripple": "window budget share ripple_half_pp (derived budget, not a limit)",
        "share_quantizer": "window budget share quantizer_threshold (derived budget, equal to row 5's limit)",
        "row5_limit": "the specification's binding row 5 limit (max)",
        "row2_vin": "binding row 2 conditions: vin (loads stacked and directly connected: the direct series state "
                    "must serve there and the map keeps it there)",
        "design_margin": "design choice of this sizing (derived, not a specification limit): added to row 5's "
                         "limit as the least distance of a quantizer threshold from a serving edge",
        "i_load": "imbalance: nominal_load (each load at balance; the map's efficiencies do not depend on it)",
        "imbalance": "imbalance: cases (efficiencies of the four-threshold map's states reported at each; "
                     "the map itself is chosen at balance)",
        "headroom": "design choice of this sizing (derived, not a specification limit): converter drop at full load",
    }
    return Inputs(target=target, window=(lo, hi), vin_high=vh, vin_low=vl, ratios=ratios,
                  share_ladder=shares["ladder_static_deviation"], share_ripple=shares["ripple_half_pp"],
                  share_quantizer=shares["quantizer_threshold"], row5_limit=row5, i_load=i_load, row2_vin=row2_vin,
                  imbalance=imb, headroom=headroom, sources=src)


# --------------------------------------------------------------------------- charge-flow solver
@dataclass(frozen=True)
class Element:
    """An ideal element: terminals (node names) and their ideal voltages relative to each other
    (`rel`, any offset and scale). kind: 'gearbox', 'ladder' (flying-capacitor converters) or
    'switch' (the input switch: two terminals, equal voltages when closed)."""
    name: str
    kind: str
    terminals: tuple
    rel: tuple

    def charge_vector(self) -> np.ndarray:
        """Current drawn from each terminal per unit throughput: orthogonal to (1, ..., 1) and to
        the ideal voltages, scaled so that its largest component is +1. It also is the element's
        ratio constraint: a . V = 0."""
        a = _charge_vector(tuple(float(x) for x in self.rel))
        if a is None:
            raise StatemapError(f"element {self.name}: the ratio does not fix one charge vector")
        return np.array(a)


@lru_cache(maxsize=None)
def _charge_vector(rel: tuple):
    ns = null_space(np.vstack([np.ones(len(rel)), np.asarray(rel, float)]))
    if ns.shape[1] != 1:
        return None
    a = ns[:, 0]
    return tuple(a / a[int(np.argmax(np.abs(a)))])


@dataclass(frozen=True)
class State:
    sid: str
    config: str                  # series | parallel
    kind: str                    # direct | direct_reg | gearbox
    elements: tuple
    regulator: str | None        # the element released in regulation (None: unregulated)
    placement: str | None = None     # gearbox bottom rail: VSS | VMID
    output: str | None = None        # gearbox top rail (the node it regulates)
    ratio: Fraction | None = None
    direction: str | None = None     # down | up
    parts: tuple = ()                # kind switch: (regulated part, direct part), each a State of its own

    @property
    def nodes(self) -> tuple:
        return NODES[self.config]

    def domains(self) -> list:
        return [("VTOP", "VMID"), ("VMID", "VSS")] if self.config == SERIES else [("VDOM", "VSS")]

    def targets(self, target) -> dict:
        t = {"VSS": 0.0}
        if self.config == SERIES:
            t.update(VTOP=N_DOMAINS * target, VMID=target)
        else:
            t.update(VDOM=target)
        return t


def _loads(state: State, i_upper, i_lower) -> list:
    """(from node, to node, current): each load draws its current from its top node into its bottom."""
    if state.config == SERIES:
        return [("VTOP", "VMID", i_upper), ("VMID", "VSS", i_lower)]
    return [("VDOM", "VSS", i_upper + i_lower)]


def no_load_voltages(state: State, vin: float) -> dict:
    """Node voltages with every element at its ideal ratio (the input switch closed)."""
    nodes = state.nodes
    idx = {n: i for i, n in enumerate(nodes)}
    known = {"VIN": vin, "VSS": 0.0}
    if len(state.elements) != len(nodes):
        raise StatemapError(f"state {state.sid}: {len(state.elements)} elements for {len(nodes)} nodes")
    a_mat = np.zeros((len(nodes), len(nodes)))
    rhs = np.zeros(len(nodes))
    for row, el in enumerate(state.elements):
        a = el.charge_vector()
        for ak, t in zip(a, el.terminals):
            if t in idx:
                a_mat[row, idx[t]] += ak
            else:
                rhs[row] -= ak * known[t]
    if abs(np.linalg.det(a_mat)) < 1e-12:
        raise StatemapError(f"state {state.sid}: its ratio constraints do not fix the node voltages")
    v = np.linalg.solve(a_mat, rhs)
    out = dict(known)
    out.update({n: float(v[idx[n]]) for n in nodes})
    return out


def charge_flow(state: State, volts: dict, i_upper: float, i_lower: float) -> dict:
    """Throughput of each element from KCL at every internal node, at node voltages `volts`.

    Returns: throughput {element: J}, i_in (current from VIN), p_in, p_load, loss {element: W}
    (power the element absorbs, sum_k a_k J V_k), processed {element: W} (power a flying-capacitor
    converter delivers out, measured from its own lowest terminal), efficiency."""
    nodes = state.nodes
    idx = {n: i for i, n in enumerate(nodes)}
    els = state.elements
    a_mat = np.zeros((len(nodes), len(els)))
    rhs = np.zeros(len(nodes))
    for j, el in enumerate(els):
        for ak, t in zip(el.charge_vector(), el.terminals):
            if t in idx:
                a_mat[idx[t], j] += ak
    for top, bot, i in _loads(state, i_upper, i_lower):
        if top in idx:
            rhs[idx[top]] -= i        # the load draws i from its top node
        if bot in idx:
            rhs[idx[bot]] += i        # and returns it into its bottom node
    if abs(np.linalg.det(a_mat)) < 1e-12:
        raise StatemapError(f"state {state.sid}: the node currents do not fix the elements' throughputs")
    jv = np.linalg.solve(a_mat, rhs)
    thr = {el.name: float(j) for el, j in zip(els, jv)}
    i_in = 0.0
    loss, processed = {}, {}
    for el, j in zip(els, jv):
        a = el.charge_vector()
        vs = np.array([volts[t] for t in el.terminals])
        i_in += sum(ak * j for ak, t in zip(a, el.terminals) if t == "VIN")
        loss[el.name] = float(j * np.dot(a, vs))
        if el.kind != "switch":
            vrel = vs - vs.min()
            processed[el.name] = float(sum(max(0.0, -ak * j * vk) for ak, vk in zip(a, vrel)))
    p_in = volts["VIN"] * i_in
    p_load = sum((volts[top] - volts[bot]) * i for top, bot, i in _loads(state, i_upper, i_lower))
    if not p_in > 0:
        raise StatemapError(f"state {state.sid}: no power drawn from VIN ({p_in})")
    return {"throughput": thr, "i_in": float(i_in), "p_in": float(p_in), "p_load": float(p_load),
            "loss": loss, "processed": processed, "efficiency": float(p_load / p_in)}


# --------------------------------------------------------------------------- candidate states
def _ratio_name(r: Fraction) -> str:
    return f"{r.numerator}_{r.denominator}"


def candidate_states(ratios, merged: bool = True) -> list:
    """Every candidate state, in a fixed order (the last tie-break). merged True: the input switch of
    each load configuration is ONE state (kind switch: the input switch under the controller's stack
    lower bound, pulse-skipped above its direct window, closed inside it); merged False: its regulated
    part (direct_reg) and its direct part (direct) as two states (the regulated-only reference map)."""
    ladder = Element("ladder", "ladder", ("VTOP", "VMID", "VSS"), (2, 1, 0))
    out = []
    for config in (SERIES, PARALLEL):
        top = "VTOP" if config == SERIES else "VDOM"
        extra = (ladder,) if config == SERIES else ()
        sw = Element("input_switch", "switch", ("VIN", top), (1, 1))
        reg = State(f"{config}.direct_reg", config, "direct_reg", (sw,) + extra, "input_switch")
        direct = State(f"{config}.direct", config, "direct", (sw,) + extra, None)
        if merged:
            out.append(State(f"{config}.switch", config, "switch", (sw,) + extra, "input_switch",
                             parts=(reg, direct)))
        else:
            out += [direct, reg]
        places = [("VSS", "VMID"), ("VSS", "VTOP"), ("VMID", "VTOP")] if config == SERIES else [("VSS", "VDOM")]
        for (bot, outn), direction in itertools.product(places, ("down", "up")):
            for r in ratios:
                rr = float(r)
                rel = (1.0, rr, 0.0) if direction == "down" else (rr, 1.0, 0.0)   # (in, G+, G-)
                gb = Element("gearbox", "gearbox", ("VIN", outn, bot), rel)
                sid = f"{config}.gb_{bot.lower()}_{outn.lower()}_{direction}_{_ratio_name(r)}"
                out.append(State(sid, config, "gearbox", (gb,) + extra, "gearbox",
                                 placement=bot, output=outn, ratio=r, direction=direction))
    return out


def describe(state: State) -> str:
    if state.kind == "switch":
        return (f"{state.config}, input switch under the controller's stack lower bound: pulse-skipped above its "
                "direct window (stack held at target), closed inside it (stack = VIN)")
    if state.kind == "direct":
        return f"{state.config}, input switch closed (stack = VIN, unregulated)"
    if state.kind == "direct_reg":
        return f"{state.config}, input switch pulse-skipped (stack held at target)"
    r = f"{state.ratio.numerator}/{state.ratio.denominator}"
    return (f"{state.config}, gearbox {r} step-{state.direction} on rails {state.placement}..{state.output}"
            + (", ladder balancing VMID" if state.config == SERIES else ""))


# --------------------------------------------------------------------------- ranges (all linear in VIN)
def _linear(fn, inp: Inputs):
    """fn(vin) is affine in VIN: (value at 0, slope)."""
    v0, v1 = fn(0.0), fn(1.0)
    return v0, v1 - v0


def _interval(conds, inp: Inputs, clip=True):
    """VIN interval where every affine condition f(VIN) >= 0 holds (within TIE_ABS), clipped to the
    discharge; None when empty."""
    lo, hi = (inp.vin_low, inp.vin_high) if clip else (-math.inf, math.inf)
    for c0, c1 in conds:
        if abs(c1) < 1e-15:
            if c0 < -TIE_ABS:
                return None
            continue
        root = -c0 / c1
        if c1 > 0:
            lo = max(lo, root)
        else:
            hi = min(hi, root)
    if lo > hi + TIE_ABS:
        return None
    return (lo, hi)


def _domain_fns(state: State):
    return [(lambda v, t=t, b=b: no_load_voltages(state, v)[t] - no_load_voltages(state, v)[b])
            for t, b in state.domains()]


def _conditions(state: State, inp: Inputs, band: tuple, mode: str) -> list:
    """Affine conditions (c0, c1), each meaning c0 + c1 VIN >= 0.

    mode 'serve': a regulated state's no-load domains >= target (1 + headroom); a direct state's
    domains inside `band`. mode 'window': the domain stays inside `band` when the state is used
    there (regulated: the output is min(target, no-load - headroom x target), so only its lower
    side can leave; direct: the no-load voltage itself). A step-up gearbox needs VIN <= its top
    rail at target in both modes."""
    conds = []
    for fn in _domain_fns(state):
        c0, c1 = _linear(fn, inp)
        if state.regulator is None:
            conds += [(c0 - band[0], c1), (band[1] - c0, -c1)]
        elif mode == "serve":
            conds.append((c0 - inp.target * (1 + inp.headroom), c1))
        else:
            conds.append((c0 - inp.headroom * inp.target - band[0], c1))
            if inp.target > band[1] or inp.target < band[0]:
                conds.append((-1.0, 0.0))
    if state.kind == "gearbox" and state.direction == "up":
        conds.append((state.targets(inp.target)[state.output], -1.0))
    return conds


def _union(a, b):
    """Union of two intervals (None: empty) when they overlap or touch, else the first alone."""
    if a is None:
        return b
    if b is None or b[0] > a[1] + TIE_ABS or b[1] < a[0] - TIE_ABS:
        return a
    return (min(a[0], b[0]), max(a[1], b[1]))


def _clip(rng, inp: Inputs):
    if rng is None:
        return None
    lo, hi = max(rng[0], inp.vin_low), min(rng[1], inp.vin_high)
    return None if lo > hi + TIE_ABS else (lo, hi)


@lru_cache(maxsize=4096)
def serving_edges(state: State, inp: Inputs):
    """Serving interval not clipped to the discharge (-inf / inf where no edge bounds it); None: nowhere.
    A switch state serves over its regulated part and, where it touches it, its direct window: from
    the top of its range down to the direct window's lower edge."""
    if state.kind == "switch":
        return _union(serving_edges(state.parts[0], inp), serving_edges(state.parts[1], inp))
    band = inp.direct_band if state.regulator is None else inp.window
    return _interval(_conditions(state, inp, band, "serve"), inp, clip=False)


@lru_cache(maxsize=4096)
def serving_range(state: State, inp: Inputs):
    """VIN interval of the discharge where the state serves (None: nowhere)."""
    if state.kind == "switch":
        return _clip(serving_edges(state, inp), inp)
    band = inp.direct_band if state.regulator is None else inp.window
    return _interval(_conditions(state, inp, band, "serve"), inp)


@lru_cache(maxsize=4096)
def direct_window(state: State, inp: Inputs):
    """A switch state's direct window (not clipped): where its input switch stays closed (stack = VIN,
    VMID = VIN / 2 in series, = VIN in parallel) and the quantizer reads a constant; None when the
    direct part does not touch the regulated part (the state then never enters it) or the state is
    not a switch state."""
    if state.kind != "switch":
        return None
    reg, direct = (serving_edges(p, inp) for p in state.parts)
    if direct is None or reg is None or direct[0] > reg[1] + TIE_ABS or direct[1] < reg[0] - TIE_ABS:
        return None
    return direct


def window_range(state: State, inp: Inputs, band: tuple):
    """VIN interval (not clipped to the discharge) where the state keeps each domain in `band`."""
    if state.kind == "switch":
        return _union(window_range(state.parts[0], inp, band),
                      window_range(state.parts[1], inp, band) if direct_window(state, inp) else None)
    return _interval(_conditions(state, inp, band, "window"), inp, clip=False)


def serves(state: State, vin: float, inp: Inputs) -> bool:
    rng = serving_range(state, inp)
    return rng is not None and rng[0] - TIE_ABS <= vin <= rng[1] + TIE_ABS


def active_part(state: State, vin: float, inp: Inputs) -> State:
    """The part a switch state runs in at `vin`: the direct part inside its direct window (the better
    of the two where both apply: the direct one, efficiency 1, against stack / VIN), the regulated
    part elsewhere; any other state is its own part."""
    if state.kind != "switch":
        return state
    w = direct_window(state, inp)
    if w is not None and w[0] - TIE_ABS <= vin <= w[1] + TIE_ABS:
        return state.parts[1]
    return state.parts[0]


def in_direct_window(state: State, vin: float, inp: Inputs) -> bool:
    return state.kind == "switch" and active_part(state, vin, inp) is state.parts[1]


def operating_voltages(state: State, vin: float, inp: Inputs) -> dict:
    state = active_part(state, vin, inp)
    if state.regulator is None:
        return no_load_voltages(state, vin)
    v = state.targets(inp.target)
    v["VIN"] = vin
    return v


def efficiency(state: State, vin: float, inp: Inputs, imbalance: float = 0.0) -> float:
    """Intrinsic system efficiency at `vin` (balanced loads by default; imbalance x as in the
    specification: +x keeps the upper load at nominal and the lower at (1 - x)). It is the
    charge-flow formula at the state's operating voltages; it means something only where the
    state serves (outside, a regulated state's figure can exceed 1)."""
    iu, il = (inp.i_load, (1 - imbalance) * inp.i_load) if imbalance >= 0 else \
        ((1 + imbalance) * inp.i_load, inp.i_load)
    return charge_flow(active_part(state, vin, inp), operating_voltages(state, vin, inp), iu, il)["efficiency"]


def processed_share(state: State, inp: Inputs, vin: float) -> float:
    """Power the flying-capacitor converters process, per unit load power (balanced loads)."""
    cf = charge_flow(active_part(state, vin, inp), operating_voltages(state, vin, inp), inp.i_load, inp.i_load)
    return sum(cf["processed"].values()) / cf["p_load"]


def top_voltage(state: State, inp: Inputs) -> float:
    return max(state.targets(inp.target).values())


# --------------------------------------------------------------------------- ranking
def _differ(a, b) -> bool:
    return abs(a - b) > TIE_REL * max(abs(a), abs(b), 1e-300)


TIE_BREAK = (
    "1. the larger value (efficiency at a VIN, or a segment's energy-weighted efficiency integral)",
    f"2. on a tie (relative difference <= {TIE_REL:g}): the less power processed by the flying-capacitor "
    "converters, per unit load power (their real losses grow with it)",
    "3. then the lower highest node voltage (less voltage on the switches)",
    "4. then the earlier state in the candidate order",
    "maps with at most four changes that tie in average: the fewer changes, then the lower change points",
)


def margin_covers(margin: float, limit: float) -> bool:
    """A threshold's margin covers the quantizer's threshold error when it is at least the limit."""
    return margin >= limit


def better(a: dict, b: dict) -> int:
    """Order of two options (dicts with value, processed, top, order): negative when a is better.

    1. the larger value (efficiency, or energy-weighted efficiency integral);
    2. on a tie (relative difference <= TIE_REL): the less power processed by the flying-capacitor
       converters (their real losses grow with it);
    3. then the lower highest node (lower voltage on the switches);
    4. then the earlier state in the candidate order."""
    if _differ(a["value"], b["value"]):
        return -1 if a["value"] > b["value"] else 1
    if _differ(a["processed"], b["processed"]):
        return -1 if a["processed"] < b["processed"] else 1
    if _differ(a["top"], b["top"]):
        return -1 if a["top"] < b["top"] else 1
    return (a["order"] > b["order"]) - (a["order"] < b["order"])


def pick_best(options: list) -> dict:
    if not options:
        raise StatemapError("no option to pick from")
    return sorted(options, key=cmp_to_key(better))[0]


# --------------------------------------------------------------------------- integration
_GX, _GW = np.polynomial.legendre.leggauss(N_GAUSS)


def weighted_integral(fn, lo: float, hi: float) -> float:
    """Integral of fn(V) V dV over [lo, hi] (Gauss-Legendre)."""
    if hi <= lo:
        return 0.0
    xs = 0.5 * (hi - lo) * _GX + 0.5 * (hi + lo)
    return float(0.5 * (hi - lo) * sum(w * fn(x) * x for x, w in zip(xs, _GW)))


def energy_average(segments: list, fn_of_state, lo: float, hi: float) -> float:
    """Energy-weighted average efficiency: sum of integrals of eff V dV over (state, lo, hi) segments,
    over the integral of V dV over the discharge."""
    num = sum(weighted_integral(fn_of_state(s), a, b) for s, a, b in segments)
    return num / ((hi ** 2 - lo ** 2) / 2)


# --------------------------------------------------------------------------- the map
@dataclass
class Analysis:
    inp: Inputs
    states: list
    ranges: dict                 # sid -> (lo, hi) or None
    breakpoints: list            # ascending VIN, from vin_low to vin_high
    elem: list                   # per elementary interval k: {sid: integral} for states serving it
    mid_opts: list               # per elementary interval: ranked options at the midpoint


def _eff_fn(state, inp):
    return lambda v: efficiency(state, v, inp)


def analyse(inp: Inputs, allow=None, offset: float = 0.0, merged: bool = True) -> Analysis:
    """Serving ranges, breakpoints and per-stretch integrals; `allow(state)` False leaves a state out.
    offset > 0 also makes a breakpoint `offset` inside each serving edge and `offset` above each
    direct window (where a quantizer threshold may sit at the least). A switch state's direct window
    edges are breakpoints too (its efficiency changes part there). merged: see `candidate_states`."""
    states = candidate_states(inp.ratios, merged)
    ranges = {s.sid: serving_range(s, inp) if allow is None or allow(s) else None for s in states}
    pts = {inp.vin_low, inp.vin_high}
    for s in states:
        rng = ranges[s.sid]
        if rng is not None:
            pts.update(x for x in rng if inp.vin_low < x < inp.vin_high)
            w = direct_window(s, inp)
            if w is not None:
                pts.update(x for x in w if inp.vin_low < x < inp.vin_high)
            if offset > 0:
                lo, hi = serving_edges(s, inp)
                extra = (lo + offset, hi - offset) + (() if w is None else (w[1] + offset,))
                pts.update(x for x in extra if inp.vin_low < x < inp.vin_high)
    # crossings of two serving states' efficiency curves inside their common range
    serving = [s for s in states if ranges[s.sid] is not None]
    for a, b in itertools.combinations(serving, 2):
        lo = max(ranges[a.sid][0], ranges[b.sid][0])
        hi = min(ranges[a.sid][1], ranges[b.sid][1])
        if hi - lo <= TIE_ABS:
            continue
        xs = np.linspace(lo, hi, N_CROSS)
        d = np.array([efficiency(a, x, inp) - efficiency(b, x, inp) for x in xs])
        scale = np.max(np.abs(d)) if np.max(np.abs(d)) > 0 else 1.0
        d[np.abs(d) <= TIE_REL * scale] = 0.0
        nz = [k for k in range(len(xs)) if d[k] != 0.0]       # a sample on a crossing counts by its neighbours
        for k0, k1 in zip(nz[:-1], nz[1:]):
            if d[k0] * d[k1] < 0:
                pts.add(float(brentq(lambda x: efficiency(a, x, inp) - efficiency(b, x, inp),
                                     xs[k0], xs[k1], xtol=1e-13, maxiter=200)))
    bps = sorted(pts)
    bps = [x for i, x in enumerate(bps) if i == 0 or x - bps[i - 1] > TIE_ABS]
    order = {s.sid: i for i, s in enumerate(states)}
    elem, mid_opts = [], []
    for lo, hi in zip(bps[:-1], bps[1:]):
        mid = 0.5 * (lo + hi)
        here = [s for s in serving if ranges[s.sid][0] - TIE_ABS <= lo and hi <= ranges[s.sid][1] + TIE_ABS]
        elem.append({s.sid: weighted_integral(_eff_fn(s, inp), lo, hi) for s in here})
        mid_opts.append([{"sid": s.sid, "value": efficiency(s, mid, inp), "processed": processed_share(s, inp, mid),
                          "top": top_voltage(s, inp), "order": order[s.sid]} for s in here])
    return Analysis(inp, states, ranges, bps, elem, mid_opts)


def _state(an: Analysis, sid: str) -> State:
    return next(s for s in an.states if s.sid == sid)


def _merge(seq):
    """[(sid, lo, hi)] from the top of the discharge down, adjacent equal states merged."""
    out = []
    for sid, lo, hi in seq:
        if out and out[-1][0] == sid:
            out[-1] = (sid, lo, out[-1][2])
        else:
            out.append((sid, lo, hi))
    return out


def best_map(an: Analysis) -> list:
    """Unconstrained map: the best serving state on each stretch between breakpoints."""
    seq = []
    bps = an.breakpoints
    for k in reversed(range(len(bps) - 1)):
        if not an.mid_opts[k]:
            raise StatemapError(f"no state serves VIN {bps[k]:.4f}..{bps[k + 1]:.4f} V (a hole in the map)")
        seq.append((pick_best(an.mid_opts[k])["sid"], bps[k], bps[k + 1]))
    return _merge(seq)


def _segment_best(an: Analysis, i: int, j: int):
    """Best single state over breakpoints i..j (i < j) by its energy-weighted integral."""
    common = set(an.elem[i])
    for k in range(i + 1, j):
        common &= set(an.elem[k])
    if not common:
        return None
    order = {s.sid: n for n, s in enumerate(an.states)}
    mid = 0.5 * (an.breakpoints[i] + an.breakpoints[j])
    opts = [{"sid": sid, "value": sum(an.elem[k][sid] for k in range(i, j)),
             "processed": processed_share(_state(an, sid), an.inp, mid),
             "top": top_voltage(_state(an, sid), an.inp), "order": order[sid]} for sid in sorted(common)]
    return pick_best(opts)


def constrained_map(an: Analysis, max_changes: int = N_THRESHOLDS) -> list:
    """Best map with at most `max_changes` state changes: every choice of up to that many change
    points among the interior breakpoints, each segment its best state; the largest total wins
    (ties: fewer changes, then the lower change points)."""
    bps = an.breakpoints
    n = len(bps)
    seg = {}
    for i in range(n - 1):
        for j in range(i + 1, n):
            seg[(i, j)] = _segment_best(an, i, j)
    best = None
    for m in range(max_changes + 1):
        for cut in itertools.combinations(range(1, n - 1), m):
            edges = (0,) + cut + (n - 1,)
            picks = [seg[(a, b)] for a, b in zip(edges[:-1], edges[1:])]
            if any(p is None for p in picks):
                continue
            seq = _merge([(p["sid"], bps[a], bps[b]) for p, a, b in
                          reversed(list(zip(picks, edges[:-1], edges[1:])))])
            total = sum(p["value"] for p in picks)
            cand = (total, len(seq) - 1, tuple(bps[a] for a in cut), seq)
            if best is None or _differ(total, best[0]) and total > best[0] or \
                    (not _differ(total, best[0]) and (cand[1], cand[2]) < (best[1], best[2])):
                best = cand
    if best is None:
        raise StatemapError(f"no map with at most {max_changes} changes covers the discharge")
    return best[3]


def map_average(an: Analysis, seq: list) -> float:
    """Energy-weighted average of a map, each segment integrated stretch by stretch between the
    analysis's breakpoints (a switch state's efficiency jumps at its direct window's upper edge)."""
    pieces = []
    for sid, lo, hi in seq:
        cuts = [lo] + [x for x in an.breakpoints if lo + TIE_ABS < x < hi - TIE_ABS] + [hi]
        pieces += [(_state(an, sid), a, b) for a, b in zip(cuts[:-1], cuts[1:])]
    return energy_average(pieces,
                          lambda s: _eff_fn(s, an.inp), an.inp.vin_low, an.inp.vin_high)


def check_cover(an: Analysis, seq: list) -> None:
    """The map runs from the top of the discharge to its end with no hole or overlap, and every
    segment's state serves its whole segment."""
    inp = an.inp
    if abs(seq[0][2] - inp.vin_high) > TIE_ABS or abs(seq[-1][1] - inp.vin_low) > TIE_ABS:
        raise StatemapError("the map does not span the whole discharge")
    for (s1, lo1, _), (s2, _, hi2) in zip(seq[:-1], seq[1:]):
        if abs(lo1 - hi2) > TIE_ABS:
            raise StatemapError(f"hole or overlap between {s1} and {s2}")
    for sid, lo, hi in seq:
        rng = an.ranges[sid]
        if rng is None or lo < rng[0] - TIE_ABS or hi > rng[1] + TIE_ABS:
            raise StatemapError(f"{sid} does not serve its segment {lo:.4f}..{hi:.4f} V")


def threshold_margins(an: Analysis, seq: list, band: tuple | None) -> list:
    """For each change point (ascending VIN): the states above and below, and how far VIN can move
    past it before the state on the wrong side leaves `band` (the state below used above the
    threshold, the state above used below it); a side that stays inside over the rest of the
    discharge counts to the end of the discharge. band None: before it stops serving."""
    inp = an.inp
    out = []
    rng = (lambda s: serving_range(s, inp)) if band is None else (lambda s: window_range(s, inp, band))
    for (above, lo_a, _), (below, _, _) in zip(seq[:-1], seq[1:]):
        t = lo_a
        wa = rng(_state(an, above))
        wb = rng(_state(an, below))
        down = 0.0 if wa is None or not (wa[0] - TIE_ABS <= t <= wa[1] + TIE_ABS) else t - max(wa[0], inp.vin_low)
        up = 0.0 if wb is None or not (wb[0] - TIE_ABS <= t <= wb[1] + TIE_ABS) else min(wb[1], inp.vin_high) - t
        out.append({"vin": t, "state_above": above, "state_below": below,
                    "margin_down": max(down, 0.0), "margin_up": max(up, 0.0),
                    "margin": max(min(down, up), 0.0)})
    return list(reversed(out))


def lower_domain(state: State, inp: Inputs) -> tuple:
    """The quantizer's supply (the lower domain: VMID in series, the one domain in parallel) as an
    affine function of VIN while the state runs: (value at 0, slope)."""
    if state.regulator is not None:
        return (inp.target, 0.0)
    return _linear(lambda v: no_load_voltages(state, v)[state.domains()[-1][0]], inp)


def quantizer_view(state: State, t: float, inp: Inputs) -> dict:
    """Comparator of threshold t (designed at the lower domain's target: the reference is a fixed
    fraction of the quantizer's supply) while `state` runs: it reads 1 when VIN x target > t x VDD(VIN).
    trips_at: the VIN of the discharge where it changes (None when it does not); constant: its
    reading over the whole discharge when it does not change. A switch state: its regulated part
    trips at t when t lies above the direct window; in the direct window it reads a constant
    (direct_window: the window, VIN / VMID there and that reading)."""
    if state.kind == "switch":
        reg = quantizer_view(state.parts[0], t, inp)
        w = direct_window(state, inp)
        if w is None:
            return reg
        qd = quantizer_view(state.parts[1], t, inp)
        a, b = lower_domain(state.parts[1], inp)
        above_window = reg["trips_at"] is not None and reg["trips_at"] > w[1] + TIE_ABS
        return {"trips_at": reg["trips_at"] if above_window else None, "constant": None,
                "direct_window": {"vin_low": w[0], "vin_high": w[1],
                                  "vin_over_vmid": None if abs(a) > 1e-12 or b <= 0 else 1.0 / b,
                                  "reads": qd["constant"], "trips_inside": qd["trips_at"]}}
    a, b = lower_domain(state, inp)
    slope = inp.target - t * b
    if abs(slope) > 1e-12:
        v = t * a / slope
        if inp.vin_low - TIE_ABS <= v <= inp.vin_high + TIE_ABS:
            return {"trips_at": v, "constant": None}
    mid = 0.5 * (inp.vin_low + inp.vin_high)
    return {"trips_at": None, "constant": int(mid * inp.target - t * (a + b * mid) > 0)}


def follows(an: Analysis, above: str, below: str, t: float) -> dict:
    """Can the quantizer alone carry the change at t along the discharge? exit_seen: in the state
    above, the comparator falls before that state leaves the window (a switch state: in its
    regulated part, above its direct window); entry_holds: in the state below, the comparator reads
    0 just below t and on (a switch state: also in its direct window)."""
    inp = an.inp
    qa, qb = quantizer_view(_state(an, above), t, inp), quantizer_view(_state(an, below), t, inp)
    wa = window_range(_state(an, above), inp, inp.window)
    exit_seen = qa["trips_at"] is not None and wa is not None and \
        max(wa[0], inp.vin_low) - TIE_ABS <= qa["trips_at"] <= t + TIE_ABS
    if "direct_window" in qb:
        dw = qb["direct_window"]
        entry_holds = dw["trips_inside"] is None and dw["reads"] == 0
    else:
        entry_holds = qb["constant"] == 0 or (qb["trips_at"] is not None and qb["trips_at"] >= t - TIE_ABS)
    return {"in_state_above": qa, "in_state_below": qb, "exit_seen": exit_seen, "entry_holds": entry_holds}


# --------------------------------------------------------------------------- detectors and the map they carry
QUANTIZER = "quantizer"
CONTROLLER = "controller_stack_lower_bound"
DETECTORS = {
    QUANTIZER: "the quantizer: VIN against a fixed fraction of the lower domain (ratiometric); it carries a "
               "change only where the state the discharge comes from (the state above) is regulated, so that "
               "VMID sits at its target: a gearbox state, or a switch state while it pulse-skips (above its "
               "direct window, by at least the placement distance)",
    CONTROLLER: "the pulse-skipping controller's lower bound for the stack (an absolute level): it closes the "
                "input switch whenever the stack is below that bound, so a switch state runs on from "
                "pulse-skipping into its direct window with no detector; it carries the switch state's exit, at "
                "the direct window's lower edge, where the stack falls below the bound with the switch closed "
                "(\"once V_in dropped below the lower limit of V_stack, the input switch connects V_in to the "
                "input converter\", \"Boosting Wide-Range Conversion Efficiency With Dynamic Voltage-Domain "
                "Stacking\", section II-B)",
}
KEPT_STATE = f"{SERIES}.switch"      # binding row 2's state: loads stacked, input switch closed (its direct window)


def _snap(x: float) -> float:
    """A difference of two voltages within TIE_ABS of zero is zero (no rounding noise in the file)."""
    return 0.0 if abs(x) <= TIE_ABS else x


def placement_margins(an: Analysis, above: str, below: str, t: float) -> dict:
    """Distances of a change at t from the edge where the state above stops serving (down: VIN falls
    past t) and from the edge where the state below stops serving (up); None where that state has no
    edge on that side. Edges are the serving edges, not clipped to the discharge. window: the
    distance above the direct window of a switch state on either side (its quantizer is blind in
    it), None when neither side is a switch state with a direct window."""
    inp = an.inp
    sa, sb = _state(an, above), _state(an, below)
    ea, eb = serving_edges(sa, inp), serving_edges(sb, inp)
    down = None if ea is None or not math.isfinite(ea[0]) else _snap(t - ea[0])
    up = None if eb is None or not math.isfinite(eb[1]) else _snap(eb[1] - t)
    wins = [w[1] for w in (direct_window(sa, inp), direct_window(sb, inp)) if w is not None]
    return {"down": down, "up": up, "edge_down": None if down is None else ea[0],
            "edge_up": None if up is None else eb[1],
            "window": None if not wins else _snap(t - max(wins)), "edge_window": max(wins) if wins else None}


def placement_ok(margins: dict, need: float) -> bool:
    """A quantizer threshold sits at least `need` inside both edges and above a neighbouring switch
    state's direct window (a side with no edge counts as far)."""
    return all(m is None or m >= need - TIE_ABS for m in (margins["down"], margins["up"], margins.get("window")))


def window_reading(an: Analysis, sid: str, t: float):
    """What the comparator of threshold t reads while switch state `sid` is in its direct window
    (None: no direct window)."""
    q = quantizer_view(_state(an, sid), t, an.inp)
    return None if "direct_window" not in q or q["direct_window"]["trips_inside"] is not None \
        else q["direct_window"]["reads"]


def blind_reading_ok(an: Analysis, t: float, after_kept: bool) -> bool:
    """While the kept switch state is in its direct window, the comparator of a threshold t reads a
    constant (its supply follows VIN); it must read what VIN does there: 0 for a threshold above the
    kept segment (after_kept False), 1 for one below it."""
    return window_reading(an, KEPT_STATE, t) == (1 if after_kept else 0)


def change_detector(an: Analysis, above: str, below: str, t: float, after_kept: bool):
    """The detector that carries the change from `above` to `below` at VIN t along the discharge, or
    None when no detector can: the controller's lower bound carries a switch state's exit at its
    direct window's lower edge (and an unregulated direct state's at its lower edge); no change
    leaves a switch state elsewhere inside its direct window; the quantizer carries a change whose
    state above is regulated there, with the comparator seen falling and held low in the state below,
    the threshold placed at least row 5's limit plus the design margin inside both states' serving
    edges and above a neighbouring switch state's direct window, and read as VIN is while the kept
    switch state is in its direct window."""
    sa = _state(an, above)
    if sa.kind == "switch" and in_direct_window(sa, t, an.inp):
        w = direct_window(sa, an.inp)
        return CONTROLLER if abs(t - w[0]) <= TIE_ABS else None
    if sa.regulator is None:
        if sa.kind != "direct":
            return None
        edge = serving_edges(sa, an.inp)
        return CONTROLLER if edge is not None and abs(t - edge[0]) <= TIE_ABS else None
    f = follows(an, above, below, t)
    if not (f["exit_seen"] and f["entry_holds"]):
        return None
    if not placement_ok(placement_margins(an, above, below, t), an.inp.placement):
        return None
    if not blind_reading_ok(an, t, after_kept):
        return None
    return QUANTIZER


def better_map(a: dict, b: dict) -> int:
    """Order of two maps (dicts: total = energy-weighted integral, changes = ((vin, above, below,
    detector), ...), tie = per-stretch (processed, top, order) from the top): negative when a is better.
    1. the larger total; 2. fewer changes; 3. the lower change points; 4. stretch by stretch from the
    top, the state with less power processed, then the lower highest node, then the earlier state."""
    if _differ(a["total"], b["total"]):
        return -1 if a["total"] > b["total"] else 1
    if len(a["changes"]) != len(b["changes"]):
        return -1 if len(a["changes"]) < len(b["changes"]) else 1
    pa, pb = sorted(c[0] for c in a["changes"]), sorted(c[0] for c in b["changes"])
    if pa != pb:
        return -1 if pa < pb else 1
    return (a["tie"] > b["tie"]) - (a["tie"] < b["tie"])


def detected_map(an: Analysis, max_quantizer: int = N_THRESHOLDS) -> dict:
    """Best map whose every change is carried by one detector: at most `max_quantizer` changes by the
    quantizer, any number by the controller's lower bound, the kept switch state running at row 2's
    VIN. Exhaustive: a dynamic programme over the stretches between breakpoints (`an` made with
    offset = the placement distance, so that every least placement is a breakpoint), from the top of
    the discharge down, keeping for every (state, quantizer changes used, row 2's VIN passed) the best
    partial map by `better_map`; a change sits on a breakpoint (between two breakpoints no ranking and
    no detector's condition changes). Returns {seq, changes, total}."""
    inp = an.inp
    w = direct_window(_state(an, KEPT_STATE), inp) if any(s.sid == KEPT_STATE for s in an.states) else None
    if w is None or not (w[0] - TIE_ABS <= inp.row2_vin <= w[1] + TIE_ABS):
        raise StatemapError(f"row 2's VIN {inp.row2_vin} V is not in {KEPT_STATE}'s direct window (row 2 measures the "
                            "loads stacked and directly connected)")
    bps = an.breakpoints
    n = len(bps) - 1
    # the stretch holding row 2's VIN, half open [low, high) (the top one closed): one stretch only
    must = [bps[k] - TIE_ABS <= inp.row2_vin < bps[k + 1] - TIE_ABS or
            (k == n - 1 and abs(inp.row2_vin - bps[n]) <= TIE_ABS) for k in range(n)]
    tie = [{o["sid"]: (o["processed"], o["top"], o["order"]) for o in an.mid_opts[k]} for k in range(n)]
    memo = {}

    def det(a, b, t, f):
        key = (a, b, t, f)
        if key not in memo:
            memo[key] = change_detector(an, a, b, t, f)
        return memo[key]

    cur = {}
    for sid in an.elem[n - 1]:
        if must[n - 1] and sid != KEPT_STATE:
            continue
        cur[(sid, 0, must[n - 1])] = {"total": an.elem[n - 1][sid], "changes": (),
                                             "tie": (tie[n - 1][sid],), "states": (sid,)}
    for k in range(n - 2, -1, -1):
        t = bps[k + 1]
        nxt = {}
        for (sid, q, f), e in cur.items():
            for sid2 in an.elem[k]:
                if must[k] and sid2 != KEPT_STATE:
                    continue
                if sid2 == sid:
                    q2, f2, ch = q, f or must[k], e["changes"]
                else:
                    d = det(sid, sid2, t, f)
                    if d is None:
                        continue
                    q2 = q + (d == QUANTIZER)
                    if q2 > max_quantizer:
                        continue
                    f2 = f or must[k]
                    ch = e["changes"] + ((t, sid, sid2, d),)
                cand = {"total": e["total"] + an.elem[k][sid2], "changes": ch,
                        "tie": e["tie"] + (tie[k][sid2],), "states": e["states"] + (sid2,)}
                key = (sid2, q2, f2)
                if key not in nxt or better_map(cand, nxt[key]) < 0:
                    nxt[key] = cand
        cur = nxt
    finals = [e for (sid, q, f), e in cur.items() if f]
    if not finals:
        raise StatemapError("no map carried by the detectors covers the discharge and keeps the series switch state at row 2's VIN")
    best = sorted(finals, key=cmp_to_key(better_map))[0]
    seq = _merge([(sid, bps[n - 1 - i], bps[n - i]) for i, sid in enumerate(best["states"])])
    return {"seq": seq, "changes": list(best["changes"]), "total": best["total"]}


def _edge_coef(st: State, side: int, inp: Inputs):
    """A state's serving edge (side 0: lower, 1: upper) as c0 + c1 VMID: a regulated edge scales with
    the lower domain (c0 = 0), an unregulated one is an absolute level (c1 = 0); None: no edge. A switch
    state's lower edge is its direct window's lower edge (absolute) when it has one."""
    if st.kind == "switch":
        w = direct_window(st, inp)
        if side == 0 and w is not None:
            return (w[0], 0.0)
        st = st.parts[0]
    e = serving_edges(st, inp)[side]
    if not math.isfinite(e):
        return None
    return (0.0, e / inp.target) if st.regulator is not None else (e, 0.0)


def ratiometric_check(an: Analysis, above: str, below: str, t: float, vmids=None) -> dict | None:
    """A quantizer threshold next to an edge that does not scale with the lower domain (an unregulated
    state's serving edge, a switch state's direct window): the threshold moves as VREF = rho x VMID
    (t x VMID / target) and so does a regulated edge, an absolute edge stays. At each VMID: the
    threshold, its margins to both placement edges (as in `placement_margins`), its height above a
    neighbouring direct window, whether it still sits inside both states' serving ranges, and whether
    it holds: inside, at least the placement distance above the window (absolute) and from each
    placement edge (the placement distance scaled by VMID / target next to an edge that scales: the
    threshold, the edge and their distance all scale, the ratiometric argument; the full distance next
    to an absolute edge); the VMID range where it holds; placement_edges_scale: its two placement edges
    (the state above's lower, the state below's upper) scale. None when every edge next to it scales."""
    inp = an.inp
    vmids = vmid_check(inp) if vmids is None else vmids
    sa, sb = _state(an, above), _state(an, below)
    need = inp.placement
    ca_lo, ca_hi, cb_lo, cb_hi = (_edge_coef(sa, 0, inp), _edge_coef(sa, 1, inp),
                                  _edge_coef(sb, 0, inp), _edge_coef(sb, 1, inp))
    wins = [w[1] for w in (direct_window(sa, inp), direct_window(sb, inp)) if w is not None]
    win = max(wins) if wins else None
    absolute = [c for c in (ca_lo, ca_hi, cb_lo, cb_hi) if c is not None and c[1] == 0.0]
    if not absolute and win is None:
        return None
    ts = t / inp.target

    def at(c, v):
        return None if c is None else c[0] + c[1] * v

    rows = []
    for v in vmids:
        tv = ts * v
        alo, ahi, blo, bhi = at(ca_lo, v), at(ca_hi, v), at(cb_lo, v), at(cb_hi, v)
        down = None if alo is None else tv - alo
        up = None if bhi is None else bhi - tv
        wm = None if win is None else tv - win
        inside = all(e is None or e - TIE_ABS <= tv for e in (alo, blo)) and \
            all(e is None or tv <= e + TIE_ABS for e in (ahi, bhi))
        need_down, need_up = (None if c is None else need * (v / inp.target if c[1] != 0.0 else 1.0)
                              for c in (ca_lo, cb_hi))
        ok = all(m is None or m >= n - TIE_ABS for m, n in ((down, need_down), (up, need_up), (wm, need)))
        rows.append({"vmid": v, "threshold_vin": tv, "down": down, "up": up, "window": wm,
                     "need_down": need_down, "need_up": need_up, "need_window": None if wm is None else need,
                     "inside_both": inside, "holds": inside and ok})
    # VMID range where it holds: every condition affine in VMID, c0 + c1 VMID >= 0
    conds = []
    for c, sign, extra in ((ca_lo, 1, need), (cb_hi, -1, need), (cb_lo, 1, 0.0), (ca_hi, -1, 0.0),
                           (None if win is None else (win, 0.0), 1, need)):
        if c is None:
            continue
        # sign +1: ts VMID - edge - extra >= 0; sign -1: edge - ts VMID - extra >= 0; the extra distance
        # scales with VMID next to an edge that scales (the whole placement is ratiometric there)
        x0, x1 = (0.0, extra / inp.target) if c[1] != 0.0 else (extra, 0.0)
        conds.append((-sign * c[0] - x0, sign * (ts - c[1]) - x1))
    lo, hi = -math.inf, math.inf
    for c0, c1 in conds:
        if abs(c1) < 1e-15:
            if c0 < -TIE_ABS:
                lo, hi = math.inf, -math.inf
            continue
        if c1 > 0:
            lo = max(lo, -c0 / c1)
        else:
            hi = min(hi, -c0 / c1)
    rng = None if lo > hi else {"vmid_low": lo if math.isfinite(lo) else None,
                                 "vmid_high": hi if math.isfinite(hi) else None}
    scale = all(c is None or c[1] != 0.0 for c in (ca_lo, cb_hi))
    return {"why": "an edge next to it is an absolute level (a direct window or an unregulated state's edge); "
                   "the threshold scales with VMID",
            "placement_edges_scale": scale, "window_edge_v": win,
            "at": rows, "holds_all": all(r["holds"] for r in rows), "holds_for_vmid": rng}


def switch_regulated_stretches(an: Analysis, seq: list) -> list:
    """Stretches of a map held by a switch state while it pulse-skips (above its direct window), with
    the best gearbox state serving the whole stretch there (None when none does) and both
    efficiencies at the stretch's ends."""
    out = []
    order = {s.sid: n for n, s in enumerate(an.states)}
    for sid, lo, hi in seq:
        st = _state(an, sid)
        if st.kind != "switch":
            continue
        w = direct_window(st, an.inp)
        if w is not None:
            lo = max(lo, w[1])
        if hi - lo <= TIE_ABS:
            continue
        mid = 0.5 * (lo + hi)
        opts = [{"sid": s.sid, "value": weighted_integral(_eff_fn(s, an.inp), lo, hi),
                 "processed": processed_share(s, an.inp, mid), "top": top_voltage(s, an.inp), "order": order[s.sid]}
                for s in an.states if s.kind == "gearbox" and an.ranges[s.sid] is not None
                and an.ranges[s.sid][0] - TIE_ABS <= lo and hi <= an.ranges[s.sid][1] + TIE_ABS]
        g = pick_best(opts)["sid"] if opts else None
        out.append({"vin_low": lo, "vin_high": hi, "state": sid,
                    "efficiency": [efficiency(st.parts[0], hi, an.inp), efficiency(st.parts[0], lo, an.inp)],
                    "best_gearbox_state": g,
                    "best_gearbox_efficiency": None if g is None else
                    [efficiency(_state(an, g), hi, an.inp), efficiency(_state(an, g), lo, an.inp)]})
    return out


def no_ratio_ranges(an: Analysis) -> list:
    """Stretches of the discharge where no gearbox state serves, and the states that serve there."""
    bps = an.breakpoints
    gb = {s.sid for s in an.states if s.kind == "gearbox"}
    stretches = []
    for k in range(len(bps) - 1):
        here = set(an.elem[k])
        if here & gb:
            continue
        if stretches and abs(stretches[-1][1] - bps[k]) <= TIE_ABS and stretches[-1][2] == sorted(here):
            stretches[-1] = (stretches[-1][0], bps[k + 1], stretches[-1][2])
        else:
            stretches.append((bps[k], bps[k + 1], sorted(here)))
    return [{"vin_low": a, "vin_high": b, "served_by": s} for a, b, s in stretches]


# --------------------------------------------------------------------------- the file
def _r(x):
    if isinstance(x, float):
        if not math.isfinite(x):
            raise StatemapError(f"non-finite number {x}")
        return float(f"{x:.{DIGITS}g}")
    if isinstance(x, dict):
        return {k: _r(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [_r(v) for v in x]
    return x


def code_definition() -> dict:
    return {
        "inputs": "D1..D4, Di = 1 when VIN is above threshold i (T1 the lowest)",
        "rule": "thermometer: D1 >= D2 >= D3 >= D4; q = (number of Di high) - 1 when D1 = 1; "
                "UNDER when D1 = 0; any other pattern is invalid",
        "table": [
            {"D": [0, 0, 0, 0], "code": "UNDER"},
            {"D": [1, 0, 0, 0], "code": 0},
            {"D": [1, 1, 0, 0], "code": 1},
            {"D": [1, 1, 1, 0], "code": 2},
            {"D": [1, 1, 1, 1], "code": 3},
        ],
        "invalid": "every other pattern of D1..D4 (11 of 16)",
    }


def decode(d) -> object:
    """The code of a comparator pattern (D1..D4): 'UNDER', 0..3, or 'INVALID'."""
    d = [int(x) for x in d]
    if len(d) != N_THRESHOLDS or any(x not in (0, 1) for x in d):
        return "INVALID"
    if any(d[i] < d[i + 1] for i in range(len(d) - 1)):
        return "INVALID"
    if d[0] == 0:
        return "UNDER"
    return sum(d) - 1


def _segment_record(an: Analysis, code, sid, lo, hi, exit_by) -> dict:
    inp, st = an.inp, _state(an, sid)
    return {"code": code, "state": sid, "vin_low": lo, "vin_high": hi, "exit_detected_by": exit_by,
            "efficiency_at_high": efficiency(st, hi, inp), "efficiency_at_low": efficiency(st, lo, inp),
            "efficiency_imbalance": {k: {"at_high": efficiency(st, hi, inp, x), "at_low": efficiency(st, lo, inp, x)}
                                     for k, x in inp.imbalance}}


def code_of(vin_low: float, thresholds: list):
    """Code of a segment whose bottom is vin_low: (thresholds at or below it) - 1, UNDER when none."""
    n = sum(1 for t in thresholds if t <= vin_low + TIE_ABS)
    return "UNDER" if n == 0 else n - 1


def direct_window_codes(an: Analysis, seq: list, th_vin: list) -> list:
    """For each stretch of the map `seq` where a switch state runs in its direct window: what the
    comparators of thresholds th_vin read there (a constant each), what VIN does there (1 for a
    threshold at or below the stretch, 0 above it, None for one inside it: a change crossed inside
    the window) and whether the two agree for every threshold."""
    out = []
    for sid, lo, hi in seq:
        w = direct_window(_state(an, sid), an.inp)
        if w is None or min(hi, w[1]) - max(lo, w[0]) <= TIE_ABS:
            continue
        wlo, whi = max(lo, w[0]), min(hi, w[1])
        expect = [None if wlo + TIE_ABS < t < whi - TIE_ABS else int(t <= wlo + TIE_ABS) for t in th_vin]
        reads = [window_reading(an, sid, t) for t in th_vin]
        out.append({"state": sid, "vin_low": wlo, "vin_high": whi, "code": code_of(wlo, th_vin),
                    "reads": reads, "expected": expect,
                    "consistent": all(e is not None and r == e for r, e in zip(reads, expect))})
    return out


def compute(inp: Inputs) -> dict:
    an = analyse(inp)
    free = best_map(an)
    check_cover(an, free)
    avg_free = map_average(an, free)
    # the map the quantizer serves: every change carried by one detector
    an_d = analyse(inp, offset=inp.placement)
    dm = detected_map(an_d, N_THRESHOLDS)
    used = dm["seq"]
    check_cover(an_d, used)
    avg_used = map_average(an_d, used)
    kept = [(lo, hi) for sid, lo, hi in used if sid == KEPT_STATE]
    if not kept or not any(lo - TIE_ABS <= inp.row2_vin <= hi + TIE_ABS for lo, hi in kept):
        raise StatemapError(f"the map does not keep {KEPT_STATE} at row 2's VIN {inp.row2_vin} V")
    q_changes = sorted((c for c in dm["changes"] if c[3] == QUANTIZER), key=lambda c: c[0])
    th_vin = [c[0] for c in q_changes]
    win = {(w["vin"], w["state_above"]): w for w in threshold_margins(an_d, used, inp.window)}
    changes = []
    for t, above, below, det in sorted(dm["changes"], key=lambda c: -c[0]):
        pm = placement_margins(an_d, above, below, t)
        ra, rb = an_d.ranges[above], an_d.ranges[below]
        w = win[(t, above)]
        rec = {"vin": t, "state_above": above, "state_below": below, "detected_by": det,
               "threshold": f"T{th_vin.index(t) + 1}" if det == QUANTIZER else None,
               "placement": {"need": inp.placement if det == QUANTIZER else None,
                             "down": pm["down"], "up": pm["up"], "edge_down": pm["edge_down"], "edge_up": pm["edge_up"],
                             "left_down": None if det != QUANTIZER or pm["down"] is None else _snap(pm["down"] - inp.placement),
                             "left_up": None if det != QUANTIZER or pm["up"] is None else _snap(pm["up"] - inp.placement),
                             "window": pm["window"] if det == QUANTIZER else None,
                             "edge_window": pm["edge_window"] if det == QUANTIZER else None,
                             "left_window": None if det != QUANTIZER or pm["window"] is None
                             else _snap(pm["window"] - inp.placement)},
               "margin_window": {"down": w["margin_down"], "up": w["margin_up"], "margin": w["margin"]},
               "both_serve": {"vin_low": max(ra[0], rb[0]), "vin_high": min(ra[1], rb[1])},
               "quantizer": follows(an_d, above, below, t)}
        if det == QUANTIZER:
            rec["ratiometric"] = ratiometric_check(an_d, above, below, t)
        else:
            rec["level"] = {"stack_v": t, "what": "the controller's lower bound for the stack: the switch state's "
                            "direct window's lower edge (each domain at the direct band's low end), input switch "
                            "closed"}
        changes.append(rec)
    thresholds = [dict(c, name=c["threshold"]) for c in reversed(changes) if c["detected_by"] == QUANTIZER]
    switches = [s for s in an_d.states if direct_window(s, inp) is not None]
    for th in thresholds:
        th["reads_in_direct_window"] = [
            {"state": s.sid, "vin_over_vmid": quantizer_view(s, th["vin"], inp)["direct_window"]["vin_over_vmid"],
             "reads": window_reading(an_d, s.sid, th["vin"])} for s in switches]
    windows = direct_window_codes(an_d, used, th_vin)
    if not all(x["consistent"] for x in windows):
        raise StatemapError("a comparator reads in a direct window what VIN does not do there, or a threshold "
                            "lies inside a direct window the map runs through")
    segs = []
    for sid, lo, hi in reversed(used):
        exit_by = next((c["detected_by"] for c in changes if abs(c["vin"] - lo) <= TIE_ABS), None)
        segs.append(_segment_record(an_d, code_of(lo, th_vin), sid, lo, hi, exit_by))
    # for reference, not used: the best four-change map among the regulated states only
    an_reg = analyse(inp, allow=lambda st: st.regulator is not None, merged=False)
    four_reg = constrained_map(an_reg, N_THRESHOLDS)
    check_cover(an_reg, four_reg)
    avg_reg = map_average(an_reg, four_reg)
    reg_th = [{"name": f"T{i}", "vin": lo_a, "state_above": a_sid, "state_below": b_sid,
               "margin_window": threshold_margins(an_reg, [(a_sid, lo_a, hi_a), (b_sid, lo_b, lo_a)],
                                                  inp.window)[0]["margin"],
               "placement": placement_margins(an_reg, a_sid, b_sid, lo_a),
               "quantizer": follows(an_reg, a_sid, b_sid, lo_a)}
              for i, ((a_sid, lo_a, hi_a), (b_sid, lo_b, _)) in
              enumerate(reversed(list(zip(four_reg[:-1], four_reg[1:]))), start=1)]
    reg_codes = ["UNDER"] + list(range(len(reg_th)))
    e_per_f = (inp.vin_high ** 2 - inp.vin_low ** 2) / 2
    samples = [round(x, 6) for x in np.arange(inp.vin_high, inp.vin_low - 1e-9, -SAMPLE_STEP)]
    cands = []
    for s in an.states:
        rng = an.ranges[s.sid]
        cands.append({
            "id": s.sid, "what": describe(s), "config": s.config, "kind": s.kind,
            "regulated": s.regulator is not None,
            "gearbox": None if s.kind != "gearbox" else {
                "rails": [s.placement, s.output], "ratio": f"{s.ratio.numerator}/{s.ratio.denominator}",
                "direction": s.direction},
            "serving": None if rng is None else {"vin_low": rng[0], "vin_high": rng[1]},
            "direct_window": None if direct_window(s, inp) is None else
            {"vin_low": direct_window(s, inp)[0], "vin_high": direct_window(s, inp)[1]},
            "processed_per_load_power": processed_share(s, inp, rng[1]) if rng else None,
            "efficiency_samples": [{"vin": v, "efficiency": efficiency(s, v, inp) if serves(s, v, inp) else None}
                                   for v in samples],
        })
    data = {
        "schema": SCHEMA,
        "generated_by": "python -m covast.sizing.quant2b_statemap",
        "model": "ideal switches and capacitors; efficiencies by charge flow at balanced loads",
        "inputs": {
            "target_v": inp.target, "window_v": list(inp.window), "vin_high_v": inp.vin_high,
            "vin_low_v": inp.vin_low, "ratios": [f"{r.numerator}/{r.denominator}" for r in inp.ratios],
            "share_ladder_v": inp.share_ladder, "share_ripple_v": inp.share_ripple,
            "share_quantizer_v": inp.share_quantizer, "row5_limit_v": inp.row5_limit,
            "row2_vin_v": inp.row2_vin, "design_margin_v": inp.design_margin, "placement_v": inp.placement,
            "i_load_a": inp.i_load, "headroom": inp.headroom, "imbalance": dict(inp.imbalance),
            "direct_band_v": list(inp.direct_band), "vmid_check_v": list(vmid_check(inp)), "sources": dict(inp.sources),
        },
        "tie_break": list(TIE_BREAK),
        "detectors": dict(DETECTORS),
        "candidates": cands,
        "no_ratio_ranges": no_ratio_ranges(an),
        "no_ratio_ranges_step_down_only": no_ratio_ranges(
            analyse(inp, allow=lambda st: not (st.kind == "gearbox" and st.direction == "up"))),
        "switch_regulated_in_map": switch_regulated_stretches(an, free),
        "four_threshold_map": {
            "used": True,
            "what": "the map the quantizer serves: the best energy-weighted map whose every change is carried by "
                    "one detector, at most four by the quantizer (T1 < T2 < T3 < T4), any number by the "
                    f"controller's lower bound, {KEPT_STATE} kept at row 2's VIN; each quantizer threshold at "
                    "least row 5's limit plus the design margin inside both neighbouring states' serving edges and "
                    "above a neighbouring switch state's direct window",
            "segments": segs,
            "direct_windows": windows,
            "changes": changes,
            "thresholds": thresholds,
            "average_efficiency": avg_used,
            "cost_against_map": avg_free - avg_used,
            "quantizer_follows": all(t["quantizer"]["exit_seen"] and t["quantizer"]["entry_holds"]
                                     for t in thresholds),
            "every_change_detected": all(c["detected_by"] in DETECTORS for c in changes),
        },
        "unconstrained_map": {
            "used": False,
            "why_not_used": "more changes than the quantizer has thresholds, and its changes sit on serving edges "
                            "(no placement distance); for reference only",
            "segments": [{"state": sid, "vin_high": hi, "vin_low": lo,
                          "efficiency_at_high": efficiency(_state(an, sid), hi, inp),
                          "efficiency_at_low": efficiency(_state(an, sid), lo, inp)} for sid, lo, hi in free],
            "changes": len(free) - 1,
            "average_efficiency": avg_free,
        },
        "regulated_only_map": {
            "used": False,
            "why_not_used": "it runs each switch state only while it pulse-skips (its direct window left out), so it "
                            "leaves out the direct series connection that row 2 measures, and its thresholds sit on "
                            "serving edges (no placement distance); for reference only",
            "segments": [{"code": c, "state": sid, "vin_low": lo, "vin_high": hi}
                         for c, (sid, lo, hi) in zip(reg_codes, reversed(four_reg))],
            "thresholds": reg_th,
            "average_efficiency": avg_reg,
            "cost_against_map": avg_free - avg_reg,
            "quantizer_follows": all(t["quantizer"]["exit_seen"] and t["quantizer"]["entry_holds"] for t in reg_th),
        },
        "code": code_definition(),
        "storage_energy": {
            "equation": "E_load = C_store (V_high^2 - V_low^2) / 2 x mean efficiency (equation (1), section I)",
            "v_high": inp.vin_high, "v_low": inp.vin_low,
            "stored_j_per_f": e_per_f,
            "mean_efficiency": avg_used,
            "mean_efficiency_from": "four_threshold_map (the map the quantizer serves)",
            "delivered_j_per_f": e_per_f * avg_used,
            "c_store_f_per_j": 1.0 / (e_per_f * avg_used),
            "delivered_j_per_f_unconstrained": e_per_f * avg_free,
        },
    }
    return _r(data)


def _mv(x) -> str:
    return "none" if x is None else f"{x * 1e3:.1f}"


def report(data: dict) -> str:
    inp = data["inputs"]
    L = ["# State map and quantizer thresholds", "",
         "Written by `python -m covast.sizing.quant2b_statemap` from the specification (design note \"State map and",
         "quantizer thresholds\"). Ideal switches and capacitors, balanced loads; efficiencies are intrinsic",
         "(charge flow), not measured.", "",
         f"Inputs: target {inp['target_v']} V, window {inp['window_v'][0]}..{inp['window_v'][1]} V (row 1), "
         f"discharge {inp['vin_high_v']} -> {inp['vin_low_v']} V, ratios {', '.join(inp['ratios'])}, "
         f"headroom {inp['headroom'] * 100:.1f} % (design choice), direct states kept in "
         f"{inp['direct_band_v'][0]:.3f}..{inp['direct_band_v'][1]:.3f} V (window minus the ladder, ripple and "
         f"quantizer shares), the direct series state kept at row 2's VIN {inp['row2_vin_v']} V, a quantizer "
         f"threshold at least {inp['placement_v'] * 1e3:.0f} mV inside both neighbours' serving edges (row 5's "
         f"{inp['row5_limit_v'] * 1e3:.0f} mV plus a design margin of {inp['design_margin_v'] * 1e3:.0f} mV, a "
         "design choice).", "",
         "## Detectors", ""]
    for k, v in data["detectors"].items():
        L.append(f"- `{k}`: {v}")
    f = data["four_threshold_map"]
    L += ["", f"## The map the quantizer serves (used; average {f['average_efficiency'] * 100:.2f} %, "
              f"costs {f['cost_against_map'] * 100:.2f} points against the unconstrained map)", "",
          f["what"] + ".", "",
          "| code | VIN from (V) | to (V) | state | its exit detected by | efficiency at top | at bottom | "
          "least over the imbalance cases (top, bottom) |", "|---|---|---|---|---|---|---|---|"]
    for s in reversed(f["segments"]):
        imb = s["efficiency_imbalance"].values()
        lo_h = min([s["efficiency_at_high"]] + [v["at_high"] for v in imb])
        lo_l = min([s["efficiency_at_low"]] + [v["at_low"] for v in imb])
        L.append(f"| {s['code']} | {s['vin_high']:.4f} | {s['vin_low']:.4f} | {s['state']} | "
                 f"{s['exit_detected_by'] or 'end of the discharge'} | "
                 f"{s['efficiency_at_high']:.4f} | {s['efficiency_at_low']:.4f} | {lo_h:.4f}, {lo_l:.4f} |")
    L += ["", "Changes along the discharge (margins in mV; down: to the edge where the state above stops serving, "
              "up: to the edge where the state below stops serving, above window: the height above a neighbouring "
              "switch state's direct window; none: no edge on that side):", "",
          "| VIN (V) | state above | state below | detected by | threshold | need | down | up | above window | "
          "left down | left up | left above window | window margin (down, up) |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in f["changes"]:
        p, w = c["placement"], c["margin_window"]
        L.append(f"| {c['vin']:.4f} | {c['state_above']} | {c['state_below']} | {c['detected_by']} | "
                 f"{c['threshold'] or '-'} | {_mv(p['need'])} | {_mv(p['down'])} | {_mv(p['up'])} | "
                 f"{_mv(p['window'])} | {_mv(p['left_down'])} | {_mv(p['left_up'])} | {_mv(p['left_window'])} | "
                 f"{_mv(w['down'])}, {_mv(w['up'])} |")
    L += ["", "Quantizer thresholds: " + ", ".join(f"{t['name']} = {t['vin']:.4f} V" for t in f["thresholds"]) + ".",
          "", "The quantizer " + ("carries" if f["quantizer_follows"] else "does NOT carry")
          + " each of its changes (state above regulated: the comparator falls at its threshold; in the state "
            "below it stays low). Every change has one detector: " + ("yes" if f["every_change_detected"] else "NO")
          + ".", "",
          "### What the quantizer reads in a direct window", "",
          "Inside a switch state's direct window the input switch stays closed, VMID follows VIN (VIN / VMID = 2 "
          "in series, 1 in parallel) and each comparator reads a constant: 1 when VIN / VMID x target is above "
          "its threshold. No change of the map is crossed there.", "",
          "| threshold | VIN (V) | " + " | ".join(f"reads in {r['state']} (VIN/VMID = {r['vin_over_vmid']:g})"
                                                 for r in f["thresholds"][0]["reads_in_direct_window"]) + " |",
          "|---|---|" + "---|" * len(f["thresholds"][0]["reads_in_direct_window"])]
    for t in f["thresholds"]:
        L.append(f"| {t['name']} | {t['vin']:.4f} | " + " | ".join(str(r["reads"]) for r in t["reads_in_direct_window"])
                 + " |")
    L += [""]
    for w in f["direct_windows"]:
        L.append(f"- the map runs {w['state']} in its direct window over {w['vin_high']:.4f} .. {w['vin_low']:.4f} V: "
                 f"the comparators read D1..D4 = {w['reads']} (code {w['code']}), as VIN does there: "
                 + ("yes" if w["consistent"] else "NO"))
    if not f["direct_windows"]:
        L.append("- the map runs no switch state in its direct window")
    L += ["", "### Ratiometric placement", "",
          "VREF = rho x VMID and a regulated state's serving edges both scale with the lower domain, so a "
          "threshold between two regulated states keeps its place against their edges at any VMID; a switch "
          "state's quantizer changes lie in its regulated part (above its direct window), so they scale too. "
          "A direct window's edges are absolute levels in this model: a threshold next to one (or next to any "
          "other edge that does not scale) is checked at each VMID below (margins in mV as above; placement "
          "edges scale: whether the two edges its placement is measured from both scale).", "",
          "| threshold | VMID (V) | threshold at (V) | down | up | above window | inside both | holds | "
          "placement edges scale |", "|---|---|---|---|---|---|---|---|---|"]
    for t in f["thresholds"]:
        r = t.get("ratiometric")
        if r is None:
            L.append(f"| {t['name']} | any | scales | ratiometric | ratiometric | none | yes | yes | yes |")
            continue
        for a in r["at"]:
            L.append(f"| {t['name']} | {a['vmid']} | {a['threshold_vin']:.4f} | {_mv(a['down'])} | {_mv(a['up'])} | "
                     f"{_mv(a['window'])} | {'yes' if a['inside_both'] else 'NO'} | {'yes' if a['holds'] else 'NO'} | "
                     f"{'yes' if r['placement_edges_scale'] else 'NO'} |")
    for t in f["thresholds"]:
        r = t.get("ratiometric")
        if r is not None:
            h = r["holds_for_vmid"]
            L += ["", f"{t['name']} holds for VMID " + ("nowhere" if h is None else
                  f"{'-inf' if h['vmid_low'] is None else format(h['vmid_low'], '.4f')} .. "
                  f"{'inf' if h['vmid_high'] is None else format(h['vmid_high'], '.4f')} V")
                  + (" only." if not r["holds_all"] else ".")]
    L += ["", "## Candidate states", "", "| state | what | serves VIN (V) | direct window (V) |", "|---|---|---|---|"]
    for c in data["candidates"]:
        s, w = c["serving"], c["direct_window"]
        L.append(f"| {c['id']} | {c['what']} | "
                 + ("none" if s is None else f"{s['vin_low']:.4f} .. {s['vin_high']:.4f}") + " | "
                 + ("-" if w is None else f"{w['vin_low']:.4f} .. {w['vin_high']:.4f}") + " |")
    L += ["", "## Where no ratio serves", ""]
    for r in data["no_ratio_ranges"]:
        L.append(f"- {r['vin_low']:.4f} .. {r['vin_high']:.4f} V: served by {', '.join(r['served_by'])}")
    if not data["no_ratio_ranges"]:
        L.append("- none: at every VIN of the discharge some gearbox state serves (see the table above)")
    L += ["", "With the ratios used step-down only:", ""]
    for r in data["no_ratio_ranges_step_down_only"]:
        L.append(f"- {r['vin_low']:.4f} .. {r['vin_high']:.4f} V: no ratio serves; served by {', '.join(r['served_by'])}")
    if not data["no_ratio_ranges_step_down_only"]:
        L.append("- none")
    L += ["", "Where the unconstrained map uses a switch state while it pulse-skips (a ratio serves there, none does "
              "better):", ""]
    for r in data["switch_regulated_in_map"]:
        g = r["best_gearbox_state"]
        L.append(f"- {r['vin_high']:.4f} .. {r['vin_low']:.4f} V: {r['state']} "
                 f"({r['efficiency'][0]:.4f} .. {r['efficiency'][1]:.4f}); best gearbox state there: "
                 + ("none" if g is None else f"{g} ({r['best_gearbox_efficiency'][0]:.4f} .. "
                                             f"{r['best_gearbox_efficiency'][1]:.4f})"))
    m = data["unconstrained_map"]
    L += ["", f"## Unconstrained best map (NOT USED, for reference: {m['changes']} changes, average "
              f"{m['average_efficiency'] * 100:.2f} %)", "", m["why_not_used"] + ".", "",
          "| VIN from (V) | to (V) | state | efficiency at top | at bottom |", "|---|---|---|---|---|"]
    for s in m["segments"]:
        L.append(f"| {s['vin_high']:.4f} | {s['vin_low']:.4f} | {s['state']} | {s['efficiency_at_high']:.4f} | "
                 f"{s['efficiency_at_low']:.4f} |")
    g = data["regulated_only_map"]
    L += ["", f"## Four-change map of the regulated states only (NOT USED, for reference: average "
              f"{g['average_efficiency'] * 100:.2f} %)", "", g["why_not_used"] + ".", "",
          "| code | VIN from (V) | to (V) | state |", "|---|---|---|---|"]
    for s in reversed(g["segments"]):
        L.append(f"| {s['code']} | {s['vin_high']:.4f} | {s['vin_low']:.4f} | {s['state']} |")
    L += ["", "| threshold | VIN (V) | state above | state below | window margin (mV) | down, up to the serving "
              "edges (mV) | quantizer carries it |", "|---|---|---|---|---|---|---|"]
    for t in g["thresholds"]:
        ok = t["quantizer"]["exit_seen"] and t["quantizer"]["entry_holds"]
        L.append(f"| {t['name']} | {t['vin']:.4f} | {t['state_above']} | {t['state_below']} | "
                 f"{t['margin_window'] * 1e3:.1f} | {_mv(t['placement']['down'])}, {_mv(t['placement']['up'])} | "
                 f"{'yes' if ok else 'NO'} |")
    e = data["storage_energy"]
    L += ["", "## Storage energy (equation (1))", "",
          f"- stored between {e['v_high']} and {e['v_low']} V: {e['stored_j_per_f']:.4f} J per farad",
          f"- delivered at the used map's mean efficiency {e['mean_efficiency'] * 100:.2f} %: "
          f"{e['delivered_j_per_f']:.4f} J per farad, so C_store = {e['c_store_f_per_j']:.4f} F per joule delivered",
          f"- at the unconstrained map's mean efficiency (not used): {e['delivered_j_per_f_unconstrained']:.4f} J per farad",
          ""]
    return "\n".join(L)


def texts(data: dict) -> tuple:
    return json.dumps(data, indent=1, sort_keys=True) + "\n", report(data)


def load_statemap(path: Path | None = None) -> dict:
    """Read the committed map: the one reader the quantizer's sizing and the FSM use."""
    path = Path(path) if path else OUT_DIR / JSON_NAME
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise StatemapError(f"state map {path} does not exist") from None
    except (OSError, json.JSONDecodeError) as e:
        raise StatemapError(f"state map {path} does not parse: {e}") from None
    if not isinstance(data, dict) or data.get("schema") != SCHEMA:
        raise StatemapError(f"state map {path}: schema is not {SCHEMA}")
    th = data.get("four_threshold_map", {}).get("thresholds")
    if not isinstance(th, list) or len(th) != N_THRESHOLDS:
        raise StatemapError(f"state map {path}: expected {N_THRESHOLDS} thresholds")
    v = [t.get("vin") for t in th]
    if not all(specmod.is_number(x) for x in v) or any(b <= a for a, b in zip(v[:-1], v[1:])):
        raise StatemapError(f"state map {path}: thresholds are not ascending numbers: {v}")
    if any(t.get("detected_by") != QUANTIZER for t in th):
        raise StatemapError(f"state map {path}: a threshold is not carried by the {QUANTIZER}")
    if data["four_threshold_map"].get("used") is not True:
        raise StatemapError(f"state map {path}: four_threshold_map is not marked used")
    return data


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=OUT_DIR)
    ap.add_argument("--spec", type=Path, default=None, help="specification file (default spec/covast.yaml)")
    ap.add_argument("--check", action="store_true",
                    help="do not write: exit 1 if the committed statemap.json or statemap.md differs")
    a = ap.parse_args(argv)
    jpath, mpath = a.out / JSON_NAME, a.out / MD_NAME
    if a.check:
        try:
            load_statemap(jpath)
        except StatemapError as e:
            print(f"statemap: {e}")
            return 1
        if not mpath.is_file():
            print(f"statemap: {mpath} does not exist")
            return 1
    try:
        data = compute(read_inputs(specmod.load_spec(a.spec)))
    except (specmod.SpecError, StatemapError) as e:
        print(f"statemap: {e}")
        return 1
    jtext, mtext = texts(data)
    if len(data["four_threshold_map"]["thresholds"]) != N_THRESHOLDS:
        print(f"statemap: the best map uses {len(data['four_threshold_map']['thresholds'])} thresholds, "
              f"not {N_THRESHOLDS}")
        return 1
    if a.check:
        for p, t in ((jpath, jtext), (mpath, mtext)):
            if not p.is_file() or p.read_text() != t:
                print(f"statemap: {p.name} differs from what the code computes now (python -m covast.sizing.quant2b_statemap)")
                return 1
        print("statemap: committed statemap.json and statemap.md agree")
        return 0
    a.out.mkdir(parents=True, exist_ok=True)
    jpath.write_text(jtext)
    mpath.write_text(mtext)
    print(mtext)
    return 0


if __name__ == "__main__":
    sys.exit(main())
