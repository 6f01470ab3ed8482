"""Layout of the clocked comparator `clkcmp`, drawn from cells/clkcmp/sizing.json.

    python -m covast.layout.clkcmp [--sizing PATH] [--out DIR]

Writes <out>/clkcmp.gds (top cell `clkcmp`) and <out>/area.json; <out> defaults to
build/clkcmp/layout. Every size comes from the sizing file, every rule value from `rules.py`.

Floor plan (y up), all inside one contacted p+ guard ring on VSS:

    +-- p+ ring (VSS) -------------------------------------------------------+
    |  n-tap strip + met1 VDD rail (pin VDD)            (n-well)              |
    |  pMOS line: XLPP XLPN XRSP XRSN XRXP XRXN, NAND pMOS (sources up to VDD)|
    |            gate bars face down; drains and gates drop on met4           |
    |  routing band: one met3 track per net (pins INP INN CLK OUTP OUTN at    |
    |                the left end), nMOS drops land on met2, pMOS on met4     |
    |  nMOS line: input pair row, tail, latch nFETs, NAND nFETs               |
    |            gate bars face up (the pair's INN gates face down);          |
    |            VSS sources run down to the ring's bottom side (pin VSS)     |
    +------------------------------------------------------------------------+

Input pair: one diffusion row, XINP (A) and XINN (B) interdigitated in units of two fingers
sharing a drain, A B B A A B B A (common centroid along the row: both centroids at the row's
middle), sources on TAIL between units, one dummy finger at each end (gate and outer strip on
VSS, inner strip on TAIL: the schematic's XDUM). A's gate bars face up, B's down.
Every other device is one diffusion with all its fingers (sources and drains alternate,
source strips first) and one contacted poly gate bar, extended past the row's end where the
gate's via stack stands. The ring's bottom side is VSS's rail and the n-tap strip's met1 VDD's.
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
from covast.sizing import clkcmp as sizing_mod

CELL = "clkcmp"
PORTS = ["INP", "INN", "CLK", "OUTP", "OUTN", "VDD", "VSS"]
# nets routed on the band's met3 tracks, bottom to top
TRACKS = ["TAIL", "XP", "XN", "INP", "INN", "CLK", "NM1", "NM2", "SETB", "RSTB", "OUTP", "OUTN"]
# internal nets named by plain labels on their tracks (as the schematic names them)
NET_LABELS = ["TAIL", "XP", "XN", "SETB", "RSTB"]
SIGNAL_PINS = ["INP", "INN", "CLK", "OUTP", "OUTN"]

# geometry choices (nm), each at least the rules it serves
PAD_GAP = nm(0.40)       # diff edge to the gate bar poly (poly.2 from a neighbour's end cap, licon.14)
BAR_H = nm(0.35)         # gate bar poly height (licon.1 + 2 x licon.8a)
EXT = nm(1.10)           # gate bar past the row's end, where its via stack stands (met3 pads apart)
DEV_GAP = nm(0.90)       # extension end to the next device's diff
TRACK_H = nm(0.40)       # met3 track height (via2 m3.4, via3 via3.5)
TRACK_SP = nm(0.40)      # met3 track spacing (>= m3.2)
BAND_MARGIN = nm(0.80)   # line's outermost metal to the first track
RING_W = nm(R.GUARD_W)
RING_GAP_N = nm(1.30)    # ring inner edge to the nMOS diffs' bottom (B bars and VSS strips in between)
RING_GAP_SIDE = nm(1.20)
NTAP_GAP = nm(0.80)      # pMOS diff top to the n-tap strip (psdm/nsdm apart by >= nsdm.1)
NWELL_ENC = nm(0.40)     # n-well past its pMOS diffs and n-tap (>= difftap.8, difftap.10)
PIN_W = nm(1.0)
DROP_W = nm(0.26)        # met2 drop width (via.4a around via1)
V2_PAD_X = nm(R.VIA2_W) + 2 * nm(R.M2_ENC_VIA2)        # met2 under via2, across the drop
V2_PAD_Y = nm(R.VIA2_W) + 2 * nm(R.M2_ENC_VIA2_1D)     # along the drop
M4_W = nm(0.34)          # met4 drop width (m4.3 around via3)


class SizingError(ValueError):
    pass


@dataclass
class Term:
    net: str
    b: db.Box          # met1 shape the drop starts from
    x: int             # drop x (centre)
    kind: str          # "n" (met2 drop up) or "p" (met4 drop down)


@dataclass
class Line:
    terms: list = field(default_factory=list)
    diffs: list = field(default_factory=list)      # (box, kind)
    rail_strips: list = field(default_factory=list)  # met1 boxes to extend to the rail
    top: int = 0
    bottom: int = 0


def _strip(cv: P.Canvas, x: int, y0: int, w: int) -> db.Box:
    """Contacts, li, mcon and met1 on one source/drain strip whose left edge is x; returns met1."""
    sd = nm(R.SD_W)
    lx = x + (sd - nm(R.LICON_W)) // 2
    col = box(lx, y0, lx + nm(R.LICON_W), y0 + w)
    lic = P.cut_array(cv, "licon", col, 0, nm(R.DIFF_ENC_LICON_1D))
    ly0 = min(b.bottom for b in lic) - nm(R.LI_ENC_LICON_1D)
    ly1 = max(b.top for b in lic) + nm(R.LI_ENC_LICON_1D)
    li = cv.rect("li", box(col.left, ly0, col.right, ly1))
    mcs = P.cut_array(cv, "mcon", li, 0, 0)
    my0 = min(b.bottom for b in mcs) - nm(R.M1_ENC_MCON_1D)
    my1 = max(b.top for b in mcs) + nm(R.M1_ENC_MCON_1D)
    need = nm(R.VIA_W) + 2 * nm(R.M1_ENC_VIA_1D)
    if my1 - my0 < need:
        c = (my0 + my1) // 2
        my0, my1 = P.snap_down(c - need // 2), P.snap_up(c + need // 2)
    cx = x + sd // 2
    half = nm(R.M1_SD_W) // 2
    return cv.rect("met1", box(cx - half, my0, cx + half, my1))


def _bar(cv: P.Canvas, x0: int, x1: int, y: int, up: bool) -> db.Box:
    """A contacted poly bar from x0 to x1, its near edge at y (above y if up); returns its met1."""
    y0, y1 = (y, y + BAR_H) if up else (y - BAR_H, y)
    bar = cv.rect("poly", box(x0, y0, x1, y1))
    lic = P.cut_array(cv, "licon", bar, nm(R.POLY_ENC_LICON_1D), (BAR_H - nm(R.LICON_W)) // 2)
    lb = db.Box()
    for b in lic:
        lb += b
    e = nm(R.NPC_ENC_POLY_LICON)
    cv.rect("npc", box(lb.left - e, lb.bottom - e, lb.right + e, lb.top + e))
    li = cv.rect("li", box(lb.left - nm(R.LI_ENC_LICON_1D), lb.bottom - P.LI_OVER,
                           lb.right + nm(R.LI_ENC_LICON_1D), lb.top + P.LI_OVER))
    mc = P.cut_array(cv, "mcon", li, nm(R.M1_ENC_MCON_1D), 0)
    mb = db.Box()
    for b in mc:
        mb += b
    return cv.rect("met1", box(mb.left - nm(R.M1_ENC_MCON_1D), mb.bottom - nm(R.M1_ENC_MCON),
                               mb.right + nm(R.M1_ENC_MCON_1D), mb.top + nm(R.M1_ENC_MCON)))


def gate_pad(cv: P.Canvas, bar_m1: db.Box, x: int) -> db.Box:
    """met1 landing for via1 (via.5a both ways) on a gate bar's met1 at x."""
    hw = nm(R.VIA_W) // 2 + nm(R.M1_ENC_VIA)
    hh = nm(R.VIA_W) // 2 + nm(R.M1_ENC_VIA_1D)
    cy = bar_m1.center().y
    return cv.rect("met1", box(x - hw, cy - hh, x + hw, cy + hh))


