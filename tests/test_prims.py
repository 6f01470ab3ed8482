"""Per-primitive rule tests of `res_strip` (res_xhigh_po strips) and `hv_mos_line`
(nfet/pfet_g5v0d10v5 rows).

Every case that runs a tool goes through the project's own gate functions:
`covast.signoff.drc.run` (Magic's drc(full), the kit's KLayout deck `sky130A_mr` with its
front-end, back-end and off-grid sections, and the project's front-end rules) and
`covast.signoff.lvs.extract_lvs_netlist` (Magic's extraction as the LVS step runs it). None is
skipped when a tool is missing: a run that cannot count fails its test.

What is held here:
- clean cells of each primitive (every binned resistor width with dummies and a series
  string; nMOS and pMOS thick-oxide lines at the smallest and a larger size) report 0 in all
  three DRC sections, and Magic extracts the right model with the drawn W/L (res_xhigh_po_<w>
  with l = the id length, nfet/pfet_g5v0d10v5 with w, l per finger);
- the values no deck checks are measured on the drawn GDS (urpm/psdm/npc enclosures of the
  resistor, strip spacing poly.9, slot size and count, hvi, hvntm and n-well enclosures,
  hv gate bar gap, hv end cap);
- one case just inside and one just outside a key rule of each primitive, through the decks
  (strip spacing and urpm width; hv gate length, n-well enclosure of hv p-diff, hvi spacing);
- the primitives refuse to draw below their rules;
- a missing marker changes the extracted device while the decks stay clean (hvi: the
  1.8 V device; urpm: no res_xhigh_po), so only LVS can catch it.
"""
from __future__ import annotations

import collections
from pathlib import Path

import pytest
from klayout import db

from covast.layout import prims as P
from covast.layout import rules as R
from covast.layout.prims import box, nm
from covast.signoff import devices as dv
from covast.signoff import drc, lvs

SEP = nm(40.0)              # cases 40 um apart: no rule reaches across
RES_L = 4.0                 # resistor length of the clean cells, um
BIN_NAME = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}
KIT = "sky130_fd_pr__"


# --------------------------------------------------------------------------- drawing
def _res_cell(cv: P.Canvas, bins=R.RES_W_BINS, urpm: bool = True) -> dict:
    """One array per binned width: 3 units in series (A<i> -> B<i>) and one tied dummy at
    each end."""
    made = {}
    for i, w in enumerate(bins):
        t = P.Canvas()
        rs = P.res_strip(t, 0, 0, w, RES_L, 3, dummies=1)
        nodes = P.res_series(t, rs)
        P.pin(t, "met1", nodes[0], f"A{i}")
        P.label(t, "met1", nodes[2], f"T{i}")
        P.pin(t, "met1", nodes[3], f"B{i}")
        if not urpm:
            t.reg["urpm"] = db.Region()
        cv.add(t, db.Trans(db.Vector(i * SEP, 0)))
        made[w] = rs
    return made


HV_ROWS = {  # name: (W, L, nf) finger width and length, um
    "A": (R.HV_W_MIN, R.HV_L_MIN, 1),
    "B": (2.0, 1.0, 2),
}


def _hv_rows(kind: str) -> list:
    rows, x = [], 0
    for name, (w, l, nf) in HV_ROWS.items():
        rows.append(P.MosRowSpec(name, kind, w, l, nf, x))
        x += P.row_length(w, l, nf) + nm(1.0)
    return rows


def _hv_cell(cv: P.Canvas, hvi: bool = True) -> dict:
    """nMOS and pMOS thick-oxide lines (rows A and B each), SEP apart, each kind once with its
    tap below the rows (up) and once mirrored."""
    out = {}
    for i, (kind, up) in enumerate((("n", True), ("p", True), ("n", False), ("p", False))):
        rows = _hv_rows(kind)
        for r in rows:
            r.x += i * SEP
        x1 = rows[-1].x + P.row_length(*HV_ROWS["B"]) + nm(0.5)
        out[(kind, up)] = P.hv_mos_line(cv, kind, rows, i * SEP - nm(0.5), x1, 0, up, hvi=hvi)
    return out


