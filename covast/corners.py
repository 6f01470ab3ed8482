"""Corners as named tokens `<process>_<temp>` and their model includes.

* A token is a process and a temperature in degrees C, `m` for minus: `tt_27`,
  `ss_m40`, `ff_125`. Processes are named by what the devices do, nFET first
  (`sf` = slow nFET, fast pFET). The specification's corner table maps each process
  token to the kit library section that holds it; the kit's combined library names
  its sections the other way round for the two skewed corners (its section `sf` has
  fast nFETs and slow pFETs, whatever its header comment says), and a test holds
  both facts by simulating device currents.
* The grammar and the table are the specification's (covast.spec.parse_corner and
  the `corners` section of the specification file); the corner sets `ci` and
  `release` are read from there too. A specification that does not load is an error.
* `model_include(process, build_dir)` writes the process's section of the combined
  library (`libs.tech/combined/sky130.lib.spice`) as a plain include file with
  absolute paths, once per run, into the build folder (never committed). ngspice
  loads it in about 0.2 s instead of about 6 s through `.lib`; a test holds the
  results equal.
"""
from __future__ import annotations

import os
import re
from pathlib import Path

from covast import paths
from covast import spec as spec_mod

LIB_REL = Path("libs.tech") / "combined" / "sky130.lib.spice"


# one corner: the specification's own type (token, process, temp in C, kit section, speeds)
Corner = spec_mod.Corner


class CornerError(ValueError):
    """A corner token, set or model section that cannot be used."""


_SPEC_CACHE: dict = {}


def load_spec(spec_file: Path | None = None) -> dict:
    """The validated specification (cached per path). Failure to load is a CornerError."""
    key = str(spec_file or spec_mod.DEFAULT_SPEC)
    if key not in _SPEC_CACHE:
        try:
            _SPEC_CACHE[key] = spec_mod.load_spec(spec_file)
        except spec_mod.SpecError as e:
            raise CornerError(f"the specification does not load: {e}") from None
    return _SPEC_CACHE[key]


def processes(spec: dict | None = None) -> dict:
    """The specification's process table: token -> {nfet, pfet, section}."""
    spec = spec if spec is not None else load_spec()
    return spec["corners"]["processes"]


def parse(token: str, spec: dict | None = None) -> Corner:
    """'ss_m40' -> Corner(token='ss_m40', process='ss', temp=-40.0, section='ss', ...)."""
    try:
        return spec_mod.parse_corner(token, processes(spec))
    except spec_mod.SpecError as e:
        raise CornerError(str(e)) from None


def format_corner(process: str, temp_c: float) -> str:
    """('ss', -40) -> 'ss_m40'. Temperatures are whole degrees."""
    if not re.fullmatch(r"[a-z]{2}", str(process)):
        raise CornerError(f"process {process!r} is not two letters")
    if isinstance(temp_c, bool) or not isinstance(temp_c, (int, float)) or float(temp_c) != int(temp_c):
        raise CornerError(f"temperature {temp_c!r} is not a whole number of degrees")
    t = int(temp_c)
    return f"{process}_{'m' if t < 0 else ''}{abs(t)}"


def corner_set(name: str, spec: dict | None = None) -> list[Corner]:
    """The specification's named corner set (ci, ci_short, release), in the file's order."""
    sets = spec_mod.corner_sets(spec if spec is not None else load_spec())
    if name not in sets:
        raise CornerError(f"the specification has no corner set {name!r} (has: {', '.join(sets)})")
    return list(sets[name])


def expand(arg: str, spec: dict | None = None) -> list[Corner]:
    """Command-line corner argument: a set name (ci, ci_short, release) or a comma list of tokens."""
    arg = (arg or "").strip()
    if re.fullmatch(r"[a-z][a-z_]*", arg):
        # a set name (ci, ci_short, release): a corner token always holds a digit
        return corner_set(arg, spec)
    toks = [t.strip() for t in arg.split(",") if t.strip()]
    if not toks:
        raise CornerError("no corners given")
    out = [parse(t, spec) for t in toks]
    if len({c.token for c in out}) != len(out):
        raise CornerError("a corner is named twice")
    return out


# --------------------------------------------------------------------------- model includes
def library_file() -> Path:
    return paths.pdk_root() / LIB_REL


def section_lines(section: str, lib_file: Path | None = None) -> list[str]:
    """The lines of one `.lib <section>` ... `.endl` block, relative includes made absolute."""
    if not re.fullmatch(r"[a-z_]+", section or ""):
        raise CornerError(f"section name {section!r}")
    lib_file = Path(lib_file) if lib_file else library_file()
    if not lib_file.is_file():
        raise CornerError(f"model library {lib_file} does not exist")
    base = lib_file.parent
    out, inside, found = [], False, False
    for raw in lib_file.read_text().splitlines():
        s = raw.strip()
        low = s.lower()
        if not inside:
            if re.fullmatch(rf"\.lib\s+{re.escape(section)}", low):
                if found:
                    raise CornerError(f"section {section} appears twice in {lib_file}")
                inside = found = True
            continue
        if re.match(r"\.endl\b", low):
            inside = False
            continue
        if low.startswith(".lib"):
            raise CornerError(f"section {section}: nested .lib line not handled: {s}")
        m = re.match(r"\.include\s+\"?([^\"\s]+)\"?\s*$", s, re.I)
        if m:
            p = Path(m.group(1))
            if not p.is_absolute():
                p = (base / p).resolve()
            if not p.is_file():
                raise CornerError(f"section {section}: included file {p} does not exist")
            out.append(f'.include "{p}"')
        elif low.startswith("."):
            if not re.match(r"\.param\b", low):
                raise CornerError(f"section {section}: line not handled: {s}")
            out.append(raw)
        else:
            out.append(raw)
    if not found:
        raise CornerError(f"no section {section} in {lib_file}")
    if inside:
        raise CornerError(f"section {section} in {lib_file} has no .endl")
    if not any(line.startswith(".include") for line in out):
        raise CornerError(f"section {section} includes no model file")
    return out


def section_include(section: str, build_dir: Path, lib_file: Path | None = None) -> Path:
    """Write `<build_dir>/models/sky130_<section>.spice` (the library section, flat).

    Written through a temporary file and renamed, so a parallel run never reads half a file."""
    lib_file = Path(lib_file) if lib_file else library_file()
    lines = section_lines(section, lib_file)
    d = Path(build_dir) / "models"
    d.mkdir(parents=True, exist_ok=True)
    out = d / f"sky130_{section}.spice"
    text = (f"* section {section} of {lib_file}, written out with absolute paths\n"
            + "\n".join(lines) + "\n")
    tmp = d / f".sky130_{section}.{os.getpid()}.tmp"
    tmp.write_text(text)
    tmp.replace(out)
    return out


def model_include(process: str, build_dir: Path, spec: dict | None = None) -> Path:
    """The flat model include of a process token (tt, ss, ff, sf, fs), through the
    specification's table from token to kit section."""
    table = processes(spec)
    if process not in table:
        raise CornerError(f"unknown process {process!r} (known: {', '.join(table)})")
    return section_include(table[process]["section"], build_dir)
