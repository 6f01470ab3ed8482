"""Schematic generation and netlisting for the 2:1 ladder cell (`ladder21`).

Two jobs:

* ``python -m covast.sim.netlist --gen-sch`` (re)writes ``cells/ladder21/ladder21.sch``
  and ``ladder21.sym`` from ``cells/ladder21/sizing.json``. The schematic is literal
  xschem with the kit's symbols (sky130_fd_pr/nfet_01v8.sym, pfet_01v8.sym,
  cap_mim_m3_1.sym); every capacitor unit is its own instance (a vector instance such
  as ``CFA[39:0]``), so the netlist holds exactly the unit devices the layout draws.
  A test holds the committed files equal to what this writes from the committed
  sizing file.
* ``python -m covast.sim.netlist`` netlists the schematic with xschem in batch mode
  into ``<build>/ladder21/netlist/ladder21.spice`` and then checks the result itself:
  xschem's exit status is not a verdict. The old netlist is deleted first, the new one
  must exist, parse, carry ``.subckt ladder21 VTOP VMID VSS P1U P2U P1L P2L`` in that
  port order, and hold every expected device (name, nodes, model, W, L, nf), no more
  and no fewer.

The circuit (ports, devices, bodies) is the one described in the cell's design note
("The 2:1 ladder cell, small form"): the upper-domain nMOS (S3A, S3B and the upper
drivers' nMOS) sit in a deep n-well with their p-well at VMID, so their body is VMID.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from covast import paths
from covast.signoff import devices as dv
from covast.sizing import ladder21 as sizing_mod

CELL = "ladder21"
PORTS = ("VTOP", "VMID", "VSS", "P1U", "P2U", "P1L", "P2L")
XSCHEM_VERSION_LINE = "v {xschem version=3.4.7 file_version=1.2\n}"

# Device classes of the sizing file and the polarity each must have.
MOS_CLASSES = {"S1": "p", "S2": "p", "S3": "n", "S4": "n",
               "INV1N": "n", "INV1P": "p", "INV2N": "n", "INV2P": "p"}
CAP_CLASSES = ("CF", "CD")
N_SWITCHES = 8   # S1A..S4B


SizingError = sizing_mod.SizingError


class NetlistError(RuntimeError):
    """Netlisting failed or the netlist does not hold the expected circuit."""


# --------------------------------------------------------------------------- sizing
def sizing_path(cell: str = CELL) -> Path:
    return paths.CELLS / cell / "sizing.json"


def load_sizing(path: Path | None = None) -> dict:
    """The sizing file, read and checked by the sizing code's own reader."""
    return sizing_mod.load_sizing(path or sizing_path())


def fmt(x: float) -> str:
    """Compact, stable number text for schematic attributes (80.0 -> '80', 0.15 -> '0.15')."""
    x = round(float(x), 9)
    if x == int(x):
        return str(int(x))
    return format(x, ".10g")


# --------------------------------------------------------------------------- circuit
@dataclass
class Device:
    """One schematic instance (a vector instance for a capacitor array)."""
    name: str              # xschem instance name, e.g. 'S1A' or 'CFA[39:0]'
    cls: str               # sizing class, e.g. 'S1', 'INV2P', 'CF'
    kind: str              # 'nmos', 'pmos' or 'cap'
    model: str             # full model name, e.g. 'sky130_fd_pr__nfet_01v8'
    nets: tuple            # nets in symbol pin order (MOS: D G S B; cap: c0 c1)
    params: dict = field(default_factory=dict)   # W, L (and nf for MOS), as numbers
    count: int = 1         # unit instances (capacitor arrays)

    @property
    def base(self) -> str:
        return self.name.split("[")[0]

    def unit_names(self) -> list[str]:
        """Netlist instance names (xschem's spice prefix X, vector expanded high to low)."""
        if self.count == 1:
            return ["X" + self.name]
        return [f"X{self.base}[{i}]" for i in range(self.count - 1, -1, -1)]


