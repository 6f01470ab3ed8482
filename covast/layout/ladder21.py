"""Layout of the 2:1 ladder cell `ladder21`, drawn from cells/ladder21/sizing.json.

    python -m covast.layout.ladder21 [--sizing PATH] [--out DIR]

Writes <out>/ladder21.gds (top cell `ladder21`) and <out>/area.json (area_um2, bbox_um,
command, commit); <out> defaults to build/ladder21/layout. Every size comes from the sizing file (devices S1..S4, INV1N/P,
INV2N/P; caps CF, CD); every rule value from `rules.py`.

Floor plan (x to the right, y up):

    left column            channel               right column
    +----------+      | trunks, met4 |      +-----------------+
    | CDU      |-m3-->| VTOP VMID VSS|<-m3--| CFA (TA / BA)   |
    +----------+      | TA TB BA BB  |      +-----------------+
    | devices  |-m3-->|              |<-m3--| CFB (TB / BB)   |
    +----------+      |              |      +-----------------+
    | CDL      |-m3-->|              |
    +----------+

Devices (inside one p+ guard ring on VSS; the caps are outside it: they are met3/met4
over field oxide with no junction, so latch-up rules do not concern them, and keeping
them out keeps the ring small):

    upper block, in a deep n-well (n-well ring and n-tap U on VTOP):
      top line     pMOS in the VTOP n-well : INV1P INV2P (P1U chain), (P2U chain), S1A S1B
      gate zone    met2 tracks P1U P2U G1UB G2UB G1U G2U, met1 jumpers
      bottom line  nMOS in the isolated p-well (p-tap VMID): INV1N INV2N .., S3A S3B
    lower block:
      top line     nMOS in the substrate (p-tap VSS): .., S4A S4B
      gate zone    tracks P1L P2L G1LB G2LB G1L G2L
      bottom line  pMOS in the VMID n-well : .., S2A S2B

Every device has source = body, so each line has one tap strip under one met1 source bus.
Switch drains go up to met3 and out to the channel; power buses go out through via stacks.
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
from covast.sizing import ladder21 as sizing_mod

CELL = "ladder21"
PORTS = ["VTOP", "VMID", "VSS", "P1U", "P2U", "P1L", "P2L"]
# internal nets named by plain labels (text on purpose 5, no port), as the schematic names them
NET_LABELS = ["TA", "TB", "BA", "BB", "G1UB", "G1U", "G2UB", "G2U", "G1LB", "G1L", "G2LB", "G2L"]
PMOS = sizing_mod.PMOS
# cap instance -> (size class, top plate net (capm/met4), bottom plate net (met3));
# the schematic's first terminal is the top plate (Magic's first MIM terminal)
CAPS = {"CDU": ("CD", "VTOP", "VMID"), "CFA": ("CF", "TA", "BA"),
        "CFB": ("CF", "TB", "BB"), "CDL": ("CD", "VMID", "VSS")}
TRUNK_ORDER = ["VTOP", "VMID", "VSS", "TA", "TB", "BA", "BB"]

# geometry choices of this cell (nm), all at least the rules they serve
JGAP = nm(0.30)          # row end to the output jumper (>= m1.2)
ZONE_MARGIN = nm(0.60)   # gate bar to the first/last track
LINE_PAD = nm(0.50)      # tap strip past the first column
STACK_W = nm(2.0)        # power via stack width
STACK_H = nm(0.60)       # power via stack height, on the far part of the bus
PWR_EXIT_H = nm(2.0)     # met3 power exit height (supply current of the switches)
M3_LAND_OVER = nm(0.05)  # met3 landing past its drain bus (m3.4 over via2.4)
HOLE_M = nm(0.50)        # p-well hole past the bottom line (>= difftap.9 / difftap.11)
NW_M = nm(0.50)          # n-well past a pMOS line (>= difftap.8 / difftap.10)
BLOCK_GAP = nm(1.0)      # lower block to the upper n-well ring
PIN_LEN = nm(1.0)
CAP_D_GAP = nm(3.0)      # devices (guard ring) to a decoupling array
LAND_W = nm(3.0)         # via3 landing of a top-plate connection
MAX_ASPECT = 2.0         # cell outline: longest side over shortest side
BRANCH_MIN = nm(0.60)    # narrowest cap branch (a via3 row with via3.5 and m4.3)



def _check_choices():
    """Each choice above keeps the rule it serves (a change that breaks one fails here)."""
    need = {
        "JGAP >= m1.2": JGAP >= nm(R.M1_SP),
        "HOLE_M >= difftap.9": HOLE_M >= nm(R.NDIFF_SP_NWELL) and HOLE_M >= nm(R.PTAP_SP_NWELL),
        "NW_M >= difftap.8/10": NW_M >= nm(R.NWELL_ENC_PDIFF) and NW_M >= nm(R.NWELL_ENC_NTAP),
        "BLOCK_GAP >= difftap.11": BLOCK_GAP >= nm(R.PTAP_SP_NWELL),
        "CAP_D_GAP >= capm.2b": CAP_D_GAP >= nm(R.CAP_CONN_SP),
        "LAND_W holds via3": LAND_W >= nm(R.VIA3_W) + 2 * nm(R.M3_ENC_VIA3_1D),
        "BRANCH_MIN holds via3": BRANCH_MIN >= nm(R.VIA3_W) + 2 * nm(R.M3_ENC_VIA3_1D),
        "CAP_CONN_SP >= Magic capm.11 - capm.3": nm(R.CAP_CONN_SP) >= nm(R.CAPM_SP_M3_MAGIC) - nm(R.M3_ENC_CAPM),
        "CAP_ARRAY_SP >= capm.2b": nm(R.CAP_ARRAY_SP) >= nm(R.CAPM_BOT_SP),
        "STACK_H holds via2": STACK_H >= nm(R.VIA2_W) + 2 * nm(R.M2_ENC_VIA2_1D),
        "GUARD_GAP >= difftap.11": nm(R.GUARD_GAP) >= nm(R.PTAP_SP_NWELL),
    }
    bad = [k for k, ok in need.items() if not ok]
    if bad:
        raise AssertionError(f"layout choices break rules: {bad}")


_check_choices()


SizingError = sizing_mod.SizingError


# --------------------------------------------------------------------------- sizing
def load_sizing(path: Path) -> dict:
    """The sizing file, read and checked by the sizing code's own reader."""
    return sizing_mod.load_sizing(path)


