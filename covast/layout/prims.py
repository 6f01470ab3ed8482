"""Layout primitives drawn with klayout.db, from the rule values in `rules.py` only.

All coordinates here are integers in database units (1 nm); `nm(um)` converts. Every
primitive draws into a `Canvas` (one `db.Region` per layer name of `rules.LAYERS`) and
returns a small record of the boxes a caller routes to. Nothing here knows the ladder.

Primitives
- `cut_array(cv, layer, box, ...)`          contacts/vias of one kind filling a box
- `via_stack(cv, box, lo, hi)`              metal pads and vias from layer lo up to hi
- `mos_line(cv, kind, rows, ...)`           a line of MOS rows sharing one tap strip and
                                            one met1 source bus (source = body, as in every
                                            device of the ladder); each row: nf fingers of
                                            width w, contacted sources/drains, a contacted
                                            poly gate bar, a met2 drain bus
- `tap_ring(cv, inner, ...)`                p+ (VSS guard ring) or n+ tap ring, contacted
                                            up to met1; sides may be left out (`open_sides`)
- `deep_nwell(cv, pwell, extra_nwell)`      dnwell under an isolated p-well with its n-well
                                            ring (nwell.5a/nwell.6 overlaps)
- `mim_array(cv, x0, y0, cols, count, w, l)` cap_mim_m3_1 units: met3 bottom plate, capm,
                                            via3 grid, met4 top plate
- `pin(cv, metal, box, text)`               pin shape on purpose 16 with its label
- `label(cv, metal, box, text)`             a net name only: text on the metal's label
                                            purpose (5) over a drawn shape, no port
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from klayout import db

from covast.layout import rules as R

G = int(round(R.GRID / R.DBU))  # grid in dbu (5)
# net-name text of each metal: the kit's label purpose 5 (e.g. 68/5), which Magic reads as
# a plain label (it names the net under it; no port), unlike the pin purpose 16
LABEL_PURPOSE = 5
LABEL_LAYERS = {m: (l, LABEL_PURPOSE) for m, (l, _d) in R.PIN_LAYERS.items()}
LI_OVER = 30   # li past a contact row across the row, nm (li.5 is met along the row)


def nm(um: float) -> int:
    """Micrometres to integer database units (1 nm)."""
    return int(round(um / R.DBU))


def snap_down(v: int) -> int:
    return (v // G) * G


def snap_up(v: int) -> int:
    return -((-v) // G) * G


def box(x0: int, y0: int, x1: int, y1: int) -> db.Box:
    return db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


class LayoutError(ValueError):
    """The generator cannot draw what was asked without breaking a rule."""


# --------------------------------------------------------------------------- canvas
class Canvas:
    """Shapes per layer name (Regions, nm) plus pin labels and plain net labels."""

    def __init__(self):
        self.reg = {name: db.Region() for name in R.LAYERS}
        self.pins: list[tuple[str, db.Box, str]] = []
        self.labels: list[tuple[str, db.Point, str]] = []

    def rect(self, layer: str, b: db.Box) -> db.Box:
        if b.width() <= 0 or b.height() <= 0:
            raise LayoutError(f"empty {layer} box {b}")
        self.reg[layer].insert(b)
        return b

    def add(self, other: "Canvas", t: db.Trans):
        for k, r in other.reg.items():
            self.reg[k] += r.transformed(t)
        for (m, b, txt) in other.pins:
            self.pins.append((m, b.transformed(t), txt))
        for (m, pt, txt) in other.labels:
            self.labels.append((m, t.trans(pt), txt))

    def bbox(self, layers=None) -> db.Box:
        bb = db.Box()
        for k, r in self.reg.items():
            if layers is None or k in layers:
                bb += r.bbox()
        return bb

    def to_layout(self, top: str) -> db.Layout:
        ly = db.Layout()
        ly.dbu = R.DBU
        cell = ly.create_cell(top)
        # pin layers first, in the order of the pins (Magic numbers ports in read order)
        for (metal, _, _) in self.pins:
            ly.layer(*R.PIN_LAYERS[metal])
        for name, (l, d) in R.LAYERS.items():
            r = self.reg[name].merged()
            if r.is_empty():
                continue
            li = ly.layer(l, d)
            cell.shapes(li).insert(r)
        for (metal, b, txt) in self.pins:
            l, d = R.PIN_LAYERS[metal]
            li = ly.layer(l, d)
            cell.shapes(li).insert(b)
            c = b.center()
            cell.shapes(li).insert(db.Text(txt, db.Trans(c.x, c.y)))
        # plain net labels last (text only: they are no ports and take no number)
        for (metal, pt, txt) in self.labels:
            li = ly.layer(*LABEL_LAYERS[metal])
            cell.shapes(li).insert(db.Text(txt, db.Trans(pt.x, pt.y)))
        return ly

    def write(self, path: Path, top: str):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.to_layout(top).write(str(path))


# --------------------------------------------------------------------------- cuts and vias
CUTS = {
    # cut layer: (size, spacing)
    "licon": (nm(R.LICON_W), nm(R.LICON_SP)),
    "mcon": (nm(R.MCON_W), nm(R.MCON_SP)),
    "via": (nm(R.VIA_W), nm(R.VIA_SP)),
    "via2": (nm(R.VIA2_W), nm(R.VIA2_SP)),
    "via3": (nm(R.VIA3_W), nm(R.VIA3_SP)),
}


def _fit(lo: int, hi: int, cut: int, pitch: int) -> tuple[int, int]:
    """Number of cuts of size `cut` at `pitch` inside [lo, hi], and the first one's start."""
    span = hi - lo
    if span < cut:
        return 0, lo
    n = (span - cut) // pitch + 1
    used = cut + (n - 1) * pitch
    start = lo + snap_down((span - used) // 2)
    return n, start


def cut_array(cv: Canvas, layer: str, area: db.Box, enc_x: int = 0, enc_y: int = 0,
              pitch: int | None = None, min_count: int = 1) -> list[db.Box]:
    """Cuts of `layer` filling `area` shrunk by (enc_x, enc_y), centred on the grid."""
    cut, sp = CUTS[layer]
    p = pitch if pitch is not None else cut + sp
    nx, x0 = _fit(area.left + enc_x, area.right - enc_x, cut, p)
    ny, y0 = _fit(area.bottom + enc_y, area.top - enc_y, cut, p)
    if nx * ny < min_count:
        raise LayoutError(f"no room for {layer} in {area} (enc {enc_x},{enc_y})")
    out = []
    for i in range(nx):
        for j in range(ny):
            b = db.Box(x0 + i * p, y0 + j * p, x0 + i * p + cut, y0 + j * p + cut)
            cv.rect(layer, b)
            out.append(b)
    return out


# metal below and above each via, and the enclosure (all sides) used for each: the larger
# of the rule and its one-direction rule, so no corner rule can bite.
_STACK = [
    ("li", "mcon", "met1", 0, nm(R.M1_ENC_MCON_1D)),
    ("met1", "via", "met2", nm(R.M1_ENC_VIA_1D), nm(R.M2_ENC_VIA_1D)),
    ("met2", "via2", "met3", nm(R.M2_ENC_VIA2_1D), nm(R.M3_ENC_VIA2)),
    ("met3", "via3", "met4", nm(R.M3_ENC_VIA3_1D), nm(R.M4_ENC_VIA3)),
]
METALS = ["li", "met1", "met2", "met3", "met4"]


def via_stack(cv: Canvas, area: db.Box, lo: str, hi: str) -> db.Box:
    """Metal pads covering `area` on every metal from lo to hi, joined by via arrays."""
    i0, i1 = METALS.index(lo), METALS.index(hi)
    if i1 <= i0:
        raise LayoutError(f"via_stack {lo}->{hi}")
    for m in METALS[i0:i1 + 1]:
        cv.rect(m, area)
    for (below, cut, above, enc_b, enc_a) in _STACK[i0:i1]:
        e = max(enc_b, enc_a)
        cut_array(cv, cut, area, e, e)
    return area


# --------------------------------------------------------------------------- MOS rows
@dataclass
class MosRowSpec:
    name: str
    kind: str          # "n" or "p"
    w: float           # finger width, um
    l: float           # gate length, um
    nf: int            # fingers
    x: int             # left edge of the diff in the line frame (nm)


@dataclass
class MosRow:
    spec: MosRowSpec
    diff: db.Box
    gate_m1: db.Box            # met1 over the contacted gate bar
    drain_m2: db.Box           # met2 drain bus
    drain_m1: list[db.Box]     # met1 strips on drain regions
    source_m1: list[db.Box]
    x0: int = 0
    x1: int = 0                # extent of everything the row draws (x)

    def transformed(self, t: db.Trans) -> "MosRow":
        f = lambda b: b.transformed(t)  # noqa: E731
        r = MosRow(self.spec, f(self.diff), f(self.gate_m1), f(self.drain_m2),
                   [f(b) for b in self.drain_m1], [f(b) for b in self.source_m1])
        bb = f(db.Box(self.x0, 0, self.x1, 1))
        r.x0, r.x1 = bb.left, bb.right
        return r


def row_length(w: float, l: float, nf: int) -> int:
    """Diff length of a row (nm): nf gates, nf+1 source/drain strips."""
    return (nf + 1) * nm(R.SD_W) + nf * nm(l)


def _row(cv: Canvas, s: MosRowSpec, bus_top: int, tap_li_top: int) -> MosRow:
    """One row in the line frame: diff from y=0 up to w, gate bar above, tap side below.

    Sources (even strips) run down to the source bus (met1) and the tap li; drains (odd
    strips) carry via1 up to the met2 drain bus."""
    w, L, sd = nm(s.w), nm(s.l), nm(R.SD_W)
    if s.nf < 1:
        raise LayoutError(f"{s.name}: nf must be >= 1")
    if w < nm(R.FET_W_MIN):
        raise LayoutError(f"{s.name}: finger width {s.w} below diff/tap.2 {R.FET_W_MIN}")
    if L < nm(R.POLY_W):
        raise LayoutError(f"{s.name}: L {s.l} below poly.1a")
    if (w % G) or (L % G):
        raise LayoutError(f"{s.name}: W/L off the {R.GRID} um grid")
    x = s.x
    ld = row_length(s.w, s.l, s.nf)
    diff = cv.rect("diff", box(x, 0, x + ld, w))
    # gates and the gate bar
    gb0 = w + nm(R.GATEBAR_GAP)
    gb1 = gb0 + nm(R.GATEBAR_H)
    for j in range(s.nf):
        gx = x + sd + j * (sd + L)
        cv.rect("poly", box(gx, -nm(R.POLY_EXT_GATE), gx + L, gb0 + G))
    bar = cv.rect("poly", box(x, gb0, x + ld, gb1))
    pl = cut_array(cv, "licon", bar, nm(R.POLY_ENC_LICON_1D), (bar.height() - nm(R.LICON_W)) // 2)
    lc = db.Box()
    for b in pl:
        lc += b
    if lc.bottom - w < nm(max(R.POLY_LICON_SP_DIFF, R.POLY_LICON_SP_PDIFF)):
        raise LayoutError("gate contact too close to diff")
    e = nm(R.NPC_ENC_POLY_LICON)
    cv.rect("npc", box(lc.left - e, lc.bottom - e, lc.right + e, lc.top + e))
    li_bar = cv.rect("li", box(lc.left - nm(R.LI_ENC_LICON_1D), lc.bottom - LI_OVER,
                               lc.right + nm(R.LI_ENC_LICON_1D), lc.top + LI_OVER))
    mc = cut_array(cv, "mcon", li_bar, nm(R.M1_ENC_MCON_1D), 0)
    mcb = db.Box()
    for b in mc:
        mcb += b
    gate_m1 = cv.rect("met1", box(min(x, mcb.left - nm(R.M1_ENC_MCON_1D)), mcb.bottom - nm(R.M1_ENC_MCON),
                                  max(x + ld, mcb.right + nm(R.M1_ENC_MCON_1D)), mcb.top + nm(R.M1_ENC_MCON)))
    # source / drain strips
    drains, sources = [], []
    for i in range(s.nf + 1):
        sx = x + i * (sd + L)
        cx = sx + sd // 2
        col = box(sx + (sd - nm(R.LICON_W)) // 2, 0, sx + (sd - nm(R.LICON_W)) // 2 + nm(R.LICON_W), w)
        lic = cut_array(cv, "licon", col, 0, nm(R.DIFF_ENC_LICON_1D))
        ly0 = min(b.bottom for b in lic) - nm(R.LI_ENC_LICON_1D)
        ly1 = max(b.top for b in lic) + nm(R.LI_ENC_LICON_1D)
        is_src = (i % 2 == 0)
        li = box(col.left, ly0, col.right, ly1)
        cv.rect("li", li)
        mcs = cut_array(cv, "mcon", li, 0, 0)
        my0 = min(b.bottom for b in mcs) - nm(R.M1_ENC_MCON_1D)
        my1 = max(b.top for b in mcs) + nm(R.M1_ENC_MCON_1D)
        half = nm(R.M1_SD_W) // 2
        if is_src:
            cv.rect("li", box(col.left, tap_li_top - G, col.right, ly1))
            m1 = cv.rect("met1", box(cx - half, bus_top - G, cx + half, my1))
            sources.append(m1)
        else:
            # short fingers: the strip still holds one via1 with via.5a at both ends
            need = nm(R.VIA_W) + 2 * nm(R.M1_ENC_VIA_1D)
            if my1 - my0 < need:
                c = (my0 + my1) // 2
                my0, my1 = snap_down(c - need // 2), snap_up(c + need // 2)
            m1 = cv.rect("met1", box(cx - half, my0, cx + half, my1))
            drains.append(m1)
    # drain bus (met2) over the drain strips, via1 on each strip
    dy0 = min(b.bottom for b in drains)
    dy1 = max(b.top for b in drains)
    dx0, dx1 = min(b.left for b in drains), max(b.right for b in drains)
    # at least wide enough for a via2 (via2.1a + 2 x via2.5), over the neighbouring
    # source strips if need be (met2 over met1), never past the diff
    need = nm(R.VIA2_W) + 2 * nm(R.M2_ENC_VIA2_1D) + 2 * G
    if dx1 - dx0 < need:
        c = (dx0 + dx1) // 2
        dx0 = max(x, min(snap_down(c - need // 2), x + ld - need))
        dx1 = dx0 + need
        if dx1 > x + ld:
            raise LayoutError(f"{s.name}: row too short for its drain bus")
    drain_m2 = cv.rect("met2", box(dx0, dy0, dx1, dy1))
    ev = max(nm(R.M1_ENC_VIA_1D), nm(R.M2_ENC_VIA_1D))
    for b in drains:
        cut_array(cv, "via", b, nm(R.M1_ENC_VIA), ev)
    rx0 = min(x, gate_m1.left)
    rx1 = max(x + ld, gate_m1.right)
    return MosRow(s, diff, gate_m1, drain_m2, drains, sources, rx0, rx1)


@dataclass
class MosLine:
    kind: str
    rows: dict = field(default_factory=dict)   # name -> MosRow (cell frame)
    bus_m1: db.Box = None                      # met1 source bus (cell frame)
    tap: db.Box = None
    diff_implant: db.Box = None
    tap_implant: db.Box = None
    x0: int = 0
    x1: int = 0
    y_far: int = 0                             # outermost y on the tap side
    y_near: int = 0                            # outermost y on the gate side


def line_geometry():
    """Fixed offsets of a line in its own frame (diff bottom at y=0), nm.

    Every row of a line starts at y=0, so each diff is TAP_GAP from the tap strip: in a
    p-well over dnwell that is what joins each nMOS body to the tap in Magic's extraction
    (rules.py, PWELL_MERGE_MAX)."""
    if not nm(R.DIFFTAP_SP) <= nm(R.TAP_GAP) < nm(R.PWELL_MERGE_MAX):
        raise LayoutError("TAP_GAP must keep difftap.3 and stay under PWELL_MERGE_MAX")
    tap_top = -nm(R.TAP_GAP)
    tap_bot = tap_top - nm(R.TAP_W)
    tap_li_top = tap_top - (nm(R.TAP_W) - nm(R.LICON_W)) // 2 + LI_OVER
    # a drain strip's met1 ends at most (li.5 - licon.5c) + m1.5 below the diff bottom
    drain_low = nm(R.LI_ENC_LICON_1D) - nm(R.DIFF_ENC_LICON_1D) + nm(R.M1_ENC_MCON_1D)
    bus_top = snap_down(-(drain_low + nm(R.M1_SP) + 2 * G))
    bus_bot = min(bus_top - nm(R.BUS_H), tap_bot)
    return dict(tap_top=tap_top, tap_bot=tap_bot, tap_li_top=tap_li_top,
                bus_top=bus_top, bus_bot=bus_bot)


def mos_line(cv: Canvas, kind: str, rows: list[MosRowSpec], x0: int, x1: int,
             y_ref: int, up: bool) -> MosLine:
    """A line of MOS rows of one kind with a shared contacted tap strip under a met1 bus.

    Frame: diffs start at `y_ref` and grow away from the tap side; `up` means the tap is
    below (rows grow upward), else the line is mirrored. The tap is the body contact:
    p-tap (psdm) for nMOS, n-tap (nsdm) for pMOS; the diff implant of all rows is one
    rectangle (so no implant spacing rule can bite between rows). x0..x1 is the extent of
    the tap strip and the bus. Wells are not drawn here."""
    g = line_geometry()
    loc = Canvas()
    made = {}
    wmax = 0
    for s in rows:
        made[s.name] = _row(loc, s, g["bus_top"], g["tap_li_top"])
        wmax = max(wmax, nm(s.w))
    # tap strip, its contacts, li and the bus
    tap = loc.rect("tap", box(x0, g["tap_bot"], x1, g["tap_top"]))
    lic = cut_array(loc, "licon", tap, nm(R.TAP_ENC_LICON_1D), (tap.height() - nm(R.LICON_W)) // 2)
    lb = db.Box()
    for b in lic:
        lb += b
    tap_li = loc.rect("li", box(lb.left - nm(R.LI_ENC_LICON_1D), lb.bottom - LI_OVER,
                                lb.right + nm(R.LI_ENC_LICON_1D), lb.top + LI_OVER))
    cut_array(loc, "mcon", tap_li, nm(R.M1_ENC_MCON_1D), 0)
    bus = loc.rect("met1", box(x0, g["bus_bot"], x1, g["bus_top"]))
    if not (bus.bottom <= tap_li.bottom - nm(R.M1_ENC_MCON) and bus.top >= tap_li.top + nm(R.M1_ENC_MCON)):
        raise LayoutError("bus does not cover the tap contacts")
    # implants: the boundary sits mid-way between the tap strip and the diffs
    yb = snap_down(g["tap_top"] // 2)
    e = nm(R.SDM_ENC_DIFF)
    dxs = [r.diff for r in made.values()]
    dx0 = min(b.left for b in dxs) - e
    dx1 = max(b.right for b in dxs) + e
    body, diffimp = ("psdm", "nsdm") if kind == "n" else ("nsdm", "psdm")
    tap_imp = loc.rect(body, box(x0 - e, tap.bottom - e, x1 + e, yb))
    diff_imp = loc.rect(diffimp, box(min(dx0, x0 - e), yb, max(dx1, x1 + e), wmax + e))
    t = db.Trans(db.Vector(0, y_ref)) if up else db.Trans(db.Trans.M0, db.Vector(0, y_ref))
    cv.add(loc, t)
    out = MosLine(kind)
    out.rows = {k: v.transformed(t) for k, v in made.items()}
    out.bus_m1 = bus.transformed(t)
    out.tap = tap.transformed(t)
    out.tap_implant = tap_imp.transformed(t)
    out.diff_implant = diff_imp.transformed(t)
    bb = loc.bbox().transformed(t)
    out.x0, out.x1 = bb.left, bb.right
    lb_ = loc.bbox()
    if up:
        out.y_far, out.y_near = y_ref + lb_.bottom, y_ref + lb_.top
    else:
        out.y_far, out.y_near = y_ref - lb_.bottom, y_ref - lb_.top
    return out


# --------------------------------------------------------------------------- tap rings
@dataclass
class TapRing:
    outer: db.Box
    inner: db.Box
    m1_sides: dict


def tap_ring(cv: Canvas, inner: db.Box, width: int, kind: str = "p",
             open_sides: tuple = (), metal: bool = True) -> TapRing:
    """A contacted tap ring just outside `inner` (its hole), `width` wide.

    kind "p": p+ tap (psdm) - the guard ring on VSS; kind "n": n+ tap (nsdm). Sides named
    in `open_sides` ("left", "right", "bottom", "top") are left out (a U or an L). Each
    side: tap, implant (SDM_ENC_DIFF past the tap), licons, li, mcons and (if `metal`)
    met1 along the side."""
    o = inner.enlarged(width, width)
    sides = {
        "bottom": box(o.left, o.bottom, o.right, inner.bottom),
        "top": box(o.left, inner.top, o.right, o.top),
        "left": box(o.left, o.bottom, inner.left, o.top),
        "right": box(inner.right, o.bottom, o.right, o.top),
    }
    imp = "psdm" if kind == "p" else "nsdm"
    e = nm(R.SDM_ENC_DIFF)
    m1 = {}
    for name, b in sides.items():
        if name in open_sides:
            continue
        cv.rect("tap", b)
        cv.rect(imp, b.enlarged(e, e))
        # contacts on the part of the side that is not a corner (avoid double arrays)
        if name in ("bottom", "top"):
            area = b
        else:
            # keep the side's contacts a cut spacing off those of a drawn bottom/top side
            sp = max(nm(R.LICON_SP), nm(R.MCON_SP))
            area = box(b.left, inner.bottom + (0 if "bottom" in open_sides else sp),
                       b.right, inner.top - (0 if "top" in open_sides else sp))
        cut_array(cv, "licon", area, nm(R.TAP_ENC_LICON_1D), nm(R.TAP_ENC_LICON_1D))
        cv.rect("li", b)
        if metal:
            cut_array(cv, "mcon", area, nm(R.M1_ENC_MCON_1D), nm(R.M1_ENC_MCON_1D))
            m1[name] = cv.rect("met1", b)
    return TapRing(o, inner, m1)


# --------------------------------------------------------------------------- deep n-well
@dataclass
class DeepNwell:
    dnwell: db.Box
    nwell: db.Region
    hole: db.Box
    ring_inner: db.Box   # inside edge of the nwell ring (= hole)
    ring_outer: db.Box   # outside edge of the nwell ring


def deep_nwell(cv: Canvas, hole: db.Box, cover: db.Box, inside: int) -> DeepNwell:
    """Deep n-well under an isolated p-well `hole`, with its n-well ring.

    The dnwell covers `cover` (the hole and, e.g., pMOS rows that share the n-well) and
    reaches at least `inside` (>= nwell.6 1.03 um) past the hole; the n-well covers the
    dnwell plus nwell.5a (0.4 um) outside and everything but the hole inside."""
    if inside < nm(R.DNWELL_ENC_NWELL_HOLE):
        raise LayoutError("nwell ring inside the dnwell narrower than nwell.6")
    dn = hole.enlarged(inside, inside) + cover
    if min(dn.width(), dn.height()) < nm(R.DNWELL_W):
        raise LayoutError("dnwell narrower than dnwell.2")
    cv.rect("dnwell", dn)
    e = nm(R.NWELL_ENC_DNWELL)
    nw = db.Region(dn.enlarged(e, e)) - db.Region(hole)
    cv.reg["nwell"] += nw
    return DeepNwell(dn, nw, hole, hole, dn.enlarged(e, e))


# --------------------------------------------------------------------------- MIM capacitor
@dataclass
class MimArray:
    units: list            # capm boxes
    bottom: db.Region      # met3 bottom plate
    top: db.Region         # met4 top plate
    bbox: db.Box


def mim_pitch(w: float, l: float) -> tuple[int, int]:
    return nm(w) + nm(R.CAP_UNIT_SP), nm(l) + nm(R.CAP_UNIT_SP)


def mim_array(cv: Canvas, x0: int, y0: int, cols: int, count: int, w: float, l: float,
              align: str = "left") -> MimArray:
    """`count` units of cap_mim_m3_1, each capm `w` x `l` um, in rows of `cols` from (x0, y0).

    One met3 bottom plate under all units (capm.3 enclosure), a via3 grid in each capm
    (capm.4 enclosure, CAP_VIA3_PITCH), one met4 top plate over the units. A short last
    row hugs the `align` side ("left"/"right"), where the plates are connected. Magic
    extracts one device per capm rectangle with w and l its size, so the devices match
    unit instances one for one."""
    if count < 1 or cols < 1:
        raise LayoutError("mim_array needs count >= 1 and cols >= 1")
    if align not in ("left", "right"):
        raise LayoutError(f"align {align!r}")
    cw, ch = nm(w), nm(l)
    if min(cw, ch) < nm(R.CAPM_W) or (cw % G) or (ch % G):
        raise LayoutError(f"MIM unit {w} x {l} below capm.1 or off grid")
    px, py = mim_pitch(w, l)
    sp = nm(R.CAP_UNIT_SP)
    enc = nm(R.M3_ENC_CAPM)
    rows = -(-count // cols)
    units = []
    bottom = db.Region()
    top = db.Region()
    for j in range(rows):
        n = min(cols, count - j * cols)
        i0 = 0 if align == "left" else cols - n
        ux = [x0 + enc + (i0 + i) * px for i in range(n)]
        by = y0 + enc + j * py
        for bx in ux:
            u = cv.rect("capm", box(bx, by, bx + cw, by + ch))
            units.append(u)
            cut_array(cv, "via3", u, nm(R.CAPM_ENC_VIA3), nm(R.CAPM_ENC_VIA3), pitch=nm(R.CAP_VIA3_PITCH))
        up = sp if j < rows - 1 else 0       # rows touch, so each plate is one polygon
        bottom.insert(box(ux[0] - enc, by - enc, ux[-1] + cw + enc, by + ch + enc + up))
        top.insert(box(ux[0], by, ux[-1] + cw, by + ch + up))
    bottom.merge()
    top.merge()
    cv.reg["met3"] += bottom
    cv.reg["met4"] += top
    return MimArray(units, bottom, top, bottom.bbox())


# --------------------------------------------------------------------------- pins
def pin(cv: Canvas, metal: str, b: db.Box, text: str) -> db.Box:
    """A pin: the drawn metal, the same box on purpose 16 and a label (purpose 16) in it."""
    cv.rect(metal, b)
    cv.pins.append((metal, b, text))
    return b


def label(cv: Canvas, metal: str, b: db.Box, text: str) -> db.Point:
    """A net name that is not a port: text on the metal's purpose 5 at the centre of `b`
    (on the grid), no purpose-16 shape. `b` must already be drawn on `metal` (the text
    names the net of the shape under it)."""
    if metal not in LABEL_LAYERS:
        raise LayoutError(f"no label layer for {metal}")
    if b.empty() or not (db.Region(b) - cv.reg[metal]).is_empty():
        raise LayoutError(f"label {text}: {b} is not drawn on {metal}")
    c = b.center()
    pt = db.Point(snap_down(c.x), snap_down(c.y))
    if not b.enlarged(-G, -G).contains(pt):
        raise LayoutError(f"label {text}: {b} too small for a label inside it")
    cv.labels.append((metal, pt, text))
    return pt
