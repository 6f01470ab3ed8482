"""Draws the qdiv schematic and symbol (cells/qdiv/qdiv.sch, qdiv.sym) for xschem from the sizing file.

The device counts of the strings (each segment between two taps is one vector instance, one
device per strip the layout draws) come from cells/qdiv/sizing.json; every device size is a
parameter of cells/qdiv/qdiv_sizes.spice (L={RS0_L} ...). When the counts change (a new statemap),
`python -m covast.sizing.qdiv_sch` redraws both files; `--check` fails when the committed ones
differ from what it would draw. The drawing: wires from every device pin to a net label, the
tap string in one column (input switch on top), the reference string beside it, the gate
pull-up and pull-down on the left, the dummies on the right, a title and a note.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from covast.paths import CELLS
from covast.sizing import qdiv as q

HEADER = "v {xschem version=3.4.7 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
MOS_ATTR = """L=\\{{{p}_L\\}}
W=\\{{{p}_W\\}}
nf=\\{{{p}_NF\\}}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={model}
spiceprefix=X"""


class Drawing:
    def __init__(self):
        self.lines = []
        self.n_lab = 0

    def wire(self, x1, y1, x2, y2, lab):
        self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={lab}}}")

    def label(self, x, y, lab, left=False):
        self.n_lab += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {0 if left else 1} "
                          f"{{name=l{self.n_lab} sig_type=std_logic lab={lab}}}")

    def pin_to(self, x, y, dx, dy, lab):
        """A wire from a device pin at (x, y) to a label (dx, dy) away."""
        self.wire(x, y, x + dx, y + dy, lab)
        self.label(x + dx, y + dy, lab, left=dx < 0)

    def text(self, s, x, y, size):
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")


def _chain_labels(name, bot, top, k):
    net = name.lower()
    if k == 1:
        return top, bot
    return f"{top},{net}[{k - 1}:1]", f"{net}[{k - 1}:1],{bot}"


def _res(d: Drawing, x, y, name, k, p_lab, m_lab, b_lab, model, lpar):
    """A vector instance of the kit's width-binned resistor symbol (its width is the model's
    bin: the symbol and Magic's extraction carry L only)."""
    inst = f"{name}[{k - 1}:0]" if k > 1 else name
    d.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={inst}\n"
                   f"L=\\{{{lpar}\\}}\nmodel={model}\nspiceprefix=X\nmult=1}}")
    d.pin_to(x, y - 30, 0, -20, p_lab)
    d.pin_to(x, y + 30, 0, 20, m_lab)
    d.pin_to(x - 20, y, -40, 0, b_lab)
    d.text(f"{k} unit{'s' if k > 1 else ''}", x + 20, y - 10, 0.2)


def _mos(d: Drawing, sym, x, y, name, p, model, dlab, glab, slab, blab, pmos):
    d.lines.append(f"C {{sky130_fd_pr/{sym}.sym}} {x} {y} 0 0 {{name={name}\n" + MOS_ATTR.format(p=p, model=model) + "\n}")
    yd, ys = (y + 30, y - 30) if pmos else (y - 30, y + 30)
    d.pin_to(x + 20, yd, 0, 30 if pmos else -30, dlab)
    d.pin_to(x + 20, ys, 0, -30 if pmos else 30, slab)
    d.pin_to(x - 20, y, -40, 0, glab)
    d.pin_to(x + 20, y, 50, 0, blab)


def _cap(d: Drawing, x, y, name, k, node):
    """A vector instance of the kit's MIM symbol: c0 (drawn above) on the node, c1 on VSS."""
    inst = f"{name}[{k - 1}:0]" if k > 1 else name
    d.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={inst}\n"
                   "W=\\{CM_W\\}\nL=\\{CM_L\\}\nMF=1\nmodel=cap_mim_m3_1\nspiceprefix=X}")
    d.pin_to(x, y - 30, 0, -20, node)
    d.pin_to(x, y + 30, 0, 20, "VSS")
    d.text(f"{k} unit{'s' if k > 1 else ''}", x + 20, y - 10, 0.2)


