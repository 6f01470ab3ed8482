"""Planted faults: every patch of tests/faults/faults.yaml, applied to a copy, must fail its gate.

The list is fixed and runs whole on every CI run. Each patch is applied to a copy of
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


def fault_list():
    doc = spec_mod.strict_yaml((FAULTS / "faults.yaml").read_text(), "faults.yaml")
    return doc["faults"]


def fault_cell(fault_id: str) -> str:
    """The cell whose specification section lists the fault."""
    spec = spec_mod.load_spec()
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


def run_gate(repo: Path, build: Path, target: str, variables: dict | None = None) -> subprocess.CompletedProcess:
    env = dict(os.environ)
    env.pop("COVAST_BUILD", None)
    extra = [f"{k}={v}" for k, v in (variables or {}).items()]
    return subprocess.run(["make", "-C", str(repo), target, f"PY={sys.executable}", f"BUILD={build}",
                           "JOBS=2", *extra], capture_output=True, text=True, env=env,
                          stdin=subprocess.DEVNULL, timeout=3600)


def test_fault_list_equals_the_specification():
    spec = spec_mod.load_spec()
    ids = [f["id"] for f in fault_list()]
    assert len(ids) == len(set(ids))
    cell = spec["cells"]["ladder21"]
    spec_gate = {f["id"]: f["must_fail"] for f in cell["faults"]}
    assert sorted(ids) == sorted(spec_gate)
    for f in fault_list():
        assert f["gate"] == spec_gate[f["id"]], f"{f['id']}: gate differs from the specification's"
        assert (FAULTS / f["patch"]).is_file(), f"{f['patch']} missing"
        assert f["gate"] in TARGETS


@pytest.mark.parametrize("fault", fault_list(), ids=lambda f: f["id"])
def test_planted_fault_fails_its_gate(fault, tmp_path):
    t0 = time.monotonic()
    repo = copy_project(tmp_path)
    apply_patch(repo, FAULTS / fault["patch"])
    res = run_gate(repo, tmp_path / "build", TARGETS[fault["gate"]], fault.get("vars"))
    citime.record(fault_cell(fault["id"]), f"fault {fault['id']}", time.monotonic() - t0)
    out = res.stdout + res.stderr
    (tmp_path / "gate_output.txt").write_text(out)
    assert res.returncode != 0, f"{fault['id']}: gate {fault['gate']} passed the fault:\n{out[-3000:]}"
    assert re.search(fault["expect"], out, re.M), \
        f"{fault['id']}: gate failed, but not with /{fault['expect']}/:\n{out[-3000:]}"