# --------------------------------------------------------------------------- helpers
def _t(b: db.Box, dy: int) -> db.Box:
    return b.moved(0, dy)


@dataclass
class Column:
    kind: str                      # "inv" or "sw"
    top: P.MosRowSpec
    bot: P.MosRowSpec
    nets: dict                     # inv: in, out ; sw: gtop, gbot, drain, role
    x: int = 0
    width: int = 0


@dataclass
class Block:
    canvas: P.Canvas
    top: P.MosLine = None
    bot: P.MosLine = None
    tracks: dict = field(default_factory=dict)     # net -> met2 box
    exits: list = field(default_factory=list)      # (net, m3 box reaching the right edge)
    zone: tuple = (0, 0)
    x0: int = 0
    x1: int = 0
    stack_x1: int = 0

    def moved(self, dy: int):
        """Move everything recorded (the canvas is moved by the caller)."""
        def mv_line(l):
            l.rows = {k: r.transformed(db.Trans(0, dy)) for k, r in l.rows.items()}
            for a in ("bus_m1", "tap", "diff_implant", "tap_implant"):
                setattr(l, a, _t(getattr(l, a), dy))
            l.y_far += dy
            l.y_near += dy
        mv_line(self.top)
        mv_line(self.bot)
        self.tracks = {k: _t(b, dy) for k, b in self.tracks.items()}
        self.exits = [(n, _t(b, dy)) for n, b in self.exits]
        self.zone = (self.zone[0] + dy, self.zone[1] + dy)


def _spec(name: str, d: dict, x: int = 0) -> P.MosRowSpec:
    return P.MosRowSpec(name, "p" if d["model"] == PMOS else "n", float(d["w_finger"]),
                        float(d["L"]), int(d["nf"]), x)


