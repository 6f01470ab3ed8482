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
- `hv_mos_line(cv, kind, rows, ...)`       the same line in thick oxide (nfet/pfet_g5v0d10v5):
                                            hv values, hvi, n-well (pMOS) or hvntm (nMOS)
- `res_strip(cv, x0, y0, w, l, n, ...)`     res_xhigh_po strips side by side with dummies at
                                            both ends, contacted heads up to met1, urpm,
                                            psdm, npc; `res_link` joins two heads in met1,
                                            `res_series` makes a series string of all units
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


@dataclass(frozen=True)
class MosRules:
    """The values a MOS line is drawn with that differ between 1.8 V and thick-oxide rows."""
    name: str
    w_min: float          # finger width
    l_min: float          # gate length
    endcap: float         # poly past the diff
    gatebar_gap: float    # gate bar poly to diff
    tap_gap: float        # tap strip to the row diffs
    diff_sp: float        # diff to diff of two rows of one line


def lv_rules() -> MosRules:
    """1.8 V rows (read from `rules` at call time)."""
    return MosRules("lv", R.FET_W_MIN, R.POLY_W, R.POLY_EXT_GATE, R.GATEBAR_GAP, R.TAP_GAP, R.DIFFTAP_SP)


def hv_rules() -> MosRules:
    """Thick-oxide (g5v0d10v5) rows: hvpoly.13 L, hv.poly.6a end cap, hv.poly.2 gate bar gap,
    hvdifftap.15a/15b spacings (rules.py)."""
    return MosRules("hv", R.HV_W_MIN, R.HV_L_MIN, R.HV_POLY_EXT_GATE, R.HV_GATEBAR_GAP, R.HV_TAP_GAP,
                    R.HV_DIFF_SP)


def row_length(w: float, l: float, nf: int) -> int:
    """Diff length of a row (nm): nf gates, nf+1 source/drain strips."""
    return (nf + 1) * nm(R.SD_W) + nf * nm(l)


def _row(cv: Canvas, s: MosRowSpec, bus_top: int, tap_li_top: int, mr: MosRules | None = None) -> MosRow:
    """One row in the line frame: diff from y=0 up to w, gate bar above, tap side below.

    Sources (even strips) run down to the source bus (met1) and the tap li; drains (odd
    strips) carry via1 up to the met2 drain bus."""
    mr = mr or lv_rules()
    w, L, sd = nm(s.w), nm(s.l), nm(R.SD_W)
    if s.nf < 1:
        raise LayoutError(f"{s.name}: nf must be >= 1")
    if w < nm(mr.w_min):
        raise LayoutError(f"{s.name}: finger width {s.w} below the {mr.name} minimum {mr.w_min}")
    if L < nm(mr.l_min):
        raise LayoutError(f"{s.name}: L {s.l} below the {mr.name} minimum {mr.l_min}")
    if (w % G) or (L % G):
        raise LayoutError(f"{s.name}: W/L off the {R.GRID} um grid")
    x = s.x
    ld = row_length(s.w, s.l, s.nf)
    diff = cv.rect("diff", box(x, 0, x + ld, w))
    # gates and the gate bar
    gb0 = w + nm(mr.gatebar_gap)
    gb1 = gb0 + nm(R.GATEBAR_H)
    for j in range(s.nf):
        gx = x + sd + j * (sd + L)
        cv.rect("poly", box(gx, -nm(mr.endcap), gx + L, gb0 + G))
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


