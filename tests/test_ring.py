"""Guard-ring check: the real cell passes; a dropped ring, a 0.5 um gap, a device outside,
an uncontacted stretch, the wrong net and a missing or garbled GDS all fail."""
from __future__ import annotations

import json
from pathlib import Path

import pytest
from klayout import db

from covast.layout import ladder21 as L
from covast.layout import rules as R
from covast.signoff import ring

LAY = R.LAYERS


@pytest.fixture(scope="module")
def real_gds(tmp_path_factory):
    d = tmp_path_factory.mktemp("ring")
    cv, _ = L.build(L.load_sizing(L.paths.CELLS / "ladder21" / "sizing.json"))
    g = d / "ladder21.gds"
    cv.write(g, "ladder21")
    return g


def _edit(src: Path, dst: Path, fn):
    """Copy a GDS, letting fn(layout, top, regions) change the regions it returns."""
    ly = db.Layout()
    ly.read(str(src))
    top = ly.cell("ladder21")
    reg = {n: db.Region(top.begin_shapes_rec(ly.layer(*ld))).merged() for n, ld in LAY.items()}
    changed = fn(reg)
    for n, r in changed.items():
        li = ly.layer(*LAY[n])
        top.shapes(li).clear()
        top.shapes(li).insert(r)
    ly.write(str(dst))
    return dst


def _ring_poly(reg) -> db.Polygon:
    loops = [p for p in (reg["tap"] & reg["psdm"]).merged().each() if p.holes() > 0]
    assert len(loops) == 1
    return loops[0]


def test_real_cell_passes(real_gds, tmp_path):
    r = ring.check(real_gds, "ladder21")
    assert r["passed"], r
    assert r["closed"] and r["contacted"] and r["net"] == "VSS" and r["outside"] == 0
    out = tmp_path / "o"
    assert ring.main(["--cell", "ladder21", "--gds", str(real_gds), "--out", str(out)]) == 0
    doc = json.loads((out / "ring.json").read_text())
    assert doc["gate"] == "ring" and doc["passed"] is True
    assert doc["details"]["closed"] is True and doc["details"]["net"] == "VSS" and doc["details"]["outside"] == 0


def test_ring_dropped_fails(real_gds, tmp_path):
    def drop(reg):
        return {"tap": reg["tap"] - db.Region(_ring_poly(reg))}
    g = _edit(real_gds, tmp_path / "ladder21.gds", drop)
    r = ring.check(g, "ladder21")
    assert not r["passed"] and "no p+ tap ring" in r["reason"]


@pytest.mark.parametrize("side", ["left", "top"])
def test_ring_with_a_half_micron_gap_fails(real_gds, tmp_path, side):
    def cut(reg):
        bb = _ring_poly(reg).bbox()
        if side == "left":
            y = bb.center().y
            gap = db.Box(bb.left - 1000, y, bb.left + 2000, y + 500)
        else:
            x = bb.center().x
            gap = db.Box(x, bb.top - 2000, x + 500, bb.top + 1000)
        return {"tap": reg["tap"] - db.Region(gap)}
    g = _edit(real_gds, tmp_path / "ladder21.gds", cut)
    r = ring.check(g, "ladder21")
    assert not r["passed"] and "open" in r["reason"]


def test_ring_without_p_implant_fails(real_gds, tmp_path):
    def no_psdm(reg):
        return {"psdm": reg["psdm"] - db.Region(_ring_poly(reg)).sized(200)}
    g = _edit(real_gds, tmp_path / "ladder21.gds", no_psdm)
    assert not ring.check(g, "ladder21")["passed"]


def test_device_outside_the_ring_fails(real_gds, tmp_path):
    def add(reg):
        bb = _ring_poly(reg).bbox()
        x, y = bb.left - 6000, bb.bottom
        return {"diff": reg["diff"] + db.Region(db.Box(x, y, x + 1000, y + 420)),
                "poly": reg["poly"] + db.Region(db.Box(x + 425, y - 130, x + 575, y + 550))}
    g = _edit(real_gds, tmp_path / "ladder21.gds", add)
    r = ring.check(g, "ladder21")
    assert not r["passed"] and r["outside"] >= 1 and "outside" in r["reason"]


def test_device_well_outside_the_ring_fails(real_gds, tmp_path):
    """An n-well that holds a gate reaching past the ring is a device region outside."""
    def grow(reg):
        bb = _ring_poly(reg).bbox()
        nw = reg["nwell"].interacting(reg["diff"] & reg["poly"])
        big = [p for p in nw.each()]
        p0 = max(big, key=lambda p: p.area())
        b = p0.bbox()
        return {"nwell": reg["nwell"] + db.Region(db.Box(b.left, b.bottom, bb.right + 3000, b.bottom + 2000))}
    g = _edit(real_gds, tmp_path / "ladder21.gds", grow)
    assert not ring.check(g, "ladder21")["passed"]


