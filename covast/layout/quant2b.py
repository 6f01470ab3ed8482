"""Layout of the 2-bit quantizer `quant2b`: the divider and four comparators, laid out whole.

    python -m covast.layout.quant2b [--out DIR]

Writes <out>/quant2b.gds (top cell `quant2b`, flat) and <out>/area.json; <out> defaults to
build/quant2b/layout. The blocks are the blocks' own layouts, drawn by their layout functions
from their sizing files (covast.layout.qdiv, covast.layout.clkcmp); this module places them,
routes the quantizer's nets and draws the guard ring around the whole cell. Every rule value
comes from `rules.py` through the primitives.

Floor plan (x right, y up):

    +-- p+ guard ring (VSS) around everything ----------------------------------+
    |  qdiv, mirrored so that its     | channel:  |  XC4 (clkcmp)               |
    |  met4 track ends (VIN EN VDD    | one met2  |  XC3                        |
    |  VSS T1..T4 R1..R4) face the    | column per|  XC2                        |
    |  channel                        | net       |  XC1                        |
    +---------------------------------------------------------------------------+

- Columns (met2, vertical): T1 T2 T3 T4 R1 R2 R3 R4 CLK VDD (Ri: the divider's reference
  node of comparator i; VREF is inside the divider). The divider's tracks reach their
  columns on met4 (a met4-to-met2 via stack on the column); the comparators' pin tracks INP
  (Ti), INN (Ri) and CLK reach theirs on met3 (via2 on the column), and each comparator's VDD
  rail rises to met3 and runs to the VDD column. The divider's tracks lie above every
  comparator (the comparators stand below the divider's track band), so no met3 or met4 of one
  net crosses another's on the same layer.
- OUTP of comparator i is the pin Di on its met3 track, out of the comparator's own ring;
  OUTN is named DiN by a label and goes nowhere.
- VSS: each block's own p+ ring joins the guard ring on met1; the pin VSS is on the guard ring.
- Pins in the cell's port order: VIN EN CLK VDD VSS D1 D2 D3 D4. The blocks' own pins are not
  kept: each net carries one name only (Magic joins separate pieces that carry one label, which
  would hide an open): T1..T4 and R1..R4 by a label at the divider, DiN at comparator i's OUTN,
  the ports by their pins; the comparators' internal labels are dropped (four blocks would
  give four nets one name), the divider's (TOP, GP, RB) kept.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from klayout import db

from covast import paths
from covast.layout import prims as P
from covast.layout import rules as R
from covast.layout.prims import box, nm

CELL = "quant2b"
PORTS = ["VIN", "EN", "CLK", "VDD", "VSS", "D1", "D2", "D3", "D4"]
N_CMP = 4
COLUMNS = ["T1", "T2", "T3", "T4", "R1", "R2", "R3", "R4", "CLK", "VDD"]
DIV_NETS = ("T1", "T2", "T3", "T4", "R1", "R2", "R3", "R4")   # the divider's outputs to the comparators

# geometry choices (nm)
COL_W = nm(0.50)          # met2 column width
COL_P = nm(1.60)          # column pitch (met3/met4 via pads 0.8 wide fit between)
PAD = nm(0.80)            # via stack pad on a column, square (met2..met4)
CH_MARGIN = nm(3.0)       # block edge to the first/last column
CMP_GAP = nm(4.0)         # between comparators (their rings apart)
BAND_CLEAR = nm(6.0)      # comparators' top edge below the divider's lowest track
RING_W = nm(R.GUARD_W)    # guard ring width
RING_GAP = nm(3.0)        # guard ring to the blocks inside
M1_TIE = nm(1.0)          # met1 strip joining a block's ring to the guard ring
TRACK_M3 = nm(0.40)       # met3 extension height (the comparator's own track height)


def _plain(cv: P.Canvas, keep_labels: bool) -> P.Canvas:
    """The block's shapes without its pins (and without its labels unless kept)."""
    out = P.Canvas()
    for k, r in cv.reg.items():
        out.reg[k] = r.dup()
    if keep_labels:
        out.labels = list(cv.labels)
    return out


def _pins(cv: P.Canvas) -> dict:
    return {t: (m, b) for (m, b, t) in cv.pins}


