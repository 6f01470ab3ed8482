"""Layout of ladder21: what the generator draws matches the sizing, the pins are real pins,
the isolated p-well gives its nMOS the body VMID, and bad sizings are refused."""
from __future__ import annotations

import collections
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from klayout import db

from covast import paths
from covast.layout import ladder21 as L
from covast.layout import prims as P
from covast.layout import rules as R

CASES = Path(__file__).parent / "cases" / "phys"
SIZING = paths.CELLS / "ladder21" / "sizing.json"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout")
    assert L.main(["--sizing", str(SIZING), "--out", str(out)]) == 0
    return out


def _read(gds: Path):
    ly = db.Layout()
    ly.read(str(gds))
    return ly, ly.cell("ladder21")


def _reg(ly, top, ld) -> db.Region:
    return db.Region(top.begin_shapes_rec(ly.layer(*ld))).merged()


def _gates(ly, top) -> collections.Counter:
    """(L, W) of every gate: poly runs up, diff across, so x is L and y is W."""
    g = _reg(ly, top, R.LAYERS["diff"]) & _reg(ly, top, R.LAYERS["poly"])
    out = collections.Counter()
    for p in g.each():
        assert p.is_box()
        b = p.bbox()
        out[(round(b.width() * R.DBU, 3), round(b.height() * R.DBU, 3))] += 1
    return out


def _expected_gates(s: dict) -> collections.Counter:
    exp = collections.Counter()
    for k, d in s["devices"].items():
        n = 2 if k.startswith("S") else 4        # S?A/S?B; an inverter class in four chains
        exp[(round(d["L"], 3), round(d["w_finger"], 3))] += n * d["nf"]
    return exp


def _capms(ly, top) -> collections.Counter:
    out = collections.Counter()
    for p in _reg(ly, top, R.LAYERS["capm"]).each():
        assert p.is_box()
        b = p.bbox()
        out[(round(b.width() * R.DBU, 3), round(b.height() * R.DBU, 3))] += 1
    return out


# --------------------------------------------------------------------------- outputs
def test_writes_gds_and_area(built):
    gds, area = built / "ladder21.gds", built / "area.json"
    assert gds.is_file() and area.is_file()
    ly, top = _read(gds)
    assert top is not None and [c.name for c in ly.top_cells()] == ["ladder21"]
    a = json.loads(area.read_text())
    bb = top.dbbox()
    assert a["bbox_um"] == pytest.approx([bb.left, bb.bottom, bb.right, bb.top], abs=1e-6)
    assert a["area_um2"] == pytest.approx(bb.width() * bb.height(), rel=1e-9)
    assert a["command"].startswith("python -m covast.layout.ladder21") and isinstance(a["commit"], str)


def test_pins_are_labels_on_purpose_16_over_drawn_metal(built):
    ly, top = _read(built / "ladder21.gds")
    seen = []
    for metal, (l, d) in R.PIN_LAYERS.items():
        li = ly.find_layer(l, d)
        if li is None:
            continue
        shapes = db.Region(top.shapes(li))
        drawn = _reg(ly, top, R.LAYERS[metal])
        for sh in top.shapes(li).each():
            if not sh.is_text():
                continue
            t = sh.text
            pt = db.Point(t.x, t.y)
            pin = [p for p in shapes.each() if p.inside(pt)]
            assert pin, f"label {t.string} not over a purpose-16 shape"
            assert (db.Region(pin[0]) - drawn).is_empty(), f"pin {t.string} not over drawn {metal}"
            seen.append(t.string)
    assert sorted(seen) == sorted(L.PORTS)


def test_gates_match_the_sizing(built):
    ly, top = _read(built / "ladder21.gds")
    s = L.load_sizing(SIZING)
    assert _gates(ly, top) == _expected_gates(s)


def test_mim_units_match_the_sizing(built):
    ly, top = _read(built / "ladder21.gds")
    s = L.load_sizing(SIZING)
    exp = collections.Counter()
    for cls in ("CF", "CD"):
        c = s["caps"][cls]
        exp[(c["W"], c["L"])] += 2 * c["count"]       # CFA, CFB / CDU, CDL
    assert _capms(ly, top) == exp


def test_layers_are_the_kit_layers_only(built):
    ly, top = _read(built / "ladder21.gds")
    allowed = set(R.LAYERS.values()) | set(R.PIN_LAYERS.values()) | set(P.LABEL_LAYERS.values())
    used = {(ly.get_info(li).layer, ly.get_info(li).datatype) for li in ly.layer_indexes()
            if not top.bbox_per_layer(li).empty()}
    assert used <= allowed


@pytest.mark.parametrize("case", ["sizing_odd.json", "sizing_small.json"])
def test_other_sizings_draw_what_they_say(case):
    s = L.load_sizing(CASES / case)
    cv, info = L.build(s)
    ly = cv.to_layout("ladder21")
    top = ly.cell("ladder21")
    assert _gates(ly, top) == _expected_gates(s)
    exp = collections.Counter()
    for cls in ("CF", "CD"):
        c = s["caps"][cls]
        exp[(c["W"], c["L"])] += 2 * c["count"]
    assert _capms(ly, top) == exp


def test_layout_is_deterministic():
    s = L.load_sizing(SIZING)
    a, _ = L.build(s)
    b, _ = L.build(s)
    for k in R.LAYERS:
        assert (a.reg[k] ^ b.reg[k]).is_empty(), k


