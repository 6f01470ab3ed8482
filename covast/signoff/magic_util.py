"""Running Magic in batch, and the kit files the sign-off steps share.

Magic exits 0 when a script aborts half-way (a Tcl error ends the script and Magic
then quits on the empty stdin) and when a command only prints an error (``gds read``
of a missing file, ``magic::load`` of a cell that is not there, which quietly creates
an empty cell). So every script run here is wrapped the same way:

- stdin is /dev/null, the kit's magicrc is given with ``-rcfile``, no graphics;
- the body runs inside a Tcl ``catch``; an error prints ``COVAST-MAGIC-ERROR`` and
  exits 3;
- the body ends by printing ``COVAST-MAGIC-END`` and ``exit 0``;
- the run counts only with exit status 0, the end sentinel, no error sentinel, and
  every file the caller names as an output present and not empty.

Anything else raises :class:`MagicError`, and the caller turns it into a failed gate.

``load_cell_tcl`` checks that the GDS really holds the cell before loading it.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from covast.paths import pdk_root

BEGIN = "COVAST-MAGIC-BEGIN"
END = "COVAST-MAGIC-END"
ERROR = "COVAST-MAGIC-ERROR"

# A guard against a hung tool only: the verdict never depends on it (a run that hits
# it is a failure, reported as a time-out).
HANG_GUARD_S = 1800


class MagicError(RuntimeError):
    """Magic did not finish the script, or an expected output is missing."""


@dataclass
class MagicRun:
    script: Path
    log: Path
    returncode: int
    seconds: float
    stdout: str


def magicrc() -> Path:
    p = pdk_root() / "libs.tech" / "magic" / f"{pdk_root().name}.magicrc"
    if not p.is_file():
        raise MagicError(f"the kit's magicrc {p} is missing")
    return p


def netgen_setup() -> Path:
    p = pdk_root() / "libs.tech" / "netgen" / f"{pdk_root().name}_setup.tcl"
    if not p.is_file():
        raise MagicError(f"the kit's netgen setup {p} is missing")
    return p


def tool(name: str) -> str:
    """Absolute path of a tool on PATH; a missing tool is an error."""
    p = shutil.which(name)
    if not p:
        raise MagicError(f"{name} not found on PATH")
    return p


def tcl_quote(s: str) -> str:
    """Brace-quote a string for Tcl (paths with spaces or brackets)."""
    if any(c in s for c in "{}\\"):
        raise MagicError(f"cannot quote {s!r} for Tcl")
    return "{" + s + "}"


def load_cell_tcl(gds: Path, cell: str) -> str:
    """Tcl lines: read the GDS, fail unless it holds `cell`, load it, select it."""
    return "\n".join([
        f"gds read {tcl_quote(str(gds))}",
        f"if {{[lsearch -exact [cellname list allcells] {tcl_quote(cell)}] < 0}} {{",
        f"    error \"cell {cell} not found in {gds.name}\"",
        "}",
        f"magic::load {tcl_quote(cell)}",
        "select top cell",
    ])


def run_magic(body: str, workdir: Path, name: str, outputs: list[Path] = (),
              guard_s: float = HANG_GUARD_S) -> MagicRun:
    """Run a Tcl `body` in Magic inside `workdir` (where .ext files land).

    Writes `<name>.tcl` and `<name>.log` in workdir. Raises MagicError unless the run
    is complete (see module docstring)."""
    workdir.mkdir(parents=True, exist_ok=True)
    for out in outputs:
        if out.exists():
            out.unlink()
    script = workdir / f"{name}.tcl"
    log = workdir / f"{name}.log"
    indented = "\n".join("    " + ln for ln in body.splitlines())
    script.write_text(
        f'puts "{BEGIN}"\n'
        f"if {{[catch {{\n{indented}\n}} covast_err]}} {{\n"
        f'    puts "{ERROR}: $covast_err"\n'
        "    exit 3\n"
        "}\n"
        f'puts "{END}"\n'
        "exit 0\n")
    cmd = [tool("magic"), "-dnull", "-noconsole", "-rcfile", str(magicrc()), script.name]
    t0 = time.monotonic()
    try:
        proc = subprocess.run(cmd, cwd=workdir, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, errors="replace", timeout=guard_s,
                              env={**os.environ})
    except subprocess.TimeoutExpired as e:
        out = e.stdout or ""
        if isinstance(out, bytes):
            out = out.decode(errors="replace")
        log.write_text(out + f"\n[time-out after {guard_s} s]\n")
        raise MagicError(f"Magic timed out after {guard_s} s (log {log})") from e
    seconds = time.monotonic() - t0
    log.write_text(proc.stdout)
    lines = proc.stdout.splitlines()
    errs = [ln for ln in lines if ln.startswith(ERROR)]
    if errs:
        raise MagicError(f"Magic script failed: {errs[0]} (log {log})")
    if proc.returncode != 0:
        raise MagicError(f"Magic exited {proc.returncode} (log {log})")
    if BEGIN not in lines or END not in lines:
        raise MagicError(f"Magic did not reach the end of {script.name} (log {log})")
    for out in outputs:
        if not out.is_file() or out.stat().st_size == 0:
            raise MagicError(f"Magic did not write {out} (log {log})")
    return MagicRun(script, log, proc.returncode, seconds, proc.stdout)
