"""Shared builders of synthetic sign-off folders from tests/cases/spec (records and gate reports)."""
import os
import shutil
from pathlib import Path

CASES = Path(__file__).parent / "cases" / "spec"
RECORDS = CASES / "records"
REPORTS = CASES / "reports"
GATE_REPORTS = ("drc", "lvs", "ring", "devices_sch", "devices_pex")


# The cells CI signs off in full (tests/test_signoff.py runs `make signoff` for each). A cell
# is added here when it lands; a listed cell the specification or the repository does not hold
# FAILS (signoff_cells), it is never skipped.
SIGNOFF_CELLS = ["ladder21", "clkcmp"]


def signoff_cells(spec=None) -> list:
    """SIGNOFF_CELLS, each checked to be a cell of the specification with its folder cells/<cell>/
    (a missing one raises AssertionError naming it)."""
    from covast import paths
    from covast import spec as spec_mod
    spec = spec if spec is not None else spec_mod.load_spec()
    assert SIGNOFF_CELLS, "no cell to sign off in CI"
    for cell in SIGNOFF_CELLS:
        assert cell in spec["cells"], f"cell {cell} is listed to sign off in CI but the specification has no such cell"
        assert (paths.CELLS / cell).is_dir(), f"cell {cell} is listed to sign off in CI but cells/{cell}/ is missing"
    return list(SIGNOFF_CELLS)


def signed_off_build(build: Path, cell: str = "ladder21", views=None) -> Path:
    """build/<cell>/ with the synthetic records of every view (tests/cases/spec/records/
    <cell>_<view>.json; views default to the cell's views in the specification) and every gate
    report passing. A cell without its synthetic records fails (FileNotFoundError)."""
    base = Path(build) / cell
    if views is None:
        from covast import spec as spec_mod
        views = spec_mod.load_spec()["cells"][cell]["views"]
    for v in views:
        (base / v).mkdir(parents=True)
        shutil.copy(RECORDS / f"{cell}_{v}.json", base / v / "results.json")
    (base / "signoff").mkdir()
    for g in GATE_REPORTS:
        shutil.copy(REPORTS / f"{g}.json", base / "signoff" / f"{g}.json")
    # the extraction's summary (the pex gate's report: passed, R+C view)
    shutil.copy(RECORDS / "pex_signoff.json", base / "signoff" / "pex.json")
    return base


def path_without(folder: Path, name: str) -> str:
    """A PATH with every tool of the current one except `name` (links to the others in
    folder/bin, the folders that do not hold `name` kept as they are)."""
    bindir = Path(folder) / "bin"
    bindir.mkdir()
    dirs = []
    for d in os.environ["PATH"].split(os.pathsep):
        if d and Path(d).is_dir() and (Path(d) / name).exists():
            for f in Path(d).iterdir():
                if f.name != name and not (bindir / f.name).exists():
                    (bindir / f.name).symlink_to(f)
        elif d:
            dirs.append(d)
    path = os.pathsep.join([str(bindir)] + dirs)
    assert shutil.which(name, path=path) is None
    return path


# --------------------------------------------------------------------------- a script cell
SCRIPT_CASES = CASES / "script"
TEST_CELL = "tcell"
# the test cell's item, added to a copy of the specification
TEST_CELL_ITEM = ("  - id: m1.controller\n",
                  "  - id: m1.test_cell\n    group: m1_block\n    name: \"a cell of the tests\"\n"
                  "    status: by_signoff\n    cell: tcell\n  - id: m1.controller\n")


def script_cell_spec(folder: Path, fragment: str | None = None) -> Path:
    """folder/covast.yaml: a copy of the specification holding the test cell's item, with the
    real cell fragments and the test cell's fragment (tests/cases/spec/script/tcell.yaml, or
    `fragment`) in folder/cells/. Returns the file's path (load it with covast.spec.load_spec)."""
    from covast import paths
    from covast import spec as spec_mod
    text = (paths.SPEC_DIR / "covast.yaml").read_text(encoding="utf-8")
    old, new = TEST_CELL_ITEM
    assert text.count(old) == 1
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    p = folder / "covast.yaml"
    p.write_text(text.replace(old, new), encoding="utf-8")
    cells = folder / spec_mod.CELLS_SUBDIR
    real = paths.SPEC_DIR / spec_mod.CELLS_SUBDIR
    if real.is_dir():
        shutil.copytree(real, cells)
    cells.mkdir(exist_ok=True)
    frag = fragment if fragment is not None else (SCRIPT_CASES / "tcell.yaml").read_text(encoding="utf-8")
    (cells / "tcell.yaml").write_text(frag, encoding="utf-8")
    return p


def script_records(view: str) -> dict:
    """Passing synthetic records of the test cell on one view: every record its bench owes
    (the Monte Carlo case at mc_tt_27, the decision case at the three ci_short corners, the
    settling case at ss_m40), with unequal figures."""
    dec = {"tt_27": (1.0e-9, 1.18), "ss_m40": (1.6e-9, 1.12), "ff_125": (0.7e-9, 1.21)}
    recs = [{"corner": "mc_tt_27", "case": "err_mc", "rc_corner": "nominal", "status": "ok", "reason": "",
             "figures": {"err_3sig": 3.1e-3, "thr_err": 18.5e-3, "n_draws": 32}}]
    for corner, (d, v) in dec.items():
        recs.append({"corner": corner, "case": "decision", "rc_corner": "nominal", "status": "ok", "reason": "",
                     "figures": {"delay": d, "v_out_high": v}})
    recs.append({"corner": "ss_m40", "case": "settle", "rc_corner": "hrhc", "status": "ok", "reason": "",
                 "figures": {"delay": 1.8e-9}})
    return {"cell": "tcell", "view": view, "command": f"python -m covast.sim.run --cell tcell --view {view} "
            f"--corners ci_short", "commit": "0" * 40, "records": recs}