def line_geometry(mr: MosRules | None = None):
    """Fixed offsets of a line in its own frame (diff bottom at y=0), nm.

    Every row of a line starts at y=0, so each diff is TAP_GAP from the tap strip: in a
    p-well over dnwell that is what joins each nMOS body to the tap in Magic's extraction
    (rules.py, PWELL_MERGE_MAX)."""
    mr = mr or lv_rules()
    if not nm(R.DIFFTAP_SP) <= nm(mr.tap_gap) < nm(R.PWELL_MERGE_MAX):
        raise LayoutError("TAP_GAP must keep difftap.3 and stay under PWELL_MERGE_MAX")
    tap_top = -nm(mr.tap_gap)
    tap_bot = tap_top - nm(R.TAP_W)
    tap_li_top = tap_top - (nm(R.TAP_W) - nm(R.LICON_W)) // 2 + LI_OVER
    # a drain strip's met1 ends at most (li.5 - licon.5c) + m1.5 below the diff bottom
    drain_low = nm(R.LI_ENC_LICON_1D) - nm(R.DIFF_ENC_LICON_1D) + nm(R.M1_ENC_MCON_1D)
    bus_top = snap_down(-(drain_low + nm(R.M1_SP) + 2 * G))
    bus_bot = min(bus_top - nm(R.BUS_H), tap_bot)
    return dict(tap_top=tap_top, tap_bot=tap_bot, tap_li_top=tap_li_top,
                bus_top=bus_top, bus_bot=bus_bot)


def mos_line(cv: Canvas, kind: str, rows: list[MosRowSpec], x0: int, x1: int,
             y_ref: int, up: bool, mr: MosRules | None = None) -> MosLine:
    """A line of MOS rows of one kind with a shared contacted tap strip under a met1 bus.

    Frame: diffs start at `y_ref` and grow away from the tap side; `up` means the tap is
    below (rows grow upward), else the line is mirrored. The tap is the body contact:
    p-tap (psdm) for nMOS, n-tap (nsdm) for pMOS; the diff implant of all rows is one
    rectangle (so no implant spacing rule can bite between rows). x0..x1 is the extent of
    the tap strip and the bus. Wells are not drawn here. `mr` (default `lv_rules()`) holds
    the values that differ for thick-oxide rows (`hv_mos_line` passes `hv_rules()`)."""
    mr = mr or lv_rules()
    g = line_geometry(mr)
    loc = Canvas()
    made = {}
    wmax = 0
    for s in rows:
        made[s.name] = _row(loc, s, g["bus_top"], g["tap_li_top"], mr)
        wmax = max(wmax, nm(s.w))
    spans = sorted((r.diff.left, r.diff.right, n) for n, r in made.items())
    for (a0, a1, an), (b0, b1, bn) in zip(spans, spans[1:]):
        if b0 - a1 < nm(mr.diff_sp):
            raise LayoutError(f"rows {an} and {bn}: diffs {(b0 - a1) * R.DBU:.3f} um apart, "
                              f"below the {mr.name} diff spacing {mr.diff_sp}")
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


# --------------------------------------------------------------------------- thick-oxide rows
@dataclass
class HvMosLine:
    line: MosLine            # the rows, tap strip and source bus, as `mos_line` returns them
    hvi: db.Box              # hvi over the whole line (the marker that makes g5v0d10v5)
    nwell: db.Box | None     # pMOS: the n-well under the line (hvi covers it exactly)
    hvntm: db.Box | None     # nMOS: the hvntm implant over the n+ diffs
    bbox: db.Box             # outermost drawn extent (hvi and implants)