def draw_schematic(s: dict) -> str:
    d = Drawing()
    d.text("qdiv: duty-cycled res_xhigh_po divider of the quantizer (COVAST)", -900, -1150, 0.6)
    segs = {g["name"]: g for g in q.all_segments(s)}
    cp = s["caps"]
    d.text("EN high: MN pulls GP to VSS, MP (thick pFET) joins VIN to TOP; the tap string's five segments\n"
           "(VSS-T4, T4-T3, T3-T2, T2-T1, T1-TOP, " + ", ".join(str(segs[n]["count"]) for n in q.TAP_SEGS) +
           " devices) give the taps; MR joins the reference string (RB-VREF, VREF-VDD) to VSS;\n"
           "comparator i's reference node Ri hangs from VREF on one device RIi (its capacitance Ti's).\n"
           f"EN low: the pull-up holds GP at VIN, no current. MIM units: {cp['tap_units']} on each tap and each Ri, "
           f"{cp['vref_units']} on VREF (the comparators' kick).\n"
           "Sizes: the .param values of qdiv_sizes.spice (from sizing.json); each segment is one vector\n"
           "instance of devices of one length <segment>_L; two dummies (RD_L, the longest string device) per\n"
           "segment and two for RI1..RI4 (one block in the layout), tied to VSS.",
           -900, -1090, 0.25)
    ports = list(q.PORTS)
    for i, p in enumerate(ports):
        d.lines.append(f"C {{devices/iopin.sym}} -1000 {-900 + 50 * i} 0 1 {{name=p{i + 1} lab={p}}}")
        d.pin_to(-1000, -900 + 50 * i, 60, 0, p)
    # input switch and the tap string (one column at x = 0)
    _mos(d, "pfet_g5v0d10v5", -20, -820, "MP", "MP", "pfet_g5v0d10v5", "TOP", "GP", "VIN", "VIN", True)
    y = -700
    for name, bot, top, k in reversed(q.segments(s)[:5]):
        pl, ml = _chain_labels(name, bot, top, k)
        _res(d, 0, y, name, k, pl, ml, "VSS", "res_xhigh_po_5p73", f"{name}_L")
        y += 140
    # gate pull-up and pull-down
    k = s["pullup"]["count"]
    pl, ml = _chain_labels("RPU", "GP", "VIN", k)
    _res(d, -400, -820, "RPU", k, pl, ml, "VSS", "res_xhigh_po_0p35", "RPU_L")
    _mos(d, "nfet_g5v0d10v5", -420, -600, "MN", "MN", "nfet_g5v0d10v5", "GP", "EN", "VSS", "VSS", False)
    # reference string and its switch (x = 400)
    y = -820
    for name, bot, top, k in reversed(q.segments(s)[5:7]):
        pl, ml = _chain_labels(name, bot, top, k)
        _res(d, 400, y, name, k, pl, ml, "VSS", "res_xhigh_po_5p73", f"{name}_L")
        y += 140
    _mos(d, "nfet_01v8", 380, -520, "MR", "MR", "nfet_01v8", "RB", "EN", "VSS", "VSS", False)
    # the per-comparator reference nodes R1..R4, each one device from VREF (x = 400, below MR)
    y = -380
    for name, bot, top, k in q.segments(s)[7:]:
        _res(d, 400, y, name, k, top, bot, "VSS", "res_xhigh_po_5p73", f"{name}_L")
        y += 120
    d.text("R1..R4: one device each from VREF, no DC current;\nRi carries Ti's device and MIM capacitance", 460, -420, 0.2)
    # MIM units on the taps and VREF (x = 600)
    y = -820
    for j, (name, node, k) in enumerate(q.cap_instances(s)):
        _cap(d, 600 + 160 * (j // 5), y + 120 * (j % 5), name, k, node)
    # dummies: two per segment, of the segment's length
    y = -820
    for j, name in enumerate(q.dummy_groups(s)):
        _res(d, 960 + 160 * (j // 4), y + 120 * (j % 4), f"D{name}", 2, "VSS", "VSS", "VSS", "res_xhigh_po_5p73", "RD_L")
    d.text("layout dummies (both ends of every segment's block and of the block of RI1..RI4), tied to VSS",
           920, -900, 0.2)
    return HEADER + "\n".join(d.lines) + "\n"


def draw_symbol() -> str:
    ports = list(q.PORTS)
    left, right = ports[:4], ports[4:]
    h = 20 * max(len(left), len(right)) + 20
    out = ["v {xschem version=3.4.7 file_version=1.2\n}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
           f"L 4 -60 -20 60 -20 {{}}", f"L 4 60 -20 60 {h - 20} {{}}", f"L 4 60 {h - 20} -60 {h - 20} {{}}",
           f"L 4 -60 {h - 20} -60 -20 {{}}"]
    for i, p in enumerate(left):
        yy = 20 * i
        out += [f"B 5 -82.5 {yy - 2.5} -77.5 {yy + 2.5} {{name={p} dir=inout}}"]
    for i, p in enumerate(right):
        yy = 20 * i
        out += [f"B 5 77.5 {yy - 2.5} 82.5 {yy + 2.5} {{name={p} dir=inout}}"]
    for i, p in enumerate(left):
        yy = 20 * i
        out += [f"L 4 -80 {yy} -60 {yy} {{}}", f"T {{{p}}} -55 {yy - 6} 0 0 0.2 0.2 {{}}"]
    for i, p in enumerate(right):
        yy = 20 * i
        out += [f"L 4 60 {yy} 80 {yy} {{}}", f"T {{{p}}} 55 {yy - 6} 0 1 0.2 0.2 {{}}"]
    out += ["T {@symname} 0 -40 0 0 0.25 0.25 {hcenter=true}", f"T {{@name}} 0 {h - 15} 0 0 0.2 0.2 {{hcenter=true}}"]
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--check", action="store_true", help="exit 1 when the committed drawing differs")
    a = ap.parse_args(argv)
    s = q.load_sizing()
    files = {CELLS / "qdiv" / "qdiv.sch": draw_schematic(s), CELLS / "qdiv" / "qdiv.sym": draw_symbol()}
    if a.check:
        bad = [p.name for p, t in files.items() if not p.is_file() or p.read_text() != t]
        if bad:
            print(f"qdiv schematic: {', '.join(bad)} differ from the sizing's drawing (python -m covast.sizing.qdiv_sch)")
            return 1
        print("qdiv schematic: drawing agrees with the sizing")
        return 0
    for p, t in files.items():
        p.write_text(t)
        print(f"wrote {p}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
