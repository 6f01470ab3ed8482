"""Device check of a signed-off netlist: kit devices only, and no device over its kit rating.

``python -m covast.signoff.devices --cell CELL --netlist PATH (--view V | --runs DIR ...)``

1. Kit devices only. Every element of the cell (searched from its ``.subckt`` down
   through the subcircuits it calls) must be a subcircuit call (``X``) to a
   ``sky130_fd_pr__`` subcircuit that the kit's combined model library defines (the
   names are read from that library, following its ``.include``/``.lib`` lines), or to
   a subcircuit defined in the same netlist. A plain R, C, L, a controlled or
   behavioural source (E, F, G, H, B), a switch (S, W), any other element letter, an
   unknown model, an unparsed line or a missing top ``.subckt``: FAIL.
   With ``--allow-parasitics`` (for the parasitic view only) C and R elements are
   allowed when they look exactly as Magic's extraction writes them: named ``C<n>`` /
   ``R<n>``, two nodes, a value in Magic's form (``0.123f``, ``0.438p`` or ``0`` for C, bare ohms
   such as ``224.9`` for R), nothing else, inside the top subcircuit. The schematic
   view is always checked without the flag.

2. Voltage stress. For every bench run (every run folder under the view's runs/, at any
   depth: a folder holding a deck, a run.json or waveforms; each must hold ``nodes.npz``
   with ``time`` and the node voltages under ngspice's lower-case names; the cell is the
   bench's DUT instance, ``x1`` unless the specification's bench or ``--dut`` names
   another), every rated device's terminals are mapped through the hierarchy to those
   names: a top-level port P is the bench node ``p`` (``--port-node P=NAME`` overrides
   one, e.g. ``VSS=0`` when the bench ties the port to ground), an internal net N of
   instance path x1.xa.xb is ``x1.xa.xb.n``; node ``0`` (or ``gnd``) is ground, 0 V. For
   each terminal pair the largest |V(a) - V(b)| over time is taken and held to the
   device class's rating for that pair (RATINGS below, from the kit's documentation);
   any value above it FAILS, naming the device, the pair, the value, the limit and the
   run. A terminal whose node is missing from a run's waveforms FAILS (never skipped); a
   non-finite sample FAILS; no run found FAILS; a run folder without nodes.npz FAILS; a
   device of a class with no known rating entry FAILS (it cannot be judged); a netlist
   without any rated device FAILS (nothing was checked).

   Ratings (RATINGS), from the kit's own documentation on this machine: the device list
   of the kit's xschem symbols, $PDK_ROOT/sky130A/libs.tech/xschem/sky130_fd_pr/README.md,
   section "DEVICE LIST": "1.8V standard N-type Fet" (nfet_01v8, and the other *_01v8
   devices) and "10.5V Vds, 5V Vgs N-type Fet" / "... P-type Fet" (nfet_g5v0d10v5,
   pfet_g5v0d10v5); the name itself says the same (g5v0: 5.0 V gate, d10v5: 10.5 V
   drain).
   - thin oxide (*_01v8*, and the 1.8 V devices in THIN_OXIDE_EXTRA): no terminal pair
     above 1.8 V;
   - thick oxide (*_g5v0d10v5*): the gate-oxide limit, 5.0 V, on gate-drain, gate-source
     and gate-bulk; the drain limit, 10.5 V, on drain-source and drain-bulk, and on
     source-bulk as well (the device is symmetric: its source is the drain when the current
     reverses);
   - resistors (sky130_fd_pr__res_*, e.g. res_xhigh_po_5p73) and MIM capacitors
     (sky130_fd_pr__cap_mim_m3_*): that document states no voltage limit for them, and
     neither do the kit's model files (their comments hold none; the parameter file
     libs.tech/combined/parameters/invariant.spice gives vds/vgs limits for the 20 V
     devices only). So no limit is checked for them; they are listed in the report as
     "no rating documented", never counted as checked.

Writes ``build/<cell>/signoff/devices.json`` (``--out`` overrides): ``gate`` (the
specification's gate name: ``devices_<view>`` with ``--view``, ``--gate`` overrides), ``passed``,
``details`` (kit_devices_only, stress_ok, runs, over_limit_count, worst_pair_V),
``kit_devices``, ``stress``, ``reason``. Exit 0 only on a pass.

Parameters. A schematic netlist may give sizes as global parameters: ``.param S1_W=70``
lines outside any subcircuit, read by devices as ``W={S1_W}`` (also ``W=S1_W`` or
``W='S1_W'``). The reader resolves such a reference to the parameter's value exactly (the
text of the ``.param`` line, followed through references to other parameters); any other
expression is kept as written, and a size that must be a number and is not (W, L, nf, m)
fails where it is read. Subcircuit parameters (``.subckt name pins k=v``, a ``.param`` inside
a subcircuit, or values on an X line that calls a subcircuit of the netlist, other than
``m``) are not evaluated here, and Netgen 1.5 does not pass an X line's values down either:
measured, it sizes the flattened devices from the subcircuit's defaults. So the flattening
reports each of them as a problem.

The SPICE reader here (``parse_spice``, ``flatten``) is shared with the LVS step.
"""
from __future__ import annotations

