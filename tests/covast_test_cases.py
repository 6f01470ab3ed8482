"""Shared builders of synthetic sign-off folders from tests/cases/spec (records and gate reports)."""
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