def test_uncontacted_stretch_fails(real_gds, tmp_path):
    def strip(reg):
        bb = _ring_poly(reg).bbox()
        side = db.Region(db.Box(bb.left, bb.bottom, bb.left + 1000, bb.top))
        return {"licon": reg["licon"] - side}
    g = _edit(real_gds, tmp_path / "ladder21.gds", strip)
    r = ring.check(g, "ladder21")
    assert not r["passed"] and "contacted" in r["reason"]


# The contact reach: every point of the ring lies within CONTACT_REACH of a contact in x
# and in y (the contacts grown by the reach with square corners). Along a side, a stretch
# of length 2 x reach between two contacts has its middle exactly at the reach.
@pytest.mark.parametrize("half,ok", [(ring.CONTACT_REACH, True), (ring.CONTACT_REACH + R.GRID, False)])
def test_contact_reach_at_and_just_past_its_limit(real_gds, tmp_path, half, ok):
    gap = int(round(2 * half / R.DBU))

    def stretch(reg):
        bb = _ring_poly(reg).bbox()
        w = int(round(R.GUARD_W / R.DBU))
        side = db.Region(db.Box(bb.left, bb.bottom, bb.left + w, bb.top))
        cons = sorted((p.bbox() for p in (reg["licon"] & side).each()), key=lambda b: b.bottom)
        c0 = min(cons, key=lambda b: abs(b.center().y - bb.center().y))
        # left-side contacts above c0 for 6 um removed, one put back `gap` above c0
        window = db.Box(bb.left, c0.top + 1, bb.left + w, c0.top + 6000)
        moved = c0.moved(0, gap + c0.height())
        lic = reg["licon"] - (reg["licon"] & side).interacting(db.Region(window)) + db.Region(moved)
        # every other stretch on the side stays well inside the reach
        left = sorted((p.bbox() for p in (lic & side).each()), key=lambda b: b.bottom)
        gaps = sorted(b.bottom - a.top for a, b in zip(left, left[1:]))
        assert gaps[-1] == gap and gaps[-2] < 2 * (ring.CONTACT_REACH / R.DBU) - 200
        return {"licon": lic}
    g = _edit(real_gds, tmp_path / "ladder21.gds", stretch)
    r = ring.check(g, "ladder21")
    assert r["passed"] is ok, r["reason"]
    if not ok:
        assert "not contacted everywhere" in r["reason"]


def test_ring_on_another_net_fails(real_gds):
    r = ring.check(real_gds, "ladder21", net="VMID")
    assert not r["passed"] and r["net"] == "VSS"


def test_ring_cut_off_from_vss_fails(real_gds, tmp_path):
    """Remove the ring's met1, li and contacts: the tap is then on no named net."""
    def isolate(reg):
        rp = db.Region(_ring_poly(reg)).sized(50)
        return {n: reg[n] - rp for n in ("met1", "mcon")}
    g = _edit(real_gds, tmp_path / "ladder21.gds", isolate)
    r = ring.check(g, "ladder21")
    assert not r["passed"] and "not VSS" in r["reason"]


def test_missing_gds_fails(tmp_path):
    r = ring.check(tmp_path / "none.gds", "ladder21")
    assert not r["passed"] and "missing" in r["reason"]
    assert ring.main(["--cell", "ladder21", "--gds", str(tmp_path / "none.gds"), "--out", str(tmp_path / "o")]) == 1
    assert json.loads((tmp_path / "o" / "ring.json").read_text())["passed"] is False


def test_garbled_gds_fails(real_gds, tmp_path):
    g = tmp_path / "ladder21.gds"
    data = real_gds.read_bytes()
    g.write_bytes(data[: len(data) // 3])
    r = ring.check(g, "ladder21")
    assert not r["passed"]
    g.write_bytes(b"not a layout at all\n" * 50)
    assert not ring.check(g, "ladder21")["passed"]


def test_wrong_top_cell_fails(real_gds):
    r = ring.check(real_gds, "nocell")
    assert not r["passed"] and "not in" in r["reason"]


def test_cell_without_devices_fails(tmp_path):
    from covast.layout import prims as P
    cv = P.Canvas()
    P.tap_ring(cv, db.Box(0, 0, 10000, 10000), 600, "p")
    g = tmp_path / "ladder21.gds"
    cv.write(g, "ladder21")
    r = ring.check(g, "ladder21")
    assert not r["passed"] and "nothing to guard" in r["reason"]