def hv_mos_line(cv: Canvas, kind: str, rows: list[MosRowSpec], x0: int, x1: int,
                y_ref: int, up: bool, hvi: bool = True) -> HvMosLine:
    """A line of thick-oxide MOS rows (nfet_g5v0d10v5 for kind "n", pfet_g5v0d10v5 for "p").

    The same line as `mos_line` (shared contacted tap strip under a met1 source bus, each
    row nf fingers with a contacted gate bar and a met2 drain bus), drawn with the
    thick-oxide values (`hv_rules`: L >= 0.5 um hvpoly.13, W >= 0.42 um, poly end cap
    0.16 um hv.poly.6a, gate bar 0.30 um from the diff hv.poly.2, rows 0.30 um apart
    hvdifftap.15a, tap 0.40 um from the diffs >= hvdifftap.15b), and over it:
    - kind "p": an n-well enclosing every diff and the n-tap by 0.33 um (hvdifftap.17/19)
      and the poly on field by 0.30 um (hv.poly.4); hvi covers the n-well exactly
      (hvnwell.9: an n-well under hvi lies wholly inside hvi);
    - kind "n": hvntm 0.185 um past the n+ diffs (hvntm.3, width >= hvntm.1), kept 0.185 um
      off the p-tap (hvntm.6a); hvi 0.18 um past every diff, tap and poly (hvdifftap.22,
      hvpoly.14: no diff, tap or poly straddles it).
    `hvi=False` leaves the hvi out (the same drawing then extracts as the 1.8 V device:
    used by the tests only). The caller keeps, around `bbox`: other hvi 0.70 um away
    (hvi.2a), 1.8 V n-wells 0.70 um from hvi (hvi.5) and 0.825 um from an nMOS diff (Magic),
    p-taps 0.76 um from a pMOS diff (Magic) and 0.43 um from the n-well (hvdifftap.20),
    diff/tap outside hvi 0.18 um from it (hvdifftap.23), and for an nMOS line any n-well
    0.43 um from the diffs (hvdifftap.18/24) and 0.55 um from the poly (hv.poly.3).
    The tap strip x0..x1 reaches at least HV_TAP_REACH past the row diffs at both ends."""
    if kind not in ("n", "p"):
        raise LayoutError(f"kind {kind!r}")
    reach = nm(R.HV_TAP_REACH)
    if rows and (x0 > min(r.x for r in rows) - reach or
                 x1 < max(r.x + row_length(r.w, r.l, r.nf) for r in rows) + reach):
        raise LayoutError(f"tap strip {x0}..{x1} must reach {R.HV_TAP_REACH} um past the rows")
    t = Canvas()
    ln = mos_line(t, kind, rows, x0, x1, y_ref, up, hv_rules())
    diffs = t.reg["diff"].bbox()
    dt = diffs + t.reg["tap"].bbox()
    core = dt + t.reg["poly"].bbox()
    nwell = hvntm = None
    if kind == "p":
        e = nm(max(R.HV_NWELL_ENC_PDIFF, R.HV_NWELL_ENC_NTAP))
        nwell = dt.enlarged(e, e) + t.reg["poly"].bbox().enlarged(nm(R.HV_NWELL_ENC_POLY), nm(R.HV_NWELL_ENC_POLY))
        t.rect("nwell", nwell)
        hv = nwell
    else:
        e = nm(R.HVNTM_ENC_NDIFF)
        hvntm = diffs.enlarged(e, e)
        if min(hvntm.width(), hvntm.height()) < nm(R.HVNTM_W):
            raise LayoutError("hvntm narrower than hvntm.1: rows too narrow")
        tap = t.reg["tap"].bbox()
        gap = (tap.bottom - hvntm.top) if tap.bottom >= hvntm.top else (hvntm.bottom - tap.top)
        if gap < nm(R.HVNTM_SP_PTAP):
            raise LayoutError("hvntm closer to the p-tap than hvntm.6a")
        t.rect("hvntm", hvntm)
        e = nm(R.HVI_ENC_DIFFTAP)
        hv = core.enlarged(e, e)
    if min(hv.width(), hv.height()) < nm(R.HVI_W):
        raise LayoutError("hvi narrower than hvi.1")
    if hvi:
        t.rect("hvi", hv)
    cv.add(t, db.Trans())
    bb = t.bbox() + hv
    return HvMosLine(ln, hv, nwell, hvntm, bb)


# --------------------------------------------------------------------------- poly resistors
@dataclass
class ResStrip:
    """An array of res_xhigh_po strips, all in the caller's frame (nm)."""
    w: float                       # strip width, um (a binned width)
    l: float                       # resistor length, um (the poly-resistor id length)
    pitch: int                     # strip to strip, nm
    poly: list = field(default_factory=list)      # poly of each unit strip, left to right
    body: list = field(default_factory=list)      # poly-resistor id box of each unit
    bot_m1: list = field(default_factory=list)    # met1 of each unit's lower head
    top_m1: list = field(default_factory=list)    # met1 of each unit's upper head
    dummy_poly: list = field(default_factory=list)
    dummy_m1: list = field(default_factory=list)  # met1 of each dummy (both heads and the strap)
    urpm: db.Box = None
    bbox: db.Box = None            # outermost drawn extent (urpm)


