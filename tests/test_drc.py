"""DRC gate: parsing guards, the verdict, per-primitive rule cases and the real cell.

Every case that runs the tools goes through `covast.signoff.drc.run`, that is Magic's
drc(full), the kit's KLayout deck and the project's front-end rules; none is skipped when
a tool is missing (a check that cannot run fails)."""
from __future__ import annotations

import json
from pathlib import Path

import pytest
from klayout import db

from covast.layout import ladder21 as L
from covast.layout import prims as P
from covast.layout import rules as R
from covast.layout.prims import box, nm
from covast import paths
from covast.signoff import drc, fe_rules

CASES = Path(__file__).parent / "cases" / "phys"


# --------------------------------------------------------------------------- parsing
def test_magic_clean_log_counts_zero():
    r = drc.parse_magic((CASES / "magic_clean.txt").read_text(), rc=0)
    assert r == {"count": 0, "rules": {}}


def test_magic_rules_are_listed():
    r = drc.parse_magic((CASES / "magic_errors.txt").read_text(), rc=1)
    assert r["count"] == 3
    assert r["rules"] == {"Metal1 spacing < 0.14um (met1.2)": 2, "Metal1 width < 0.14um (met1.1)": 1}


def test_magic_one_failing_rule_fails_the_gate():
    """Magic lists only the rules that fail: one rule with errors, every other clean. The
    case is Magic's real output on the met2 spacing-cut copy, where `drc listall why` lists
    one error box again inside a larger one: merged into connected areas, the boxes count as
    the total does."""
    r = drc.parse_magic((CASES / "magic_box_repeated.txt").read_text(), rc=1)
    assert r == {"count": 2, "rules": {"Metal2 spacing < 0.14um (met2.2)": 2}}
    passed, reasons = drc.verdict(r["count"], 0, [], 0)
    assert not passed and reasons == ["magic: 2 errors"]


def test_magic_error_area_listed_in_pieces_counts_once():
    """Magic's real output on a met1 spacing cut beside the guard ring: 16 abutting pieces
    in two columns, total count 2."""
    r = drc.parse_magic((CASES / "magic_pieces.txt").read_text(), rc=1)
    assert r == {"count": 2, "rules": {"Metal1 spacing < 0.14um (met1.2)": 2}}


def test_magic_areas_meeting_at_a_corner_count_apart():
    """Magic's real output on the primitives just outside their rules: five rules, ten
    errors; the four via-enclosure pieces meet only at corners and count as four."""
    r = drc.parse_magic((CASES / "magic_five_rules.txt").read_text(), rc=1)
    assert r["count"] == 10 and len(r["rules"]) == 5
    assert r["rules"]["Metal2 overlap of Via1 < 0.03um in one direction (met2.5 - met2.4)"] == 4
    assert r["rules"]["Local interconnect spacing < 0.17um (li.3)"] == 2


def test_magic_total_unequal_to_per_rule_count_fails():
    with pytest.raises(drc.DrcError, match=r"total count 2 .* disagrees with the per-rule count 3"):
        drc.parse_magic((CASES / "magic_count_disagree.txt").read_text(), rc=1)


def test_magic_rule_with_fewer_boxes_than_its_count_fails():
    with pytest.raises(drc.DrcError, match="lists 1 boxes, not its 2"):
        drc.parse_magic((CASES / "magic_boxes_short.txt").read_text(), rc=1)


def test_magic_gds_read_error_fails_on_its_own():
    """Magic's own output on a truncated GDS: "Unexpected EOF", then 0 errors counted."""
    text = (CASES / "magic_read_eof.txt").read_text()
    assert "COVAST_MAGIC_COUNT 0" in text
    with pytest.raises(drc.DrcError, match="Magic: the GDS reader reported: Error while reading cell"):
        drc.parse_magic(text, rc=0)


def test_magic_unknown_line_while_reading_fails():
    text = (CASES / "magic_clean.txt").read_text().replace('Reading "ladder21".', 'Reading "ladder21".\nCell x: odd')
    with pytest.raises(drc.DrcError, match="GDS reader reported: Cell x: odd"):
        drc.parse_magic(text, rc=0)


