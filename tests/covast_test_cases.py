"""Shared builders of synthetic sign-off folders from tests/cases/spec (records and gate reports)."""
import os
import shutil
from pathlib import Path

CASES = Path(__file__).parent / "cases" / "spec"
RECORDS = CASES / "records"
REPORTS = CASES / "reports"
GATE_REPORTS = ("drc", "lvs", "ring", "devices_sch", "devices_pex")


def signed_off_build(build: Path, cell: str = "ladder21") -> Path:
    """build/<cell>/ with both views' synthetic records and every gate report passing."""
    base = Path(build) / cell
    for v in ("sch", "pex"):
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