import argparse
import itertools
import json
import re
import sys
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from covast.paths import build_dir, pdk_root

KIT_PREFIX = "sky130_fd_pr__"
V_LIMIT = 1.8  # the largest voltage a 1.8 V (thin-oxide) device may see across any two pins
# thick-oxide g5v0d10v5 devices: "10.5V Vds, 5V Vgs" (the kit's xschem device list)
V_GATE_G5V0 = 5.0
V_DRAIN_D10V5 = 10.5
RATING_SOURCE = ("the kit's xschem device list, $PDK_ROOT/sky130A/libs.tech/xschem/sky130_fd_pr/README.md, "
                 "section DEVICE LIST")
# 1.8 V devices whose names do not carry "_01v8" (SRAM pass/latch devices, varactors).
THIN_OXIDE_EXTRA = {
    "sky130_fd_pr__special_nfet_pass", "sky130_fd_pr__special_nfet_latch",
    "sky130_fd_pr__special_pfet_pass", "sky130_fd_pr__special_pfet_latch",
    "sky130_fd_pr__cap_var_lvt", "sky130_fd_pr__cap_var_hvt",
}
GROUND = {"0", "gnd"}
FORBIDDEN_KINDS = {
    "R": "plain resistor", "C": "plain capacitor", "L": "plain inductor", "K": "coupled inductor",
    "E": "voltage-controlled voltage source", "F": "current-controlled current source",
    "G": "voltage-controlled current source", "H": "current-controlled voltage source",
    "B": "behavioural source", "S": "voltage-controlled switch", "W": "current-controlled switch",
    "V": "voltage source", "I": "current source", "M": "bare MOS model", "D": "bare diode model",
    "Q": "bare bipolar model", "J": "JFET", "Z": "MESFET", "T": "transmission line",
    "O": "lossy line", "U": "RC line", "A": "XSPICE code model", "N": "OSDI/Verilog-A device",
    "Y": "transmission line", "P": "coupled line",
}
# What Magic's extraction writes for a parasitic: "C12 a b 0.123f" (fF, or "0.438p" for
# larger values, a bare "0" when the value rounds to nothing) and "R3 a b 224.929" (bare
# ohms). Nothing else passes as a parasitic.
_NUMBER = r"[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?"
_PARASITIC_VALUE = {"C": re.compile(rf"^(?:{_NUMBER}[afpn]|0)$"), "R": re.compile(rf"^{_NUMBER}$")}
_PARASITIC_NAME = {"C": re.compile(r"^C\d+$"), "R": re.compile(r"^R\d+$")}


class NetlistError(ValueError):
    """The netlist could not be read as written."""


# --------------------------------------------------------------------------- reading
@dataclass
class Element:
    name: str
    kind: str            # first letter, upper case
    nodes: list[str]
    model: str | None    # subcircuit name for X lines
    params: dict[str, str]
    tokens: list[str]
    lineno: int
    raw: str


@dataclass
class Subckt:
    name: str
    ports: list[str]
    elements: list[Element] = field(default_factory=list)
    lineno: int = 0
    params: dict[str, str] = field(default_factory=dict)   # .subckt-line defaults and local .param


@dataclass
class Netlist:
    path: str
    subckts: dict[str, Subckt]          # key: lower-case name
    top_elements: list[Element]
    unparsed: list[tuple[int, str]]
    params: dict[str, str] = field(default_factory=dict)   # global .param: lower-case name -> value text