def _gds(cv: P.Canvas, tmp: Path, name: str) -> Path:
    g = tmp / f"{name}.gds"
    cv.write(g, name)
    return g


def _drc(g: Path, name: str, tmp: Path) -> dict:
    return drc.run(name, g, tmp / f"{name}_drc")


def _extract(g: Path, name: str, tmp: Path) -> list:
    """The extracted netlist's devices: (model without the kit prefix, nodes, params)."""
    path, _ = lvs.extract_lvs_netlist(g, name, tmp / f"{name}_ext")
    nl = dv.parse_spice(path.read_text(), str(path))
    assert not nl.unparsed, nl.unparsed
    sub = nl.subckts[name.lower()]
    out = []
    for el in sub.elements:
        assert el.kind == "X" and el.model.startswith(KIT), el.raw
        out.append((el.model[len(KIT):], el.nodes, el.params))
    return out


@pytest.fixture(scope="module")
def tmp(tmp_path_factory):
    return tmp_path_factory.mktemp("prims")


@pytest.fixture(scope="module")
def res_clean(tmp):
    cv = P.Canvas()
    made = _res_cell(cv)
    return _gds(cv, tmp, "res_clean"), made


@pytest.fixture(scope="module")
def hv_clean(tmp):
    cv = P.Canvas()
    made = _hv_cell(cv)
    return _gds(cv, tmp, "hv_clean"), made


def _reg(g: Path, cell: str, layer: str) -> db.Region:
    ly = db.Layout()
    ly.read(str(g))
    top = ly.cell(cell)
    li = ly.find_layer(*R.LAYERS[layer])
    return db.Region() if li is None else db.Region(top.begin_shapes_rec(li)).merged()


def _min_enclosure(outer: db.Region, inner: db.Region) -> int:
    """Least distance (nm) from an inner shape's edge to the edge of the outer shape around it
    (inner must lie inside outer)."""
    assert (inner - outer).is_empty()
    best = None
    for po in outer.each():
        ob = po.bbox()
        for pi in inner.each():
            ib = pi.bbox()
            if not ob.contains(ib.p1) or not ob.contains(ib.p2):
                continue
            d = min(ib.left - ob.left, ob.right - ib.right, ib.bottom - ob.bottom, ob.top - ib.top)
            best = d if best is None else min(best, d)
    assert best is not None
    return best


# --------------------------------------------------------------------------- res_strip: clean
def test_res_strip_clean_in_all_three_sections(res_clean, tmp):
    g, _ = res_clean
    r = _drc(g, "res_clean", tmp)
    assert r["passed"], r["reason"]
    assert r["details"] == {"magic_full_count": 0, "klayout_mr_count": 0, "project_fe_count": 0}


def test_res_strip_extracts_binned_model_with_drawn_length(res_clean, tmp):
    g, made = res_clean
    devs = _extract(g, "res_clean", tmp)
    by_model = collections.Counter(m for m, _, _ in devs)
    # every width: 3 units and 2 dummies, each a res_xhigh_po_<w>; nothing else
    assert by_model == {f"res_xhigh_po_{BIN_NAME[w]}": 5 for w in R.RES_W_BINS}, by_model
    for m, nodes, p in devs:
        assert float(p["l"]) == pytest.approx(RES_L, abs=1e-6), (m, p)
    for i, w in enumerate(R.RES_W_BINS):
        mine = [(n[0], n[1]) for m, n, _ in devs if m == f"res_xhigh_po_{BIN_NAME[w]}"]
        dummies = [a for a, b in mine if a == b]
        assert len(dummies) == 2, (w, mine)           # both dummies tied end to end
        units = [(a, b) for a, b in mine if a != b]
        # the three units form one series string A<i> - x - T<i> - B<i> (T<i>: node 2 of
        # res_series, two units from A<i>)
        deg = collections.Counter(n for e in units for n in e)
        assert deg[f"A{i}"] == 1 and deg[f"B{i}"] == 1 and sorted(deg.values()) == [1, 1, 2, 2], (w, units)
        assert deg[f"T{i}"] == 2 and sum(f"B{i}" in e and f"T{i}" in e for e in units) == 1, (w, units)


