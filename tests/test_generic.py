"""One flow, any cell: no module in covast/ outside a cell's own sizing and layout modules
(covast/sizing/<cell>*.py, covast/layout/<cell>*.py) names a cell or one of its figures.
The names are read from the specification: every cell, and every figure its bench declares
(reported and auxiliary)."""
import re
from pathlib import Path

import pytest

from covast import paths
from covast import spec as S

PKG = paths.REPO / "covast"


def _names():
    spec = S.load_spec()
    cells = sorted(spec["cells"])
    figures = sorted({f["name"] for c in spec["cells"].values()
                      for f in list(c["bench"]["figures"]) + list(c["bench"]["aux"])})
    return cells, figures


CELLS, FIGURES = _names()


def _own(path: Path) -> bool:
    """A cell's own module: covast/sizing/<cell>*.py or covast/layout/<cell>*.py."""
    rel = path.relative_to(PKG)
    return len(rel.parts) == 2 and rel.parts[0] in ("sizing", "layout") and \
        any(rel.name.startswith(c) for c in CELLS)


GENERIC = sorted(p for p in PKG.rglob("*.py") if not _own(p))


def test_the_lists_are_not_empty():
    assert CELLS and FIGURES and GENERIC
    # the cell's own modules exist and are the only ones left out
    left_out = sorted(p.relative_to(PKG).as_posix() for p in PKG.rglob("*.py") if _own(p))
    assert left_out and all(re.fullmatch(r"(sizing|layout)/[a-z0-9_]+\.py", x) for x in left_out)


def offending(text: str) -> list:
    out = []
    for name in CELLS + FIGURES:
        for m in re.finditer(rf"(?<![A-Za-z0-9_]){re.escape(name)}(?![A-Za-z0-9_])", text):
            line = text.count("\n", 0, m.start()) + 1
            out.append(f"line {line}: {name}")
    return out


@pytest.mark.parametrize("module", GENERIC, ids=[p.relative_to(PKG).as_posix() for p in GENERIC])
def test_generic_module_names_no_cell_and_no_figure(module):
    bad = offending(module.read_text(encoding="utf-8"))
    assert not bad, f"{module.relative_to(paths.REPO)} names " + ", ".join(bad[:20])


def test_the_check_finds_a_planted_name():
    """The search itself: a cell name or a figure name in a line is found, a longer word that
    only contains one is not."""
    cell, fig = CELLS[0], FIGURES[0]
    assert offending(f"x = '{cell}'\n") == [f"line 1: {cell}"]
    assert offending(f"\n# the {fig} figure\n") == [f"line 2: {fig}"]
    assert offending(f"{cell}x = 1; y_{fig} = 2\n") == []