def _logical_lines(text: str):
    """Yield (line number, line) with '+' continuations joined and comments removed."""
    cur, cur_no = None, 0
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        s = line.lstrip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if cur is None:
                raise NetlistError(f"line {no}: continuation with nothing to continue")
            cur += " " + s[1:]
            continue
        if cur is not None:
            yield cur_no, cur
        cur, cur_no = s, no
    if cur is not None:
        yield cur_no, cur


def _strip_inline(line: str) -> str:
    # ngspice inline comments: ';' anywhere, '$' after white space. Magic writes a
    # trailing '**FLOATING' on some capacitors (ngspice rejects it; the PEX step drops
    # it): treat a token starting with '**' as the start of a comment.
    line = line.split(";", 1)[0]
    line = re.split(r"\s\$", line, maxsplit=1)[0]
    line = re.split(r"\s\*\*", line, maxsplit=1)[0]
    return line.strip()


def _split(line: str) -> list[str]:
    """Split on white space outside '...', "..." and {...} (xschem quotes expressions)."""
    toks, cur, quote, depth = [], [], None, 0
    for ch in line:
        if quote:
            cur.append(ch)
            if ch == quote:
                quote = None
        elif depth:
            cur.append(ch)
            depth += {"{": 1, "}": -1}.get(ch, 0)
        elif ch in "'\"":
            quote = ch
            cur.append(ch)
        elif ch == "{":
            depth = 1
            cur.append(ch)
        elif ch.isspace():
            if cur:
                toks.append("".join(cur))
                cur = []
        else:
            cur.append(ch)
    if quote or depth:
        raise NetlistError(f"unbalanced quote or brace in: {line}")
    if cur:
        toks.append("".join(cur))
    return toks


def _tokens(line: str) -> list[str]:
    """Tokens with 'k = v', 'k= v' and 'k =v' joined into 'k=v'."""
    out: list[str] = []
    for t in _split(line):
        if out and (t.startswith("=") or out[-1].endswith("=")):
            out[-1] += t
        else:
            out.append(t)
    return out


def _parse_element(no: int, line: str) -> Element:
    toks = _tokens(line)
    name = toks[0]
    kind = name[0].upper()
    params = {}
    pos = []
    for t in toks[1:]:
        if "=" in t:
            k, v = t.split("=", 1)
            params[k.lower()] = v
        elif params:
            raise NetlistError(f"line {no}: positional token {t!r} after parameters: {line}")
        else:
            pos.append(t)
    model = None
    nodes = pos
    if kind == "X":
        if len(pos) < 1:
            raise NetlistError(f"line {no}: subcircuit call without a name: {line}")
        model, nodes = pos[-1], pos[:-1]
    return Element(name, kind, nodes, model, params, toks, no, line)


def _param_pairs(no: int, toks: list[str], line: str) -> dict[str, str]:
    out = {}
    for t in toks:
        if "=" not in t:
            raise NetlistError(f"line {no}: parameter {t!r} without a value: {line}")
        k, v = t.split("=", 1)
        if not k or not v:
            raise NetlistError(f"line {no}: empty parameter name or value: {line}")
        out[k.lower()] = v
    return out