def test_res_strip_draws_the_kit_values(res_clean):
    """Values no deck checks on our GDS, measured on the drawing."""
    g, made = res_clean
    poly, res_id = _reg(g, "res_clean", "poly"), _reg(g, "res_clean", "polyres")
    assert _min_enclosure(_reg(g, "res_clean", "urpm"), poly) == nm(R.URPM_ENC_RES)      # rpm.3
    assert _min_enclosure(_reg(g, "res_clean", "psdm"), poly) == nm(R.PSDM_ENC_RES)      # rpm.4
    assert _min_enclosure(_reg(g, "res_clean", "npc"), poly) == nm(R.NPC_ENC_RES)        # rpm.5
    # strips RES_SP apart (poly.9); the id exactly over the body, l long
    for w, rs in made.items():
        xs = sorted([b.left for b in rs.poly + rs.dummy_poly])
        assert {b - a for a, b in zip(xs, xs[1:])} == {nm(w) + nm(R.RES_SP)}
        for b in rs.body:
            assert (b.width(), b.height()) == (nm(w), nm(RES_L))
    assert res_id.count() == 5 * len(R.RES_W_BINS)
    # licon slots: 0.19 x 2.0 um (licon.1b/1c), rpm.1g-1k count per head
    lic = _reg(g, "res_clean", "licon")
    sizes = collections.Counter((p.bbox().width(), p.bbox().height()) for p in lic.each())
    assert set(sizes) == {(nm(R.RES_LICON_W), nm(R.RES_LICON_L))}
    heads = 2 * 5
    assert sum(sizes.values()) == heads * sum(R.RES_SLOTS.values())


# --------------------------------------------------------------------------- hv_mos_line: clean
def test_hv_line_clean_in_all_three_sections(hv_clean, tmp):
    g, _ = hv_clean
    r = _drc(g, "hv_clean", tmp)
    assert r["passed"], r["reason"]
    assert r["details"] == {"magic_full_count": 0, "klayout_mr_count": 0, "project_fe_count": 0}


def _fets(devs) -> collections.Counter:
    return collections.Counter((m, round(float(p["w"]), 3), round(float(p["l"]), 3)) for m, _, p in devs)


def _expected_fets(model: str) -> collections.Counter:
    exp = collections.Counter()
    for k in ("n", "p"):
        for (w, l, nf) in HV_ROWS.values():
            exp[(f"{k}fet_{model}", round(w, 3), round(l, 3))] += 2 * nf    # up and mirrored
    return exp


def test_hv_line_extracts_g5v0d10v5_with_drawn_w_l(hv_clean, tmp):
    g, _ = hv_clean
    assert _fets(_extract(g, "hv_clean", tmp)) == _expected_fets("g5v0d10v5")


def test_hv_line_draws_the_kit_values(hv_clean):
    g, made = hv_clean
    diff, tap, poly = (_reg(g, "hv_clean", k) for k in ("diff", "tap", "poly"))
    hvi, nwell, hvntm = (_reg(g, "hv_clean", k) for k in ("hvi", "nwell", "hvntm"))
    assert _min_enclosure(hvi, diff + tap) >= nm(R.HVI_ENC_DIFFTAP)              # hvdifftap.22
    assert _min_enclosure(hvi, (diff + tap + poly).merged()) >= nm(R.HVI_ENC_DIFFTAP)  # hvpoly.14
    assert (nwell - hvi).is_empty()                                               # hvnwell.9
    assert _min_enclosure(nwell, diff & nwell) >= nm(R.HV_NWELL_ENC_PDIFF)        # hvdifftap.17
    assert _min_enclosure(nwell, tap & nwell) == nm(R.HV_NWELL_ENC_NTAP)          # hvdifftap.19
    assert _min_enclosure(nwell, poly & nwell) == nm(R.HV_NWELL_ENC_POLY)         # hv.poly.4
    nd = diff - nwell
    assert _min_enclosure(hvntm, nd) == nm(R.HVNTM_ENC_NDIFF)                     # hvntm.3
    ptap = tap - nwell
    assert hvntm.separation_check(ptap, nm(R.HVNTM_SP_PTAP)).is_empty()           # hvntm.6a
    # gates: hvpoly.13 L; hv.poly.6a end cap; hv.poly.2 gate bar gap (at a source strip, where
    # no finger runs up to the bar)
    gates = diff & poly
    assert {p.bbox().width() for p in gates.each()} == {nm(l) for (_, l, _) in HV_ROWS.values()}
    rows = [(r, up) for (_, up), hl in made.items() for r in hl.line.rows.values()]
    assert len(rows) == 8
    for r, up in rows:
        d = r.diff
        # the end cap is on the tap side (below the diff in a line drawn up), the gate bar
        # on the other side
        cap_zone = box(d.left, d.bottom - nm(1.0), d.right, d.bottom) if up else \
            box(d.left, d.top, d.right, d.top + nm(1.0))
        caps = poly & db.Region(cap_zone)
        assert caps.count() == r.spec.nf
        ext = {(d.bottom - p.bbox().bottom) if up else (p.bbox().top - d.top) for p in caps.each()}
        assert ext == {nm(R.HV_POLY_EXT_GATE)}
        sx = d.left + nm(R.SD_W) // 2
        bar_zone = box(sx, d.top, sx + 10, d.top + nm(2.0)) if up else box(sx, d.bottom - nm(2.0), sx + 10, d.bottom)
        bar = (poly & db.Region(bar_zone)).bbox()
        gap = (bar.bottom - d.top) if up else (d.bottom - bar.top)
        assert gap == nm(R.HV_GATEBAR_GAP) >= nm(R.HV_POLY_SP_DIFF)