SWITCHES = (
    # name, class, drain, gate, source, body
    ("S1A", "S1", "TA", "G1UB", "VTOP", "VTOP"),
    ("S1B", "S1", "TB", "G2UB", "VTOP", "VTOP"),
    ("S3A", "S3", "TA", "G2U", "VMID", "VMID"),
    ("S3B", "S3", "TB", "G1U", "VMID", "VMID"),
    ("S2A", "S2", "BA", "G1LB", "VMID", "VMID"),
    ("S2B", "S2", "BB", "G2LB", "VMID", "VMID"),
    ("S4A", "S4", "BA", "G2L", "VSS", "VSS"),
    ("S4B", "S4", "BB", "G1L", "VSS", "VSS"),
)
PHASES = ("P1U", "P2U", "P1L", "P2L")
DOMAIN_RAILS = {"U": ("VTOP", "VMID"), "L": ("VMID", "VSS")}   # supply, ground (= bodies)
CAPS = (
    # name, class, c0 (top plate), c1
    ("CFA", "CF", "TA", "BA"),
    ("CFB", "CF", "TB", "BB"),
    ("CDU", "CD", "VTOP", "VMID"),
    ("CDL", "CD", "VMID", "VSS"),
)


def devices(sizing: dict) -> list[Device]:
    """Every instance of the cell, with nets and sizes from the sizing file."""
    devs = sizing["devices"]
    out: list[Device] = []

    def mos(name, cls, d, g, s, b):
        p = devs[cls]
        kind = "nmos" if MOS_CLASSES[cls] == "n" else "pmos"
        out.append(Device(name, cls, kind, p["model"], (d, g, s, b),
                          {"L": float(p["L"]), "W": float(p["w_finger"]) * p["nf"], "nf": int(p["nf"])}))

    for name, cls, d, g, s, b in SWITCHES:
        mos(name, cls, d, g, s, b)
    for ph in PHASES:
        k, dom = ph[1], ph[2]
        sup, gnd = DOMAIN_RAILS[dom]
        mid, out_ = f"G{k}{dom}B", f"G{k}{dom}"
        mos(f"INV1N_{ph}", "INV1N", mid, ph, gnd, gnd)
        mos(f"INV1P_{ph}", "INV1P", mid, ph, sup, sup)
        mos(f"INV2N_{ph}", "INV2N", out_, mid, gnd, gnd)
        mos(f"INV2P_{ph}", "INV2P", out_, mid, sup, sup)
    for name, cls, c0, c1 in CAPS:
        c = sizing["caps"][cls]
        n = int(c["count"])
        iname = f"{name}[{n - 1}:0]" if n > 1 else name
        out.append(Device(iname, cls, "cap", c["model"], (c0, c1),
                          {"W": float(c["W"]), "L": float(c["L"])}, n))
    return out


def expected_units(sizing: dict) -> dict:
    """Netlist instance name (upper case) -> (model, nets, params) for every unit device."""
    exp = {}
    for d in devices(sizing):
        for u in d.unit_names():
            exp[u.upper()] = (d.model, d.nets, d.params)
    return exp


# --------------------------------------------------------------------------- xschem writing
_MOS_PINS = {  # pin offsets of the kit symbols at rotation 0 (D G S B)
    "nmos": ((20, -30), (-20, 0), (20, 30), (20, 0)),
    "pmos": ((20, 30), (-20, 0), (20, -30), (20, 0)),
}
_CAP_PINS = ((0, -30), (0, 30))


def _mos_attrs(d: Device) -> str:
    short = d.model.split("__", 1)[1]
    p = d.params
    return "\n".join([
        f"name={d.name}",
        f"L={fmt(p['L'])}",
        f"W={fmt(p['W'])}",
        f"nf={p['nf']}",
        "mult=1",
        "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"",
        "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"",
        "as=\"'int((nf+2)/2) * W/nf * 0.29'\"",
        "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"",
        "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"",
        "sa=0 sb=0 sd=0",
        f"model={short}",
        "spiceprefix=X",
    ])


def _label(x: float, y: float, net: str, right: bool, n: int) -> str:
    # lab_pin: pin at its origin; mirrored when the label sits right of a device pin
    return f"C {{devices/lab_pin.sym}} {fmt(x)} {fmt(y)} 0 {1 if right else 0} {{name=l{n} sig_type=std_logic lab={net}}}"