def parse_spice(text: str, path: str = "<text>") -> Netlist:
    subckts: dict[str, Subckt] = {}
    top: list[Element] = []
    unparsed: list[tuple[int, str]] = []
    gparams: dict[str, str] = {}
    cur: Subckt | None = None
    in_control = False
    for no, line in _logical_lines(text):
        line = _strip_inline(line)
        if not line:
            continue
        low = line.lower()
        if in_control:
            if low.startswith(".endc"):
                in_control = False
            continue
        if low.startswith(".control"):
            in_control = True
            continue
        if low.startswith(".subckt"):
            if cur is not None:
                raise NetlistError(f"line {no}: nested .subckt inside {cur.name}")
            toks = _tokens(line)
            if len(toks) < 2:
                raise NetlistError(f"line {no}: .subckt without a name")
            ports = []
            rest = toks[2:]
            for i, t in enumerate(rest):
                if "=" in t or t.lower() == "params:":
                    rest = [x for x in rest[i:] if x.lower() != "params:"]
                    break
                ports.append(t)
            else:
                rest = []
            cur = Subckt(toks[1], ports, lineno=no, params=_param_pairs(no, rest, line))
            key = toks[1].lower()
            if key in subckts:
                raise NetlistError(f"line {no}: subcircuit {toks[1]} defined twice")
            subckts[key] = cur
            continue
        if low.startswith(".ends"):
            if cur is None:
                raise NetlistError(f"line {no}: .ends without .subckt")
            cur = None
            continue
        if low.startswith(".param"):
            toks = _tokens(line)
            if toks[0].lower() != ".param":
                raise NetlistError(f"line {no}: unknown directive {toks[0]}")
            pairs = _param_pairs(no, toks[1:], line)
            if cur is not None:
                cur.params.update(pairs)
                continue
            for k, v in pairs.items():
                if k in gparams and gparams[k] != v:
                    raise NetlistError(f"line {no}: parameter {k} given twice ({gparams[k]} and {v})")
                gparams[k] = v
            continue
        if low.startswith("."):
            continue  # .lib .include .option .end .global ...: no elements
        if not line[0].isalpha():
            unparsed.append((no, line))
            continue
        el = _parse_element(no, line)
        (cur.elements if cur is not None else top).append(el)
    if cur is not None:
        raise NetlistError(f"subcircuit {cur.name} has no .ends")
    return Netlist(path, subckts, top, unparsed, gparams)


def read_spice(path: Path) -> Netlist:
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} not found")
    return parse_spice(path.read_text(errors="replace"), str(path))


# ------------------------------------------------------------------ the kit library
@lru_cache(maxsize=4)
def _kit_subckts_at(lib: str) -> dict[str, tuple[str, ...]]:
    """Every .subckt the combined library defines (all sections): name -> pin names."""
    out: dict[str, tuple[str, ...]] = {}
    seen: set[Path] = set()
    todo = [Path(lib)]
    while todo:
        f = todo.pop()
        if f in seen:
            continue
        seen.add(f)
        if not f.is_file():
            raise NetlistError(f"the kit library includes {f}, which is missing")
        for _no, line in _logical_lines(f.read_text(errors="replace")):
            toks = line.split()
            head = toks[0].lower()
            if head in (".include", ".inc") and len(toks) >= 2:
                todo.append((f.parent / toks[1].strip("'\"")).resolve())
            elif head == ".lib" and len(toks) >= 3:
                todo.append((f.parent / toks[1].strip("'\"")).resolve())
            elif head == ".subckt" and len(toks) >= 2:
                pins = []
                for t in _tokens(line)[2:]:
                    if "=" in t or t.lower() == "params:":
                        break
                    pins.append(t.lower())
                out[toks[1].lower()] = tuple(pins)
    if not out:
        raise NetlistError(f"no subcircuit found in the kit library {lib}")
    return out


def kit_library() -> Path:
    p = pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not p.is_file():
        raise NetlistError(f"the kit's combined library {p} is missing")
    return p


def kit_subckts() -> dict[str, tuple[str, ...]]:
    return _kit_subckts_at(str(kit_library()))


def is_thin_oxide(model: str) -> bool:
    m = model.lower()
    return "_01v8" in m or m in THIN_OXIDE_EXTRA


def is_thick_oxide(model: str) -> bool:
    return "_g5v0d10v5" in model.lower()


NO_RATING = {"res": "resistor: the kit documents no voltage limit for it",
             "cap_mim": "MIM capacitor: the kit documents no voltage limit for it"}


def rating(model: str, pins) -> tuple:
    """(class, {(pin a, pin b): limit in V} for every pair of the device's pins in pin order,
    or {} for a class the kit documents no limit for, or None for a class with no rating entry).

    The ratings and where they come from: the module's docstring (RATINGS)."""
    m = model.lower()
    pairs = list(itertools.combinations(list(pins), 2))
    if is_thin_oxide(m):
        return "thin oxide (1.8 V)", {pr: V_LIMIT for pr in pairs}
    if is_thick_oxide(m):
        if set(pins) != {"d", "g", "s", "b"}:
            return "thick oxide (g5v0d10v5) with pins not d g s b", None
        return "thick oxide (g5v0d10v5)", {pr: (V_GATE_G5V0 if "g" in pr else V_DRAIN_D10V5) for pr in pairs}
    if m.startswith(KIT_PREFIX + "res_"):
        return NO_RATING["res"], {}
    if m.startswith(KIT_PREFIX + "cap_mim_m3_"):
        return NO_RATING["cap_mim"], {}
    return "no rating entry", None


