"""The one xschem runner (covast/xschem.py): a missing tool, kit settings or project settings
fails with a message naming it, never a silent pass; a run writes its log."""
from pathlib import Path

import pytest

from covast import paths
from covast import xschem


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(xschem.XschemError, match="xschem not found"):
        xschem.run(["--version"], workdir=tmp_path, log=tmp_path / "log.txt", timeout_s=30)


def test_missing_project_settings_fail(tmp_path):
    with pytest.raises(xschem.XschemError, match="settings .* do not exist"):
        xschem.run(["--version"], workdir=tmp_path, log=tmp_path / "log.txt", timeout_s=30,
                   rcfile=tmp_path / "absent_xschemrc")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises((xschem.XschemError, RuntimeError), match="nokit"):
        xschem.run(["--version"], workdir=tmp_path, log=tmp_path / "log.txt", timeout_s=30)


def test_a_run_writes_its_log(tmp_path):
    sch = paths.CELLS / "ladder21" / "ladder21.sch"
    proc = xschem.run(["-o", tmp_path, sch], workdir=tmp_path, log=tmp_path / "log.txt", timeout_s=120,
                      tcl="set top_is_subckt 1", cwd=sch.parent)
    log = (tmp_path / "log.txt").read_text()
    assert log.startswith("$ ") and f"exit {proc.returncode}" in log and "set undo_type memory" in log
    assert (tmp_path / "ladder21.spice").is_file()