def gen_sch(sizing: dict) -> str:
    """The xschem schematic text for the sizing given (deterministic)."""
    lines = [XSCHEM_VERSION_LINE, "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append("T {ladder21: 2:1 ladder, small form. Generated from sizing.json by "
                 "'python -m covast.sim.netlist --gen-sch'; edit the sizing, not this file.} "
                 "-400 -1000 0 0 0.4 0.4 {}")
    # ports, in the cell's fixed port order
    for i, p in enumerate(PORTS):
        lines.append(f"C {{devices/iopin.sym}} -400 {-900 + 40 * i} 0 1 {{name=p{i + 1} lab={p}}}")
    nlab = 0
    devs = devices(sizing)
    # placement: switches in two columns (A, B); drivers in four columns; caps in a row
    pos = {}
    for i, (name, *_rest) in enumerate(SWITCHES):
        col, row = i % 2, i // 2
        pos[name] = (0 + 300 * col, -900 + 160 * row)
    for j, ph in enumerate(PHASES):
        for k, stem in enumerate(("INV1P", "INV1N", "INV2P", "INV2N")):
            pos[f"{stem}_{ph}"] = (800 + 300 * j, -900 + 160 * k)
    for j, (name, *_rest) in enumerate(CAPS):
        pos[name] = (0 + 300 * j, -100)
    for d in devs:
        x, y = pos[d.base]
        if d.kind == "cap":
            lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
                         f"{{name={d.name} W={fmt(d.params['W'])} L={fmt(d.params['L'])} MF=1 "
                         f"model=cap_mim_m3_1 spiceprefix=X}}")
            offs = _CAP_PINS
        else:
            sym = f"sky130_fd_pr/{d.model.split('__', 1)[1]}.sym"
            lines.append(f"C {{{sym}}} {x} {y} 0 0 {{{_mos_attrs(d)}}}")
            offs = _MOS_PINS[d.kind]
        for (dx, dy), net in zip(offs, d.nets):
            nlab += 1
            lines.append(_label(x + dx, y + dy, net, right=dx >= 0, n=nlab))
    return "\n".join(lines) + "\n"


def gen_sym() -> str:
    """The cell's symbol: a box with the ports in the fixed order (pin order = port order)."""
    left = ("VTOP", "VMID", "VSS")
    right = ("P1U", "P2U", "P1L", "P2L")
    h = 20 * max(len(left), len(right)) + 20
    lines = [XSCHEM_VERSION_LINE, "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             "L 4 -60 -20 60 -20 {}", f"L 4 60 -20 60 {h - 20} {{}}",
             f"L 4 60 {h - 20} -60 {h - 20} {{}}", f"L 4 -60 {h - 20} -60 -20 {{}}"]
    pins = []
    texts = []
    for p in PORTS:
        if p in left:
            y = 20 * left.index(p)
            pins.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={p} dir=inout}}")
            texts.append(f"L 4 -80 {y} -60 {y} {{}}")
            texts.append(f"T {{{p}}} -55 {y - 6} 0 0 0.2 0.2 {{}}")
        else:
            y = 20 * right.index(p)
            pins.append(f"B 5 77.5 {y - 2.5} 82.5 {y + 2.5} {{name={p} dir=inout}}")
            texts.append(f"L 4 60 {y} 80 {y} {{}}")
            texts.append(f"T {{{p}}} 55 {y - 6} 0 1 0.2 0.2 {{}}")
    lines += pins + texts
    lines.append("T {@symname} 0 -40 0 0 0.25 0.25 {hcenter=true}")
    lines.append(f"T {{@name}} 0 {h - 15} 0 0 0.2 0.2 {{hcenter=true}}")
    return "\n".join(lines) + "\n"


def write_sch(sizing_file: Path | None = None, cell_dir: Path | None = None) -> list[Path]:
    sizing = load_sizing(sizing_file)
    cell_dir = Path(cell_dir) if cell_dir else paths.CELLS / CELL
    sch, sym = cell_dir / f"{CELL}.sch", cell_dir / f"{CELL}.sym"
    sch.write_text(gen_sch(sizing))
    sym.write_text(gen_sym())
    return [sch, sym]


# --------------------------------------------------------------------------- SPICE parsing
def parse_subckts(text: str) -> dict:
    """{name: Subckt} of a netlist, read by the project's one SPICE reader
    (covast.signoff.devices.parse_spice); each Subckt's elements carry name, nodes, model
    (the subcircuit of an X line, None otherwise) and params."""
    try:
        return {sub.name: sub for sub in dv.parse_spice(text).subckts.values()}
    except dv.NetlistError as e:
        raise NetlistError(f"netlist does not parse: {e}") from None


