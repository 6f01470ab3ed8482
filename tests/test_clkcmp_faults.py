"""Planted faults of the clocked comparator: every tests/faults/clkcmp_*.patch, applied to a copy of
the project, must fail its gate for its own reason (and the unpatched copy passes the same gates:
tests/test_clkcmp.py::test_layout_gates_pass).

Each fault's gate is the one spec/cells/clkcmp.yaml names (faults: must_fail). The LVS gate runs
through covast.signoff.lvs.lvs with the specification's port list of this cell (read here from
spec/cells/clkcmp.yaml: `make lvs CELL=clkcmp` needs the specification loader to merge spec/cells/,
which the flow's files do not do yet); the DRC gate is `make drc CELL=clkcmp`.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from covast import paths
from covast import spec as spec_mod

FAULTS = paths.REPO / "tests" / "faults"
SPEC_FILE = paths.REPO / "spec" / "cells" / "clkcmp.yaml"

# patch -> (gate, regular expression the gate's output must match)
EXPECT = {
    "clkcmp_latch_half_width_layout.patch": ("lvs", r"^LVS FAIL .*netgen: .*(property errors|Property errors)"),
    "clkcmp_w_past_tolerance.patch": ("lvs", r"^LVS FAIL .*netgen: .*(property errors|Property errors)"),
    "clkcmp_ports_swapped.patch": ("lvs", r"^LVS FAIL .*port_order: "),
    "clkcmp_net_shorted.patch": ("lvs", r"^LVS FAIL .*netgen: .*(Netlists do not match|do not match)"),
    "clkcmp_net_opened.patch": ("lvs", r"^LVS FAIL .*netgen: .*(Netlists do not match|do not match)"),
    "clkcmp_spacing_cut.patch": ("drc", r"^  klayout +\d+  m3\.2$"),
}

LVS_SNIPPET = """
import sys
from covast.signoff import lvs
r = lvs.lvs('clkcmp', ports=sys.argv[1].split(','))
print(('LVS PASS ' if r['passed'] else 'LVS FAIL ') + str(r['reason']))
sys.exit(0 if r['passed'] else 1)
"""


def spec_faults() -> dict:
    doc = spec_mod.strict_yaml(SPEC_FILE.read_text(), str(SPEC_FILE))["clkcmp"]
    return {f"{f['id']}.patch": f for f in doc["faults"]}, [p["name"] for p in doc["ports"]]


def copy_project(dst: Path) -> Path:
    out = subprocess.run(["git", "ls-files", "-co", "--exclude-standard", "-z"], cwd=paths.REPO,
                         capture_output=True, check=True).stdout.decode().split("\0")
    repo = dst / "repo"
    for rel in filter(None, out):
        src = paths.REPO / rel
        if src.is_file():
            d = repo / rel
            d.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, d)
    venv = paths.REPO / ".venv"
    if venv.exists():
        (repo / ".venv").symlink_to(venv)
    return repo


def apply_patch(repo: Path, patch: Path):
    head = patch.read_text().splitlines()[:3]
    assert any("deliberate test bug" in h.lower() for h in head), f"{patch.name}: not marked as a deliberate test bug"
    p = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)], cwd=repo,
                       capture_output=True, text=True)
    assert p.returncode == 0, f"{patch.name} does not apply:\n{p.stdout}{p.stderr}"


def run_gate(repo: Path, build: Path, gate: str, ports: list) -> subprocess.CompletedProcess:
    env = dict(os.environ, COVAST_BUILD=str(build))
    steps = [[sys.executable, "-m", "covast.sim.netlist", "--cell", "clkcmp"],
             [sys.executable, "-m", "covast.layout.clkcmp"]]
    outs = []
    for cmd in steps:
        p = subprocess.run(cmd, cwd=repo, env=env, capture_output=True, text=True, timeout=900,
                           stdin=subprocess.DEVNULL)
        outs.append(p.stdout + p.stderr)
        if p.returncode != 0:
            return subprocess.CompletedProcess(cmd, p.returncode, "\n".join(outs), "")
    if gate == "lvs":
        cmd = [sys.executable, "-c", LVS_SNIPPET, ",".join(ports)]
    elif gate == "drc":
        cmd = ["make", "-C", str(repo), "drc", "CELL=clkcmp", f"PY={sys.executable}", f"BUILD={build}"]
    else:
        raise AssertionError(f"gate {gate} not run here")
    p = subprocess.run(cmd, cwd=repo, env=env, capture_output=True, text=True, timeout=1800, stdin=subprocess.DEVNULL)
    return subprocess.CompletedProcess(cmd, p.returncode, "\n".join(outs) + "\n" + p.stdout + p.stderr, "")


def test_fault_list_equals_the_patches_and_the_specification():
    faults, _ = spec_faults()
    on_disk = sorted(p.name for p in FAULTS.glob("clkcmp_*.patch"))
    assert sorted(faults) == on_disk == sorted(EXPECT)
    for patch, f in faults.items():
        assert f["must_fail"] == EXPECT[patch][0], f"{patch}: gate differs from the specification's"


@pytest.mark.parametrize("patch", sorted(EXPECT))
def test_planted_fault_fails_its_gate(patch, tmp_path):
    _, ports = spec_faults()
    repo = copy_project(tmp_path)
    apply_patch(repo, FAULTS / patch)
    gate, expect = EXPECT[patch]
    res = run_gate(repo, tmp_path / "build", gate, ports)
    out = res.stdout
    (tmp_path / "gate_output.txt").write_text(out)
    assert res.returncode != 0, f"{patch}: gate {gate} passed the fault:\n{out[-3000:]}"
    assert re.search(expect, out, re.M), f"{patch}: gate failed, but not with /{expect}/:\n{out[-3000:]}"