def _via1(cv: P.Canvas, jumper: db.Box, track: db.Box):
    """via1 where a met1 jumper (vertical, JUMPER_W wide) crosses a met2 track or bus.

    Across the jumper the cuts have only via.4a's 0.055 um of met1, and where a met2 bus ends
    at the jumper's edge only m2.4's 0.055 um of met2, so along the jumper (y) both metals
    must give the one-direction rules' 0.085 um (via.5a, m2.5) at each cut. (A driver pFET of
    3.15 um left 0.070 um there when the cuts were centred with 0.055 um on every side.)"""
    a = jumper & track
    if a.empty():
        raise P.LayoutError("jumper does not reach its track")
    P.cut_array(cv, "via", a, nm(R.M1_ENC_VIA), nm(max(R.M1_ENC_VIA_1D, R.M2_ENC_VIA_1D)))


# --------------------------------------------------------------------------- one block
def draw_block(cols: list[Column], top_kind: str, bot_kind: str, track_nets: list[str],
               pwr_top: str, pwr_bot: str) -> Block:
    """Two lines of rows facing a gate zone of met2 tracks; frame: bottom-line diffs at y=0."""
    cv = P.Canvas()
    blk = Block(cv)
    # columns in x
    x = 0
    for c in cols:
        ld = max(P.row_length(c.top.w, c.top.l, c.top.nf), P.row_length(c.bot.w, c.bot.l, c.bot.nf))
        c.x = x
        c.width = ld + (JGAP + nm(R.JUMPER_W) if c.kind == "inv" else 0)
        c.top.x = c.bot.x = x
        x += c.width + nm(R.COL_GAP)
    cols_x1 = x - nm(R.COL_GAP)
    stack_x0 = cols_x1 + nm(R.COL_GAP)
    stack_x1 = stack_x0 + STACK_W
    lx0, lx1 = -LINE_PAD, stack_x1
    # bottom line (tap below), zone, top line (mirrored, tap above)
    bot = P.mos_line(cv, bot_kind, [c.bot for c in cols], lx0, lx1, 0, True)
    z0 = bot.y_near + ZONE_MARGIN
    pitch = nm(R.TRACK_H) + nm(R.TRACK_SP)
    ty = {n: z0 + i * pitch for i, n in enumerate(track_nets)}
    z1 = z0 + len(track_nets) * pitch - nm(R.TRACK_SP) + ZONE_MARGIN
    probe = P.mos_line(P.Canvas(), top_kind, [c.top for c in cols], lx0, lx1, 0, False)
    y_top = z1 - probe.y_near
    top = P.mos_line(cv, top_kind, [c.top for c in cols], lx0, lx1, y_top, False)
    blk.top, blk.bot, blk.zone = top, bot, (z0 - ZONE_MARGIN, z1)
    jw = nm(R.JUMPER_W)
    # jumpers and track connection points
    conn = {n: [] for n in track_nets}
    for c in cols:
        rt, rb = top.rows[c.top.name], bot.rows[c.bot.name]
        if c.kind == "inv":
            gj = cv.rect("met1", box(c.x, rb.gate_m1.bottom, c.x + jw, rt.gate_m1.top))
            ox = c.x + c.width - jw
            oj = cv.rect("met1", box(ox, rb.drain_m2.bottom, ox + jw, rt.drain_m2.top))
            for r in (rt, rb):   # drain buses out to the output jumper, via1 there
                ext = cv.rect("met2", box(r.drain_m2.left, r.drain_m2.bottom, ox + jw, r.drain_m2.top))
                _via1(cv, oj, ext)
            conn[c.nets["in"]].append(gj)
            conn[c.nets["out"]].append(oj)
        else:
            # top row: jumper at the column's left, down to its track; bottom row: at the
            # right end of its gate bar, up to its track
            tt = ty[c.nets["gtop"]]
            jt = cv.rect("met1", box(c.x, tt, c.x + jw, rt.gate_m1.top))
            tb = ty[c.nets["gbot"]] + nm(R.TRACK_H)
            xr = rb.gate_m1.right
            jb = cv.rect("met1", box(xr - jw, rb.gate_m1.bottom, xr, tb))
            conn[c.nets["gtop"]].append(jt)
            conn[c.nets["gbot"]].append(jb)
    # tracks
    xmin_all = min(c.x for c in cols)
    for n in track_nets:
        pts = conn[n]
        if not pts:
            raise P.LayoutError(f"track {n} has no connection")
        x0 = min(b.left for b in pts) - nm(0.1)
        x1 = max(b.right for b in pts) + nm(0.1)
        if n in (track_nets[0], track_nets[1]):      # input tracks run to the left edge
            x0 = min(x0, xmin_all + lx0)
        tr = cv.rect("met2", box(x0, ty[n], x1, ty[n] + nm(R.TRACK_H)))
        blk.tracks[n] = tr
        for j in pts:
            _via1(cv, j, tr)
    # switch drains: via2 on each drain bus, a met3 landing over it. Column A joins its
    # two rows with a met3 strap and leaves through the gate zone (no met3 there in
    # column B); column B's rows leave on their own rows and meet at the trunk.
    sw = {c.nets["role"]: c for c in cols if c.kind == "sw"}
    if set(sw) != {"A", "B"}:
        raise P.LayoutError("a block needs switch columns A and B")
    lands = {}
    for role, c in sw.items():
        for r in (top.rows[c.top.name], bot.rows[c.bot.name]):
            d = r.drain_m2
            P.cut_array(cv, "via2", d, nm(R.M2_ENC_VIA2_1D), nm(R.M2_ENC_VIA2), min_count=1)
            land = cv.rect("met3", d.enlarged(0, M3_LAND_OVER))
            lands.setdefault(role, []).append(land)
    la_t, la_b = lands["A"]
    strap = cv.rect("met3", box(min(la_t.left, la_b.left), la_b.bottom, max(la_t.right, la_b.right), la_t.top))
    ez0, ez1 = z0 + nm(R.M3_WIDE_SP), z1 - ZONE_MARGIN - nm(R.M3_WIDE_SP)
    if ez1 - ez0 < nm(R.M3_W):
        raise P.LayoutError("gate zone too low for the A exit")
    blk.exits.append((sw["A"].nets["drain"], box(strap.left, ez0, stack_x1, ez1)))
    for land in lands["B"]:
        blk.exits.append((sw["B"].nets["drain"], box(land.left, land.bottom, stack_x1, land.top)))
    # power: a via stack on the far part of each bus (clear of the drain landings); its
    # met3 exit widens away from the rows to PWR_EXIT_H
    for line, net, up in ((top, pwr_top, True), (bot, pwr_bot, False)):
        b = line.bus_m1
        sb = box(stack_x0, b.top - STACK_H, stack_x1, b.top) if up else \
            box(stack_x0, b.bottom, stack_x1, b.bottom + STACK_H)
        P.via_stack(cv, sb, "met1", "met3")
        ex = box(stack_x0, sb.bottom, stack_x1, sb.bottom + PWR_EXIT_H) if up else \
            box(stack_x0, sb.top - PWR_EXIT_H, stack_x1, sb.top)
        cv.rect("met3", ex)
        blk.exits.append((net, ex))
    blk.x0 = min(top.x0, bot.x0)
    blk.x1 = max(top.x1, bot.x1, stack_x1)
    blk.stack_x1 = stack_x1
    return blk