# --------------------------------------------------------------------------- missing markers
def test_missing_hvi_gives_the_1v8_device_and_clean_decks(tmp):
    """Without hvi the same drawing is nfet/pfet_01v8 and every DRC section still reports 0:
    only the device name (LVS) tells."""
    cv = P.Canvas()
    _hv_cell(cv, hvi=False)
    g = _gds(cv, tmp, "hv_nohvi")
    assert _fets(_extract(g, "hv_nohvi", tmp)) == _expected_fets("01v8")
    assert _drc(g, "hv_nohvi", tmp)["passed"]


def test_missing_urpm_drops_res_xhigh_po(tmp):
    cv = P.Canvas()
    _res_cell(cv, bins=(0.35,), urpm=False)
    g = _gds(cv, tmp, "res_nourpm")
    models = {m for m, _, _ in _extract(g, "res_nourpm", tmp)}
    assert not any(m.startswith("res_xhigh_po") for m in models), models


# --------------------------------------------------------------------------- rule cases
def _res_spacing_case(cv, x, space, monkeypatch):
    """Two unit strips `space` apart: the decks check precision resistors 0.21 um apart
    (Magic poly.2, mr poly.2); the primitive itself keeps poly.9 (0.48 um), so RES_SP is
    lowered for this case only."""
    monkeypatch.setattr(R, "RES_SP", space)
    P.res_strip(cv, x, 0, 0.35, RES_L, 2, dummies=0)
    monkeypatch.undo()


def _urpm_case(cv, x, width, monkeypatch):
    """One 0.35 um strip, no dummies: its urpm (0.75 um from rpm.3) is widened to URPM_W."""
    monkeypatch.setattr(R, "URPM_W", width)
    P.res_strip(cv, x, 0, 0.35, RES_L, 1, dummies=0)
    monkeypatch.undo()


def _hv_l_case(cv, x, l, monkeypatch):
    """An nMOS thick-oxide row of gate length `l` (hvpoly.13: 0.5 um)."""
    monkeypatch.setattr(R, "HV_L_MIN", l)
    P.hv_mos_line(cv, "n", [P.MosRowSpec("M", "n", 1.0, l, 1, x)], x - nm(0.5), x + nm(2.0), 0, True)
    monkeypatch.undo()


def _nwell_case(cv, x, enc, monkeypatch):
    """A pMOS thick-oxide row with its n-well `enc` past the p-diff and the n-tap
    (hvdifftap.17/19: 0.33 um). The tap strip reaches past the diff, so the n-tap is where
    the n-well is nearest."""
    monkeypatch.setattr(R, "HV_NWELL_ENC_PDIFF", enc)
    monkeypatch.setattr(R, "HV_NWELL_ENC_NTAP", enc)
    P.hv_mos_line(cv, "p", [P.MosRowSpec("M", "p", 1.0, 0.5, 1, x)], x - nm(0.5), x + nm(2.0), 0, True)
    monkeypatch.undo()