def device(cv: P.Canvas, line: Line, kind: str, x0: int, y0: int, w_um: float, l_um: float, nf: int,
           gate: str, strips: list, rail: str) -> int:
    """One device: nf fingers in one diff at (x0, y0), strips' nets given (len nf + 1), gate bar on
    the band side (up for nMOS, down for pMOS) extended by EXT past the right end. Strips on the
    rail net run to the rail (down for nMOS, up for pMOS); every other strip and the gate get a
    drop. Returns the x where the next device may start."""
    w, L, sd = nm(w_um), nm(l_um), nm(R.SD_W)
    if len(strips) != nf + 1:
        raise P.LayoutError(f"{gate}: {nf} fingers need {nf + 1} strips")
    ld = P.row_length(w_um, l_um, nf)
    diff = cv.rect("diff", box(x0, y0, x0 + ld, y0 + w))
    line.diffs.append((diff, kind))
    up = kind == "n"
    ybar = y0 + w + PAD_GAP if up else y0 - PAD_GAP
    for j in range(nf):
        gx = x0 + sd + j * (sd + L)
        if up:
            cv.rect("poly", box(gx, y0 - nm(R.POLY_EXT_GATE), gx + L, ybar + P.G))
        else:
            cv.rect("poly", box(gx, ybar - P.G, gx + L, y0 + w + nm(R.POLY_EXT_GATE)))
    gm1 = _bar(cv, x0 + sd, x0 + ld - sd + EXT, ybar, up)
    gx = P.snap_down(x0 + ld + EXT // 2)
    line.terms.append(Term(gate, gate_pad(cv, gm1, gx), gx, kind))
    for i, net in enumerate(strips):
        sx = x0 + i * (sd + L)
        m1 = _strip(cv, sx, y0, w)
        if net == rail:
            line.rail_strips.append(m1)
        else:
            line.terms.append(Term(net, m1, m1.center().x, kind))
    return x0 + ld + EXT + DEV_GAP


def pair_row(cv: P.Canvas, line: Line, x0: int, y0: int, d: dict) -> int:
    """The input pair's row (see the module's text); returns the x after it."""
    w, L, sd = nm(d["w_finger"]), nm(d["L"]), nm(R.SD_W)
    units = "ABBAABBA"
    if len(units) * 2 != 2 * d["nf"]:
        raise P.LayoutError(f"pair row: {d['nf']} fingers per side, drawn {len(units)} units of 2")
    gates = ["D"] + [u for u in units for _ in (0, 1)] + ["D"]
    nf = len(gates)
    strips = ["VSS"]
    for u in units:
        strips += ["TAIL", "XP" if u == "A" else "XN"]
    strips += ["TAIL", "VSS"]
    ld = P.row_length(d["w_finger"], d["L"], nf)
    diff = cv.rect("diff", box(x0, y0, x0 + ld, y0 + w))
    line.diffs.append((diff, "n"))
    y_up = y0 + w + PAD_GAP
    y_dn = y0 - PAD_GAP
    gx = [x0 + sd + j * (sd + L) for j in range(nf)]
    for j, g in enumerate(gates):
        if g == "A":
            cv.rect("poly", box(gx[j], y0 - nm(R.POLY_EXT_GATE), gx[j] + L, y_up + P.G))
        else:
            cv.rect("poly", box(gx[j], y_dn - P.G, gx[j] + L, y0 + w + nm(R.POLY_EXT_GATE)))
    # bars over runs of equal gates
    dummy_bars = []
    j = 0
    while j < nf:
        k = j
        while k + 1 < nf and gates[k + 1] == gates[j] and gates[j] != "D":
            k += 1
        g = gates[j]
        m1 = _bar(cv, gx[j], gx[k] + L, y_up if g == "A" else y_dn, g == "A")
        if g == "D":
            dummy_bars.append(m1)
        else:
            for jj in range(j, k + 1):
                c = P.snap_down(gx[jj] + L // 2)
                line.terms.append(Term("INP" if g == "A" else "INN", gate_pad(cv, m1, c), c, "n"))
        j = k + 1
    vss_strips = []
    for i, net in enumerate(strips):
        m1 = _strip(cv, x0 + i * (sd + L), y0, w)
        if net == "VSS":
            vss_strips.append(m1)
        else:
            line.terms.append(Term(net, m1, m1.center().x, "n"))
    # each dummy's gate bar joined to its outer (VSS) strip; both run down to the rail
    for bar, st in zip(dummy_bars, vss_strips):
        j = cv.rect("met1", box(min(bar.left, st.left), bar.bottom, max(bar.right, st.right), bar.top))
        line.rail_strips += [j, st]
    return x0 + ld + DEV_GAP


def _cls(dev: dict, c: str) -> tuple:
    d = dev[c]
    return float(d["w_finger"]), float(d["L"]), int(d["nf"])


def build(sizing: dict) -> tuple[P.Canvas, dict]:
    dev = sizing["devices"]
    cv = P.Canvas()
    nline, pline = Line(), Line()
    # ---------------------------------------------------------------- nMOS line
    y_n = 0
    x = 0
    x = pair_row(cv, nline, x, y_n, dev["PAIR"])
    w, L, nf = _cls(dev, "TAIL")
    x = device(cv, nline, "n", x, y_n, w, L, nf, "CLK", ["VSS", "TAIL", "VSS"][:nf + 1] if nf == 2 else
               ["VSS", "TAIL"], "VSS")
    w, L, nf = _cls(dev, "LATN")
    alt = lambda s, d_, n: [s if i % 2 == 0 else d_ for i in range(n + 1)]   # noqa: E731
    x = device(cv, nline, "n", x, y_n, w, L, nf, "RSTB", alt("XP", "SETB", nf), "VSS")
    x = device(cv, nline, "n", x, y_n, w, L, nf, "SETB", alt("XN", "RSTB", nf), "VSS")
    w, L, nf = _cls(dev, "NANDN")
    # XSRP: XMA (NM1 over VSS, gate SETB), XMB (OUTP over NM1, gate OUTN); XSRN likewise
    x = device(cv, nline, "n", x, y_n, w, L, nf, "SETB", alt("VSS", "NM1", nf), "VSS")
    x = device(cv, nline, "n", x, y_n, w, L, nf, "OUTN", alt("NM1", "OUTP", nf), "VSS")
    x = device(cv, nline, "n", x, y_n, w, L, nf, "RSTB", alt("VSS", "NM2", nf), "VSS")
    x = device(cv, nline, "n", x, y_n, w, L, nf, "OUTP", alt("NM2", "OUTN", nf), "VSS")
    n_right = x - DEV_GAP
    nbb = cv.bbox()
    # ---------------------------------------------------------------- band
    band0 = nbb.top + BAND_MARGIN
    track_y = {}
    y = band0
    for net in TRACKS:
        track_y[net] = (y, y + TRACK_H)
        y += TRACK_H + TRACK_SP
    band1 = y - TRACK_SP
    # ---------------------------------------------------------------- pMOS line
    pcv = P.Canvas()
    x = 0
    w_max = max(_cls(dev, c)[0] for c in ("LATP", "RSTO", "RSTI", "NANDP"))
    y_p = 0      # diff bottoms at 0 in the pMOS frame, moved up below
    for cls, gate, strips in (
            ("LATP", "RSTB", None), ("LATP", "SETB", None),
            ("RSTO", "CLK", ["VDD", "SETB"]), ("RSTO", "CLK", ["VDD", "RSTB"]),
            ("RSTI", "CLK", ["VDD", "XP"]), ("RSTI", "CLK", ["VDD", "XN"]),
            ("NANDP", "SETB", ["VDD", "OUTP"]), ("NANDP", "OUTN", ["VDD", "OUTP"]),
            ("NANDP", "RSTB", ["VDD", "OUTN"]), ("NANDP", "OUTP", ["VDD", "OUTN"])):
        w, L, nf = _cls(dev, cls)
        if strips is None:
            drain = "SETB" if gate == "RSTB" else "RSTB"
            strips = ["VDD" if i % 2 == 0 else drain for i in range(nf + 1)]
        if len(strips) != nf + 1:
            raise P.LayoutError(f"{cls}: drawn for {len(strips) - 1} fingers, sizing has {nf}")
        x = device(pcv, pline, "p", x, y_p, w, L, nf, gate, strips, "VDD")
    pbb = pcv.bbox()
    dy = band1 + BAND_MARGIN - pbb.bottom
    t = db.Trans(db.Vector(0, dy))
    cv.add(pcv, t)
    pline.terms = [Term(tm.net, tm.b.transformed(t), tm.x, tm.kind) for tm in pline.terms]
    pline.diffs = [(b.transformed(t), k) for b, k in pline.diffs]
    pline.rail_strips = [b.transformed(t) for b in pline.rail_strips]
    p_top = max(b.top for b, _ in pline.diffs)
    p_right = max(b.right for b, _ in pline.diffs)
    # ---------------------------------------------------------------- drops
    used = {n: [] for n in TRACKS}
    for tm in nline.terms:
        if tm.net not in track_y:
            raise P.LayoutError(f"nMOS terminal on net {tm.net} has no track")
        ty0, ty1 = track_y[tm.net]
        c = tm.x
        v1 = box(c - nm(R.VIA_W) // 2, tm.b.top - nm(R.M1_ENC_VIA_1D) - nm(R.VIA_W),
                 c + nm(R.VIA_W) // 2, tm.b.top - nm(R.M1_ENC_VIA_1D))
        if tm.b.height() < nm(R.VIA_W) + 2 * nm(R.M1_ENC_VIA_1D):
            raise P.LayoutError(f"terminal {tm.net} at x {c}: met1 too short for via1")
        cv.rect("via", v1)
        half = DROP_W // 2
        cv.rect("met2", box(c - half, v1.bottom - nm(R.M2_ENC_VIA_1D), c + half, ty1))
        cy = (ty0 + ty1) // 2
        v2 = box(c - nm(R.VIA2_W) // 2, cy - nm(R.VIA2_W) // 2, c + nm(R.VIA2_W) // 2, cy + nm(R.VIA2_W) // 2)
        cv.rect("via2", v2)
        cv.rect("met2", box(c - V2_PAD_X // 2, cy - V2_PAD_Y // 2, c + V2_PAD_X // 2, cy + V2_PAD_Y // 2))
        used[tm.net].append(c)
    for tm in pline.terms:
        if tm.net not in track_y:
            raise P.LayoutError(f"pMOS terminal on net {tm.net} has no track")
        ty0, ty1 = track_y[tm.net]
        c = tm.x
        # via1 near the met1 shape's bottom, met2/met3 pads, via2, via3, met4 drop to the track
        vy0 = tm.b.bottom + nm(R.M1_ENC_VIA_1D)
        v1 = box(c - nm(R.VIA_W) // 2, vy0, c + nm(R.VIA_W) // 2, vy0 + nm(R.VIA_W))
        if tm.b.height() < nm(R.VIA_W) + 2 * nm(R.M1_ENC_VIA_1D):
            raise P.LayoutError(f"terminal {tm.net} at x {c}: met1 too short for via1")
        cv.rect("via", v1)
        pad = max(nm(R.VIA2_W) + 2 * nm(R.M2_ENC_VIA2_1D), nm(R.VIA_W) + 2 * nm(R.M2_ENC_VIA_1D))
        pad = P.snap_up(pad)
        vc = v1.center()
        pb = box(vc.x - pad // 2, vc.y - pad // 2, vc.x + pad // 2, vc.y + pad // 2)
        cv.rect("met2", pb)
        v2 = box(vc.x - nm(R.VIA2_W) // 2, vc.y - nm(R.VIA2_W) // 2, vc.x + nm(R.VIA2_W) // 2, vc.y + nm(R.VIA2_W) // 2)
        cv.rect("via2", v2)
        p3 = P.snap_up(nm(R.VIA3_W) + 2 * nm(R.M3_ENC_VIA3_1D))
        p3h = max(p3, int(R.M3_AREA / (p3 * R.DBU) / R.DBU) + 1)     # m3.6: area / width, in nm
        p3h = -(-p3h // (2 * P.G)) * 2 * P.G                          # even grid steps: centred on grid
        cv.rect("met3", box(vc.x - p3 // 2, vc.y - p3h // 2, vc.x + p3 // 2, vc.y + p3h // 2))
        cv.rect("via3", v2)
        half = M4_W // 2
        cv.rect("met4", box(c - half, ty0, c + half, vc.y + half))
        cy = (ty0 + ty1) // 2
        cv.rect("via3", box(c - nm(R.VIA3_W) // 2, cy - nm(R.VIA3_W) // 2, c + nm(R.VIA3_W) // 2, cy + nm(R.VIA3_W) // 2))
        used[tm.net].append(c)
    # ---------------------------------------------------------------- tracks
    x_left = min(nbb.left, 0)
    pin_x0 = x_left - nm(1.0)
    tracks = {}
    for net in TRACKS:
        xs = used[net]
        if not xs:
            raise P.LayoutError(f"net {net} has no terminal")
        ty0, ty1 = track_y[net]
        xa = min(xs) - nm(0.30)
        xb = max(xs) + nm(0.30)
        if net in SIGNAL_PINS:
            xa = pin_x0
        tracks[net] = cv.rect("met3", box(xa, ty0, xb, ty1))
    # ---------------------------------------------------------------- wells, implants, taps, rails
    nd = [b for b, k in nline.diffs]
    pd = [b for b, k in pline.diffs]
    e = nm(R.SDM_ENC_DIFF)
    nreg = db.Region()
    for b in nd:
        nreg.insert(b)
    nb = nreg.bbox()
    cv.rect("nsdm", box(nb.left - e, nb.bottom - e, nb.right + e, nb.top + e))
    preg = db.Region()
    for b in pd:
        preg.insert(b)
    pbx = preg.bbox()
    cv.rect("psdm", box(pbx.left - e, pbx.bottom - e, pbx.right + e, pbx.top + e))
    # n-tap strip and VDD rail above the pMOS line
    ntap_y0 = p_top + NTAP_GAP
    ntap = cv.rect("tap", box(pbx.left, ntap_y0, pbx.right, ntap_y0 + nm(R.TAP_W)))
    cv.rect("nsdm", ntap.enlarged(e, e))
    lic = P.cut_array(cv, "licon", ntap, nm(R.TAP_ENC_LICON_1D), (ntap.height() - nm(R.LICON_W)) // 2)
    lb = db.Box()
    for b in lic:
        lb += b
    tli = cv.rect("li", box(lb.left - nm(R.LI_ENC_LICON_1D), lb.bottom - P.LI_OVER,
                            lb.right + nm(R.LI_ENC_LICON_1D), lb.top + P.LI_OVER))
    P.cut_array(cv, "mcon", tli, nm(R.M1_ENC_MCON_1D), 0)
    vdd_rail = cv.rect("met1", box(pbx.left, tli.bottom - nm(R.M1_ENC_MCON) - nm(0.30),
                                   pbx.right, tli.top + nm(R.M1_ENC_MCON) + nm(0.30)))
    for m1 in pline.rail_strips:
        cv.rect("met1", box(m1.left, m1.bottom, m1.right, vdd_rail.bottom + P.G))
    nwb = box(pbx.left, pbx.bottom, pbx.right, ntap.top).enlarged(NWELL_ENC, NWELL_ENC)
    cv.rect("nwell", nwb)
    # guard ring around everything drawn so far
    inner_bb = cv.bbox(["diff", "tap", "poly", "li", "met1", "met2", "met3", "met4", "nwell"])
    inner = box(inner_bb.left - RING_GAP_SIDE, nb.bottom - RING_GAP_N, inner_bb.right + RING_GAP_SIDE,
                inner_bb.top + RING_GAP_SIDE)
    ring = P.tap_ring(cv, inner, RING_W, "p")
    vss_rail = ring.m1_sides["bottom"]
    for m1 in nline.rail_strips:
        cv.rect("met1", box(m1.left, vss_rail.top - P.G, m1.right, m1.top))
    # ---------------------------------------------------------------- pins and labels (port order)
    pins = {}
    for net in SIGNAL_PINS:
        tb = tracks[net]
        pins[net] = ("met3", box(tb.left, tb.bottom, tb.left + PIN_W, tb.top))
    pins["VDD"] = ("met1", box(vdd_rail.left, vdd_rail.bottom, vdd_rail.left + PIN_W, vdd_rail.top))
    pins["VSS"] = ("met1", box(vss_rail.left + nm(2.0), vss_rail.bottom, vss_rail.left + nm(2.0) + PIN_W,
                               vss_rail.top))
    for net in PORTS:
        metal, b = pins[net]
        P.pin(cv, metal, b, net)
    for net in NET_LABELS:
        P.label(cv, "met3", tracks[net], net)
    # npc: one region per side of every row; gaps under npc.2 closed
    npc = cv.reg["npc"].merged()
    half_sp = nm(R.NPC_SP) // 2 + P.G
    cv.reg["npc"] = npc.sized(half_sp).sized(-half_sp)
    bb = cv.bbox()

    def um(b: db.Box) -> list:
        return [round(v * R.DBU, 3) for v in (b.left, b.bottom, b.right, b.top)]

    info = {"cell": CELL, "bbox_um": um(bb), "area_um2": round(bb.width() * bb.height() * R.DBU * R.DBU, 6),
            "guard_ring_um": um(ring.outer), "n_line_right_um": round(n_right * R.DBU, 3),
            "p_line_right_um": round(p_right * R.DBU, 3)}
    return cv, info


def load_sizing(path: Path) -> dict:
    try:
        return sizing_mod.load_sizing(path)
    except sizing_mod.SizingError as e:
        raise SizingError(str(e)) from None


def _rel(p: Path) -> str:
    p = Path(p).resolve()
    return str(p.relative_to(paths.REPO)) if p.is_relative_to(paths.REPO) else str(p)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="draw the clkcmp layout")
    ap.add_argument("--sizing", type=Path, default=paths.CELLS / CELL / "sizing.json")
    ap.add_argument("--out", type=Path, default=None)
    a = ap.parse_args(argv)
    out = a.out or paths.build_dir() / CELL / "layout"
    out.mkdir(parents=True, exist_ok=True)
    for f in (f"{CELL}.gds", "area.json"):
        (out / f).unlink(missing_ok=True)
    try:
        cv, info = build(load_sizing(a.sizing))
    except (SizingError, P.LayoutError) as e:
        print(f"layout {CELL}: FAIL: {e}", file=sys.stderr)
        return 1
    cv.write(out / f"{CELL}.gds", CELL)
    area = dict(info, command=f"python -m covast.layout.{CELL} --sizing {_rel(a.sizing)}", commit=paths.git_commit())
    (out / "area.json").write_text(json.dumps(area, indent=2) + "\n")
    print(f"layout {CELL}: {out / (CELL + '.gds')} area {info['area_um2']:.0f} um2 bbox {info['bbox_um']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
