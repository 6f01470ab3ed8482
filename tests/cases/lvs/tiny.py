"""Tiny cells drawn by this script for the sign-off tests (LVS, PEX), written with klayout.db.

draw(): one nfet_01v8 with its p-tap. Ports (Magic orders them as the labels are
drawn): D, G, S, B. Layers: diff 65/20, poly 66/20, licon 66/44, li1 67/20 with pin
shapes 67/16 and labels 67/5, nsdm 93/44, tap 65/44, psdm 94/20.
draw_mim(): one cap_mim_m3_1: met3 70/20, capm 89/44, via3 70/44, met4 71/20; ports TOP
(met4) and BOT (met3).
schematic(), mim_schematic(): the matching netlists, as xschem writes them.
The cells are for extraction only; they are not meant to be DRC clean.
"""
from pathlib import Path

import klayout.db as db

PORTS = ("D", "G", "S", "B")


def draw(path: Path, w: float = 1.0, l: float = 0.15, top: str = "tiny",
         ports=PORTS, with_tap: bool = True) -> Path:
    """Write the cell to `path` (GDS). `w`, `l` in micrometres; labels drawn in `ports` order."""
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(top)

    def box(layer, x1, y1, x2, y2):
        c.shapes(ly.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    sd = 0.54                       # source/drain length beside the gate
    x0, x1 = sd, sd + l             # gate
    xr = x1 + sd
    box((65, 20), 0, 0, xr, w)                          # diff
    box((66, 20), x0, -0.13, x1, w + 0.5)               # gate poly
    box((66, 20), x0 - 0.1, w + 0.3, x1 + 0.1, w + 0.7)  # poly pad
    box((93, 44), -0.125, -0.125, xr + 0.125, w + 0.125)
    cy = w / 2
    for cx in (0.27, x1 + 0.27):
        box((66, 44), cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    gx, gy = (x0 + x1) / 2, w + 0.5
    box((66, 44), gx - 0.085, gy - 0.085, gx + 0.085, gy + 0.085)
    pins = {"S": (0.1, cy - 0.2, 0.44, cy + 0.2),
            "D": (x1 + 0.1, cy - 0.2, x1 + 0.44, cy + 0.2),
            "G": (gx - 0.17, gy - 0.12, gx + 0.17, gy + 0.12)}
    if with_tap:
        box((65, 44), 0, -0.8, xr, -0.4)
        box((94, 20), -0.125, -0.925, xr + 0.125, -0.275)
        box((66, 44), xr / 2 - 0.085, -0.685, xr / 2 + 0.085, -0.515)
        pins["B"] = (xr / 2 - 0.25, -0.72, xr / 2 + 0.25, -0.48)
    for n in ports:
        if n not in pins:
            continue
        a, b, cc, d = pins[n]
        box((67, 20), a, b, cc, d)
        box((67, 16), a, b, cc, d)
        c.shapes(ly.layer(67, 5)).insert(db.DText(n, db.DTrans((a + cc) / 2, (b + d) / 2)))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


XSCHEM_PARAMS = "ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1"


def schematic(w: float = 1.0, l: float = 0.15, top: str = "tiny", ports=PORTS,
              nf: int = 1, extra: str = "", params: str = XSCHEM_PARAMS, end: bool = True) -> str:
    """The matching schematic netlist, as xschem writes one."""
    return (f"** sch_path: tiny.sch\n.subckt {top} {' '.join(ports)}\n"
            f"*.ipin G\n"
            f"XM1 D G S B sky130_fd_pr__nfet_01v8 L={l} W={w} nf={nf} {params}\n{extra}.ends\n"
            + (".end\n" if end else ""))


def draw_mim(path: Path, size: float = 10.0, top: str = "mim", m3_ext: float = 1.0,
             m4_in: float = 0.5, with_capm: bool = True) -> Path:
    """One cap_mim_m3_1 of size x size um: met3 bottom plate (port BOT), capm, met4 top
    plate inside capm joined by a via3 array (port TOP). Labels: TOP first, then BOT."""
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(top)

    def box(layer, x1, y1, x2, y2):
        c.shapes(ly.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    box((70, 20), -m3_ext, -m3_ext, size + m3_ext, size + m3_ext)
    if with_capm:
        box((89, 44), 0, 0, size, size)
    box((71, 20), m4_in, m4_in, size - m4_in, size - m4_in)
    n = max(1, int((size - 2 * m4_in - 1.0) // 2.0))
    for i in range(n):
        for j in range(n):
            x, y = m4_in + 0.6 + 2.0 * i, m4_in + 0.6 + 2.0 * j
            box((70, 44), x, y, x + 0.2, y + 0.2)
    mid = size / 2
    for name, lay, r in (("TOP", 71, (mid - 0.5, mid - 0.5, mid + 0.5, mid + 0.5)),
                         ("BOT", 70, (-m3_ext, -m3_ext, -m3_ext + 0.5, -m3_ext + 0.5))):
        box((lay, 16), *r)
        c.shapes(ly.layer(lay, 5)).insert(db.DText(name, db.DTrans((r[0] + r[2]) / 2, (r[1] + r[3]) / 2)))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


def mim_schematic(size: float = 10.0, top: str = "mim", ports=("TOP", "BOT")) -> str:
    return (f".subckt {top} {' '.join(ports)}\n"
            f"XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W={size} L={size} MF=1 m=1\n.ends\n")