def _hvi_sp_case(cv, x, space):
    """Two nMOS thick-oxide lines side by side, their hvi `space` apart (hvi.2a: 0.7 um)."""
    a = P.hv_mos_line(cv, "n", [P.MosRowSpec("M", "n", 1.0, 0.5, 1, x)], x - nm(0.5), x + nm(2.0), 0, True)
    t = P.Canvas()
    b = P.hv_mos_line(t, "n", [P.MosRowSpec("M", "n", 1.0, 0.5, 1, 0)], -nm(0.5), nm(2.0), 0, True)
    cv.add(t, db.Trans(db.Vector(a.hvi.right + nm(space) - b.hvi.left, 0)))


def _rule_cases(inside: bool, monkeypatch) -> P.Canvas:
    k = 0 if inside else 1
    cv = P.Canvas()
    _res_spacing_case(cv, 0 * SEP, [R.RES_SP_MAGIC, R.RES_SP_MAGIC - 0.005][k], monkeypatch)
    _urpm_case(cv, 1 * SEP, [R.URPM_W, R.URPM_W - 0.005][k], monkeypatch)
    _hv_l_case(cv, 2 * SEP, [R.HV_L_MIN, R.HV_L_MIN - 0.005][k], monkeypatch)
    _nwell_case(cv, 3 * SEP, [R.HV_NWELL_ENC_PDIFF, R.HV_NWELL_ENC_PDIFF - 0.005][k], monkeypatch)
    _hvi_sp_case(cv, 4 * SEP, [R.HVI_SP, R.HVI_SP - 0.005][k])
    if inside:
        # the tap strip exactly HV_TAP_REACH past the row (less is refused, see below)
        x = 5 * SEP
        ld = P.row_length(1.0, 0.5, 1)
        P.hv_mos_line(cv, "n", [P.MosRowSpec("M", "n", 1.0, 0.5, 1, x)], x - nm(R.HV_TAP_REACH),
                      x + ld + nm(R.HV_TAP_REACH), 0, True)
    return cv


def test_prims_just_inside_their_rules_pass(tmp, monkeypatch):
    g = _gds(_rule_cases(True, monkeypatch), tmp, "prims6_in")
    r = _drc(g, "prims6_in", tmp)
    assert r["passed"], r["reason"]


# case -> (KLayout mr category or None, start of Magic's message or None); each deck that has
# the rule must name it (None: that deck does not check it on our drawing: the mr deck has no
# hvpoly.13 or hvdifftap.17/19 rule and checks urpm width; Magic rebuilds hvi and urpm from the
# devices, so it checks neither drawn layer's width or spacing)
OUTSIDE = {
    "resistor strips 0.205 um apart": ("poly.2", "Distance between precision resistors < 0.21um (poly.2)"),
    "urpm 1.265 um wide": ("urpm.1a", None),
    "hv gate 0.495 um long": (None, "MV NMOS minimum length < 0.5um (poly.13)"),
    "n-well 0.325 um past the hv n-tap": (None, "N-well overlap of MV N-tap < 0.33um (diff/tap.19)"),
    "hvi 0.695 um apart": ("hvi.2a", None),
}


def _magic_whys(out: Path) -> set:
    """The rules Magic named in the gate's run (its log, as the gate's script prints them).
    The names are read here, not the counts: on two of these cases Magic's total differs
    from the gate's per-rule count (tests/cases/prims/README.md), and the gate then fails
    without a count."""
    log = (out / "drc_magic.log").read_text()
    tag = drc.SENT + "_RULE\t"
    return {ln.split("\t", 2)[2].strip() for ln in log.splitlines() if ln.startswith(tag)}


