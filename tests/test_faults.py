"""Planted faults: every patch of the fault lists, applied to a copy, must fail its gate.

The lists are tests/faults/faults.yaml and one tests/faults/<cell>_faults.yaml per cell that
keeps its own (each holding `faults:` in the same form); a fault's cell is the cell whose
section of the specification lists it, and the gate's make target runs with CELL=<that cell>.
The lists are fixed and run whole on every CI run. Each patch is applied to a copy of
the project (the files git tracks plus untracked files it does not ignore), the gate's
make target runs on the copy with its own build folder, and the test passes only when
the target exits non-zero AND its output carries the expected reason (so a fault
caught for the wrong reason, e.g. a crash, does not count). The unpatched design
passing the same gates is covered by tests/test_signoff.py.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from covast import citime, paths
from covast import spec as spec_mod

FAULTS = paths.REPO / "tests" / "faults"
# the specification names the gate that must fail each fault; this is its make target
TARGETS = {"spec": "sim", "spec_pex": "pex", "lvs": "lvs", "drc": "drc", "ring": "ring", "devices_sch": "devices-sch"}


FAULT_KEYS = {"id", "patch", "gate", "expect"}
FAULT_OPTIONAL = {"vars"}


def fault_files() -> list[Path]:
    """tests/faults/faults.yaml and every tests/faults/<cell>_faults.yaml, in name order."""
    return [FAULTS / "faults.yaml"] + sorted(FAULTS.glob("*_faults.yaml"))


def fault_list():
    """Every planted fault of every list, each with the list it came from ("file"). A fault
    given twice, a list without `faults:`, or an entry with an unknown or missing key fails."""
    out, seen = [], {}
    for f in fault_files():
        doc = spec_mod.strict_yaml(f.read_text(), f.name)
        assert isinstance(doc, dict) and set(doc) == {"faults"} and isinstance(doc["faults"], list), \
            f"{f.name}: expected one key, faults: [...]"
        for e in doc["faults"]:
            assert isinstance(e, dict) and FAULT_KEYS <= set(e) <= FAULT_KEYS | FAULT_OPTIONAL, \
                f"{f.name}: fault entry {e!r} needs {sorted(FAULT_KEYS)} (and may have vars)"
            assert e["id"] not in seen, f"fault {e['id']} is listed in {seen.get(e['id'])} and {f.name}"
            seen[e["id"]] = f.name
            out.append(dict(e, file=f.name))
    return out


def fault_cell(fault_id: str, spec: dict | None = None) -> str:
    """The cell whose specification section lists the fault."""
    spec = spec if spec is not None else spec_mod.load_spec()
    cells = [c for c, sec in spec["cells"].items() if any(f["id"] == fault_id for f in sec["faults"])]
    assert len(cells) == 1, f"fault {fault_id} is listed by cells {cells}"
    return cells[0]


def copy_project(dst: Path) -> Path:
    """The project as git sees it (tracked + untracked not ignored), without build output."""
    out = subprocess.run(["git", "ls-files", "-co", "--exclude-standard", "-z"], cwd=paths.REPO,
                         capture_output=True, check=True).stdout.decode().split("\0")
    repo = dst / "repo"
    for rel in filter(None, out):
        src = paths.REPO / rel
        if not src.is_file():
            continue      # deleted in the work tree
        d = repo / rel
        d.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(src, d)
    return repo


def apply_patch(repo: Path, patch: Path):
    head = patch.read_text().splitlines()[:5]
    assert any("deliberate test bug" in h.lower() for h in head), \
        f"{patch.name}: its first lines must say it is a deliberate test bug"
    for args in (["--dry-run"], []):
        p = subprocess.run(["patch", "-p1", "--forward", "--batch", *args, "-i", str(patch)],
                           cwd=repo, capture_output=True, text=True)
        assert p.returncode == 0, f"{patch.name} does not apply to the project:\n{p.stdout}{p.stderr}"


def run_gate(repo: Path, build: Path, target: str, variables: dict | None = None,
             cell: str | None = None) -> subprocess.CompletedProcess:
    env = dict(os.environ)
    env.pop("COVAST_BUILD", None)
    extra = [f"{k}={v}" for k, v in (variables or {}).items()]
    if cell is not None:
        extra.insert(0, f"CELL={cell}")
    return subprocess.run(["make", "-C", str(repo), target, f"PY={sys.executable}", f"BUILD={build}",
                           "JOBS=2", *extra], capture_output=True, text=True, env=env,
                          stdin=subprocess.DEVNULL, timeout=3600)


def test_fault_list_equals_the_specification():
    """The lists hold exactly the faults the specification's cells give as built, each with the
    specification's gate; a cell's own list holds only that cell's faults."""
    spec = spec_mod.load_spec()
    ids = [f["id"] for f in fault_list()]
    assert len(ids) == len(set(ids))
    spec_gate = {f["id"]: f["must_fail"] for sec in spec["cells"].values() for f in sec["faults"]
                 if f["status"] == "built"}
    assert sorted(ids) == sorted(spec_gate), "the fault lists and the specification's built faults differ"
    for f in fault_list():
        assert f["gate"] == spec_gate[f["id"]], f"{f['id']}: gate differs from the specification's"
        assert (FAULTS / f["patch"]).is_file(), f"{f['patch']} missing"
        assert f["gate"] in TARGETS
        cell = fault_cell(f["id"], spec)
        if f["file"] != "faults.yaml":
            assert f["file"] == f"{cell}_faults.yaml", f"{f['id']} is a fault of {cell}, listed in {f['file']}"


def test_a_cells_own_list_is_read(tmp_path, monkeypatch):
    """A <cell>_faults.yaml beside faults.yaml is part of the list; a fault given in both fails."""
    import shutil
    d = tmp_path / "faults"
    shutil.copytree(FAULTS, d)
    monkeypatch.setattr(sys.modules[__name__], "FAULTS", d)
    first = fault_list()[0]
    extra = {k: v for k, v in first.items() if k != "file"}
    import yaml
    (d / "other_faults.yaml").write_text(yaml.safe_dump({"faults": [dict(extra, id="other_fault")]}))
    listed = [(f["id"], f["file"]) for f in fault_list()]
    assert ("other_fault", "other_faults.yaml") in listed and len(listed) == len(set(listed))
    (d / "other_faults.yaml").write_text(yaml.safe_dump({"faults": [extra]}))
    with pytest.raises(AssertionError, match="is listed in faults.yaml and other_faults.yaml"):
        fault_list()


@pytest.mark.parametrize("fault", fault_list(), ids=lambda f: f["id"])
def test_planted_fault_fails_its_gate(fault, tmp_path):
    t0 = time.monotonic()
    cell = fault_cell(fault["id"])
    repo = copy_project(tmp_path)
    apply_patch(repo, FAULTS / fault["patch"])
    res = run_gate(repo, tmp_path / "build", TARGETS[fault["gate"]], fault.get("vars"), cell)
    citime.record(cell, f"fault {fault['id']}", time.monotonic() - t0)
    out = res.stdout + res.stderr
    (tmp_path / "gate_output.txt").write_text(out)
    assert res.returncode != 0, f"{fault['id']}: gate {fault['gate']} passed the fault:\n{out[-3000:]}"
    assert re.search(fault["expect"], out, re.M), \
        f"{fault['id']}: gate failed, but not with /{fault['expect']}/:\n{out[-3000:]}"