# ------------------------------------------------------------------------ flattening
@dataclass
class Leaf:
    path: tuple[str, ...]      # instance names from the cell down to the device
    model: str
    pins: dict[str, tuple]     # pin name -> net key (see flatten)
    params: dict[str, str]
    mult: float                # m (ngspice multiplier) of the whole path

    @property
    def name(self) -> str:
        return ".".join(self.path)


_NUMERIC = re.compile(rf"^[-+]?{_NUMBER}$")
_PARAM_REF = re.compile(r"^(?:\{\s*([A-Za-z_]\w*)\s*\}|'\s*([A-Za-z_]\w*)\s*'|([A-Za-z_]\w*))$")


def resolve_value(v: str, params: dict[str, str]) -> str:
    """A parameter reference ({NAME}, 'NAME' or NAME) replaced by the global parameter's value
    text, followed through further references; a number or any other text comes back as is."""
    seen: set[str] = set()
    cur = v
    while True:
        s = cur.strip()
        if _NUMERIC.match(s):
            return s
        m = _PARAM_REF.match(s)
        if not m:
            return cur if seen else v
        name = (m.group(1) or m.group(2) or m.group(3)).lower()
        if name not in params:
            return cur if seen else v
        if name in seen:
            raise NetlistError(f"parameter {name} refers to itself")
        seen.add(name)
        cur = params[name]


def _num(v: str | None, default: float = 1.0) -> float:
    if v is None:
        return default
    try:
        return float(v)
    except ValueError as e:
        raise NetlistError(f"cannot read {v!r} as a number") from e


def flatten(nl: Netlist, top: str, kit: dict[str, tuple[str, ...]] | None = None):
    """Leaf kit devices under subcircuit `top`, with nets as keys.

    A net key is ("port", NAME) for a port of `top`, ("gnd",) for ground, or
    ("net", (inst, ...), NAME) for a net local to the instance path. Returns
    (leaves, problems), problems being the elements that are not kit devices."""
    kit = kit_subckts() if kit is None else kit
    t = nl.subckts.get(top.lower())
    if t is None:
        raise NetlistError(f"{nl.path}: no .subckt {top}")
    gparams = nl.params
    leaves: list[Leaf] = []
    problems: list[dict] = []

    def walk(sub: Subckt, path: tuple[str, ...], bind: dict[str, tuple], mult: float, stack):
        def key(net: str):
            if net.lower() in GROUND:
                return ("gnd",)
            return bind.get(net, ("net", path, net))
        for el in sub.elements:
            where = ".".join(path + (el.name,))
            if el.kind != "X":
                problems.append({"element": where, "line": el.lineno, "kind": el.kind,
                                 "text": el.raw, "why": FORBIDDEN_KINDS.get(el.kind, "unknown element")})
                continue
            params = {k: resolve_value(v, gparams) for k, v in el.params.items()}
            m = mult * _num(params.get("m"))
            model = el.model.lower()
            if model in nl.subckts:
                child = nl.subckts[model]
                if model in stack:
                    raise NetlistError(f"subcircuit {child.name} calls itself")
                passed = sorted(k for k in el.params if k != "m")
                if child.params or passed:
                    problems.append({"element": where, "line": el.lineno, "kind": "X", "text": el.raw,
                                     "why": f"subcircuit parameters ({', '.join(sorted(child.params) + passed)}) "
                                            f"of {child.name}: not evaluated (Netgen ignores values passed down); "
                                            "give sizes as global .param values"})
                    continue
                if len(el.nodes) != len(child.ports):
                    problems.append({"element": where, "line": el.lineno, "kind": "X", "text": el.raw,
                                     "why": f"{len(el.nodes)} nodes for {len(child.ports)} pins of {child.name}"})
                    continue
                walk(child, path + (el.name,),
                     {p: key(n) for p, n in zip(child.ports, el.nodes)}, m, stack | {model})
            elif model.startswith(KIT_PREFIX) and model in kit:
                pins = kit[model]
                if len(el.nodes) != len(pins):
                    problems.append({"element": where, "line": el.lineno, "kind": "X", "text": el.raw,
                                     "why": f"{len(el.nodes)} nodes for {len(pins)} pins of {el.model}"})
                    continue
                leaves.append(Leaf(path + (el.name,), model,
                                   {p: key(n) for p, n in zip(pins, el.nodes)}, params, m))
            else:
                problems.append({"element": where, "line": el.lineno, "kind": "X", "text": el.raw,
                                 "why": f"model {el.model} is neither a kit device nor defined in the netlist"})

    walk(t, (), {p: ("port", p) for p in t.ports}, 1.0, frozenset({top.lower()}))
    return leaves, problems