def test_prims_just_outside_their_rules_fail(tmp, monkeypatch):
    g = _gds(_rule_cases(False, monkeypatch), tmp, "prims6_out")
    r = _drc(g, "prims6_out", tmp)
    assert not r["passed"]
    assert r["klayout"]["count"] is not None, r["reason"]
    whys = _magic_whys(tmp / "prims6_out_drc")
    for case, (krule, mwhy) in OUTSIDE.items():
        if krule:
            assert r["klayout"]["rules"].get(krule, 0) >= 1, (case, r["klayout"]["rules"])
        if mwhy:
            assert any(w.startswith(mwhy) for w in whys), (case, whys)
    # nothing else broke: every rule named belongs to a case
    expected_k = {k for k, _ in OUTSIDE.values() if k}
    assert set(r["klayout"]["rules"]) == expected_k, r["klayout"]["rules"]
    expected_m = {m for _, m in OUTSIDE.values() if m} | {"poly spacing < 0.21um (poly.2)"}
    assert {w for w in whys if not any(w.startswith(m) for m in expected_m)} == set(), whys


@pytest.mark.parametrize("case,total", [("magic_two_rules_one_edge.txt", 1), ("magic_surround_edges.txt", 6)])
def test_magic_output_of_the_outside_cases_never_passes(case, total):
    """Magic's real output on two outside cases, alone: the gate's parser either counts them
    as Magic does or fails the run; it never reads them as 0."""
    text = (Path(__file__).parent / "cases" / "prims" / case).read_text()
    try:
        n = drc.parse_magic(text, rc=1)["count"]
        assert n == total
    except drc.DrcError as e:
        assert "disagrees" in str(e)
        n = None
    passed, _ = drc.verdict(n, 0, [], 0)
    assert not passed


# --------------------------------------------------------------------------- refusals
@pytest.mark.parametrize("kw,msg", [
    (dict(w=0.5), "binned widths"),
    (dict(w=0.35, space=R.RES_SP - 0.005), "poly.9"),
    (dict(w=0.35, n=0), "n >= 1"),
    (dict(w=0.35, l=4.002), "grid"),
])
def test_res_strip_refuses_below_its_rules(kw, msg):
    args = dict(w=0.35, l=RES_L, n=2)
    args.update(kw)
    with pytest.raises(P.LayoutError, match=msg):
        P.res_strip(P.Canvas(), 0, 0, **args)


@pytest.mark.parametrize("rows,msg", [
    ([("M", 1.0, R.HV_L_MIN - 0.005, 1, 0.0)], "L 0.495 below the hv minimum"),
    ([("M", R.HV_W_MIN - 0.005, 0.5, 1, 0.0)], "finger width 0.415 below the hv minimum"),
    ([("M", 1.0, 0.5, 1, 0.0), ("N", 1.0, 0.5, 1, 1.08 + R.HV_DIFF_SP - 0.005)], "below the hv diff spacing"),
])
def test_hv_line_refuses_below_its_rules(rows, msg):
    specs = [P.MosRowSpec(n, "n", w, l, nf, nm(x)) for (n, w, l, nf, x) in rows]
    with pytest.raises(P.LayoutError, match=msg):
        P.hv_mos_line(P.Canvas(), "n", specs, -nm(0.5), nm(5.0), 0, True)


def test_hv_line_refuses_a_tap_strip_cut_to_the_rows():
    """A tap strip as long as the row leaves an li notch (li.1 in both decks, measured);
    the line is refused below HV_TAP_REACH at either end and drawn at it."""
    ld = P.row_length(1.0, 0.5, 1)
    spec = [P.MosRowSpec("M", "n", 1.0, 0.5, 1, 0)]
    reach = nm(R.HV_TAP_REACH)
    for x0, x1 in ((-reach + P.G, ld + reach), (-reach, ld + reach - P.G)):
        with pytest.raises(P.LayoutError, match="must reach"):
            P.hv_mos_line(P.Canvas(), "n", spec, x0, x1, 0, True)
    P.hv_mos_line(P.Canvas(), "n", spec, -reach, ld + reach, 0, True)


def test_hv_rows_at_their_spacing_are_drawn():
    """Rows exactly hvdifftap.15a apart are accepted (the other side of the refusal above)."""
    specs = [P.MosRowSpec("M", "n", 1.0, 0.5, 1, 0), P.MosRowSpec("N", "n", 1.0, 0.5, 1, nm(1.08 + R.HV_DIFF_SP))]
    P.hv_mos_line(P.Canvas(), "n", specs, -nm(0.5), nm(5.0), 0, True)