# --------------------------------------------------------------------------- extraction
def test_isolated_pwell_gives_body_vmid_and_ports_are_in_order(built, tmp_path):
    """Magic's extraction: nMOS in the deep n-well get body VMID, substrate nMOS VSS,
    every pMOS the body of its source; the extracted ports come in the schematic's order."""
    magic = shutil.which("magic")
    assert magic, "magic not on PATH"
    rc = paths.pdk_root() / "libs.tech" / "magic" / "sky130A.magicrc"
    spice = tmp_path / "lay.spice"
    tcl = tmp_path / "ext.tcl"
    tcl.write_text(f"""gds read {{{built / 'ladder21.gds'}}}
magic::load ladder21
select top cell
extract all
ext2spice lvs
ext2spice subcircuit top on
ext2spice -o {{{spice}}}
puts COVAST_EXT_END
exit 0
""")
    p = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)], cwd=tmp_path,
                       stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    assert "COVAST_EXT_END" in p.stdout, p.stdout[-2000:]
    text = spice.read_text()
    sub = re.search(r"^\.subckt ladder21 (.*)$", text, re.M)
    assert sub and sub.group(1).split() == L.PORTS
    s = L.load_sizing(SIZING)["devices"]
    bodies = collections.Counter()
    for line in text.splitlines():
        f = line.split()
        if len(f) < 6 or not f[0].startswith("X") or "_01v8" not in f[5]:
            continue
        d, g, src, b, model = f[1], f[2], f[3], f[4], f[5]
        rails = {d, src} & {"VTOP", "VMID", "VSS"}
        assert len(rails) <= 1, line
        if rails:
            assert b == rails.pop(), line
        bodies[(model.split("__")[1], b)] += 1
    upper_n = 2 * s["S3"]["nf"] + 2 * (s["INV1N"]["nf"] + s["INV2N"]["nf"])
    assert bodies[("nfet_01v8", "VMID")] == upper_n
    assert bodies[("nfet_01v8", "VSS")] == 2 * s["S4"]["nf"] + 2 * (s["INV1N"]["nf"] + s["INV2N"]["nf"])
    assert bodies[("pfet_01v8", "VTOP")] == 2 * s["S1"]["nf"] + 2 * (s["INV1P"]["nf"] + s["INV2P"]["nf"])
    assert bodies[("pfet_01v8", "VMID")] == 2 * s["S2"]["nf"] + 2 * (s["INV1P"]["nf"] + s["INV2P"]["nf"])


# --------------------------------------------------------------------------- refusals
def _bad(tmp_path, change) -> Path:
    s = json.loads(SIZING.read_text())
    change(s)
    p = tmp_path / "sizing.json"
    p.write_text(json.dumps(s))
    return p


@pytest.mark.parametrize("change", [
    lambda s: s["devices"]["S3"].update(model="sky130_fd_pr__pfet_01v8"),
    lambda s: s["devices"].pop("INV2P"),
    lambda s: s["devices"].update(S5=dict(s["devices"]["S1"])),
    lambda s: s["devices"]["S1"].update(nf=0),
    lambda s: s["devices"]["S1"].update(fingers=2),
    lambda s: s["caps"]["CF"].update(count=0),
    lambda s: s["caps"]["CD"].update(model="sky130_fd_pr__cap_mim_m3_2"),
    lambda s: s.update(cell="other"),
], ids=["model", "missing", "unknown", "nf0", "extra-key", "count0", "cap-model", "cell"])
def test_bad_sizing_is_refused(tmp_path, change):
    with pytest.raises(L.SizingError):
        L.load_sizing(_bad(tmp_path, change))
    out = tmp_path / "out"
    assert L.main(["--sizing", str(_bad(tmp_path, change)), "--out", str(out)]) == 1
    assert not (out / "ladder21.gds").exists()


@pytest.mark.parametrize("change", [
    lambda s: s["devices"]["INV1N"].update(w_finger=0.40),     # below diff/tap.2
    lambda s: s["devices"]["S1"].update(L=0.152),              # off the grid
    lambda s: s["devices"]["S2"].update(L=0.10),               # below poly.1a
    lambda s: s["caps"]["CD"].update(W=0.8),                   # below capm.1
], ids=["narrow", "offgrid", "short-L", "tiny-cap"])
def test_sizes_the_rules_forbid_are_refused(tmp_path, change):
    s = L.load_sizing(_bad(tmp_path, change))
    with pytest.raises(P.LayoutError):
        L.build(s)


def test_primitives_refuse_to_break_rules():
    cv = P.Canvas()
    hole = db.Box(0, 0, 4000, 4000)
    with pytest.raises(P.LayoutError):
        P.deep_nwell(cv, hole, hole, P.nm(R.DNWELL_ENC_NWELL_HOLE) - 5)
    with pytest.raises(P.LayoutError):
        P.mim_array(cv, 0, 0, 2, 0, 5.0, 5.0)
    with pytest.raises(P.LayoutError):
        P.cut_array(cv, "via", db.Box(0, 0, 200, 200), P.nm(R.M1_ENC_VIA), P.nm(R.M1_ENC_VIA))


def test_rule_values_are_on_the_grid():
    g = round(R.GRID / R.DBU)
    for k, v in vars(R).items():
        if k.isupper() and isinstance(v, float) and k not in ("GRID", "DBU", "TAP_AREA", "LI_AREA",
                                                              "M1_AREA", "M2_AREA", "M3_AREA", "M4_AREA"):
            assert round(v / R.DBU) % g == 0, k
