"""Layout of the quantizer's divider `qdiv`, drawn from cells/qdiv/sizing.json.

    python -m covast.layout.qdiv [--sizing PATH] [--out DIR]

Writes <out>/qdiv.gds (top cell `qdiv`) and <out>/area.json; <out> defaults to build/qdiv/layout.
Every size comes from the sizing file, every rule value from `rules.py` through the primitives
(`res_strip`, `res_link`, `hv_mos_line`, `mos_line`, `tap_ring`, `via_stack`).

Floor plan (y up):

    +---------------------------------------------------------------+
    |  p-tap guard ring (VSS) around everything                     |
    |   devices:  MP (pfet_g5v0d10v5, n-well on VIN, hvi)           |
    |             MN (nfet_g5v0d10v5, hvi)   MR (nfet_01v8)         |
    |   channel:  met4 tracks VIN GP EN VSS TOP RB VDD VREF J T1..T4 |
    |  RPU  |  resistor array: rows of row_units res_xhigh_po_5p73  |
    | strips|  strips, one dummy at each end of every row, the last |
    |       |  row filled up with dummies; met2 ties the dummies    |
    +---------------------------------------------------------------+

The array: one serpentine through all rows (row 0 left to right, row 1 right to left, ...),
every strip in the same orientation. Slot s holds, from VSS up, the tap string's lower units,
then the whole reference string (the rows in the middle of the array), then the tap string's
upper units; consecutive units of one string are joined in met1 within a row (`res_link`) and
by a met2 jumper at the row ends. The tap string's two parts meet through the channel (net J).
Every node that leaves the array (the taps, VREF, the strings' ends, J) rises on its own met3
column to its met4 track; every device terminal comes down to its track the same way.
"""
from __future__ import annotations

import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

from klayout import db

from covast import paths
from covast.layout import prims as P
from covast.layout import rules as R
from covast.layout.prims import box, nm
from covast.sizing import qdiv as sizing_mod

CELL = "qdiv"
PORTS = list(sizing_mod.PORTS)
INTERNAL = ["TOP", "GP", "RB"]      # internal nets named by plain labels, as in the schematic
# met4 tracks from the array side up: the array's nets first (their columns come up from the
# array), the devices' nets last (their columns come down from the devices), so no column of
# the switching gate net GP (or EN) crosses a tap's track; the array's tracks start right of
# the pull-up's columns for the same reason
TRACKS = ["T4", "T3", "T2", "T1", "J", "VREF", "VDD", "RB", "TOP", "VSS", "EN", "GP", "VIN"]
FULL_TRACKS = ("VSS", "EN", "GP", "VIN")

# geometry choices (nm)
ROW_GAP = nm(1.30)        # poly to poly between rows (urpm 0.2 past poly: urpm.2 0.84 kept)
TRACK_W = nm(1.0)         # met4 track width
TRACK_P = nm(1.8)         # met4 track pitch
PAD = nm(0.80)            # via stack pad (met1..met3 or met3..met4), square
COL_P = nm(1.40)          # met3 column pitch (pad 0.8 + spacing 0.6)
COL_W = nm(0.50)          # met3 column width
JUMP_W = nm(0.60)         # met2 row-end jumper width
GAP = nm(3.0)             # between blocks
RING_W = nm(0.80)         # guard ring width
RING_GAP = nm(2.5)        # guard ring to the blocks inside
STUB = nm(3.0)            # device gate/drain extension to its via stack


@dataclass
class Router:
    """Met3 columns: each one x range, unique across the cell."""
    cols: list = field(default_factory=list)     # (x_center, net)

    def free(self, x: int) -> bool:
        return all(abs(x - c) >= COL_P for c, _ in self.cols)

    def take(self, x: int, net: str) -> int:
        if not self.free(x):
            raise P.LayoutError(f"met3 column at {x} for {net} collides")
        self.cols.append((x, net))
        return x

    def pick(self, lo: int, hi: int, net: str, avoid=()) -> int:
        """The first free column centre in [lo, hi] (on a 0.1 um step) clear of `avoid`
        (x ranges (a, b) whose met2 a pad there must not touch)."""
        x = P.snap_up(lo)
        while x <= hi:
            if self.free(x) and all(x + PAD // 2 + nm(R.M2_SP) <= a or x - PAD // 2 - nm(R.M2_SP) >= b
                                    for a, b in avoid):
                return self.take(x, net)
            x += nm(0.1)
        raise P.LayoutError(f"no free met3 column for {net} in {lo}..{hi}")