def blocks():
    """(divider canvas, comparator canvas) drawn by the blocks' layout functions."""
    from covast.layout import clkcmp as lc
    from covast.layout import qdiv as lq
    from covast.sizing import qdiv as sq
    qcv, _ = lq.build(sq.load_sizing())
    ccv, _ = lc.build(lc.load_sizing(paths.CELLS / "clkcmp" / "sizing.json"))
    return qcv, ccv


def build() -> tuple[P.Canvas, dict]:
    qcv, ccv = blocks()
    cv = P.Canvas()
    qpins, cpins = _pins(qcv), _pins(ccv)
    for need in ("VIN", "EN", "VDD", "VSS") + DIV_NETS:
        if need not in qpins or qpins[need][0] != "met4":
            raise P.LayoutError(f"qdiv layout: no met4 pin {need}")
    for need in ("INP", "INN", "CLK", "OUTP", "OUTN"):
        if need not in cpins or cpins[need][0] != "met3":
            raise P.LayoutError(f"clkcmp layout: no met3 pin {need}")
    if cpins.get("VDD", ("",))[0] != "met1":
        raise P.LayoutError("clkcmp layout: no met1 pin VDD")

    # ---------------------------------------------------------------- the divider, mirrored
    qbb = qcv.bbox()
    # mirror about the y axis, then put its right edge at x = 0
    mirror = db.Trans(db.Trans.M90, db.Vector(0, 0))      # x -> -x
    qb0 = qbb.transformed(mirror)
    tq = db.Trans(db.Vector(-qb0.right, -qb0.bottom)) * mirror
    qb = qbb.transformed(tq)
    q_plain = _plain(qcv, keep_labels=True)
    cv.add(q_plain, tq)
    qp = {n: (m, b.transformed(tq)) for n, (m, b) in qpins.items()}
    # one label per net: Magic joins separate pieces that carry the same label, so a second
    # label of a net would hide an open between them (measured: the divider's T1 cut from its
    # column passed LVS while comparator 1's input was labelled T1 too). The nets inside the
    # quantizer are named once, at the divider; the ports by their pins only.
    for n in DIV_NETS:
        m, b = qp[n]
        P.label(cv, m, b, n)

    # ---------------------------------------------------------------- the channel
    x_col = {net: qb.right + CH_MARGIN + PAD // 2 + k * COL_P for k, net in enumerate(COLUMNS)}
    ch_right = x_col[COLUMNS[-1]] + PAD // 2 + CH_MARGIN

    # ---------------------------------------------------------------- the comparators
    cbb = ccv.bbox()
    band_lo = min(b.bottom for n, (m, b) in qp.items())
    c_plain = _plain(ccv, keep_labels=False)
    placed = []
    y = qb.bottom
    for i in range(1, N_CMP + 1):
        t = db.Trans(db.Vector(ch_right - cbb.left, y - cbb.bottom))
        cv.add(c_plain, t)
        placed.append((i, t, cbb.transformed(t)))
        y += cbb.height() + CMP_GAP
    if placed[-1][2].top > band_lo - BAND_CLEAR:
        raise P.LayoutError("the comparators reach the divider's track band: the routing would cross")

    y_lo = min(qb.bottom, placed[0][2].bottom)
    y_hi = max(qb.top, placed[-1][2].top)
    cols = {}
    for net, x in x_col.items():
        cols[net] = cv.rect("met2", box(x - COL_W // 2, y_lo, x + COL_W // 2, y_hi))

    def on_column(net: str, y_c: int, hi: str, h: int = PAD):
        x = x_col[net]
        P.via_stack(cv, box(x - PAD // 2, y_c - h // 2, x + PAD // 2, y_c + h // 2), "met2", hi)

    # divider side: each track extended on met4 to its column (VIN and EN carry their pins)
    for net in DIV_NETS + ("VDD",):
        _m, b = qp[net]
        x = x_col[net]
        cv.rect("met4", box(b.right - nm(0.1), b.bottom, x + PAD // 2, b.top))
        on_column(net, (b.bottom + b.top) // 2, "met4", h=max(PAD, b.height()))
    pin_boxes = {}
    for net in ("VIN", "EN"):
        _m, b = qp[net]
        ext = cv.rect("met4", box(b.right - nm(0.1), b.bottom, qb.right + CH_MARGIN // 2, b.top))
        pin_boxes[net] = ("met4", box(ext.right - nm(1.0), ext.bottom, ext.right, ext.top))

    # comparator side
    for i, t, cb in placed:
        cp = {n: (m, b.transformed(t)) for n, (m, b) in cpins.items()}
        for pin, net in (("INP", f"T{i}"), ("INN", f"R{i}"), ("CLK", "CLK")):
            _m, b = cp[pin]
            x = x_col[net]
            cv.rect("met3", box(x - PAD // 2, b.bottom, b.right, b.top))
            on_column(net, (b.bottom + b.top) // 2, "met3", h=b.height())
        _m, b = cp["OUTP"]
        ext = cv.rect("met3", box(cb.left - nm(1.5), b.bottom, b.right, b.top))
        pin_boxes[f"D{i}"] = ("met3", box(ext.left, ext.bottom, ext.left + nm(1.0), ext.top))
        _m, b = cp["OUTN"]
        P.label(cv, "met3", b, f"D{i}N")
        # VDD: the comparator's rail rises to met3 and runs to the VDD column
        _m, b = cp["VDD"]
        v = box(b.left + nm(0.1), b.bottom + nm(0.05), b.right - nm(0.1), b.top - nm(0.05))
        P.via_stack(cv, v, "met1", "met3")
        cv.rect("met3", box(x_col["VDD"] - PAD // 2, v.bottom, v.right, v.top))
        on_column("VDD", (v.bottom + v.top) // 2, "met3", h=v.height())

    # column ends: the CLK and VDD pins on their columns' tops
    for net in ("CLK", "VDD"):
        c = cols[net]
        pin_boxes[net] = ("met2", box(c.left, c.top - nm(1.0), c.right, c.top))

    # ---------------------------------------------------------------- guard ring and VSS
    inner = cv.bbox().enlarged(RING_GAP, RING_GAP)
    inner = box(P.snap_down(inner.left), P.snap_down(inner.bottom), P.snap_up(inner.right), P.snap_up(inner.top))
    ring = P.tap_ring(cv, inner, RING_W, "p")
    # each block's own ring joins the guard ring on met1: the divider on the left, each
    # comparator on the right
    cv.rect("met1", box(ring.m1_sides["left"].left, qb.bottom + nm(10.0), qb.left + nm(0.6), qb.bottom + nm(10.0) + M1_TIE))
    for i, t, cb in placed:
        ym = (cb.bottom + cb.top) // 2
        cv.rect("met1", box(cb.right - nm(0.6), ym - M1_TIE // 2, ring.m1_sides["right"].right, ym + M1_TIE // 2))
    rb = ring.m1_sides["bottom"]
    pin_boxes["VSS"] = ("met1", box(rb.left + nm(2.0), rb.bottom, rb.left + nm(3.0), rb.top))

    # ---------------------------------------------------------------- pins, in port order
    for net in PORTS:
        m, b = pin_boxes[net]
        P.pin(cv, m, b, net)
    bb = cv.bbox()

    def um(bx: db.Box) -> list:
        return [round(v * R.DBU, 3) for v in (bx.left, bx.bottom, bx.right, bx.top)]

    info = {"cell": CELL, "bbox_um": um(bb), "area_um2": round(bb.width() * bb.height() * R.DBU * R.DBU, 3),
            "qdiv_bbox_um": um(qb), "clkcmp_bbox_um": [um(cb) for _i, _t, cb in placed],
            "columns_um": {n: round(x * R.DBU, 3) for n, x in x_col.items()}, "guard_ring_um": um(ring.outer)}
    return cv, info


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="draw the quant2b layout")
    ap.add_argument("--out", type=Path, default=None)
    a = ap.parse_args(argv)
    out = a.out or paths.build_dir() / CELL / "layout"
    out.mkdir(parents=True, exist_ok=True)
    for f in (f"{CELL}.gds", "area.json"):
        (out / f).unlink(missing_ok=True)
    try:
        cv, info = build()
    except (P.LayoutError, ValueError, OSError, ImportError) as e:
        print(f"layout {CELL}: FAIL: {e}", file=sys.stderr)
        return 1
    cv.write(out / f"{CELL}.gds", CELL)
    info.update({"command": f"python -m covast.layout.{CELL}", "commit": paths.git_commit()})
    (out / "area.json").write_text(json.dumps(info, indent=2) + "\n")
    print(f"layout {CELL}: {out / (CELL + '.gds')} area {info['area_um2']:.0f} um2 bbox {info['bbox_um']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