@pytest.mark.parametrize("case,msg", [("magic_no_end.txt", "end sentinel"),
                                      ("magic_no_count.txt", "count sentinel"),
                                      ("magic_no_read_end.txt", "read sentinels")])
def test_magic_output_without_sentinel_fails(case, msg):
    with pytest.raises(drc.DrcError, match=msg):
        drc.parse_magic((CASES / case).read_text(), rc=0)


def test_magic_empty_output_fails():
    with pytest.raises(drc.DrcError, match="start sentinel"):
        drc.parse_magic("Magic 8.3\n", rc=0)


def test_magic_exit_status_must_agree_with_count():
    # a script that printed 0 but exited 1, or printed errors but exited 0
    with pytest.raises(drc.DrcError, match="exit status"):
        drc.parse_magic((CASES / "magic_clean.txt").read_text(), rc=1)
    with pytest.raises(drc.DrcError, match="exit status"):
        drc.parse_magic((CASES / "magic_errors.txt").read_text(), rc=0)


def test_magic_unknown_sentinel_fails():
    text = (CASES / "magic_clean.txt").read_text().replace("COVAST_MAGIC_COUNT 0", "COVAST_MAGIC_COUNTS 0")
    with pytest.raises(drc.DrcError):
        drc.parse_magic(text, rc=0)


def test_lyrdb_counts_items_per_category():
    r = drc.parse_lyrdb(CASES / "klayout_three.lyrdb.xml", "ladder21")
    assert r == {"count": 3, "rules": {"m1.2": 2, "m1.1": 1}}
    assert drc.parse_lyrdb(CASES / "klayout_clean.lyrdb.xml", "ladder21") == {"count": 0, "rules": {}}


@pytest.mark.parametrize("case,msg", [("klayout_truncated.lyrdb.xml", "does not parse"),
                                      ("klayout_nofeol.lyrdb.xml", "front-end"),
                                      ("klayout_othercell.lyrdb.xml", "top cell"),
                                      ("no_such.lyrdb", "missing")])
def test_garbled_or_wrong_lyrdb_fails(case, msg):
    with pytest.raises(drc.DrcError, match=msg):
        drc.parse_lyrdb(CASES / case, "ladder21")


def _kit_sections() -> dict:
    deck = paths.pdk_root() / "libs.tech" / "klayout" / "drc" / f"{paths.pdk_root().name}_mr.drc"
    return drc.deck_sections(deck.read_text())


def test_deck_sections_of_the_kit_deck():
    sec = _kit_sections()
    assert (sec["poly.2"], sec["m3.2"], sec["m2_OFFGRID"], sec["licon.4"]) == ("feol", "beol", "offgrid", "feol")
    # every category of a full report belongs to one of the three sections
    full = drc.parse_lyrdb(CASES / "klayout_full_clean.lyrdb.xml", "ladder21", sec)
    assert full == {"count": 0, "rules": {}, "sections": {"feol": 0, "beol": 0, "offgrid": 0, "other": 0}}
    with pytest.raises(drc.DrcError, match="offgrid"):
        drc.deck_sections('if FEOL\n  a.output("x.1")\nend #FEOL\nif BEOL\n  b.output("y.1")\nend #BEOL\n')


@pytest.mark.parametrize("section,cat", [("feol", "poly.2"), ("beol", "m3.2"), ("offgrid", "m2_OFFGRID")])
def test_klayout_one_failing_rule_among_clean_ones(section, cat):
    """A full report (every category of the deck's three sections) with one item."""
    r = drc.parse_lyrdb(CASES / f"klayout_one_{section}.lyrdb.xml", "ladder21", _kit_sections())
    assert r["count"] == 1 and r["rules"] == {cat: 1}
    assert r["sections"] == {s: int(s == section) for s in ("feol", "beol", "offgrid", "other")}
    passed, reasons = drc.verdict(0, r["count"], [], 0)
    assert not passed and reasons == ["klayout: 1 errors"]


def test_klayout_report_without_the_offgrid_section_fails():
    with pytest.raises(drc.DrcError, match="off-grid section did not run"):
        drc.parse_lyrdb(CASES / "klayout_nooffgrid.lyrdb.xml", "ladder21")