def pad(cv, x: int, y: int, lo: str, hi: str) -> db.Box:
    """A via stack PAD x PAD centred on (x, y) from metal lo to hi."""
    h = PAD // 2
    return P.via_stack(cv, box(P.snap_down(x - h), P.snap_down(y - h), P.snap_down(x - h) + PAD,
                               P.snap_down(y - h) + PAD), lo, hi)


def column(cv, x: int, y0: int, y1: int) -> db.Box:
    """A met3 column at x from y0 to y1 (pads at both ends are drawn by the caller)."""
    h = COL_W // 2
    return cv.rect("met3", box(x - h, min(y0, y1), x + h, max(y0, y1)))


def vias_in(cv, m1: db.Box, m2: db.Box):
    """via1 cuts in the overlap of a met1 and a met2 box."""
    ov = m1 & m2
    e = max(nm(R.M1_ENC_VIA_1D), nm(R.M2_ENC_VIA_1D))
    P.cut_array(cv, "via", ov, e, e)


def build(s: dict):
    cv = P.Canvas()
    st, rf, u = s["string"], s["reference"], s["unit"]
    N, taps, M, a = st["N"], st["taps"], rf["M"], rf["a"]
    ru, rows = st["row_units"], st["rows"]
    T = N + M
    # ---------------------------------------------------------------- slot plan
    b = (T - M) // 2
    while b in taps or b in (0, N):
        b += 1
    seq = []
    for sl in range(T):
        if sl < b:
            seq.append(("tap", sl))
        elif sl < b + M:
            seq.append(("ref", sl - b))
        else:
            seq.append(("tap", sl - M))

    def row(sl):
        return sl // ru

    def col(sl):
        k = sl % ru
        return k if row(sl) % 2 == 0 else ru - 1 - k

    def end_of(c):                 # link end between columns c and c+1 (res_series' parity)
        return "top" if c % 2 == 0 else "bottom"

    # ---------------------------------------------------------------- the array
    x_arr = 0
    arr = []
    y = 0
    for r in range(rows):
        rs = P.res_strip(cv, x_arr, y, u["W"], u["L"], ru, dummies=1, dummy_tie=True)
        arr.append(rs)
        y = rs.poly[0].top + ROW_GAP
    pitch = arr[0].pitch

    def head(sl, end):
        rs = arr[row(sl)]
        return rs.top_m1[col(sl)] if end == "top" else rs.bot_m1[col(sl)]

    def end_toward(sl, other):
        if 0 <= other < T and row(other) == row(sl):
            return end_of(min(col(sl), col(other)))
        nb = sl - 1 if sl - 1 >= 0 and row(sl - 1) == row(sl) else sl + 1
        if not (0 <= nb < T and row(nb) == row(sl)):
            raise P.LayoutError(f"slot {sl} has no neighbour in its row")
        return "bottom" if end_of(min(col(sl), col(nb))) == "top" else "top"

    nodes = {}          # (string, node index) -> (layer, box)
    jumpers = []        # met2 jumper boxes (x range kept clear of pads)
    for sl in range(T - 1):
        (s1, i1), (s2, i2) = seq[sl], seq[sl + 1]
        if s1 != s2 or i2 != i1 + 1:
            continue
        if row(sl) == row(sl + 1):
            c = min(col(sl), col(sl + 1))
            nodes[(s1, i2)] = ("met1", P.res_link(cv, arr[row(sl)], c, end_of(c)))
        else:
            h1, h2 = head(sl, end_toward(sl, sl + 1)), head(sl + 1, end_toward(sl + 1, sl))
            xc = (h1.left + h1.right) // 2
            j = cv.rect("met2", box(P.snap_down(xc - JUMP_W // 2), min(h1.bottom, h2.bottom),
                                    P.snap_down(xc - JUMP_W // 2) + JUMP_W, max(h1.top, h2.top)))
            vias_in(cv, h1, j)
            vias_in(cv, h2, j)
            jumpers.append(j)
            nodes[(s1, i2)] = ("met1", h2)
    slot_of = {v: k for k, v in enumerate(seq)}
    # string ends and the tap string's split (each a unit's free head)
    ends = {
        ("tap", 0): head(slot_of[("tap", 0)], end_toward(slot_of[("tap", 0)], -1)),
        ("tap", N): head(slot_of[("tap", N - 1)], end_toward(slot_of[("tap", N - 1)], T)),
        ("ref", 0): head(slot_of[("ref", 0)], end_toward(slot_of[("ref", 0)], slot_of[("ref", 0)] - 1)),
        ("ref", M): head(slot_of[("ref", M - 1)], end_toward(slot_of[("ref", M - 1)], slot_of[("ref", M - 1)] + 1)),
    }
    j_lo = head(b - 1, end_toward(b - 1, b))
    j_hi = head(b + M, end_toward(b + M, b + M - 1))
    # fillers of the last row (slots T .. rows*ru - 1): strips with a met1 strap, tied to the
    # row's end dummy by a met1 bar over their heads
    last = arr[-1]
    fill_cols = sorted(col(sl) for sl in range(T, rows * ru))
    for c in fill_cols:
        cv.rect("met1", last.top_m1[c] + last.bot_m1[c])
    if fill_cols:
        side = 1 if (rows - 1) % 2 == 0 else 0     # the dummy the serpentine runs toward
        dm = last.dummy_m1[side]
        for hs in (last.top_m1, last.bot_m1):
            cs = [hs[c] for c in fill_cols]
            cv.rect("met1", box(min(min(h.left for h in cs), dm.left), max(h.bottom for h in cs),
                                max(max(h.right for h in cs), dm.right), min(h.top for h in cs)))
    arr_bb = db.Box()
    for rs in arr:
        arr_bb += rs.bbox
    # dummies to VSS: a met2 line along each dummy column, via1 on every dummy strap; at the
    # bottom it lands on the guard ring (drawn later: its met1 top side is at ring_in.bottom)
    dummy_lines = []
    for side in (0, 1):
        xs = [(rs.dummy_m1[side].left + rs.dummy_m1[side].right) // 2 for rs in arr]
        xc = xs[0]
        dummy_lines.append((xc, [rs.dummy_m1[side] for rs in arr]))
    # VSS end of the tap string: a met1 bar to the left dummy of row 0 (its neighbour)
    v0 = ends[("tap", 0)]
    d0 = arr[0].dummy_m1[0]
    cv.rect("met1", box(d0.left, v0.bottom, v0.right, v0.top))

    # ---------------------------------------------------------------- pull-up (left of the array)
    pu = s["pullup"]
    y_ch0 = arr_bb.top + GAP                      # channel bottom
    ch_top = y_ch0 + len(TRACKS) * TRACK_P
    pu_h = nm(pu["L"]) + 2 * P.res_head(pu["W"])
    x_pu = arr_bb.left - GAP - (pu["count"] * (nm(pu["W"]) + nm(R.RES_SP)))
    y_pu = arr_bb.top - pu_h
    rpu = P.res_strip(cv, x_pu, y_pu, pu["W"], pu["L"], pu["count"], dummies=0)
    pu_nodes = P.res_series(cv, rpu)
    # schematic: XRPU[0] from GP to rpu[1], ..., XRPU[count-1] to VIN
    pu_gp, pu_vin = pu_nodes[0], pu_nodes[-1]

    # ---------------------------------------------------------------- devices (above the channel)
    d = s["devices"]
    y_dev = ch_top + GAP + nm(2.0)
    x = arr_bb.left
    lines = {}
    specs = [("MP", "p", True), ("MN", "n", True), ("MR", "n", False)]
    for name, kind, hv in specs:
        dd = d[name]
        row_x = x + nm(6.0)
        rlen = P.row_length(dd["w_finger"], dd["L"], dd["nf"])
        rows_ = [P.MosRowSpec(name, kind, dd["w_finger"], dd["L"], dd["nf"], row_x)]
        x0, x1 = x, row_x + rlen + nm(6.0)
        if hv:
            hl = P.hv_mos_line(cv, kind, rows_, x0, x1, y_dev, True)
            lines[name] = (hl.line, hl.bbox)
            x = hl.bbox.right + nm(4.0)
        else:
            ml = P.mos_line(cv, kind, rows_, x0, x1, y_dev, True)
            lines[name] = (ml, db.Box(ml.x0, ml.y_far, ml.x1, ml.y_near))
            x = ml.x1 + nm(4.0)
    # ---------------------------------------------------------------- channel tracks
    x_left = min(x_pu, arr_bb.left) - nm(1.0)
    x_arr_left = arr_bb.left - nm(1.0)
    x_right = max(arr_bb.right, x) + nm(1.0)
    track = {}
    for i, net in enumerate(TRACKS):
        yt = y_ch0 + i * TRACK_P
        xl = x_left if net in FULL_TRACKS else x_arr_left
        track[net] = cv.rect("met4", box(xl, yt, x_right, yt + TRACK_W))

    def ty(net):
        t = track[net]
        return (t.bottom + t.top) // 2

    router = Router()

    def down_to(net, x, y_from, lo_metal):
        """From a device terminal at (x, y_from) on lo_metal: a stack to met3, a met3 column
        down to the track, a met3-met4 stack on it."""
        pad(cv, x, y_from, lo_metal, "met3")
        column(cv, x, y_from, ty(net))
        pad(cv, x, ty(net), "met3", "met4")

    def up_to(net, x, y_from, lo_metal):
        pad(cv, x, y_from, lo_metal, "met3")
        column(cv, x, y_from, ty(net))
        pad(cv, x, ty(net), "met3", "met4")

    # device terminals: source bus at its left end, gate extended left, drain extended right
    term = {"MP": ("VIN", "GP", "TOP"), "MN": ("VSS", "EN", "GP"), "MR": ("VSS", "EN", "RB")}
    for name, (src, gate, drn) in term.items():
        ln, bb = lines[name]
        rw = ln.rows[name]
        bus = ln.bus_m1
        xs = router.take(bus.left + nm(1.0), f"{name}.S")
        down_to(src, xs, (bus.bottom + bus.top) // 2, "met1")
        g = rw.gate_m1
        xg = router.take(xs + COL_P, f"{name}.G")
        cv.rect("met1", box(xg - PAD // 2, g.bottom, g.right, g.top))
        down_to(gate, xg, (g.bottom + g.top) // 2, "met1")
        dm = rw.drain_m2
        xd = router.take(max(dm.right + STUB, xg + COL_P), f"{name}.D")
        yd = (dm.bottom + dm.top) // 2
        cv.rect("met2", box(dm.left, yd - PAD // 2, xd + PAD // 2, yd + PAD // 2))
        down_to(drn, xd, yd, "met2")
    # pull-up ends: up from its heads (both ends of an even count are at the bottom)
    for net, nb in (("GP", pu_gp), ("VIN", pu_vin)):
        xc = router.take((nb.left + nb.right) // 2, f"RPU.{net}")
        up_to(net, xc, (nb.bottom + nb.top) // 2, "met1")
    # array nodes up to their tracks
    routed = [("T1", ("tap", taps[0])), ("T2", ("tap", taps[1])), ("T3", ("tap", taps[2])),
              ("T4", ("tap", taps[3])), ("VREF", ("ref", a)), ("TOP", ("tap", N)),
              ("RB", ("ref", 0)), ("VDD", ("ref", M)), ("VSS", ("tap", 0))]
    avoid = [(j.left, j.right) for j in jumpers] + [(xc - JUMP_W, xc + JUMP_W) for xc, _ in dummy_lines]
    for net, key in routed:
        mb = ends[key] if key in ends else nodes[key][1]
        xc = router.pick(mb.left + PAD // 2 + nm(0.1), mb.right - PAD // 2 - nm(0.1), net, avoid)
        up_to(net, xc, (mb.bottom + mb.top) // 2, "met1")
    for hb in (j_lo, j_hi):
        xc = router.pick(hb.left + PAD // 2 + nm(0.1), hb.right - PAD // 2 - nm(0.1), "J", avoid)
        up_to("J", xc, (hb.bottom + hb.top) // 2, "met1")

    # ---------------------------------------------------------------- guard ring, dummies, VSS
    inner = cv.bbox().enlarged(RING_GAP, RING_GAP)
    inner = box(P.snap_down(inner.left), P.snap_down(inner.bottom), P.snap_up(inner.right), P.snap_up(inner.top))
    ring = P.tap_ring(cv, inner, RING_W, "p")
    rb = ring.m1_sides["bottom"]
    for xc, dms in dummy_lines:
        ln = cv.rect("met2", box(xc - JUMP_W // 2, rb.bottom, xc + JUMP_W // 2, max(m.top for m in dms)))
        for m in dms:
            vias_in(cv, m, ln)
        vias_in(cv, rb, ln)
    # the VSS track reaches over the ring's left side: a stack met1..met4 there
    rl = ring.m1_sides["left"]
    t = track["VSS"]
    cv.rect("met4", box(rl.left, t.bottom, t.right, t.top))
    P.via_stack(cv, box(rl.left, t.bottom, rl.right, t.top), "met1", "met4")

    # ---------------------------------------------------------------- pins and labels
    for net in PORTS:
        t = track[net]
        P.pin(cv, "met4", box(t.left, t.bottom, t.left + nm(2.0), t.top), net)
    for net in INTERNAL:
        P.label(cv, "met4", track[net], net)
    bb = cv.bbox()

    def um(bx: db.Box) -> list:
        return [round(v * R.DBU, 3) for v in (bx.left, bx.bottom, bx.right, bx.top)]

    info = {"cell": CELL, "bbox_um": um(bb), "area_um2": round(bb.width() * bb.height() * R.DBU * R.DBU, 6),
            "array_bbox_um": um(arr_bb), "rows": rows, "row_units": ru, "ref_slots": [b, b + M - 1],
            "guard_ring_um": um(ring.outer)}
    return cv, info


def _rel(p: Path) -> str:
    p = Path(p).resolve()
    return str(p.relative_to(paths.REPO)) if p.is_relative_to(paths.REPO) else str(p)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="draw the qdiv layout")
    ap.add_argument("--sizing", type=Path, default=paths.CELLS / CELL / "sizing.json")
    ap.add_argument("--out", type=Path, default=None)
    a = ap.parse_args(argv)
    out = a.out or paths.build_dir() / CELL / "layout"
    out.mkdir(parents=True, exist_ok=True)
    for f in (f"{CELL}.gds", "area.json"):
        (out / f).unlink(missing_ok=True)
    try:
        s = sizing_mod.load_sizing(a.sizing)
        cv, info = build(s)
    except (sizing_mod.SizingError, P.LayoutError) as e:
        print(f"layout {CELL}: FAIL: {e}", file=sys.stderr)
        return 1
    cv.write(out / f"{CELL}.gds", CELL)
    info.update({"command": f"python -m covast.layout.{CELL} --sizing {_rel(a.sizing)}", "commit": paths.git_commit()})
    (out / "area.json").write_text(json.dumps(info, indent=2) + "\n")
    print(f"layout {CELL}: {out / (CELL + '.gds')} area {info['area_um2']:.0f} um2 bbox {info['bbox_um']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
