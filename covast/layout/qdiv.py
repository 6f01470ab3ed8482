"""Layout of the quantizer's divider `qdiv`, drawn from cells/qdiv/sizing.json.

    python -m covast.layout.qdiv [--sizing PATH] [--out DIR]

Writes <out>/qdiv.gds (top cell `qdiv`) and <out>/area.json; <out> defaults to build/qdiv/layout.
Every size comes from the sizing file, every rule value from `rules.py` through the primitives
(`res_strip`, `res_series`, `mim_array`, `hv_mos_line`, `mos_line`, `tap_ring`, `via_stack`).

Floor plan (y up):

    +---------------------------------------------------------------------+
    |  p-tap guard ring (VSS) around everything                           |
    |   devices: MP (hv pFET) MN (hv nFET) MR (nFET) | MIM: CT1..CT4, CV    |
    |   channel: met4 tracks T4 T3 T2 T1 VREF VDD RB TOP VSS EN GP VIN    |
    |  RPU  |  resistor blocks side by side, one per string segment:      |
    | strips|  RS0 RS1 RS2 RS3 RS4 RR0 RR1, each its devices in series    |
    |       |  (one strip per device) with one dummy strip at each end    |
    +---------------------------------------------------------------------+

Each segment is one block of res_xhigh_po_5p73 strips of the segment's length (the sizing keeps
every length within 1.3 x of the others), joined in series by met1 (`res_series`); each block's
two ends rise on their own met3 columns to their nets' met4 tracks, so the taps join the two
blocks they separate through the channel. The dummies' straps are tied by met2 lines to the
guard ring. The MIM arrays (cap_mim_m3_1 units of the sizing's size): top plate (met4) on the
node, through a via3 landing below the array and a met3 column to the node's track; bottom plate
(met3, VSS) straight down on a met3 column to the VSS track.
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
INTERNAL = ["TOP", "GP", "RB", "VREF"]      # internal nets named by plain labels, as in the schematic
# met4 tracks from the array side up: the array's nets first (their columns come up from the
# array), the devices' nets last (their columns come down from the devices), so no column of
# the switching gate net GP (or EN) crosses a tap's track; the array's tracks start right of
# the pull-up's columns for the same reason
TRACKS = ["T4", "T3", "T2", "T1", "R1", "R2", "R3", "R4", "VREF", "VDD", "RB", "TOP", "VSS", "EN", "GP", "VIN"]
FULL_TRACKS = ("VSS", "EN", "GP", "VIN")

# geometry choices (nm)
BLOCK_GAP = nm(1.30)      # poly to poly between blocks (urpm 0.2 past poly: urpm.2 0.84 kept)
BUS_W = nm(1.0)           # VSS bus (met1) between the array and the isolation block
CAP_TAB = nm(1.0)         # MIM top plate tab width (met4)
CAP_LAND = nm(2.0)        # via3 landing below a MIM array: this far below its bottom plate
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
    """Met3 columns: each one x range over one y range; no two overlap (COL_P apart in x where
    their y ranges meet)."""
    cols: list = field(default_factory=list)     # (x_center, net, y0, y1)

    def free(self, x: int, y0: int = -(1 << 40), y1: int = 1 << 40) -> bool:
        return all(abs(x - c) >= COL_P or y1 + COL_P <= a or y0 - COL_P >= b for c, _n, a, b in self.cols)

    def take(self, x: int, net: str, y0: int = -(1 << 40), y1: int = 1 << 40) -> int:
        if not self.free(x, y0, y1):
            raise P.LayoutError(f"met3 column at {x} for {net} collides")
        self.cols.append((x, net, min(y0, y1), max(y0, y1)))
        return x

    def pick(self, lo: int, hi: int, net: str, avoid=(), y0: int = -(1 << 40), y1: int = 1 << 40) -> int:
        """The first free column centre in [lo, hi] (on a 0.1 um step) clear of `avoid`
        (x ranges (a, b) whose met2 a pad there must not touch)."""
        x = P.snap_up(lo)
        while x <= hi:
            if self.free(x, y0, y1) and all(x + PAD // 2 + nm(R.M2_SP) <= a or x - PAD // 2 - nm(R.M2_SP) >= b
                                            for a, b in avoid):
                return self.take(x, net, y0, y1)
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
    W = s["strip"]["W"]
    segs = s["string"]["segments"] + s["reference"]["segments"]
    # ---------------------------------------------------------------- the blocks
    x = 0
    blocks = {}
    ends = []          # (net, met1 head box)
    pitch = nm(W) + nm(R.RES_SP)
    ld = s["dummy"]["L"]
    dummy_lines = []
    for g in segs:
        n = int(g["count"])
        # the segment's strips, and at each end a dummy of the longest length (it covers its
        # neighbour's whole length), its heads strapped in met1
        rs = P.res_strip(cv, x + pitch, 0, W, g["L"], n, dummies=0)
        bb = db.Box(rs.bbox)
        for xd in (x, x + (n + 1) * pitch):
            dm = P.res_strip(cv, xd, 0, W, ld, 1, dummies=0)
            strap = cv.rect("met1", dm.bot_m1[0] + dm.top_m1[0])
            dummy_lines.append(((strap.left + strap.right) // 2, [strap]))
            bb += dm.bbox
        # one urpm over the block (the taller dummies would leave a notch above the strips)
        cv.rect("urpm", bb)
        for layer, enc in (("psdm", R.PSDM_ENC_RES), ("npc", R.NPC_ENC_RES)):
            cv.rect(layer, bb.enlarged(nm(enc) - nm(R.URPM_ENC_RES), nm(enc) - nm(R.URPM_ENC_RES)))
        nodes = P.res_series(cv, rs) if n > 1 else [rs.bot_m1[0], rs.top_m1[0]]
        blocks[g["name"]] = bb
        ends.append((g["bot"], nodes[0]))
        ends.append((g["top"], nodes[-1]))
        x = x + (n + 1) * pitch + nm(W) + BLOCK_GAP
    arr_bb = db.Box()
    for bb in blocks.values():
        arr_bb += bb

    # ---------------------------------------------------------------- isolation block (below the array)
    # RI1..RI4, one strip each (their lengths differ), a dummy strip of RD_L on each side, drawn
    # upright in a frame of their own and turned a quarter (strips horizontal): the VREF ends
    # (the strips' lower heads) line up on the right, under the array's right edge; a VSS bus
    # (met1) runs between the array and this block, for the array's dummies
    iso = s["isolation"]["segments"]
    sub = P.Canvas()
    sub_bb = db.Box()
    iso_heads = []
    sub_dummies = []
    for j in range(len(iso) + 2):
        is_dummy = j in (0, len(iso) + 1)
        rs = P.res_strip(sub, j * pitch, 0, W, ld if is_dummy else iso[j - 1]["L"], 1, dummies=0)
        sub_bb += rs.bbox
        if is_dummy:
            sub_dummies.append(sub.rect("met1", rs.bot_m1[0] + rs.top_m1[0]))
        else:
            iso_heads.append((iso[j - 1], rs.bot_m1[0], rs.top_m1[0]))
    sub.rect("urpm", sub_bb)
    for layer, enc in (("psdm", R.PSDM_ENC_RES), ("npc", R.NPC_ENC_RES)):
        sub.rect(layer, sub_bb.enlarged(nm(enc) - nm(R.URPM_ENC_RES), nm(enc) - nm(R.URPM_ENC_RES)))
    rot = db.Trans(db.Trans.R90)
    rbb = sub_bb.transformed(rot)
    y_bus = arr_bb.bottom - GAP - BUS_W
    t_iso = db.Trans(db.Trans.R90, db.Vector(P.snap_down(arr_bb.right - rbb.right),
                                             P.snap_down(y_bus - GAP - rbb.top)))
    cv.add(sub, t_iso)
    iso_bb = sub_bb.transformed(t_iso)
    iso_heads = [(g, b.transformed(t_iso), tp.transformed(t_iso)) for g, b, tp in iso_heads]
    iso_dummies = [d.transformed(t_iso) for d in sub_dummies]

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
    # ---------------------------------------------------------------- MIM arrays (right of the devices)
    cp = s["caps"]
    from covast.sizing import qdiv as q
    caps = {}
    xc0 = x + nm(2.0)
    y_cap = y_dev + CAP_LAND + PAD
    for name, node, k in q.cap_instances(s):
        cols = min(k, 4) if node == "VREF" else 1     # a tap's or reference node's units in one column
        ma = P.mim_array(cv, xc0, y_cap, cols, k, cp["W"], cp["L"])
        caps[name] = (node, ma)
        xc0 = ma.bbox.right + nm(R.CAP_ARRAY_SP) + CAP_TAB + PAD
    x = max(x, xc0)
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
    # the blocks' ends up to their tracks
    avoid = [(xc - JUMP_W, xc + JUMP_W) for xc, _ in dummy_lines]
    for net, mb in ends:
        yh = (mb.bottom + mb.top) // 2
        xc = router.pick(mb.left + PAD // 2 + nm(0.1), mb.right - PAD // 2 - nm(0.1), net, avoid,
                         yh - PAD, ty(net) + PAD)
        up_to(net, xc, yh, "met1")
    # the isolation block: each end a met1-met2 stack on its head, a met2 jog along its row to a
    # free column, up on met3 to its track; the four VREF heads (right ends) joined by met1 first
    def jog_up(net, hb, span):
        yh = (hb.bottom + hb.top) // 2
        xh = (hb.left + hb.right) // 2
        xc = None
        # the nearest free column to the head over its track (the array's tracks start at x_arr_left)
        for k in range(span // nm(0.1) + 1):
            for x in (P.snap_down(xh - k * nm(0.1)), P.snap_down(xh + k * nm(0.1))):
                if xc is None and x - PAD // 2 >= track[net].left and router.free(x, yh - PAD, ty(net) + PAD):
                    xc = router.take(x, net, yh - PAD, ty(net) + PAD)
        if xc is None:
            raise P.LayoutError(f"no free met3 column for {net} near its head")
        pad(cv, xh, yh, "met1", "met2")
        cv.rect("met2", box(min(xc, xh) - PAD // 2, P.snap_down(yh - PAD // 2), max(xc, xh) + PAD // 2,
                            P.snap_down(yh - PAD // 2) + PAD))
        pad(cv, xc, yh, "met2", "met3")
        column(cv, xc, yh, ty(net))
        pad(cv, xc, ty(net), "met3", "met4")

    vbar = db.Box()
    for _g, hb, _ht in iso_heads:
        vbar += hb
    cv.rect("met1", vbar)
    for g, _hb, ht in iso_heads:
        jog_up(g["top"], ht, nm(80.0))
    jog_up("VREF", box(vbar.left, (vbar.bottom + vbar.top) // 2 - PAD // 2, vbar.right,
                       (vbar.bottom + vbar.top) // 2 + PAD // 2), nm(40.0))
    # MIM arrays: bottom plate (VSS) down on met3; top plate by a met4 tab to a landing below
    # the array's left edge, then down on met3
    for name, (node, ma) in caps.items():
        bb = ma.bbox
        xv = router.pick(bb.left + PAD, bb.right - PAD, f"{name}.VSS", (), ty("VSS") - PAD, bb.top)
        column(cv, xv, bb.bottom + nm(0.5), ty("VSS"))
        pad(cv, xv, ty("VSS"), "met3", "met4")
        tb = ma.top.bbox()
        y_land = bb.bottom - nm(R.CAPM_BOT_SP) - PAD // 2
        xl = router.pick(bb.left - nm(10.0), bb.right - PAD, f"{name}.{node}", (), ty(node) - PAD, y_land + PAD)
        cv.rect("met4", box(min(xl - PAD // 2, tb.left), y_land - PAD // 2,
                            max(xl + PAD // 2, tb.left + CAP_TAB), y_land + PAD // 2))
        cv.rect("met4", box(tb.left, y_land, tb.left + CAP_TAB, tb.top))
        pad(cv, xl, y_land, "met3", "met4")
        column(cv, xl, y_land, ty(node))
        pad(cv, xl, ty(node), "met3", "met4")

    # ---------------------------------------------------------------- guard ring, dummies, VSS
    inner = cv.bbox().enlarged(RING_GAP, RING_GAP)
    inner = box(P.snap_down(inner.left), P.snap_down(inner.bottom), P.snap_up(inner.right), P.snap_up(inner.top))
    ring = P.tap_ring(cv, inner, RING_W, "p")
    rb = ring.m1_sides["bottom"]
    rl = ring.m1_sides["left"]
    bus = cv.rect("met1", box(rl.left, y_bus, max(xc for xc, _ in dummy_lines) + JUMP_W, y_bus + BUS_W))
    for xc, dms in dummy_lines:
        ln = cv.rect("met2", box(xc - JUMP_W // 2, bus.bottom, xc + JUMP_W // 2, max(m.top for m in dms)))
        for m in dms:
            vias_in(cv, m, ln)
        vias_in(cv, bus, ln)
    # the isolation block's dummies: the upper one up to the bus, the lower one down to the ring
    top_d, bot_d = max(iso_dummies, key=lambda b: b.top), min(iso_dummies, key=lambda b: b.bottom)
    xm = (top_d.left + top_d.right) // 2
    cv.rect("met1", box(xm - JUMP_W // 2, top_d.bottom, xm + JUMP_W // 2, bus.top))
    xm = (bot_d.left + bot_d.right) // 2
    cv.rect("met1", box(xm - JUMP_W // 2, rb.bottom, xm + JUMP_W // 2, bot_d.top))
    # the VSS track reaches over the ring's left side: a stack met1..met4 there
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
            "array_bbox_um": um(arr_bb), "blocks": {n: um(bb) for n, bb in blocks.items()},
            "isolation_block_um": um(iso_bb),
            "caps_bbox_um": {n: um(ma.bbox) for n, (_node, ma) in caps.items()},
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