def _columns(dev: dict, dom: str, top_is_p: bool) -> list[Column]:
    """Columns of one domain: two driver chains (2 inverters each) and the switches A, B.

    dom "U": top line pMOS S1, bottom line nMOS S3; dom "L": top nMOS S4, bottom pMOS S2."""
    def inv(i: int, ph: int) -> Column:
        n, p = _spec(f"INV{i}N_P{ph}{dom}", dev[f"INV{i}N"]), _spec(f"INV{i}P_P{ph}{dom}", dev[f"INV{i}P"])
        top, bot = (p, n) if top_is_p else (n, p)
        nin = f"P{ph}{dom}" if i == 1 else f"G{ph}{dom}B"
        nout = f"G{ph}{dom}B" if i == 1 else f"G{ph}{dom}"
        return Column("inv", top, bot, {"in": nin, "out": nout})
    if dom == "U":
        a = Column("sw", _spec("S1A", dev["S1"]), _spec("S3A", dev["S3"]),
                   {"gtop": "G1UB", "gbot": "G2U", "drain": "TA", "role": "A"})
        b = Column("sw", _spec("S1B", dev["S1"]), _spec("S3B", dev["S3"]),
                   {"gtop": "G2UB", "gbot": "G1U", "drain": "TB", "role": "B"})
    else:
        a = Column("sw", _spec("S4A", dev["S4"]), _spec("S2A", dev["S2"]),
                   {"gtop": "G2L", "gbot": "G1LB", "drain": "BA", "role": "A"})
        b = Column("sw", _spec("S4B", dev["S4"]), _spec("S2B", dev["S2"]),
                   {"gtop": "G1L", "gbot": "G2LB", "drain": "BB", "role": "B"})
    return [inv(1, 1), inv(2, 1), inv(1, 2), inv(2, 2), a, b]