def test_klayout_log_needs_closing_lines():
    assert drc.klayout_finished("...\nCell exclusion list:\n   rule | cell\n \nrelease 2024.2.11_01.09\n")
    assert not drc.klayout_finished("FEOL section\nSTART: 64/18 (dnwell)\n")


@pytest.mark.parametrize("m,k,p,ok", [(0, 0, 0, True), (0, 3, 0, False), (3, 0, 0, False), (0, 0, 1, False),
                                      (0, None, 0, False), (None, 0, 0, False), (0, 0, None, False),
                                      (1, 1, 1, False)])
def test_verdict_every_count_must_be_zero_in_any_order(m, k, p, ok):
    passed, reasons = drc.verdict(m, k, [], p)
    assert passed is ok
    assert bool(reasons) is (not ok)


def test_verdict_problem_fails_even_with_zero_counts():
    passed, _ = drc.verdict(0, 0, ["KLayout: exit status 1"], 0)
    assert not passed


# --------------------------------------------------------------------------- gate input
def test_missing_gds_fails(tmp_path):
    r = drc.run("ladder21", tmp_path / "none.gds", tmp_path / "out")
    assert not r["passed"] and "missing" in r["reason"]
    on_disk = json.loads((tmp_path / "out" / "drc.json").read_text())
    assert on_disk["passed"] is False
    # no count is never a zero
    assert on_disk["details"] == {"magic_full_count": None, "klayout_mr_count": None, "project_fe_count": None}


def test_missing_tool_fails(tmp_path, monkeypatch):
    g = tmp_path / "x.gds"
    cv = P.Canvas()
    cv.rect("met1", box(0, 0, 1000, 1000))
    cv.write(g, "x")
    monkeypatch.setenv("PATH", str(tmp_path))
    r = drc.run("x", g, tmp_path / "out")
    assert not r["passed"] and "not found" in r["reason"]


def test_cell_not_in_gds_fails(tmp_path):
    g = tmp_path / "x.gds"
    cv = P.Canvas()
    cv.rect("met1", box(0, 0, 1000, 1000))
    cv.write(g, "x")
    r = drc.run("ladder21", g, tmp_path / "out")
    assert not r["passed"]
    assert "Magic: cell ladder21 not found" in r["reason"]
    assert "KLayout" in r["reason"]


def test_garbled_gds_fails(tmp_path):
    g = tmp_path / "ladder21.gds"
    g.write_bytes(b"\x00\x06\x00\x02\x00\x07garbage" * 10)
    r = drc.run("ladder21", g, tmp_path / "out")
    assert not r["passed"]
    # each section fails on its own, not only because another one did
    assert r["details"] == {"magic_full_count": None, "klayout_mr_count": None, "project_fe_count": None}
    assert "Magic: " in r["reason"] and "KLayout: " in r["reason"] and "Project rules: " in r["reason"]


# --------------------------------------------------------------------------- primitives
SEP = nm(40.0)   # primitives 40 um apart: no rule reaches across


def _via_case(cv: P.Canvas, x: int, enc_left: float):
    """via_stack met1->met2, then its met2 pad trimmed to `enc_left` on the left (via.4a / m2.4)."""
    t = P.Canvas()
    a = box(x, 0, x + nm(0.32), nm(0.32))
    P.via_stack(t, a, "met1", "met2")
    v = next(t.reg["via"].each()).bbox()
    t.reg["met2"] = db.Region(box(v.left - nm(enc_left), a.bottom, a.right, a.top))
    cv.add(t, db.Trans())


def _mos_case(cv: P.Canvas, x: int, space: float):
    """an nMOS line (with its p-tap) and a met1 shape `space` past the end of its bus (m1.2)."""
    ln = P.mos_line(cv, "n", [P.MosRowSpec("M", "n", 1.0, 0.15, 2, x)], x - nm(0.5), x + nm(2.0), 0, True)
    b = ln.bus_m1
    cv.rect("met1", box(b.right + nm(space), b.bottom, b.right + nm(space) + nm(0.5), b.top))


