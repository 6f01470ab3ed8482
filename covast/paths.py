"""Where things live. Every tool finds the repository, the kit and the build folder here."""
import os
import re
import subprocess
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
SPEC_DIR = REPO / "spec"
CELLS = REPO / "cells"
BENCHES = REPO / "benches"


def build_dir() -> Path:
    """Build output root (never committed). COVAST_BUILD overrides it (tests use one per worker)."""
    return Path(os.environ.get("COVAST_BUILD", REPO / "build")).resolve()


def pdk_root() -> Path:
    """The kit's folder, $PDK_ROOT/$PDK. A missing kit is an error, never a silent default."""
    root = os.environ.get("PDK_ROOT")
    pdk = os.environ.get("PDK")
    if not root or not pdk:
        raise RuntimeError("PDK_ROOT and PDK must be set (the kit is $PDK_ROOT/$PDK)")
    p = Path(root) / pdk
    if not p.is_dir():
        raise RuntimeError(f"kit folder {p} does not exist")
    return p


def git_commit() -> str:
    """HEAD when the work tree is clean, else 'uncommitted': a figure is tied to a commit
    only when the files that made it are that commit's."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=REPO, capture_output=True,
                              text=True, timeout=30)
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=REPO, capture_output=True,
                               text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return "uncommitted"
    if head.returncode != 0 or dirty.returncode != 0 or dirty.stdout.strip():
        return "uncommitted"
    return head.stdout.strip()


def portable(text, build=None, repo=None):
    """Text with no absolute path of this machine: files under the build folder as $BUILD/...,
    files in the repository by their relative path, any other absolute path by its last part."""
    out = str(text)
    build = Path(build) if build is not None else build_dir()
    repo = Path(repo) if repo is not None else REPO
    for root, name in ((Path(build).resolve(), "$BUILD/"), (Path(build), "$BUILD/"), (repo.resolve(), "")):
        out = out.replace(str(root).rstrip("/") + "/", name)
    return re.sub(r"(?<![\w$.])/(?:[^\s`|/]+/)*([^\s`|/]+)", r".../\1", out)