def device_counts(leaves: list[Leaf]) -> dict[str, float]:
    """Devices per model, counting fingers and multipliers (m x nf)."""
    out: dict[str, float] = {}
    for lf in leaves:
        n = lf.mult * _num(lf.params.get("nf"))
        out[lf.model] = out.get(lf.model, 0.0) + n
    return dict(sorted(out.items()))


# ------------------------------------------------------------------ check 1: kit only
def is_magic_parasitic(el: Element) -> bool:
    pat = _PARASITIC_NAME.get(el.kind)
    return bool(pat and pat.match(el.name) and len(el.tokens) == 4 and not el.params
                and _PARASITIC_VALUE[el.kind].match(el.tokens[3]))


def strip_parasitics(nl: Netlist, cell: str) -> tuple[Netlist, dict[str, int]]:
    """The netlist without the C/R lines Magic's extraction wrote in the top cell."""
    counts = {"C": 0, "R": 0}
    top = nl.subckts.get(cell.lower())
    if top is None:
        return nl, counts
    kept = []
    for el in top.elements:
        if el.kind in counts and is_magic_parasitic(el):
            counts[el.kind] += 1
        else:
            kept.append(el)
    subs = {**nl.subckts, cell.lower(): Subckt(top.name, top.ports, kept, top.lineno)}
    return Netlist(nl.path, subs, nl.top_elements, nl.unparsed, nl.params), counts


def check_kit_devices(nl: Netlist, cell: str, allow_parasitics: bool = False) -> dict:
    """Check 1 (see module docstring). Returns {"passed", "problems", "devices", "parasitics"}."""
    kit = kit_subckts()
    problems: list[dict] = [{"line": no, "text": ln, "why": "unparsed line"} for no, ln in nl.unparsed]
    for el in nl.top_elements:
        problems.append({"element": el.name, "line": el.lineno, "text": el.raw,
                         "why": "element outside any subcircuit"})
    if nl.subckts.get(cell.lower()) is None:
        return {"passed": False, "problems": problems + [{"why": f"no .subckt {cell}"}],
                "devices": {}, "parasitics": {}}
    parasitics = {"C": 0, "R": 0}
    if allow_parasitics:
        nl, parasitics = strip_parasitics(nl, cell)
    leaves, fl_problems = flatten(nl, cell, kit)
    problems += fl_problems
    if not leaves:
        problems.append({"why": f"no kit device found in {cell}"})
    return {"passed": not problems, "problems": problems,
            "devices": device_counts(leaves), "parasitics": parasitics}


# ------------------------------------------------------------ check 2: rated stress
def node_name(net: tuple, dut: str, port_nodes: dict[str, str]) -> str:
    if net[0] == "gnd":
        return "0"
    if net[0] == "port":
        return port_nodes.get(net[1], net[1]).lower()
    _, path, name = net
    return ".".join((dut,) + path + (name,)).lower()


