"""The datasheet's pictures: the schematic (xschem SVG) and the layout (KLayout PNG), in batch."""
import os
import shutil
from pathlib import Path

import pytest

from covast_test_cases import path_without

from covast import paths
from covast import pictures as pic
from covast.layout import ladder21 as layout_mod

CELL = "ladder21"


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("COVAST_BUILD", str(tmp_path / "build"))
    return tmp_path / "build"


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    """The cell's GDS, drawn by its layout module into a private folder."""
    out = tmp_path_factory.mktemp("layout")
    assert layout_mod.main(["--out", str(out)]) == 0
    return out / f"{CELL}.gds"


def test_both_pictures_are_made_with_their_fixed_names(build, gds):
    got = pic.make_pictures(CELL, gds)
    assert got == [build / CELL / "pictures" / "schematic.svg", build / CELL / "pictures" / "layout.png"]
    svg = pic.check_svg(got[0], CELL)
    assert svg["paths"] > 100
    text = got[0].read_text()
    for name in ("VTOP", "VMID", "VSS", "XDRV_P1U", "S1A", "CFA["):
        assert name in text, name
    assert pic.png_size(got[1]) == pic.LAYOUT_SIZE


def test_old_pictures_are_deleted_first(build, gds):
    pic.make_pictures(CELL, gds)
    with pytest.raises(pic.PictureError):
        pic.layout_png(CELL, build / "none.gds")
    assert not (build / CELL / "pictures" / "layout.png").exists()
    with pytest.raises(pic.PictureError):
        pic.schematic_svg(CELL, build / "none.sch")
    assert not (build / CELL / "pictures" / "schematic.svg").exists()


def test_missing_or_garbled_gds_fails(build, tmp_path):
    with pytest.raises(pic.PictureError, match="does not exist"):
        pic.layout_png(CELL, tmp_path / "none.gds")
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"this is no GDS")
    with pytest.raises(pic.PictureError, match="cannot read"):
        pic.layout_png(CELL, bad)


def test_gds_without_the_cell_fails(build, gds, tmp_path):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    ly.cell(CELL).name = "other"
    other = tmp_path / "other.gds"
    ly.write(str(other))
    with pytest.raises(pic.PictureError, match="has no cell"):
        pic.layout_png(CELL, other)


def test_missing_schematic_or_symbol_fails(build, tmp_path):
    with pytest.raises(pic.PictureError, match="does not exist"):
        pic.schematic_svg(CELL, tmp_path / "none.sch")
    d = tmp_path / "cells" / CELL
    d.mkdir(parents=True)
    for f in list((paths.CELLS / CELL).glob("*.sch")) + list((paths.CELLS / CELL).glob("*.sym")):
        shutil.copy(f, d / f.name)
    shutil.copy(paths.CELLS / "xschemrc", d.parent / "xschemrc")
    assert pic.schematic_svg(CELL, d / f"{CELL}.sch", rcfile=d.parent / "xschemrc").is_file()
    (d / "ladder21_drv.sym").unlink()
    with pytest.raises(pic.PictureError, match="missing symbol"):
        pic.schematic_svg(CELL, d / f"{CELL}.sch", rcfile=d.parent / "xschemrc")
    with pytest.raises(pic.PictureError, match="settings .* do not exist"):
        pic.schematic_svg(CELL, rcfile=tmp_path / "none")


def test_svg_check_fails_on_garbled_files(tmp_path):
    p = tmp_path / "s.svg"
    with pytest.raises(pic.PictureError, match="was not written"):
        pic.check_svg(p, CELL)
    p.write_text("<svg xmlns='http://www.w3.org/2000/svg'><path d='M0 0L1 1'/>")
    with pytest.raises(pic.PictureError, match="does not parse"):
        pic.check_svg(p, CELL)
    p.write_text("<svg xmlns='http://www.w3.org/2000/svg'><text>ladder21</text></svg>")
    with pytest.raises(pic.PictureError, match="no drawn line"):
        pic.check_svg(p, CELL)
    p.write_text("<svg xmlns='http://www.w3.org/2000/svg'><path d='M0 0L1 1'/><text>other</text></svg>")
    with pytest.raises(pic.PictureError, match="appears nowhere"):
        pic.check_svg(p, CELL)
    p.write_text("<html><path d='M0 0L1 1'/><text>ladder21</text></html>")
    with pytest.raises(pic.PictureError, match="not svg"):
        pic.check_svg(p, CELL)
    p.write_text("<svg xmlns='http://www.w3.org/2000/svg'><path d='M0 0L1 1'/><text>ladder21</text></svg>")
    assert pic.check_svg(p, CELL)["paths"] == 1


def test_png_check_fails_on_other_files(tmp_path):
    p = tmp_path / "l.png"
    p.write_bytes(b"GIF89a" + bytes(40))
    with pytest.raises(pic.PictureError, match="not a PNG"):
        pic.png_size(p)


def test_missing_xschem_fails(build, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", path_without(tmp_path, "xschem"))
    with pytest.raises(pic.PictureError, match="xschem not found"):
        pic.schematic_svg(CELL)


def test_cli_exit_status(build, gds, tmp_path):
    assert pic.main(["--cell", CELL, "--gds", str(gds)]) == 0
    assert pic.main(["--cell", CELL, "--gds", str(tmp_path / "none.gds")]) == 1