def res_bin(w: float) -> float:
    """The binned width `w` (um) stands for, or LayoutError (rpm.1b-1f)."""
    for b in R.RES_W_BINS:
        if abs(w - b) < 1e-9:
            return b
    raise LayoutError(f"res_xhigh_po width {w} is not one of the kit's binned widths {R.RES_W_BINS}")


def res_head(w: float) -> int:
    """Poly length of one contact head outside the id (nm): slot plus its 0.08 um end border."""
    return nm(R.RES_POLY_ENC_LICON) + nm(R.RES_LICON_L)


def res_strip(cv: Canvas, x0: int, y0: int, w: float, l: float, n: int, dummies: int = 1,
              space: float | None = None, dummy_tie: bool = True) -> ResStrip:
    """`n` identical res_xhigh_po strips of width `w` (a binned width) and length `l` (um),
    side by side, with `dummies` identical strips at each end; lower left poly corner of the
    first strip (dummy or unit) at (x0, y0), strips vertical, `space` (default RES_SP,
    poly.9) between strips.

    Each strip: poly w x (l + 2 heads); the poly-resistor id (66/13) over the body, its
    length l is what Magic extracts as l (the model res_xhigh_po_<w> comes from w); each
    head holds the kit's licon slots (0.19 x 2.0 um, licon.1b/1c; 1, 1, 2, 4 or 8 per head
    in the binned widths, rpm.1g-1k, 0.52 um apart) with 0.08 um of poly around them (licon.8a)
    and reaching the id edge, so Magic's contact head is 2.16 um (its licon.1c + li.5 check);
    li over the slots (li.5 0.08 um at the ends), mcons, met1 (m1.4/m1.5, at least
    RES_M1_W wide). Over the array: one urpm 0.2 um past all poly (rpm.3, at least urpm.1a
    wide), one psdm 0.11 um past (rpm.4), one npc 0.095 um past (rpm.5; it also keeps
    licon.15). Dummies are full strips; with `dummy_tie` each dummy's two heads are joined
    by a met1 strap over it (a resistor with both ends on one net, for the caller to tie to
    e.g. VSS; Magic extracts it as a res_xhigh_po). The caller keeps other poly 0.48 um
    (poly.9) and 0.2 um from urpm (rpm.7), diff/tap 0.48 um (poly.9), n+ diff 0.525 um
    (Magic), nsdm 0.2 um from urpm (rpm.6), other urpm 0.84 um away (urpm.2)."""
    w = res_bin(w)
    if n < 1 or dummies < 0:
        raise LayoutError("res_strip needs n >= 1 and dummies >= 0")
    W, Lb = nm(w), nm(l)
    if Lb <= 0 or Lb % G:
        raise LayoutError(f"resistor length {l} not positive or off the {R.GRID} um grid")
    sp = nm(R.RES_SP if space is None else space)
    if sp < nm(R.RES_SP):
        raise LayoutError(f"strips {sp * R.DBU:.3f} um apart, below poly.9 {R.RES_SP} um")
    head = res_head(w)
    if head + nm(R.RES_POLY_ENC_LICON) < nm(R.RES_HEAD_L):
        raise LayoutError("contact head shorter than Magic's licon.1c + li.5")
    ns = R.RES_SLOTS[w]
    sw, ssp = nm(R.RES_LICON_W), nm(R.RES_LICON_SP)
    span = ns * sw + (ns - 1) * ssp
    side = W - span
    if side % (2 * G) or side // 2 < nm(R.POLY_ENC_LICON):
        raise LayoutError(f"slots do not sit on the grid inside a {w} um strip")
    pitch = W + sp
    total = n + 2 * dummies
    H = 2 * head + Lb
    out = ResStrip(w, l, pitch)
    allpoly = db.Box()
    for i in range(total):
        x = x0 + i * pitch
        poly = cv.rect("poly", box(x, y0, x + W, y0 + H))
        allpoly += poly
        body = cv.rect("polyres", box(x, y0 + head, x + W, y0 + head + Lb))
        heads = []
        for (hy0, hy1) in ((y0, y0 + head), (y0 + head + Lb, y0 + H)):
            e = nm(R.RES_POLY_ENC_LICON)
            sy0, sy1 = (hy0 + e, hy1) if hy0 == y0 else (hy0, hy1 - e)
            sx = x + side // 2
            for k in range(ns):
                cv.rect("licon", box(sx + k * (sw + ssp), sy0, sx + k * (sw + ssp) + sw, sy1))
            li = cv.rect("li", box(sx, sy0 - nm(R.LI_ENC_LICON_1D), sx + span, sy1 + nm(R.LI_ENC_LICON_1D)))
            mc = cut_array(cv, "mcon", li, 0, 0)
            mb = db.Box()
            for b in mc:
                mb += b
            m1 = mb.enlarged(nm(R.M1_ENC_MCON_1D), nm(R.M1_ENC_MCON_1D))
            if m1.width() < nm(R.RES_M1_W):
                c = x + W // 2
                m1 = box(snap_down(c - nm(R.RES_M1_W) // 2), m1.bottom, snap_up(c + nm(R.RES_M1_W) // 2), m1.top)
            heads.append(cv.rect("met1", m1))
        if dummies <= i < dummies + n:
            out.poly.append(poly)
            out.body.append(body)
            out.bot_m1.append(heads[0])
            out.top_m1.append(heads[1])
        else:
            out.dummy_poly.append(poly)
            if dummy_tie:
                strap = heads[0] + heads[1]
                out.dummy_m1.append(cv.rect("met1", strap))
            else:
                out.dummy_m1.append(heads[0] + heads[1])
    e = nm(R.URPM_ENC_RES)
    ur = allpoly.enlarged(e, e)
    if ur.width() < nm(R.URPM_W):
        need = nm(R.URPM_W) - ur.width()
        dl = snap_down(need // 2)
        ur = box(ur.left - dl, ur.bottom, ur.right + need - dl, ur.top)
    out.urpm = cv.rect("urpm", ur)
    cv.rect("psdm", allpoly.enlarged(nm(R.PSDM_ENC_RES), nm(R.PSDM_ENC_RES)))
    cv.rect("npc", allpoly.enlarged(nm(R.NPC_ENC_RES), nm(R.NPC_ENC_RES)))
    out.bbox = ur
    return out


def res_link(cv: Canvas, rs: ResStrip, i: int, end: str) -> db.Box:
    """Join unit i and unit i+1 at their `end` ("top" or "bottom") heads with met1 (one
    step of a series string); returns the met1 drawn."""
    if end not in ("top", "bottom"):
        raise LayoutError(f"end {end!r}")
    if not 0 <= i < len(rs.poly) - 1:
        raise LayoutError(f"no units {i} and {i + 1} to link")
    heads = rs.top_m1 if end == "top" else rs.bot_m1
    a, b = heads[i], heads[i + 1]
    y0, y1 = max(a.bottom, b.bottom), min(a.top, b.top)
    return cv.rect("met1", box(a.left, y0, b.right, y1))


def res_series(cv: Canvas, rs: ResStrip) -> list[db.Box]:
    """Join all units of `rs` into one series string (a serpentine: unit k to unit k+1 at the
    top for even k, at the bottom for odd k). Returns the met1 of each node from the start:
    node 0 is unit 0's lower head, node k (1 <= k < n) the link after k units, node n the
    free head of the last unit; a tap k units from the start is node k."""
    nodes = [rs.bot_m1[0]]
    for k in range(len(rs.poly) - 1):
        nodes.append(res_link(cv, rs, k, "top" if k % 2 == 0 else "bottom"))
    last = len(rs.poly) - 1
    nodes.append(rs.top_m1[last] if last % 2 == 0 else rs.bot_m1[last])
    return nodes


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
