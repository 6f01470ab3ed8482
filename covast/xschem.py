"""xschem in batch: the one place that finds the tool and the settings and runs it.

The project's schematics, testbenches and pictures are all read with the project's settings
`cells/xschemrc` (the kit's xschemrc, then cells/ as a symbol library, so a cell's blocks and
symbol are found as <cell>/<name>.sym from any folder). Each run gets
`set undo_type memory` (runs started together otherwise sometimes exit 1) and its own
XSCHEM_TMP_DIR, and $HOME/.xschem is made first (without it some runs exit 1 with no output:
the shared notes "Simulation tool chain on this machine: measured facts", section
"xschem batch netlisting"). xschem's exit status is not a verdict: each caller checks
that the file it wanted exists and parses.
"""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

from covast import paths


class XschemError(RuntimeError):
    """xschem or its settings are missing, or it did not finish."""


def project_rc() -> Path:
    """The project's xschem settings (the kit's rc, then cells/ as a symbol library)."""
    return paths.CELLS / "xschemrc"


# hang guard of one batch run (a count of seconds; xschem takes well under 1 s on the project's
# schematics): reaching it is a failure of the step, never a pass
TIMEOUT_S = 300


def run(args: list[str], *, workdir: Path, log: Path, timeout_s: int = TIMEOUT_S, flags=("-n", "-s", "-q", "-x"),
        rcfile: Path | None = None, tcl: str = "", cwd: Path | None = None) -> subprocess.CompletedProcess:
    """Run `xschem <flags> --rcfile <rc> --tcl '<settings>; <tcl>' <args>` and write its output to
    `log`. Raises XschemError when the tool, the kit's settings or `rcfile` is missing or the
    run does not finish within timeout_s (a count of seconds given by the caller, a hang guard)."""
    exe = shutil.which("xschem")
    if not exe:
        raise XschemError("xschem not found on PATH")
    kit_rc = paths.pdk_root() / "libs.tech" / "xschem" / "xschemrc"
    if not kit_rc.is_file():
        raise XschemError(f"kit xschemrc {kit_rc} does not exist")
    rc = Path(rcfile) if rcfile else project_rc()
    if not rc.is_file():
        raise XschemError(f"xschem settings {rc} do not exist")
    tmp = Path(workdir) / "xschem_tmp"
    tmp.mkdir(parents=True, exist_ok=True)
    (Path(os.environ.get("HOME", str(Path.home()))) / ".xschem").mkdir(parents=True, exist_ok=True)
    settings = f"set undo_type memory; set XSCHEM_TMP_DIR {{{tmp}}}" + (f"; {tcl}" if tcl else "")
    cmd = [exe, *flags, "--rcfile", str(rc), "--tcl", settings, *map(str, args)]
    try:
        proc = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout_s,
                              stdin=subprocess.DEVNULL, cwd=cwd)
    except subprocess.TimeoutExpired:
        raise XschemError(f"xschem did not finish within {timeout_s} s") from None
    Path(log).write_text(f"$ {' '.join(cmd)}\nexit {proc.returncode}\n--- stdout\n{proc.stdout}\n"
                         f"--- stderr\n{proc.stderr}")
    return proc