def _num(v: str) -> float:
    try:
        return float(v)
    except (TypeError, ValueError) as e:
        raise NetlistError(f"parameter value {v!r} is not a plain number") from e


def check_ports(text: str, cell: str = CELL) -> dv.Subckt:
    """The netlist defines `.subckt <cell>` once with exactly the cell's port order."""
    subs = parse_subckts(text)
    match = [s for s in subs.values() if s.name.lower() == cell.lower()]
    if not match:
        raise NetlistError(f"no '.subckt {cell}' in the netlist")
    sub = match[0]
    if tuple(p.upper() for p in sub.ports) != PORTS:
        raise NetlistError(f".subckt {cell} ports are {' '.join(sub.ports)}; expected {' '.join(PORTS)}")
    return sub


def check_devices(text: str, sizing: dict, cell: str = CELL) -> dict:
    """Every expected unit device present once with its nets, model and sizes; nothing else.

    Returns counts {'mos': n, 'cap': n, 'total': n}. Raises NetlistError listing every
    difference found."""
    sub = check_ports(text, cell)
    exp = expected_units(sizing)
    errors = []
    seen = set()
    counts = {"mos": 0, "cap": 0}
    for inst in sub.elements:
        key = inst.name.upper()
        if key in seen:
            errors.append(f"{inst.name}: instance appears twice")
            continue
        seen.add(key)
        if key not in exp:
            errors.append(f"{inst.name}: unexpected instance")
            continue
        model, nets, params = exp[key]
        if inst.model != model:
            errors.append(f"{inst.name}: model {inst.model}, expected {model}")
        if tuple(n.upper() for n in inst.nodes) != nets:
            errors.append(f"{inst.name}: nets {' '.join(inst.nodes)}, expected {' '.join(nets)}")
        for k, v in params.items():
            got = inst.params.get(k.lower())
            if got is None:
                errors.append(f"{inst.name}: parameter {k} missing")
            elif not math.isclose(_num(got), v, rel_tol=1e-9, abs_tol=0):
                errors.append(f"{inst.name}: {k}={got}, expected {fmt(v)}")
        if "m" in inst.params and _num(inst.params["m"]) != 1:
            errors.append(f"{inst.name}: m={inst.params['m']}, expected 1")
        counts["cap" if model.endswith("cap_mim_m3_1") else "mos"] += 1
    for key in exp:
        if key not in seen:
            errors.append(f"{key}: missing from the netlist")
    # counted from the cell's structure, independently of the device table above:
    # 8 switches, 4 driver chains of 2 inverters (2 MOS each); each flying and each
    # decoupling capacitor is `count` units
    n_mos_exp = N_SWITCHES + 4 * 2 * 2
    n_cap_exp = 2 * int(sizing["caps"]["CF"]["count"]) + 2 * int(sizing["caps"]["CD"]["count"])
    if counts["mos"] != n_mos_exp or counts["cap"] != n_cap_exp:
        errors.append(f"device count: {counts['mos']} MOS and {counts['cap']} caps; "
                      f"expected {n_mos_exp} and {n_cap_exp}")
    if errors:
        raise NetlistError("netlist check failed:\n  " + "\n  ".join(errors))
    counts["total"] = counts["mos"] + counts["cap"]
    return counts


# --------------------------------------------------------------------------- netlisting
def netlist_path(cell: str = CELL) -> Path:
    return paths.build_dir() / cell / "netlist" / f"{cell}.spice"


