"""One flow, any cell: no module in covast/ outside a cell's own sizing, layout and bench modules
(covast/sizing/<cell>*.py, covast/layout/<cell>*.py, covast/benches/<cell>*.py) names a cell or
one of its figures. The names are read from the specification (its file and the cell fragments):
every cell, and every figure its bench declares (reported and auxiliary)."""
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
                      for f in list(c["bench"]["figures"]) + list(c["bench"].get("aux", []))})
    return cells, figures


CELLS, FIGURES = _names()


def _own(path: Path) -> bool:
    """A cell's own module: covast/sizing/<cell>*.py, covast/layout/<cell>*.py or covast/benches/<cell>*.py."""
    rel = path.relative_to(PKG)
    return len(rel.parts) == 2 and rel.parts[0] in ("sizing", "layout", "benches") and \
        any(rel.name.startswith(c) for c in CELLS)


GENERIC = sorted(p for p in PKG.rglob("*.py") if not _own(p))


def test_the_lists_are_not_empty():
    assert CELLS and FIGURES and GENERIC
    # the cell's own modules exist and are the only ones left out
    left_out = sorted(p.relative_to(PKG).as_posix() for p in PKG.rglob("*.py") if _own(p))
    assert left_out and all(re.fullmatch(r"(sizing|layout|benches)/[a-z0-9_]+\.py", x) for x in left_out)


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


# --------------------------------------------------------------------------- make's dependency lists
def _would_remake(target_file, changed, tmp_path):
    """make's dry run with `changed` taken as newer than everything (-W): does it remake
    target_file? The target is made to exist and to be newer than every real input first."""
    import os
    import subprocess
    import time
    build = tmp_path / "build"
    out = build / "ladder21" / target_file
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("stand-in\n")
    later = time.time() + 3600
    os.utime(out, (later, later))
    cmd = ["make", "-n", "-C", str(paths.REPO), f"BUILD={build}", "CELL=ladder21"]
    if changed:
        cmd += ["-W", changed]
    goal = {"layout/ladder21.gds": "layout", "netlist/ladder21.spice": "netlist"}[target_file]
    r = subprocess.run(cmd + [goal], capture_output=True, text=True, timeout=60, stdin=subprocess.DEVNULL)
    assert r.returncode == 0, r.stderr
    return f"covast.{'layout' if goal == 'layout' else 'sim.netlist'}" in r.stdout


@pytest.mark.parametrize("changed", ["covast/sizing/ladder21.py", "covast/sizing/devchar.py", "covast/paths.py",
                                     "covast/layout/prims.py", "covast/layout/rules.py", "covast/layout/ladder21.py",
                                     "cells/ladder21/sizing.json"])
def test_a_changed_input_remakes_the_gds(tmp_path, changed):
    assert not _would_remake("layout/ladder21.gds", None, tmp_path)
    assert _would_remake("layout/ladder21.gds", changed, tmp_path)


@pytest.mark.parametrize("changed", ["covast/sizing/ladder21.py", "covast/paths.py", "covast/sim/netlist.py",
                                     "cells/ladder21/ladder21.sch", "cells/ladder21/ladder21.sym",
                                     "cells/ladder21/sizing.json"])
def test_a_changed_input_remakes_the_netlist(tmp_path, changed):
    assert not _would_remake("netlist/ladder21.spice", None, tmp_path)
    assert _would_remake("netlist/ladder21.spice", changed, tmp_path)


# --------------------------------------------------------------------------- make reads the cell's set
def _dry(*args):
    import os
    import subprocess
    env = dict(os.environ)
    env.pop("CORNERS", None)
    return subprocess.run(["make", "-n", "-C", str(paths.REPO), *args], capture_output=True, text=True,
                          timeout=60, stdin=subprocess.DEVNULL, env=env)


def test_make_takes_the_cells_corner_set_unless_given():
    spec = S.load_spec()
    for cell in CELLS:
        r = _dry("sim", f"CELL={cell}")
        assert r.returncode == 0, r.stderr
        assert f"--cell {cell} --view sch --corners {spec['cells'][cell]['corners']} " in r.stdout
    r = _dry("sim", f"CELL={CELLS[0]}", "CORNERS=ci_short")
    assert "--corners ci_short " in r.stdout


def test_make_of_a_cell_the_specification_lacks_fails():
    r = _dry("sim", "CELL=nocell")
    assert r.returncode != 0
