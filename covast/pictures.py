"""Pictures of a cell for its datasheet, made in batch: the schematic and the layout.

``python -m covast.pictures --cell CELL [--gds PATH] [--sch PATH]``

Writes, after deleting the old ones:

* ``build/<cell>/pictures/schematic.svg``: the cell's top schematic ``cells/<cell>/<cell>.sch``
  exported by xschem without a display (``xschem -n -x -q --svg --plotfile``). xschem's PNG
  export needs an X display; SVG does not. The project's ``cells/xschemrc`` (the kit's
  settings, then ``cells/`` as a symbol library) is read through a small rc
  file beside the picture that turns off ``zoom_full_center`` (with it, the export window
  is centred on the origin and free text of the drawing, such as its notes, falls outside)
  and picks the light colour scheme. The SVG must parse as XML with an ``svg`` root, hold
  drawn wires and the cell's title, and show no missing symbol.
* ``build/<cell>/pictures/layout.png``: the GDS (``build/<cell>/layout/<cell>.gds``, made by
  ``make layout``) drawn by KLayout's own renderer in batch (the klayout Python module's
  LayoutView, no display) with the kit's layer properties
  (``$PDK_ROOT/$PDK/libs.tech/klayout/tech/<pdk>.lyp``), all hierarchy levels, fitted.
  The PNG must carry its signature and the requested size, and the top cell must not be
  empty.

Any missing tool, input or output, or an output that fails its check, FAILS with a
message; the exit status is 0 only when both pictures are written and checked.
"""
from __future__ import annotations

import argparse
import struct
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

from covast import paths, xschem

SCHEMATIC = "schematic.svg"
LAYOUT = "layout.png"
LAYOUT_SIZE = (1600, 1200)   # pixels


class PictureError(RuntimeError):
    """A picture could not be made or does not pass its check."""


def pictures_dir(cell: str) -> Path:
    return paths.build_dir() / cell / "pictures"


# --------------------------------------------------------------------------- schematic
def check_svg(path: Path, cell: str) -> dict:
    """An xschem SVG that parses, shows wires and names the cell, with no missing symbol."""
    if not path.is_file() or path.stat().st_size == 0:
        raise PictureError(f"{path} was not written")
    text = path.read_text(errors="replace")
    try:
        root = ET.fromstring(text)
    except ET.ParseError as e:
        raise PictureError(f"{path.name} does not parse as XML: {e}") from None
    if not root.tag.endswith("svg"):
        raise PictureError(f"{path.name}: root element is {root.tag}, not svg")
    if "MISSING SYMBOL" in text.upper():
        raise PictureError(f"{path.name}: xschem drew a missing symbol (a symbol the schematic places was not found)")
    ns = "{http://www.w3.org/2000/svg}"
    n_path = sum(1 for _ in root.iter(f"{ns}path")) + sum(1 for _ in root.iter("path"))
    texts = " ".join("".join(t.itertext()) for t in list(root.iter(f"{ns}text")) + list(root.iter("text")))
    if n_path == 0:
        raise PictureError(f"{path.name}: no drawn line")
    if cell not in texts:
        raise PictureError(f"{path.name}: the cell's name {cell} appears nowhere in the drawing's text")
    return {"paths": n_path, "bytes": path.stat().st_size}


def schematic_svg(cell: str, sch: Path | None = None, out_dir: Path | None = None,
                  rcfile: Path | None = None) -> Path:
    sch = Path(sch) if sch else paths.CELLS / cell / f"{cell}.sch"
    out_dir = Path(out_dir) if out_dir else pictures_dir(cell)
    out = out_dir / SCHEMATIC
    out_dir.mkdir(parents=True, exist_ok=True)
    if out.exists():
        out.unlink()
    if not sch.is_file():
        raise PictureError(f"schematic {sch} does not exist")
    project_rc = Path(rcfile) if rcfile else xschem.project_rc()
    if not project_rc.is_file():
        raise PictureError(f"xschem settings {project_rc} do not exist")
    rc = out_dir / "xschemrc"
    rc.write_text(f"# written by covast.pictures: the project's rc, then the export's own settings\n"
                  f"source {{{project_rc.resolve()}}}\nset zoom_full_center 0\nset dark_colorscheme 0\n")
    try:
        xschem.run(["--svg", "--plotfile", out, sch], workdir=out_dir, log=out_dir / "xschem_svg.out.txt",
                   flags=("-n", "-x", "-q"), rcfile=rc, cwd=sch.parent)
    except xschem.XschemError as e:
        raise PictureError(str(e)) from None
    check_svg(out, cell)
    return out


# --------------------------------------------------------------------------- layout
def png_size(path: Path) -> tuple[int, int]:
    data = path.read_bytes()[:32]
    if len(data) < 24 or data[:8] != b"\x89PNG\r\n\x1a\n" or data[12:16] != b"IHDR":
        raise PictureError(f"{path.name} is not a PNG file")
    return struct.unpack(">II", data[16:24])


def kit_layer_properties() -> Path:
    pdk = paths.pdk_root()
    p = pdk / "libs.tech" / "klayout" / "tech" / f"{pdk.name}.lyp"
    if not p.is_file():
        raise PictureError(f"the kit's KLayout layer properties {p} are missing")
    return p


def layout_png(cell: str, gds: Path | None = None, out_dir: Path | None = None,
               size: tuple[int, int] = LAYOUT_SIZE) -> Path:
    gds = Path(gds) if gds else paths.build_dir() / cell / "layout" / f"{cell}.gds"
    out_dir = Path(out_dir) if out_dir else pictures_dir(cell)
    out = out_dir / LAYOUT
    out_dir.mkdir(parents=True, exist_ok=True)
    if out.exists():
        out.unlink()
    if not gds.is_file():
        raise PictureError(f"GDS {gds} does not exist (make layout)")
    lyp = kit_layer_properties()
    try:
        import klayout.db as kdb
        import klayout.lay as klay
    except ImportError as e:
        raise PictureError(f"the klayout Python module cannot be loaded: {e}") from None
    try:
        ly = kdb.Layout()
        ly.read(str(gds))
    except Exception as e:  # KLayout raises its own RuntimeError on a bad file
        raise PictureError(f"KLayout cannot read {gds.name}: {e}") from None
    top = ly.cell(cell)
    if top is None:
        raise PictureError(f"{gds.name} has no cell {cell}")
    if top.bbox().empty():
        raise PictureError(f"cell {cell} in {gds.name} is empty")
    view = klay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    cv = view.active_cellview()
    cv.cell = cv.layout().cell(cell)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(str(out), size[0], size[1])
    if not out.is_file():
        raise PictureError(f"KLayout wrote no {out}")
    got = png_size(out)
    if got != tuple(size):
        raise PictureError(f"{out.name} is {got[0]} x {got[1]} pixels, expected {size[0]} x {size[1]}")
    return out


def make_pictures(cell: str, gds: Path | None = None, sch: Path | None = None) -> list[Path]:
    return [schematic_svg(cell, sch), layout_png(cell, gds)]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m covast.pictures", description=__doc__.split("\n\n")[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--gds", type=Path)
    ap.add_argument("--sch", type=Path)
    a = ap.parse_args(argv)
    try:
        for p in make_pictures(a.cell, a.gds, a.sch):
            print(f"PICTURE OK {p}")
        return 0
    except (PictureError, RuntimeError, OSError) as e:
        print(f"PICTURES FAILED: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