def netlist_schematic(cell: str = CELL, sch: Path | None = None, out: Path | None = None,
                      sizing_file: Path | None = None, against_sizing: bool = False) -> tuple[Path, dict]:
    """Netlist the schematic with xschem (batch) and check the result. Returns (path, counts)."""
    sch = Path(sch) if sch else paths.CELLS / cell / f"{cell}.sch"
    out = Path(out) if out else netlist_path(cell)
    if not sch.is_file():
        raise NetlistError(f"schematic {sch} does not exist")
    exe = shutil.which("xschem")
    if not exe:
        raise NetlistError("xschem not found on PATH")
    rc = paths.pdk_root() / "libs.tech" / "xschem" / "xschemrc"
    if not rc.is_file():
        raise NetlistError(f"kit xschemrc {rc} does not exist")
    out.parent.mkdir(parents=True, exist_ok=True)
    produced = out.parent / f"{sch.stem}.spice"
    for p in {out, produced}:
        if p.exists():
            p.unlink()
    tmp = out.parent / "xschem_tmp"
    tmp.mkdir(exist_ok=True)
    (Path(os.environ.get("HOME", str(Path.home()))) / ".xschem").mkdir(parents=True, exist_ok=True)
    cmd = [exe, "-n", "-s", "-q", "-x", "--rcfile", str(rc),
           "--tcl", f"set undo_type memory; set top_is_subckt 1; set XSCHEM_TMP_DIR {{{tmp}}}",
           "-o", str(out.parent), str(sch)]
    try:
        proc = subprocess.run(cmd, capture_output=True, text=True, timeout=300,
                              stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as e:
        raise NetlistError("xschem did not finish within 300 s") from e
    (out.parent / "xschem.out.txt").write_text(
        f"$ {' '.join(cmd)}\nexit {proc.returncode}\n--- stdout\n{proc.stdout}\n--- stderr\n{proc.stderr}")
    if not produced.is_file():
        raise NetlistError(f"xschem wrote no netlist {produced} (exit {proc.returncode}): {proc.stderr.strip()[-500:]}")
    if produced != out:
        produced.replace(out)
    text = out.read_text()
    if against_sizing:
        counts = check_devices(text, load_sizing(sizing_file), cell)
    else:
        counts = structure_counts(text, cell)
    return out, counts


def structure_counts(text: str, cell: str = CELL) -> dict:
    """The netlist defines `.subckt <cell>` once and holds devices: counts by kind.

    Netlisting checks only this. The schematic is the design the bench simulates and LVS
    compares; whether it agrees with sizing.json is a separate gate (--against-sizing,
    `make sizing-check`), and the port order is checked by the bench (it connects by
    position) and by LVS (against the layout and the specification's port list)."""
    subs = [sub for sub in parse_subckts(text).values() if sub.name.lower() == cell.lower()]
    if len(subs) != 1:
        raise NetlistError(f"the netlist defines '.subckt {cell}' {len(subs)} times, expected once")
    counts = {"mos": 0, "cap": 0, "other": 0}
    for inst in subs[0].elements:
        m = (inst.model or "").lower()
        counts["cap" if m.endswith("cap_mim_m3_1") else "mos" if "fet" in m else "other"] += 1
    if counts["mos"] + counts["cap"] == 0:
        raise NetlistError(f".subckt {cell} holds no devices")
    counts["total"] = counts["mos"] + counts["cap"] + counts["other"]
    return counts


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m covast.sim.netlist", description=__doc__.split("\n\n")[0])
    ap.add_argument("--cell", default=CELL, help=f"the cell (only {CELL} so far)")
    ap.add_argument("--gen-sch", action="store_true", help="rewrite the .sch and .sym from sizing.json")
    ap.add_argument("--check", metavar="NETLIST", help="only check an existing netlist's ports and devices")
    ap.add_argument("--against-sizing", action="store_true",
                    help="also hold every device of the netlist equal to sizing.json and the port order fixed")
    args = ap.parse_args(argv)
    if args.cell != CELL:
        print(f"NETLIST FAILED: no schematic generator for cell {args.cell!r} (known: {CELL})", file=sys.stderr)
        return 2
    try:
        if args.gen_sch:
            for p in write_sch():
                print(f"wrote {p}")
            return 0
        if args.check:
            counts = check_devices(Path(args.check).read_text(), load_sizing())
            print(f"NETLIST OK {args.check}: {counts['mos']} MOS, {counts['cap']} cap units")
            return 0
        out, counts = netlist_schematic(against_sizing=args.against_sizing)
        what = "agrees with sizing.json" if args.against_sizing else "structure checked"
        print(f"NETLIST OK {out} ({what}): {counts['mos']} MOS, {counts['cap']} cap units")
        return 0
    except (NetlistError, SizingError, RuntimeError, OSError) as e:
        print(f"NETLIST FAILED: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