def stress_check(leaves: list[Leaf], runs: dict[str, dict], dut: str = "x1",
                 port_nodes: dict[str, str] | None = None) -> dict:
    """Worst |V(a)-V(b)| per rated device and terminal pair over all runs, each held to its
    device class's rating for that pair (rating()).

    `runs`: run name -> {node name: 1-D array}, with 'time'. Pure function."""
    import numpy as np
    port_nodes = port_nodes or {}
    problems: list[dict] = []
    over: list[dict] = []
    per_device: dict[str, dict] = {}
    rated, unrated = [], {}
    for lf in leaves:
        cls, limits = rating(lf.model, list(lf.pins))
        if limits is None:
            problems.append({"device": lf.name, "model": lf.model,
                             "why": f"no voltage rating known for its class ({cls}): it cannot be judged"})
        elif not limits:
            unrated[lf.name] = {"model": lf.model, "class": cls}
        else:
            rated.append((lf, cls, limits))
    if not runs:
        problems.append({"why": "no bench run found"})
    if not rated:
        problems.append({"why": "no device with a voltage rating found in the netlist (nothing to check is not "
                                "a pass)"})
    least = None
    for run, waves in sorted(runs.items()):
        if "time" not in waves:
            problems.append({"run": run, "why": "waveforms have no 'time'"})
            continue
        n = len(waves["time"])
        if n == 0:
            problems.append({"run": run, "why": "waveforms are empty"})
            continue

        def volt(node):
            if node == "0":
                return np.zeros(n)
            v = waves.get(node)
            if v is None:
                return None
            v = np.asarray(v, dtype=float)
            if v.shape != (n,):
                raise NetlistError(f"run {run}: node {node} has shape {v.shape}, time has {n}")
            return v

        for lf, cls, limits in rated:
            nodes = {p: node_name(net, dut, port_nodes) for p, net in lf.pins.items()}
            vs = {}
            for p, node in nodes.items():
                v = volt(node)
                if v is None:
                    problems.append({"run": run, "device": lf.name, "pin": p, "node": node,
                                     "why": "node missing from the waveforms"})
                elif not np.all(np.isfinite(v)):
                    problems.append({"run": run, "device": lf.name, "pin": p, "node": node,
                                     "why": "non-finite sample in the waveform"})
                else:
                    vs[p] = v
            for (a, b), lim in limits.items():
                if a not in vs or b not in vs:
                    continue
                d = np.abs(vs[a] - vs[b])
                i = int(np.argmax(d))
                val = float(d[i])
                rec = {"device": lf.name, "model": lf.model, "class": cls, "pair": f"{a}-{b}",
                       "nodes": [nodes[a], nodes[b]], "value": val, "limit": lim, "margin": lim - val,
                       "time": float(waves["time"][i]), "run": run}
                dev = per_device.get(lf.name)
                if dev is None or val > dev["value"]:
                    per_device[lf.name] = rec
                if least is None or rec["margin"] < least["margin"]:
                    least = rec
                if val > lim:
                    over.append(rec)
    worst = max(per_device.values(), key=lambda r: r["value"], default=None)
    return {"passed": not problems and not over and bool(runs), "limits_source": RATING_SOURCE,
            "limit_V": V_LIMIT, "devices_checked": len(rated), "runs": sorted(runs), "over_limit": over,
            "problems": problems, "worst": worst, "least_margin": least,
            "not_rated": dict(sorted(unrated.items())),
            "worst_per_device": dict(sorted(per_device.items()))}


def run_folders(root: Path) -> list[Path]:
    """Every run folder under a view's runs/ folder: each folder directly in it, and each
    folder deeper down that holds a deck (*.cir), a run.json or a nodes.npz (e.g. one folder
    per Monte Carlo draw). A folder directly in runs/ that holds only folders (a bench that
    keeps its draws in subfolders) is not a run itself."""
    root = Path(root)
    if not root.is_dir():
        return []
    out = []
    for d in sorted(p for p in root.rglob("*") if p.is_dir()):
        holds_run = (d / "run.json").is_file() or (d / "nodes.npz").is_file() or any(d.glob("*.cir"))
        only_folders = any(d.iterdir()) and all(x.is_dir() for x in d.iterdir())
        if holds_run or (d.parent == root and not only_folders):
            out.append(d)
    return out


def load_run(run_dir: Path) -> dict:
    import numpy as np
    f = Path(run_dir) / "nodes.npz"
    if not f.is_file():
        raise NetlistError(f"{f} not found")
    with np.load(f, allow_pickle=False) as z:
        return {k.lower(): z[k] for k in z.files}


