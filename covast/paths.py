"""Where things live. Every tool finds the repository, the kit and the build folder here."""
import os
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