def _guard_case(cv: P.Canvas, x: int, space: float):
    """a pMOS line in its n-well inside a p+ guard ring, and an li shape `space` outside
    the ring's li (li.3)."""
    ln = P.mos_line(cv, "p", [P.MosRowSpec("M", "p", 1.0, 0.15, 1, x)], x - nm(0.5), x + nm(2.0), 0, True)
    nw = box(ln.x0 - nm(0.5), ln.y_far - nm(0.5), ln.x1 + nm(0.5), ln.y_near + nm(0.5))
    cv.rect("nwell", nw)
    ring = P.tap_ring(cv, nw.enlarged(nm(R.GUARD_GAP), nm(R.GUARD_GAP)), nm(R.GUARD_W), "p")
    o = ring.outer
    cv.rect("li", box(o.right + nm(space), o.bottom, o.right + nm(space) + nm(0.5), o.bottom + nm(0.5)))


def _mim_case(cv: P.Canvas, x: int, space: float, monkeypatch):
    """two MIM units `space` apart on one bottom plate (capm.2a)."""
    monkeypatch.setattr(R, "CAP_UNIT_SP", space)
    P.mim_array(cv, x, 0, 2, 2, 3.0, 3.0)
    monkeypatch.undo()


def _dnwell_case(cv: P.Canvas, x: int, inside: float):
    """deep n-well with its n-well ring and n-tap ring; the dnwell edge pulled to `inside`
    um from the p-well hole on the left (nwell.6 / nwell.5a)."""
    t = P.Canvas()
    hole = box(x, 0, x + nm(4.0), nm(4.0))
    dn = P.deep_nwell(t, hole, hole, nm(R.DNWELL_ENC_NWELL_HOLE))
    g = P.snap_down((nm(R.DNWELL_ENC_NWELL_HOLE) + nm(R.NWELL_ENC_DNWELL) - nm(R.TAP_W)) // 2)
    P.tap_ring(t, hole.enlarged(g, g), nm(R.TAP_W), "n")
    d = dn.dnwell
    t.reg["dnwell"] = db.Region(box(hole.left - nm(inside), d.bottom, d.right, d.top))
    cv.add(t, db.Trans())


def _prims(inside: bool, monkeypatch) -> P.Canvas:
    cv = P.Canvas()
    _via_case(cv, 0 * SEP, R.M2_ENC_VIA if inside else R.M2_ENC_VIA - 0.005)
    _mos_case(cv, 1 * SEP, R.M1_SP if inside else R.M1_SP - 0.005)
    _guard_case(cv, 2 * SEP, R.LI_SP if inside else R.LI_SP - 0.005)
    _mim_case(cv, 3 * SEP, R.CAPM_SP if inside else R.CAPM_SP - 0.005, monkeypatch)
    _dnwell_case(cv, 4 * SEP, R.DNWELL_ENC_NWELL_HOLE if inside else R.DNWELL_ENC_NWELL_HOLE - 0.005)
    return cv


def test_primitives_just_inside_their_rules_pass(tmp_path, monkeypatch):
    g = tmp_path / "prims_in.gds"
    _prims(True, monkeypatch).write(g, "prims_in")
    r = drc.run("prims_in", g, tmp_path / "out")
    assert r["passed"], r


# each case just outside its rule, and what each deck calls it (None: the deck has no such
# rule). Not used: difftap.11 (p-tap to n-well 0.13 um) - Magic flags it only on overlap and
# the KLayout deck has no such rule, so neither deck catches a p-tap 0.1 um from an n-well.
OUTSIDE = {
    "via enclosure": ("m2.4", "Metal2 overlap of Via1"),
    "met1 spacing": ("m1.2", "Metal1 spacing < 0.14um (met1.2)"),
    "li to the guard ring": ("li.3", "Local interconnect spacing < 0.17um (li.3)"),
    "capm spacing": ("capm.2a", "MiM cap spacing < 0.84um (capm.2a)"),
    "n-well over dnwell": ("nwell.6", "N-well overlap of Deep N-well"),
}


def test_primitives_just_outside_their_rules_fail(tmp_path, monkeypatch):
    g = tmp_path / "prims_out.gds"
    _prims(False, monkeypatch).write(g, "prims_out")
    r = drc.run("prims_out", g, tmp_path / "out")
    assert not r["passed"]
    for case, (krule, mwhy) in OUTSIDE.items():
        if krule:
            assert r["klayout"]["rules"].get(krule, 0) >= 1, (case, r["klayout"]["rules"])
        assert any(w.startswith(mwhy) for w in r["magic"]["rules"]), (case, r["magic"]["rules"])


def test_off_grid_fails_in_both_decks(tmp_path):
    """Magic snaps an off-grid shape to its grid and goes on (it prints "Input off lambda
    grid ... snapped to grid" while reading, and would count 0 errors); its read check
    fails it. KLayout's off-grid section reports it."""
    g = tmp_path / "offgrid.gds"
    ly = db.Layout()
    ly.dbu = R.DBU
    c = ly.create_cell("offgrid")
    c.shapes(ly.layer(68, 20)).insert(db.Box(0, 0, 1002, 1000))
    ly.write(str(g))
    r = drc.run("offgrid", g, tmp_path / "out")
    assert r["magic"]["count"] is None and "snapped to grid" in r["reason"]
    assert r["klayout"]["count"] >= 1 and r["klayout"]["sections"]["offgrid"] >= 1
    assert not r["passed"]


# --------------------------------------------------------------------------- project rules
# Each case is a small MOS line drawn by the primitives (an nMOS line with its p-tap, or a
# pMOS line in its n-well with its n-tap, inside a p+ guard ring), SEP apart. The lines are
# drawn at the rules (npc 0.100 um past the poly contacts, implants 0.125 um past the widest
# diff and past the tap); a damage moves one edge one grid step (5 nm) past its rule.
STEP = int(round(R.GRID / R.DBU))
E = nm(R.SDM_ENC_DIFF)


def _strip(reg: db.Region, y0: int, y1: int, x0: int, x1: int) -> db.Region:
    return reg - db.Region(box(x0, y0, x1, y1))


def _fe_case(cv: P.Canvas, x: int, kind: str, damage: str | None = None):
    t = P.Canvas()
    nf = 2 if kind == "n" else 1
    ln = P.mos_line(t, kind, [P.MosRowSpec("M", kind, 1.0, 0.15, nf, x)], x - nm(0.5), x + nm(2.0), 0, True)
    if kind == "p":
        nw = box(ln.x0 - nm(0.5), ln.y_far - nm(0.5), ln.x1 + nm(0.5), ln.y_near + nm(0.5))
        t.rect("nwell", nw)
        P.tap_ring(t, nw.enlarged(nm(R.GUARD_GAP), nm(R.GUARD_GAP)), nm(R.GUARD_W), "p")
    d, tap = ln.rows["M"].diff, ln.tap
    diff_imp, tap_imp = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    npc = t.reg["npc"].merged()
    nb = npc.bbox()
    xa, xb = ln.x0 - nm(0.1), ln.x1 + nm(0.1)
    if damage == "licon.15_cover":          # npc over the poly contacts deleted
        t.reg["npc"] = db.Region()
    elif damage == "licon.15":              # npc 0.095 um past the first poly contact
        t.reg["npc"] = npc - db.Region(box(nb.left, nb.bottom, nb.left + STEP, nb.top))
    elif damage in ("npc.4", "npc.4 at"):   # npc grown toward the gate: 0.085 (0.090) um from it
        gap = nm(R.NPC_SP_GATE) - (STEP if damage == "npc.4" else 0)
        t.reg["npc"] = npc + db.Region(box(nb.left, d.top + gap, nb.right, nb.bottom))
    elif damage in ("nsd.5a", "psd.5a"):    # diff implant 0.120 um past the diff
        t.reg[diff_imp] = _strip(t.reg[diff_imp], d.top + E - STEP, d.top + E, xa, xb)
    elif damage in ("nsd.5b", "psd.5b"):    # tap implant 0.120 um past the tap
        t.reg[tap_imp] = _strip(t.reg[tap_imp], tap.bottom - E, tap.bottom - E + STEP, xa, xb)
    elif damage == "sdm.cover":             # a 0.5 um notch in the implant across the diff
        t.reg[diff_imp] = t.reg[diff_imp] - db.Region(box(d.left + nm(0.5), d.bottom - nm(0.2),
                                                         d.left + nm(1.0), d.top + nm(0.2)))
    elif damage in ("n/psdm.10a", "n/psdm.10b", "area at"):   # a lone implant piece 1 um
        # right of the line: 0.500 x 0.525 um (0.2625 um^2), or 0.500 x 0.530 (0.265) at the rule
        h = nm(0.53) - (0 if damage == "area at" else STEP)
        for imp in (("nsdm",) if damage == "n/psdm.10a" else ("psdm",) if damage == "n/psdm.10b"
                    else ("nsdm", "psdm")):
            y0 = 0 if imp == "nsdm" else nm(2.0)
            t.rect(imp, box(ln.x1 + nm(1.0), y0, ln.x1 + nm(1.5), y0 + h))
    elif damage == "n/psdm.8":              # an nMOS line inside an n-well
        t.rect("nwell", box(ln.x0 - nm(0.5), ln.y_far - nm(0.5), ln.x1 + nm(0.5), ln.y_near + nm(0.5)))
    elif damage is not None:
        raise ValueError(damage)
    cv.add(t, db.Trans())


# damage -> (line kind, the project rules it must trip: exactly these)
FE_DAMAGES = {
    "licon.15_cover": ("n", {"licon.15_cover"}),
    "licon.15": ("n", {"licon.15"}),
    "npc.4": ("n", {"npc.4"}),
    "nsd.5a": ("n", {"nsd.5a"}),
    "psd.5b": ("n", {"psd.5b"}),
    "psd.5a": ("p", {"psd.5a"}),
    "nsd.5b": ("p", {"nsd.5b"}),
    # a diff partly outside its implant: its piece inside meets the notch's edges (0 um)
    "sdm.cover": ("n", {"sdm.cover", "nsd.5a"}),
    # the n-diff and the p-tap both of the wrong type for the well
    "n/psdm.8": ("n", {"n/psdm.8"}),
    "n/psdm.10a": ("n", {"n/psdm.10a"}),
    "n/psdm.10b": ("n", {"n/psdm.10b"}),
}
AT_LIMIT = {"npc.4": "npc.4 at", "n/psdm.10a": "area at"}


def _fe_layout(damaged: str | None, at_limit: bool = False) -> P.Canvas:
    """One clean case of each kind, plus one case per damage: only `damaged` is damaged
    (None: none); with at_limit the npc.4 case stands exactly at its rule, and one case
    carries a lone nsdm and a lone psdm piece of exactly the least area."""
    cv = P.Canvas()
    _fe_case(cv, 0, "n")
    _fe_case(cv, SEP, "p")
    for i, (dmg, (kind, _)) in enumerate(FE_DAMAGES.items()):
        use = dmg if dmg == damaged else (AT_LIMIT.get(dmg) if at_limit else None)
        _fe_case(cv, (i + 2) * SEP, kind, use)
    return cv


def _fe_regions(cv: P.Canvas) -> dict:
    return {n: cv.reg[n].merged() for n in fe_rules.LAYERS_USED}


def test_project_rules_clean_cases_pass_in_process():
    hits = fe_rules.check_regions(_fe_regions(_fe_layout(None, at_limit=True)), R.DBU)
    assert {k: v for k, v in hits.items() if v} == {}


@pytest.mark.parametrize("damage", list(FE_DAMAGES))
def test_project_rules_one_damaged_case_among_clean_ones(damage):
    """One case damaged, every other case clean: exactly its rules fail."""
    hits = fe_rules.check_regions(_fe_regions(_fe_layout(damage)), R.DBU)
    assert {k for k, v in hits.items() if v} == FE_DAMAGES[damage][1]


def test_project_rules_each_rule_has_a_damage():
    assert set().union(*(v[1] for v in FE_DAMAGES.values())) == set(fe_rules.RULES)


def test_project_rules_at_their_limits_pass_all_three_sections(tmp_path):
    """The cases drawn exactly at the rules (npc.4 grown to 0.090 um, lone implant pieces of
    0.265 um^2) pass the whole gate."""
    g = tmp_path / "fe_in.gds"
    _fe_layout(None, at_limit=True).write(g, "fe_in")
    r = drc.run("fe_in", g, tmp_path / "out")
    assert r["passed"], r["reason"]
    assert r["details"] == {"magic_full_count": 0, "klayout_mr_count": 0, "project_fe_count": 0}


def test_project_rules_one_step_past_fail_in_the_gate(tmp_path):
    """Every damage at once, one case each: the gate fails on each of the project's rules,
    at the place of its case."""
    cv = P.Canvas()
    _fe_case(cv, 0, "n")
    for i, (dmg, (kind, _)) in enumerate(FE_DAMAGES.items()):
        _fe_case(cv, (i + 1) * SEP, kind, dmg)
    g = tmp_path / "fe_out.gds"
    cv.write(g, "fe_out")
    r = drc.run("fe_out", g, tmp_path / "out")
    assert not r["passed"]
    assert set(r["project"]["rules"]) == set(fe_rules.RULES)
    assert r["details"]["project_fe_count"] == r["project"]["count"] > 0
    for i, dmg in enumerate(FE_DAMAGES):
        x0, x1 = (i + 1) * SEP * R.DBU - 5, (i + 2) * SEP * R.DBU - 5
        assert any(x0 <= b[0] < x1 for b in r["project"]["examples"][dmg]), (dmg, r["project"]["examples"][dmg])


def test_project_rules_missing_or_garbled_gds_fail(tmp_path):
    with pytest.raises(fe_rules.FeRuleError, match="missing"):
        fe_rules.check(tmp_path / "none.gds", "x")
    g = tmp_path / "x.gds"
    g.write_bytes(b"not a layout\n" * 20)
    with pytest.raises(fe_rules.FeRuleError, match="unreadable"):
        fe_rules.check(g, "x")
    P.Canvas().write(g, "x")
    with pytest.raises(fe_rules.FeRuleError, match="not in"):
        fe_rules.check(g, "y")


def test_project_rules_butting_edge_is_exempt():
    """A diff butting a tap (their edges shared) needs no implant enclosure on that edge."""
    dbu = R.DBU
    reg = {n: db.Region() for n in fe_rules.LAYERS_USED}
    reg["diff"].insert(box(0, 0, 1000, 500))
    reg["tap"].insert(box(1000, 0, 1400, 500))
    reg["nsdm"].insert(box(-E, -E, 1000, 500 + E))
    reg["psdm"].insert(box(1000, -E, 1400 + E, 500 + E))
    hits = fe_rules.check_regions(reg, dbu)
    assert {k for k, v in hits.items() if v} == set()
    reg["nsdm"] = db.Region(box(-E + STEP, -E, 1000, 500 + E))
    hits = fe_rules.check_regions(reg, dbu)
    assert {k for k, v in hits.items() if v} == {"nsd.5a"}


# --------------------------------------------------------------------------- the real cell
@pytest.fixture(scope="module")
def real_gds(tmp_path_factory):
    d = tmp_path_factory.mktemp("ladder21")
    s = L.load_sizing(L.paths.CELLS / "ladder21" / "sizing.json")
    cv, _ = L.build(s)
    g = d / "ladder21.gds"
    cv.write(g, "ladder21")
    return g


def test_real_cell_is_clean_in_both_decks(real_gds, tmp_path):
    out = tmp_path / "out"
    assert drc.main(["--cell", "ladder21", "--gds", str(real_gds), "--out", str(out)]) == 0
    r = json.loads((out / "drc.json").read_text())
    assert r["gate"] == "drc" and r["passed"] is True
    assert r["magic"]["count"] == 0 and r["klayout"]["count"] == 0
    assert r["magic"]["rules"] == {} and r["klayout"]["rules"] == {}
    # the fields the project's gate reader takes (spec: details_zero)
    assert r["details"] == {"magic_full_count": 0, "klayout_mr_count": 0, "project_fe_count": 0}
    assert r["project"]["count"] == 0 and r["project"]["rules"] == {}
    assert r["project"]["checked"] == list(fe_rules.RULES)
    assert r["klayout"]["sections"] == {"feol": 0, "beol": 0, "offgrid": 0, "other": 0}
    assert set(r["seconds"]) == {"magic", "klayout", "project"}


def test_truncated_real_gds_fails_in_magic_on_its_own(real_gds, tmp_path):
    """Magic reads a truncated GDS with "Unexpected EOF" and would count 0 errors."""
    g = tmp_path / "ladder21.gds"
    data = real_gds.read_bytes()
    g.write_bytes(data[: len(data) // 5])
    r = drc.run("ladder21", g, tmp_path / "out")
    assert not r["passed"] and r["magic"]["count"] is None
    assert "Magic: the GDS reader reported" in r["reason"]


def _plant(src: Path, dst: Path, space: float):
    """A copy of the cell with one met1 box `space` um left of the guard ring's met1."""
    ly = db.Layout()
    ly.read(str(src))
    top = ly.cell("ladder21")
    m1 = db.Region(top.begin_shapes_rec(ly.layer(*R.LAYERS["met1"]))).merged()
    tap = db.Region(top.begin_shapes_rec(ly.layer(*R.LAYERS["tap"]))).merged()
    ring = [p for p in tap.each() if p.holes() > 0]
    assert len(ring) == 1
    rb = ring[0].bbox()
    # the met1 shape that covers the ring's left side
    left = [p.bbox() for p in m1.each() if p.bbox().left == rb.left]
    assert left
    x = rb.left - int(round(space / R.DBU))
    top.shapes(ly.layer(*R.LAYERS["met1"])).insert(db.Box(x - 500, rb.bottom + 5000, x, rb.bottom + 6000))
    ly.write(str(dst))


def test_planted_spacing_at_the_rule_passes(real_gds, tmp_path):
    g = tmp_path / "ladder21.gds"
    _plant(real_gds, g, R.M1_SP)
    r = drc.run("ladder21", g, tmp_path / "out")
    assert r["passed"], r


def test_planted_spacing_cut_just_past_the_rule_fails(real_gds, tmp_path):
    g = tmp_path / "ladder21.gds"
    _plant(real_gds, g, R.M1_SP - 0.005)
    r = drc.run("ladder21", g, tmp_path / "out")
    assert not r["passed"]
    assert r["klayout"]["rules"] == {"m1.2": 1}
    assert list(r["magic"]["rules"]) == ["Metal1 spacing < 0.14um (met1.2)"]


@pytest.mark.parametrize("case", ["sizing_odd.json", "sizing_small.json"])
def test_other_sizings_are_clean_in_both_decks(case, tmp_path):
    """The sizing is provisional: other sizes must draw clean too."""
    s = L.load_sizing(CASES / case)
    cv, _ = L.build(s)
    g = tmp_path / "ladder21.gds"
    cv.write(g, "ladder21")
    r = drc.run("ladder21", g, tmp_path / "out")
    assert r["passed"], r


def test_cli_exit_status_on_missing_gds(tmp_path):
    out = tmp_path / "o"
    assert drc.main(["--cell", "ladder21", "--gds", str(tmp_path / "nothing.gds"), "--out", str(out)]) == 1
    assert json.loads((out / "drc.json").read_text())["passed"] is False


def test_old_outputs_are_deleted(tmp_path):
    out = tmp_path / "o"
    out.mkdir()
    (out / "drc.json").write_text('{"passed": true}')
    (out / "drc_klayout.lyrdb").write_text("stale")
    drc.run("ladder21", tmp_path / "nothing.gds", out)
    assert json.loads((out / "drc.json").read_text())["passed"] is False
    assert not (out / "drc_klayout.lyrdb").exists()


def test_front_end_rules_with_nothing_to_check_fail(tmp_path):
    """A cell with none of the layers the rules start from (diff, tap, poly, licon) would pass
    every rule with nothing checked: it fails instead."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("metal_only")
    top.shapes(ly.layer(68, 20)).insert(kdb.Box(0, 0, 1000, 1000))      # met1 only
    gds = tmp_path / "metal_only.gds"
    ly.write(str(gds))
    with pytest.raises(fe_rules.FeRuleError, match="would check nothing"):
        fe_rules.check(gds, "metal_only")