# ----------------------------------------------------------------------------- main
def run(cell: str, netlist: Path, run_dirs: list[Path], allow_parasitics: bool,
        port_nodes: dict[str, str], dut: str, out: Path, gate: str = "devices", runs_root: Path | None = None) -> dict:
    report: dict = {"gate": gate, "cell": cell, "netlist": str(netlist),
                    "allow_parasitics": allow_parasitics, "passed": False,
                    "details": {"kit_devices_only": False, "stress_ok": False, "runs": 0,
                                "over_limit_count": None, "worst_pair_V": None}}
    try:
        nl = read_spice(netlist)
        kit = check_kit_devices(nl, cell, allow_parasitics)
        report["kit_devices"] = kit
        if allow_parasitics:
            nl, _ = strip_parasitics(nl, cell)
        leaves, _ = flatten(nl, cell)
        runs = {}
        load_problems = []
        for d in run_dirs:
            try:
                name = Path(d).name if runs_root is None else Path(d).relative_to(runs_root).as_posix()
                runs[name] = load_run(d)
            except Exception as e:  # a run that cannot be read is a failed run
                load_problems.append({"run": str(d), "why": str(e)})
        stress = stress_check(leaves, runs, dut, port_nodes)
        stress["problems"] = load_problems + stress["problems"]
        stress["passed"] = stress["passed"] and not load_problems
        report["stress"] = stress
        report["passed"] = kit["passed"] and stress["passed"]
        report["details"] = {"kit_devices_only": kit["passed"], "stress_ok": stress["passed"],
                             "runs": len(runs), "over_limit_count": len(stress["over_limit"]),
                             "worst_pair_V": stress["worst"]["value"] if stress["worst"] else None}
        reasons = [_describe(p) for p in kit["problems"] + stress["problems"]]
        reasons += [f"{o['device']} ({o['class']}) {o['pair']} {o['value']:.4f} V > {o['limit']} V in {o['run']}"
                    for o in stress["over_limit"]]
        report["reason"] = "; ".join(reasons[:20]) if reasons else \
            (f"kit devices only, no device over its rating ({stress['devices_checked']} rated devices checked"
             + (f"; {len(stress['not_rated'])} with no rating documented: not checked" if stress["not_rated"] else "")
             + ")")
    except Exception as e:
        report["reason"] = f"check could not run: {e}"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(report, indent=1) + "\n")
    return report


def _describe(p: dict) -> str:
    where = [str(p[k]) for k in ("run", "element", "device", "pin", "node") if p.get(k)]
    return p["why"] + (f" ({', '.join(where)})" if where else "")


def _spec_dut(cell: str) -> str:
    """The bench's DUT instance the specification names for the cell (x1 for a cell it does not
    hold). A specification that does not load stops the check."""
    from covast import spec as spec_mod
    spec = spec_mod.load_spec()
    sec = spec["cells"].get(cell)
    return sec["bench"]["dut_instance"] if sec else "x1"


def _port_nodes(items: list[str]) -> dict[str, str]:
    out = {}
    for it in items or []:
        if "=" not in it:
            raise SystemExit(f"--port-node wants PORT=NODE, got {it!r}")
        k, v = it.split("=", 1)
        out[k] = v
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--netlist", required=True, type=Path)
    g = ap.add_mutually_exclusive_group(required=True)
    g.add_argument("--view", help="take every run under build/<cell>/<view>/runs/")
    g.add_argument("--runs", nargs="+", type=Path, help="run folders holding nodes.npz")
    ap.add_argument("--allow-parasitics", action="store_true",
                    help="allow Magic's extracted C and R lines (parasitic view only)")
    ap.add_argument("--port-node", action="append", default=[], metavar="PORT=NODE")
    ap.add_argument("--dut", default=None,
                    help="instance name of the cell in the bench (default: the specification's bench "
                         "dut_instance for the cell, else x1)")
    ap.add_argument("--out", type=Path)
    ap.add_argument("--gate", help="gate name in the report (default devices_<view>, or devices with --runs)")
    a = ap.parse_args(argv)
    gate = a.gate or (f"devices_{a.view}" if a.view else "devices")
    root = None
    if a.view:
        root = build_dir() / a.cell / a.view / "runs"
        run_dirs = run_folders(root)
    else:
        run_dirs = list(a.runs)
    out = a.out or build_dir() / a.cell / "signoff" / "devices.json"
    dut = a.dut or _spec_dut(a.cell)
    rep = run(a.cell, a.netlist, run_dirs, a.allow_parasitics, _port_nodes(a.port_node), dut, out, gate, root)
    print(f"devices {a.cell}: {'PASS' if rep['passed'] else 'FAIL'}: {rep.get('reason')}")
    print(f"report: {out}")
    return 0 if rep["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