def _tracks(dom: str) -> list[str]:
    return [f"P1{dom}", f"P2{dom}", f"G1{dom}B", f"G2{dom}B", f"G1{dom}", f"G2{dom}"]


# --------------------------------------------------------------------------- the devices
@dataclass
class Devices:
    canvas: P.Canvas
    bbox: db.Box
    exits: list
    pins: list           # (net, met2 track box)
    guard: P.TapRing
    upper: Block
    lower: Block
    dnwell: P.DeepNwell


def draw_devices(dev: dict) -> Devices:
    cv = P.Canvas()
    lower = draw_block(_columns(dev, "L", False), "n", "p", _tracks("L"), "VSS", "VMID")
    upper = draw_block(_columns(dev, "U", True), "p", "n", _tracks("U"), "VTOP", "VMID")
    # lower block wells: the bottom (pMOS, VMID) line's n-well up to the zone middle
    lb = lower.bot
    zmid_l = P.snap_down((lower.zone[0] + lower.zone[1]) // 2)
    lower_bb = lower.canvas.bbox()
    lower_nw = box(lower_bb.left - NW_M, lb.y_far - NW_M, lower_bb.right + NW_M, zmid_l)
    lower.canvas.rect("nwell", lower_nw)
    lower_top = max(lower.canvas.bbox().top, lower.top.y_far)
    # upper block: p-well hole around the bottom line, deep n-well, n-well ring, n-tap U
    ub = upper.bot
    zmid_u = P.snap_down((upper.zone[0] + upper.zone[1]) // 2)
    ubb = upper.canvas.bbox()
    hole = box(ubb.left - HOLE_M, ub.y_far - HOLE_M, ubb.right + HOLE_M, zmid_u)
    cover = box(hole.left, zmid_u, hole.right, upper.top.y_far + HOLE_M)
    inside = nm(R.DNWELL_ENC_NWELL_HOLE)
    ring_w = inside + nm(R.NWELL_ENC_DNWELL)   # the n-well ring: 1.03 in, 0.4 out
    # n-tap U in the middle of the ring, its arms up to the top line's bus
    g = P.snap_down((ring_w - nm(R.TAP_W)) // 2)
    bus_t = upper.top.bus_m1
    u_inner = box(hole.left - g, hole.bottom - g, hole.right + g, (bus_t.bottom + bus_t.top) // 2)
    upper_cv = upper.canvas
    dn = P.deep_nwell(upper_cv, hole, cover, inside)
    P.tap_ring(upper_cv, u_inner, nm(R.TAP_W), "n", open_sides=("top",))
    # the top (VTOP) bus reaches the U's arms
    upper_cv.rect("met1", box(u_inner.left - nm(R.TAP_W), bus_t.bottom, u_inner.right + nm(R.TAP_W), bus_t.top))
    # place the upper block: everything it draws clears the lower block by BLOCK_GAP, and
    # its dnwell clears the lower n-well by nwell.7
    dy = max(lower_top + BLOCK_GAP - upper_cv.bbox().bottom,
             lower_nw.top + nm(R.DNWELL_SP_NWELL) + nm(0.1) - dn.dnwell.bottom)
    dy = P.snap_up(dy)
    cv.add(lower.canvas, db.Trans())
    cv.add(upper_cv, db.Trans(0, dy))
    upper.moved(dy)
    dn = P.DeepNwell(_t(dn.dnwell, dy), dn.nwell.moved(0, dy), _t(dn.hole, dy), _t(dn.ring_inner, dy),
                     _t(dn.ring_outer, dy))
    # guard ring around everything
    inner = (lower_nw + lower.canvas.bbox() + dn.ring_outer + upper_cv.bbox().moved(0, dy)).enlarged(
        nm(R.GUARD_GAP), nm(R.GUARD_GAP))
    inner = box(P.snap_down(inner.left), P.snap_down(inner.bottom), P.snap_up(inner.right), P.snap_up(inner.top))
    gw = nm(R.GUARD_W)
    guard = P.tap_ring(cv, inner, gw, "p")
    # the lower top line's bus (VSS) joins the guard ring on both sides
    vb = lower.top.bus_m1
    cv.rect("met1", box(inner.left - gw, vb.bottom, inner.right + gw, vb.top))
    # input pins: the input tracks run out past the guard ring
    pins = []
    xl = inner.left - gw - nm(R.GUARD_GAP) - PIN_LEN
    for blk, dom in ((lower, "L"), (upper, "U")):
        for ph in (1, 2):
            n = f"P{ph}{dom}"
            t = blk.tracks[n]
            cv.rect("met2", box(xl, t.bottom, t.right, t.top))
            pins.append((n, box(xl, t.bottom, xl + PIN_LEN, t.top)))
    exits = lower.exits + upper.exits
    return Devices(cv, cv.bbox(), exits, pins, guard, upper, lower, dn)


# --------------------------------------------------------------------------- capacitors
def _array_dims(count: int, cols: int, w: float, l: float) -> tuple[int, int]:
    px, py = P.mim_pitch(w, l)
    rows = -(-count // cols)
    enc = 2 * nm(R.M3_ENC_CAPM) - nm(R.CAP_UNIT_SP)
    return cols * px + enc, rows * py + enc


def plan(devw: int, devh: int, caps: dict) -> dict:
    """Columns of each array: the smallest bounding box with an aspect ratio up to
    MAX_ASPECT (else the squarest)."""
    cd, cf = caps["CD"], caps["CF"]
    chan = _channel_width()
    best = None
    for ccd in range(1, cd["count"] + 1):
        wd, hd = _array_dims(cd["count"], ccd, cd["W"], cd["L"])
        wl = max(devw, wd)
        hl = devh + 2 * (hd + CAP_D_GAP)
        for ccf in range(1, cf["count"] + 1):
            wf, hf = _array_dims(cf["count"], ccf, cf["W"], cf["L"])
            hr = 2 * hf + nm(R.CAP_ARRAY_SP)
            W, H = wl + chan + wf, max(hl, hr)
            aspect = max(W, H) / min(W, H)
            key = (aspect > MAX_ASPECT, W * H if aspect <= MAX_ASPECT else aspect)
            if best is None or key < best[0]:
                best = (key, ccd, ccf)
    return {"CD": best[1], "CF": best[2]}


def _channel_width() -> int:
    n = len(TRUNK_ORDER)
    return (2 * (nm(R.CAP_CONN_SP) + LAND_W + nm(R.WIDE_SP)) + n * nm(R.TRUNK_W)
            + (n - 1) * nm(R.TRUNK_SP))


class M3Occupancy:
    """met3 shapes by net, to place cap branches clear of everything drawn on met3."""

    def __init__(self):
        self.items: list[tuple[str, db.Box]] = []

    def add(self, net: str, b: db.Box):
        self.items.append((net, b))

    def free(self, net: str, b: db.Box, sp: int) -> bool:
        """No shape within `sp`, of any net: two shapes of one net that nearly touch
        break a spacing rule as surely as two nets do."""
        bb = b.enlarged(sp, sp)
        return not any(bb.overlaps(o) for _, o in self.items)


def build(sizing: dict) -> tuple[P.Canvas, dict]:
    dev = sizing["devices"]
    caps = sizing["caps"]
    d = draw_devices(dev)
    cv = P.Canvas()
    cv.add(d.canvas, db.Trans())
    dbb = d.bbox
    cols = plan(dbb.width(), dbb.height(), caps)
    # left column, right-aligned at the devices' right edge
    Lx1 = dbb.right
    arrays = {}
    occ = M3Occupancy()
    cd = caps["CD"]
    wd, hd = _array_dims(cd["count"], cols["CD"], cd["W"], cd["L"])
    Lx1 = max(Lx1, dbb.left + wd)
    arrays["CDU"] = P.mim_array(cv, Lx1 - wd, dbb.top + CAP_D_GAP, cols["CD"], cd["count"], cd["W"], cd["L"],
                                align="right")
    arrays["CDL"] = P.mim_array(cv, Lx1 - wd, dbb.bottom - CAP_D_GAP - hd, cols["CD"], cd["count"], cd["W"],
                                cd["L"], align="right")
    # channel
    xc = Lx1 + nm(R.CAP_CONN_SP)
    island_l = (xc, xc + LAND_W)
    xt = island_l[1] + nm(R.WIDE_SP)
    trunk_x = {}
    for n in TRUNK_ORDER:
        trunk_x[n] = (xt, xt + nm(R.TRUNK_W))
        xt += nm(R.TRUNK_W) + nm(R.TRUNK_SP)
    xt -= nm(R.TRUNK_SP)
    island_r = (xt + nm(R.WIDE_SP), xt + nm(R.WIDE_SP) + LAND_W)
    Rx0 = island_r[1] + nm(R.CAP_CONN_SP)
    cf = caps["CF"]
    wf, hf = _array_dims(cf["count"], cols["CF"], cf["W"], cf["L"])
    left_top = arrays["CDU"].bbox.top
    left_bot = arrays["CDL"].bbox.bottom
    hr = 2 * hf + nm(R.CAP_ARRAY_SP)
    yr0 = P.snap_down((left_top + left_bot - hr) // 2)
    arrays["CFB"] = P.mim_array(cv, Rx0, yr0, cols["CF"], cf["count"], cf["W"], cf["L"])
    arrays["CFA"] = P.mim_array(cv, Rx0, yr0 + hf + nm(R.CAP_ARRAY_SP), cols["CF"], cf["count"], cf["W"], cf["L"])
    # device exits run to their trunks (their spacing to each other is the block's)
    branches = []
    for net, b in d.exits:
        tx = trunk_x[net]
        ext = cv.rect("met3", box(b.left, b.bottom, tx[1], b.top))
        occ.add(net, ext)
        branches.append((net, ext))
    # cap branches: every connection is a met3 box ending on its trunk
    sp = nm(R.WIDE_SP)
    for name, (cls, ntop, nbot) in CAPS.items():
        a = arrays[name]
        pb = a.bbox
        right = name in ("CFA", "CFB")
        # two branches side by side on the array's edge; narrower on a small array
        bw = min(nm(R.BRANCH_W), P.snap_down((pb.height() - sp) // 2))
        if bw < BRANCH_MIN:
            raise P.LayoutError(f"{name}: array too small for its two branches")
        # candidate y positions: from the top of the array down, in grid steps
        ys = list(range(pb.top - bw, pb.bottom - 1, -P.G * 20))
        for net in (nbot, ntop):
            for y in ys:
                tx = trunk_x[net]
                if right:
                    xs0 = tx[0]
                    xs1 = pb.left + nm(1.0) if net == nbot else island_r[1]
                else:
                    xs0 = pb.right - nm(1.0) if net == nbot else island_l[0]
                    xs1 = tx[1]
                bb = box(xs0, y, xs1, y + bw)
                if not occ.free(net, bb, sp):
                    continue
                if net == nbot:
                    # bottom plate (met3) extended straight to the trunk
                    cv.rect("met3", bb)
                else:
                    # top plate: met4 tab to a via3 landing clear of the bottom plate
                    ix = island_r if right else island_l
                    isl = box(ix[0], y, ix[1], y + bw)
                    tb = a.top.bbox()
                    tab = box(isl.left, y, tb.left + nm(1.0), y + bw) if right else \
                        box(tb.right - nm(1.0), y, isl.right, y + bw)
                    cv.rect("met4", tab)
                    cv.rect("met3", bb)
                    P.cut_array(cv, "via3", isl, nm(R.M3_ENC_VIA3_1D), nm(R.M3_ENC_VIA3_1D))
                occ.add(net, bb)
                branches.append((net, bb))
                ys = [v for v in ys if abs(v - y) >= bw + sp]
                break
            else:
                raise P.LayoutError(f"no free row for the {net} branch of {name}")
    # trunks and their via3
    pins = []
    trunks = {}
    for net in TRUNK_ORDER:
        tx = trunk_x[net]
        bs = [b for n, b in branches if n == net]
        if not bs:
            raise P.LayoutError(f"trunk {net} has no connection")
        y0 = min(b.bottom for b in bs)
        y1 = max(b.top for b in bs)
        tr = cv.rect("met4", box(tx[0], y0, tx[1], y1))
        trunks[net] = tr
        # via3 once per merged landing (branches of one net may overlap on the trunk)
        ev3 = max(nm(R.M3_ENC_VIA3_1D), nm(R.M4_ENC_VIA3))
        land = db.Region()
        for b in bs:
            land.insert(box(tx[0], b.bottom, tx[1], b.top))
        for poly in land.merged().each():
            if not poly.is_box():
                raise P.LayoutError(f"trunk {net}: landing is not a rectangle")
            P.cut_array(cv, "via3", poly.bbox(), ev3, ev3)
        if net in ("VTOP", "VMID", "VSS"):
            pins.append((net, "met4", box(tx[0], y1 - nm(R.TRUNK_W), tx[1], y1)))
    for net, b in d.pins:
        pins.append((net, "met2", b))
    # labels in port order: Magic numbers the extracted ports in the order it reads them
    if sorted(n for n, _, _ in pins) != sorted(PORTS):
        raise P.LayoutError(f"pins {[n for n, _, _ in pins]} != ports {PORTS}")
    for net, metal, b in sorted(pins, key=lambda p: PORTS.index(p[0])):
        P.pin(cv, metal, b, net)
    # plain net labels (text only, no ports) on the internal nets, so that the extraction
    # names them as the schematic does: the flying capacitors' plates on their met4
    # trunks, the drivers' outputs (the switches' gates) on their met2 gate tracks
    named = []
    for net in TRUNK_ORDER:
        if net not in PORTS:
            P.label(cv, "met4", trunks[net], net)
            named.append(net)
    for blk in (d.upper, d.lower):
        for net, t in blk.tracks.items():
            if net not in PORTS:
                P.label(cv, "met2", t, net)
                named.append(net)
    if sorted(named) != sorted(NET_LABELS):
        raise P.LayoutError(f"net labels {named} != {NET_LABELS}")
    bb = cv.bbox()

    def um(b: db.Box) -> list:
        return [round(v * R.DBU, 3) for v in (b.left, b.bottom, b.right, b.top)]

    info = {"cell": CELL, "bbox_um": um(bb),
            "area_um2": round(bb.width() * bb.height() * R.DBU * R.DBU, 6),   # exact: nm^2
            "cap_columns": cols, "devices_bbox_um": um(dbb), "guard_ring_um": um(d.guard.outer)}
    return cv, info


def _rel(p: Path) -> str:
    p = Path(p).resolve()
    return str(p.relative_to(paths.REPO)) if p.is_relative_to(paths.REPO) else str(p)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="draw the ladder21 layout")
    ap.add_argument("--sizing", type=Path, default=paths.CELLS / CELL / "sizing.json")
    ap.add_argument("--out", type=Path, default=None)
    a = ap.parse_args(argv)
    out = a.out or paths.build_dir() / CELL / "layout"
    out.mkdir(parents=True, exist_ok=True)
    for f in (f"{CELL}.gds", "area.json"):
        (out / f).unlink(missing_ok=True)
    try:
        s = load_sizing(a.sizing)
        cv, info = build(s)
    except (SizingError, P.LayoutError) as e:
        print(f"layout {CELL}: FAIL: {e}", file=sys.stderr)
        return 1
    cv.write(out / f"{CELL}.gds", CELL)
    area = {"cell": CELL, "area_um2": info["area_um2"], "bbox_um": info["bbox_um"],
            "cap_columns": info["cap_columns"], "devices_bbox_um": info["devices_bbox_um"],
            "guard_ring_um": info["guard_ring_um"],
            "command": f"python -m covast.layout.{CELL} --sizing {_rel(a.sizing)}", "commit": paths.git_commit()}
    (out / "area.json").write_text(json.dumps(area, indent=2) + "\n")
    print(f"layout {CELL}: {out / (CELL + '.gds')} area {info['area_um2']:.0f} um2 "
          f"bbox {info['bbox_um']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
