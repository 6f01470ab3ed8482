"""Strict loader and validator of the specification (spec/covast.yaml).

Every section has an explicit schema of allowed keys. The load stops with a
SpecError (a clear message naming the place) on: an unknown key, a duplicate key,
a limit without its side, a missing or repeated binding row, a row text that
differs from the statement of work's, a machine-readable limit (value, side or unit)
that differs from what the row's own words state, a status outside the allowed set,
a not_applicable item without its reason, window-budget shares that do not add up
to the half-width, and a corner token that does not parse. Any other malformed
structure is also a SpecError, never a crash or a pass.

Cells: the file's `cells` plus one fragment per cell, spec/cells/<cell>.yaml holding one
mapping `<cell>: {...}` (cell_fragments, merge_fragments; a cell given twice, a fragment named
otherwise than its cell, a second mapping or any other file there is a SpecError). A cell's
bench is of kind periodic (the switched-capacitor bench covast/sim runs itself: testbench,
control, currents, timing, figures computed from the waveforms, balances, loads as imbalance
cases) or script (the cell's own bench module: testbenches, module, dut_instance, results,
cases each with its corners rule all | [tokens] | monte_carlo, figures with units, run_table;
named conditions {value, unit, held_by[, note]} or {from, key, unit[, note]}; optional
`monte_carlo: <entry>`). Any cell may hold `budgets` (derived design budgets, derived: true,
never specification limits). Check kinds: window (a two-sided row), abs_max, max, min (limit
from a binding row with that side, a window-budget share or a cell budget) and report.

The statement of work is found by its title in the reference folder
(COVAST_REFERENCE, else the `shared/reference` folder beside the repository). If
it cannot be found the load fails: the row texts cannot be checked otherwise.

API
    load_spec(path=None, reference=None) -> dict
    corner_sets(spec) -> dict[str, list[Corner]]
    parse_corner(token, processes=None) -> Corner
    cell_spec(spec, name) -> dict            (kind, cases, case_rules, checks resolved, ...)
    case_corners(cell, case) / expected_records(cell[, cases]) -> the records a bench owes
    cell_budget(spec, cell, name) -> float
    bench_code(spec, cell) -> list           (the files of a cell's bench code)
    row_limit(spec, row_id) -> dict          ({"min": x} / {"max": y} / both)
    budget_share(spec, name) -> float
    imbalance_loads(spec, case) -> (i_upper, i_lower)
    monte_carlo(spec, name) -> dict
    binding_row(spec, row_id) -> dict, stretch_row(spec, row_id) -> dict
    limit_from_text(text) -> (limit, unit)   (a row's limit read from its own words)
    strict_yaml(text, where) -> object       (the duplicate-key-refusing YAML reader)
    figure_order(bench) -> list              (a cell bench's figure definitions, each expr after
                                              what it reads)
    bench_figures(cell_section) -> list      (names of the figures a cell's bench reports)
    expr_names(text) / eval_expr(text, values) (the arithmetic of derived figures and balances)

A cell's bench section declares its xschem testbench and control file, the DUT instance, the
sources whose currents are saved, the timing, the settling check, every figure and how it is
computed (FIGURE_KINDS), the balances every run must hold and the columns of the datasheet's
per-run table; the generic runner and measure (covast/sim) implement exactly that.
"""
from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

import yaml

from covast import paths

DEFAULT_SPEC = paths.SPEC_DIR / "covast.yaml"
# each cell's own section may live in its own file, <folder of the specification>/cells/<cell>.yaml
CELLS_SUBDIR = "cells"
SCHEMA = "covast-spec/1"

ITEM_STATUSES = ("built", "not_built", "not_applicable", "by_signoff")
FAULT_STATUSES = ("built", "not_built")
# what a planted fault must fail: the specification gate on the schematic view (spec), on the
# extracted view (spec_pex), or a sign-off gate (GATE_IDS, below)
ITEM_GROUPS = ("m1_block", "sizing", "bench", "cosim", "proof", "fault_statement",
               "fault_ci", "m2", "m3", "layout", "test", "primitive", "ci")
UNITS = ("V", "A", "mm2", "C", "1", "code")
VIEWS = ("sch", "pex")
SPEEDS = {"t": "typical", "s": "slow", "f": "fast"}
CHECK_KINDS = ("window", "abs_max", "max", "min", "report")
GATE_IDS = ("drc", "lvs", "pex", "ring", "devices_sch", "devices_pex")
FAULT_GATES = ("spec", "spec_pex") + GATE_IDS
# RC corners of the parasitic extraction: Magic's extraction style variants in the kit
RC_CORNERS = ("nominal", "hrhc", "lrhc", "hrlc", "lrlc")
NONE_STATED = "none_stated"


class SpecError(ValueError):
    """The specification (or a record checked against it) is not acceptable."""


# ---------------------------------------------------------------------------
# YAML reading: duplicate keys and merge keys refused; 30e-6 read as a number.
# ---------------------------------------------------------------------------
class StrictLoader(yaml.SafeLoader):
    """SafeLoader that refuses duplicate mapping keys and merge keys (<<)."""


# YAML 1.1 (PyYAML) reads 30e-6 as a string; the specification writes numbers that way.
StrictLoader.add_implicit_resolver(
    "tag:yaml.org,2002:float",
    re.compile(r"^[-+]?[0-9][0-9_]*(?:\.[0-9_]*)?[eE][-+]?[0-9]+$"),
    list("-+0123456789"),
)


def _construct_mapping(loader, node, deep=False):
    if not isinstance(node, yaml.MappingNode):
        raise SpecError(f"line {node.start_mark.line + 1}: expected a mapping")
    mapping = {}
    first_line = {}
    for key_node, value_node in node.value:
        line = key_node.start_mark.line + 1
        if key_node.tag == "tag:yaml.org,2002:merge":
            raise SpecError(f"line {line}: merge keys (<<) are not allowed")
        key = loader.construct_object(key_node, deep=True)
        try:
            hash(key)
        except TypeError:
            raise SpecError(f"line {line}: a mapping key must be a plain value") from None
        if key in mapping:
            raise SpecError(f"line {line}: duplicate key {key!r} (first given at line {first_line[key]})")
        first_line[key] = line
        mapping[key] = loader.construct_object(value_node, deep=True)
    return mapping


StrictLoader.add_constructor("tag:yaml.org,2002:map", _construct_mapping)


def strict_yaml(text: str, where: str = "yaml"):
    """Parse YAML text with the strict loader; any error is a SpecError naming `where`."""
    try:
        return yaml.load(text, Loader=StrictLoader)  # noqa: S506 (SafeLoader subclass)
    except SpecError as e:
        raise SpecError(f"{where}: {e}") from None
    except yaml.YAMLError as e:
        raise SpecError(f"{where}: YAML does not parse: {e}") from None


# ---------------------------------------------------------------------------
# Small schema helpers
# ---------------------------------------------------------------------------
def _mapping(obj, where, required=(), optional=()):
    if not isinstance(obj, dict):
        raise SpecError(f"{where}: expected a mapping, got {type(obj).__name__}")
    allowed = set(required) | set(optional)
    for k in obj:
        if k not in allowed:
            raise SpecError(f"{where}: unknown key {k!r} (allowed: {', '.join(sorted(map(str, allowed)))})")
    for k in required:
        if k not in obj:
            raise SpecError(f"{where}: missing key {k!r}")
    return obj


def _named(obj, where):
    """A mapping whose keys are names chosen in the file (corner sets, cases, shares, cells)."""
    if not isinstance(obj, dict):
        raise SpecError(f"{where}: expected a mapping, got {type(obj).__name__}")
    if not obj:
        raise SpecError(f"{where}: empty")
    return obj


def _list(obj, where, nonempty=True):
    if not isinstance(obj, list):
        raise SpecError(f"{where}: expected a list, got {type(obj).__name__}")
    if nonempty and not obj:
        raise SpecError(f"{where}: empty list")
    return obj


def _is_row_id(x) -> bool:
    return isinstance(x, int) and not isinstance(x, bool) and 1 <= x <= 6


def _known(x, names) -> bool:
    """x is a plain name (text or integer) found in `names` (a mapping or set of names)."""
    return isinstance(x, (str, int)) and not isinstance(x, bool) and x in names


def _str(obj, where, nonempty=True):
    if not isinstance(obj, str) or (nonempty and not obj.strip()):
        raise SpecError(f"{where}: expected a non-empty text, got {obj!r}")
    return obj


def is_number(v) -> bool:
    """A finite int or float (bool is not a number here)."""
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def _number(v, where):
    if not is_number(v):
        raise SpecError(f"{where}: expected a finite number, got {v!r}")
    return v


def _bool(v, where):
    if not isinstance(v, bool):
        raise SpecError(f"{where}: expected true or false, got {v!r}")
    return v


def _dec(v) -> Decimal:
    return Decimal(repr(v)) if isinstance(v, float) else Decimal(v)


def _limit(v, where, allow_none_stated):
    """A sided limit {min:, max:} (one or both) or, for stretch rows only, none_stated."""
    if isinstance(v, str):
        if v == NONE_STATED:
            if not allow_none_stated:
                raise SpecError(f"{where}: a binding row needs a sided limit (min: and/or max:); "
                                f"{NONE_STATED} is only for stretch rows")
            return NONE_STATED
        raise SpecError(f"{where}: limit {v!r} has no side: write min: and/or max: "
                        f"(or {NONE_STATED} with limit_reason on a stretch row)")
    if is_number(v) or isinstance(v, (int, float)):
        raise SpecError(f"{where}: limit {v!r} has no side: write min: and/or max:")
    _mapping(v, where, optional=("min", "max"))
    if not v:
        raise SpecError(f"{where}: limit has no side: write min: and/or max:")
    for side in ("min", "max"):
        if side in v:
            _number(v[side], f"{where}.{side}")
    if "min" in v and "max" in v and not v["min"] < v["max"]:
        raise SpecError(f"{where}: min {v['min']} is not below max {v['max']}")
    return dict(v)


# ---------------------------------------------------------------------------
# The statement of work
# ---------------------------------------------------------------------------
def reference_dir() -> Path:
    """Folder of the reference documents.

    COVAST_REFERENCE if set; else shared/reference beside the repository (where CI lays it);
    else the copy of the statement of work in tests/fixtures/reference (a test holds that
    copy byte-equal to shared/reference's whenever both are present)."""
    env = os.environ.get("COVAST_REFERENCE")
    if env:
        return Path(env)
    shared = paths.REPO.parent / "shared" / "reference"
    if shared.is_dir():
        return shared
    return paths.REPO / "tests" / "fixtures" / "reference"


def find_statement(title: str, reference=None) -> Path:
    """The reference text whose first non-empty line is `title`. Missing: SpecError."""
    ref = Path(reference) if reference is not None else reference_dir()
    if not ref.is_dir():
        raise SpecError(f"statement of work: reference folder {ref} does not exist "
                        f"(set COVAST_REFERENCE); the row texts cannot be checked")
    for f in sorted(ref.glob("*.txt")):
        for line in f.read_text(encoding="utf-8").splitlines():
            if line.strip():
                if line.strip() == title:
                    return f
                break
    raise SpecError(f"statement of work: no document titled {title!r} in {ref}")


def statement_binding_rows(text: str, section: str) -> dict:
    """Rows `N. text` directly under the line `<section>:` of the statement, up to the first other line."""
    lines = text.splitlines()
    head = section + ":"
    idx = [i for i, line in enumerate(lines) if line.strip() == head]
    if len(idx) != 1:
        raise SpecError(f"statement of work: section {section!r} found {len(idx)} times, expected once")
    rows = {}
    for line in lines[idx[0] + 1:]:
        m = re.match(r"^(\d+)\. (.+)$", line)
        if not m:
            break
        rows[int(m.group(1))] = m.group(2)
    if not rows:
        raise SpecError(f"statement of work: no numbered rows under {section!r}")
    return rows


_NUM = r"(-?[0-9]+(?:\.[0-9]+)?)"
_UNIT = r"(mm2|mV|uA|V|A|%|C)(?![A-Za-z0-9])"
# unit word in the statement -> (unit in this file, scale)
_TEXT_UNITS = {"V": ("V", Decimal(1)), "mV": ("V", Decimal("1e-3")), "uA": ("A", Decimal("1e-6")),
               "A": ("A", Decimal(1)), "mm2": ("mm2", Decimal(1)), "%": ("1", Decimal("0.01")),
               "C": ("C", Decimal(1))}


def limit_from_text(text: str):
    """(limit {"min"/"max": Decimal}, unit) read from a row's own words, or SpecError.

    Reads exactly one of: "between X and Y <unit>", "at least X<unit>", "at most X <unit>",
    "within X <unit>" (= min -X, max X)."""
    found = []
    for m in re.finditer(rf"between {_NUM} and {_NUM} ?{_UNIT}", text):
        unit, k = _TEXT_UNITS[m.group(3)]
        found.append(({"min": Decimal(m.group(1)) * k, "max": Decimal(m.group(2)) * k}, unit))
    for word, side in (("at least", "min"), ("at most", "max")):
        for m in re.finditer(rf"{word} {_NUM} ?{_UNIT}", text):
            unit, k = _TEXT_UNITS[m.group(2)]
            found.append(({side: Decimal(m.group(1)) * k}, unit))
    for m in re.finditer(rf"within {_NUM} ?{_UNIT}", text):
        unit, k = _TEXT_UNITS[m.group(2)]
        found.append(({"min": -Decimal(m.group(1)) * k, "max": Decimal(m.group(1)) * k}, unit))
    if len(found) != 1:
        raise SpecError(f"cannot read one limit from the statement's words {text!r} "
                        f"({len(found)} limit phrases found)")
    return found[0]


def _check_limit_against_text(limit, unit, text, where):
    want, want_unit = limit_from_text(text)
    got = {k: _dec(v) for k, v in limit.items()}
    if got != want or unit != want_unit:
        shown = {k: float(v) for k, v in want.items()}
        raise SpecError(f"{where}: limit {limit} {unit} does not match the statement's words "
                        f"{text!r} (which give {shown} {want_unit}); a limit never changes")


# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Corner:
    token: str        # e.g. ss_m40
    process: str      # e.g. ss (named by what the devices do)
    temp: float       # degrees C
    section: str      # kit library section to load
    nfet: str
    pfet: str


_CORNER_RE = re.compile(r"^([a-z]{2})_(m?)([0-9]+)$")
_SET_RE = re.compile(r"^[a-z][a-z_]*$")


def parse_corner(token, processes=None) -> Corner:
    """Parse `<process>_<temp>` (m for minus): ss_m40 -> ss at -40 C. processes: the spec's table."""
    if not isinstance(token, str):
        raise SpecError(f"corner token {token!r} does not parse (expected <process>_<temp>, e.g. ss_m40)")
    m = _CORNER_RE.match(token)
    if not m:
        raise SpecError(f"corner token {token!r} does not parse (expected <process>_<temp>, e.g. ss_m40)")
    proc, minus, digits = m.groups()
    if digits != "0" and digits.startswith("0"):
        raise SpecError(f"corner token {token!r} does not parse (leading zero in the temperature)")
    if processes is None:
        processes = {p: {"nfet": SPEEDS[p[0]], "pfet": SPEEDS[p[1]], "section": None}
                     for p in ("tt", "ss", "ff", "sf", "fs")}
    if proc not in processes:
        raise SpecError(f"corner token {token!r} does not parse: unknown process {proc!r} "
                        f"(known: {', '.join(processes)})")
    temp = -float(digits) if minus else float(digits)
    if minus and temp == 0:
        raise SpecError(f"corner token {token!r} does not parse (m0)")
    p = processes[proc]
    return Corner(token, proc, temp, p["section"], p["nfet"], p["pfet"])


def _validate_corners(c, where):
    _mapping(c, where, required=("kit_note", "processes", "nominal", "sets", "monte_carlo", "rc_corners",
                                  "rc_pairs", "rc_note"))
    _str(c["kit_note"], f"{where}.kit_note")
    _str(c["rc_note"], f"{where}.rc_note")
    procs = _mapping(c["processes"], f"{where}.processes", optional=("tt", "ss", "ff", "sf", "fs"))
    if not procs:
        raise SpecError(f"{where}.processes: empty")
    rcs = _list(c["rc_corners"], f"{where}.rc_corners")
    if not rcs or len(set(rcs)) != len(rcs) or not set(rcs) <= set(RC_CORNERS):
        raise SpecError(f"{where}.rc_corners: must list distinct RC corners among {', '.join(RC_CORNERS)}")
    pairs = _mapping(c["rc_pairs"], f"{where}.rc_pairs", optional=tuple(procs))
    if set(pairs) != set(procs):
        raise SpecError(f"{where}.rc_pairs: every process token needs exactly one RC corner "
                        f"(missing: {', '.join(sorted(set(procs) - set(pairs))) or 'none'})")
    for name, rc in pairs.items():
        if rc not in rcs:
            raise SpecError(f"{where}.rc_pairs.{name}: {rc!r} is not one of rc_corners")
    for name, p in procs.items():
        w = f"{where}.processes.{name}"
        _mapping(p, w, required=("nfet", "pfet", "section"))
        for dev, letter in (("nfet", name[0]), ("pfet", name[1])):
            if p[dev] != SPEEDS[letter]:
                raise SpecError(f"{w}: {dev} is {p[dev]!r} but the token letter {letter!r} says "
                                f"{SPEEDS[letter]!r} (name corners by what the devices do: nFET first)")
        _str(p["section"], f"{w}.section")
    sections = [p["section"] for p in procs.values()]
    if len(set(sections)) != len(sections):
        raise SpecError(f"{where}.processes: two process tokens load the same kit section")
    sets = _named(c["sets"], f"{where}.sets")
    for need in ("ci", "release"):
        if need not in sets:
            raise SpecError(f"{where}.sets: missing key {need!r}")
    for sname, tokens in sets.items():
        if not isinstance(sname, str) or not _SET_RE.match(sname):
            raise SpecError(f"{where}.sets: {sname!r} is not a set name (lower-case letters and _, no digit, "
                            f"so that it never reads as a corner token)")
        _list(tokens, f"{where}.sets.{sname}")
        for t in tokens:
            try:
                parse_corner(t, procs)
            except SpecError as e:
                raise SpecError(f"{where}.sets.{sname}: {e}") from None
        if len(set(tokens)) != len(tokens):
            raise SpecError(f"{where}.sets.{sname}: a corner is listed twice")
    try:
        parse_corner(c["nominal"], procs)
    except SpecError as e:
        raise SpecError(f"{where}.nominal: {e}") from None
    if c["nominal"] not in list(sets["ci"]):
        raise SpecError(f"{where}.nominal: {c['nominal']!r} is not in the ci set")
    mcs = _named(c["monte_carlo"], f"{where}.monte_carlo")
    for name, mc in mcs.items():
        w = f"{where}.monte_carlo.{name}"
        if name in sets:
            raise SpecError(f"{w}: a Monte Carlo entry and a corner set share the name {name!r}")
        _mapping(mc, w, required=("section", "temperature", "seed_base", "seed_rule", "count",
                                  "statistic", "used_by_rows"))
        _str(mc["section"], f"{w}.section")
        if not re.match(r"^(tt|ss|ff|sf|fs)_mm$", mc["section"]):
            raise SpecError(f"{w}.section: {mc['section']!r} is not a mismatch section (<process>_mm)")
        _number(mc["temperature"], f"{w}.temperature")
        if not isinstance(mc["seed_base"], int) or isinstance(mc["seed_base"], bool) or mc["seed_base"] < 0:
            raise SpecError(f"{w}.seed_base: expected a fixed non-negative integer")
        _str(mc["seed_rule"], f"{w}.seed_rule")
        cnt = _mapping(mc["count"], f"{w}.count", required=("ci", "release"))
        for k, v in cnt.items():
            if not isinstance(v, int) or isinstance(v, bool) or v < 2:
                raise SpecError(f"{w}.count.{k}: expected an integer count of at least 2")
        _str(mc["statistic"], f"{w}.statistic")
        for r in _list(mc["used_by_rows"], f"{w}.used_by_rows"):
            if not _is_row_id(r):
                raise SpecError(f"{w}.used_by_rows: {r!r} is not a binding row")


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
_COND_KEYS = ("loads", "vin", "vin_ramp", "corners", "statistic", "state", "imbalance",
              "monte_carlo", "includes", "temperature_range", "trim")


def _validate_conditions(cond, where, spec):
    _mapping(cond, where, optional=_COND_KEYS)
    if "loads" in cond and cond["loads"] != "two_200uA":
        raise SpecError(f"{where}.loads: {cond['loads']!r} is not two_200uA")
    if "vin" in cond:
        _number(cond["vin"], f"{where}.vin")
    for k in ("vin_ramp", "temperature_range"):
        if k in cond:
            r = _mapping(cond[k], f"{where}.{k}", required=("from", "to"))
            _number(r["from"], f"{where}.{k}.from")
            _number(r["to"], f"{where}.{k}.to")
    if "corners" in cond and not _known(cond["corners"], spec["corners"]["sets"]):
        raise SpecError(f"{where}.corners: unknown corner set {cond['corners']!r}")
    for k in ("statistic", "state", "trim"):
        if k in cond:
            _str(cond[k], f"{where}.{k}")
    if "imbalance" in cond:
        for case in _list(cond["imbalance"], f"{where}.imbalance"):
            if not _known(case, spec["imbalance"]["cases"]):
                raise SpecError(f"{where}.imbalance: unknown case {case!r}")
    if "monte_carlo" in cond and not _known(cond["monte_carlo"], spec["corners"]["monte_carlo"]):
        raise SpecError(f"{where}.monte_carlo: unknown Monte Carlo entry {cond['monte_carlo']!r}")
    if "includes" in cond:
        for x in _list(cond["includes"], f"{where}.includes"):
            _str(x, f"{where}.includes")


def _check_conditions_against_text(cond, text, where, spec, statement_text):
    """Numbers of a row's conditions that the statement states: held equal to its words."""
    m = re.search(rf"at Vin {_NUM} V", text)
    if m and ("vin" not in cond or _dec(cond["vin"]) != Decimal(m.group(1))):
        raise SpecError(f"{where}.vin: must be {m.group(1)} as the row's words say ({text!r})")
    if "vin_ramp" in cond:
        m = re.search(rf"discharging from {_NUM} V to {_NUM} V", statement_text)
        if not m:
            raise SpecError(f"{where}.vin_ramp: the statement's discharge range cannot be read")
        if (_dec(cond["vin_ramp"]["from"]), _dec(cond["vin_ramp"]["to"])) != (Decimal(m.group(1)), Decimal(m.group(2))):
            raise SpecError(f"{where}.vin_ramp: must be from {m.group(1)} to {m.group(2)} V, the statement's discharge")
    m = re.search(r"(?:with|at) ([0-9]+)% imbalance", text)
    if m:
        cases = cond.get("imbalance")
        want = Decimal(m.group(1)) / 100
        if not cases or {abs(_dec(spec["imbalance"]["cases"][c])) for c in cases} != {want} or \
                sorted(_dec(spec["imbalance"]["cases"][c]) for c in cases) != [-want, want]:
            raise SpecError(f"{where}.imbalance: must be the two cases of {m.group(1)}% imbalance, "
                            f"each way round ({text!r})")
    m = re.search(rf"from {_NUM} to {_NUM} C", text)
    if m and ("temperature_range" not in cond or
              (_dec(cond["temperature_range"]["from"]), _dec(cond["temperature_range"]["to"]))
              != (Decimal(m.group(1)), Decimal(m.group(2)))):
        raise SpecError(f"{where}.temperature_range: must be from {m.group(1)} to {m.group(2)} C "
                        f"as the row's words say")


def _validate_binding(rows, where, statement_rows, spec, item_ids, statement_text):
    _list(rows, where)
    seen = {}
    for i, row in enumerate(rows):
        w = f"{where}[{i}]"
        _mapping(row, w, required=("id", "text", "quantity", "unit", "limit", "conditions", "measured_by"),
                 optional=("note",))
        rid = row["id"]
        if not _is_row_id(rid):
            raise SpecError(f"{w}.id: {rid!r} is not a binding row id (1..6)")
        w = f"binding row {rid}"
        if rid in seen:
            raise SpecError(f"{w}: given twice")
        seen[rid] = row
        if row["text"] != statement_rows.get(rid):
            raise SpecError(f"{w}: text differs from the statement's row {rid}: "
                            f"spec {row['text']!r} vs statement {statement_rows.get(rid)!r}")
        _str(row["quantity"], f"{w}.quantity")
        if row["unit"] not in UNITS:
            raise SpecError(f"{w}.unit: {row['unit']!r} not one of {', '.join(UNITS)}")
        row["limit"] = _limit(row["limit"], f"{w}.limit", allow_none_stated=False)
        _check_limit_against_text(row["limit"], row["unit"], row["text"], f"{w}.limit")
        _validate_conditions(row["conditions"], f"{w}.conditions", spec)
        _check_conditions_against_text(row["conditions"], row["text"], f"{w}.conditions", spec, statement_text)
        if not _known(row["measured_by"], item_ids):
            raise SpecError(f"{w}.measured_by: unknown item {row['measured_by']!r}")
    for rid in range(1, 7):
        if rid not in seen:
            raise SpecError(f"binding row {rid} is missing (rows 1..6 must each be given once)")
    if set(statement_rows) != set(range(1, 7)):
        raise SpecError(f"statement of work: binding rows {sorted(statement_rows)} are not 1..6")


def _validate_stretch(rows, where, statement_text, spec, item_ids):
    _list(rows, where)
    ids = set()
    for i, row in enumerate(rows):
        w = f"{where}[{i}]"
        _mapping(row, w, required=("id", "section", "text", "quantity", "unit", "limit", "measured_by", "gates"),
                 optional=("limit_reason", "conditions", "note"))
        rid = _str(row["id"], f"{w}.id")
        w = f"stretch row {rid}"
        if rid in ids:
            raise SpecError(f"{w}: given twice")
        ids.add(rid)
        _str(row["section"], f"{w}.section")
        _str(row["text"], f"{w}.text")
        if not any(line.startswith(row["section"]) for line in statement_text.splitlines()):
            raise SpecError(f"{w}.section: no paragraph of the statement begins with {row['section']!r}")
        para = [line for line in statement_text.splitlines() if line.startswith(row["section"])]
        if not any(row["text"] in p for p in para):
            raise SpecError(f"{w}.text: {row['text']!r} is not in the statement's {row['section']!r} paragraph")
        _str(row["quantity"], f"{w}.quantity")
        if row["unit"] not in UNITS:
            raise SpecError(f"{w}.unit: {row['unit']!r} not one of {', '.join(UNITS)}")
        row["limit"] = _limit(row["limit"], f"{w}.limit", allow_none_stated=True)
        if row["limit"] == NONE_STATED:
            _str(row.get("limit_reason"), f"{w}.limit_reason (required with limit: {NONE_STATED})")
            try:
                limit_from_text(row["text"])
            except SpecError:
                pass
            else:
                raise SpecError(f"{w}.limit: the statement's words {row['text']!r} state a limit; "
                                f"{NONE_STATED} is wrong here")
        else:
            if "limit_reason" in row:
                raise SpecError(f"{w}: limit_reason is only for limit: {NONE_STATED}")
            _check_limit_against_text(row["limit"], row["unit"], row["text"], f"{w}.limit")
        if "conditions" in row:
            _validate_conditions(row["conditions"], f"{w}.conditions", spec)
            _check_conditions_against_text(row["conditions"], row["text"], f"{w}.conditions", spec,
                                           statement_text)
        if not _known(row["measured_by"], item_ids):
            raise SpecError(f"{w}.measured_by: unknown item {row['measured_by']!r}")
        if row["gates"] is not False:
            raise SpecError(f"{w}.gates: a stretch row gates nothing (gates: false), got {row['gates']!r}")


# ---------------------------------------------------------------------------
# Imbalance and window budget
# ---------------------------------------------------------------------------
_CASE_RE = re.compile(r"^imb_(0|p([1-9][0-9]?)|m([1-9][0-9]?))$")


def _validate_imbalance(imb, where):
    _mapping(imb, where, required=("definition", "sign", "nominal_load", "cases"))
    _str(imb["definition"], f"{where}.definition")
    _str(imb["sign"], f"{where}.sign")
    if _number(imb["nominal_load"], f"{where}.nominal_load") <= 0:
        raise SpecError(f"{where}.nominal_load: must be positive")
    cases = _named(imb["cases"], f"{where}.cases")
    for name, x in cases.items():
        m = _CASE_RE.match(str(name))
        if not m:
            raise SpecError(f"{where}.cases: case name {name!r} does not parse (imb_0, imb_pNN, imb_mNN)")
        _number(x, f"{where}.cases.{name}")
        want = Decimal(0) if m.group(1) == "0" else (Decimal(m.group(2)) / 100 if m.group(2)
                                                     else -Decimal(m.group(3)) / 100)
        if _dec(x) != want:
            raise SpecError(f"{where}.cases.{name}: value {x} does not match its name "
                            f"(+x: upper load at nominal; expected {want})")


def _validate_budget(b, where, spec):
    _mapping(b, where, required=("window_row", "center", "half_width", "shares"))
    rid = b["window_row"]
    if not _is_row_id(rid):
        raise SpecError(f"{where}.window_row: {rid!r} is not a binding row id")
    row = next((r for r in spec["binding"] if r["id"] == rid), None)
    if row is None or "min" not in row["limit"] or "max" not in row["limit"]:
        raise SpecError(f"{where}.window_row: {rid!r} is not a binding row with both sides")
    lo, hi = _dec(row["limit"]["min"]), _dec(row["limit"]["max"])
    center = _dec(_number(b["center"], f"{where}.center"))
    half = _dec(_number(b["half_width"], f"{where}.half_width"))
    if center != (lo + hi) / 2 or half != (hi - lo) / 2:
        raise SpecError(f"{where}: center {center} and half_width {half} do not match row {rid}'s "
                        f"window {lo}..{hi}")
    shares = _named(b["shares"], f"{where}.shares")
    total = Decimal(0)
    for name, s in shares.items():
        w = f"{where}.shares.{name}"
        _mapping(s, w, required=("value", "derived", "what"), optional=("equals_row",))
        if name == "quantizer_threshold" and "equals_row" not in s:
            raise SpecError(f"{w}: the quantizer share is tied to row 5's limit (equals_row: 5)")
        if "equals_row" in s and not _is_row_id(s["equals_row"]):
            raise SpecError(f"{w}.equals_row: {s['equals_row']!r} is not a binding row id")
        v = _number(s["value"], f"{w}.value")
        if v <= 0:
            raise SpecError(f"{w}.value: must be positive")
        if s["derived"] is not True:
            raise SpecError(f"{w}.derived: every share is a derived design budget (derived: true), "
                            f"not a specification limit")
        _str(s["what"], f"{w}.what")
        if "equals_row" in s:
            er = next((r for r in spec["binding"] if r["id"] == s["equals_row"]), None)
            if er is None or "max" not in er["limit"] or _dec(er["limit"]["max"]) != _dec(v):
                raise SpecError(f"{w}: value {v} is not equal to row {s['equals_row']}'s max limit")
        total += _dec(v)
    if total != half:
        raise SpecError(f"{where}: shares add up to {total} V, not the window half-width {half} V")


# ---------------------------------------------------------------------------
# Items
# ---------------------------------------------------------------------------
_ID_RE = re.compile(r"^[a-z0-9_]+(\.[a-z0-9_]+)*$")


def _validate_items(items, where, statement_text):
    _list(items, where)
    ids = {}
    for i, it in enumerate(items):
        w = f"{where}[{i}]"
        _mapping(it, w, required=("id", "group", "status"), optional=("name", "quote", "reason", "cell", "note"))
        iid = _str(it["id"], f"{w}.id")
        if not _ID_RE.match(iid):
            raise SpecError(f"{w}.id: {iid!r} is not a dotted lower-case id")
        w = f"item {iid}"
        if iid in ids:
            raise SpecError(f"{w}: given twice")
        ids[iid] = it
        if it["group"] not in ITEM_GROUPS:
            raise SpecError(f"{w}.group: {it['group']!r} not one of {', '.join(ITEM_GROUPS)}")
        if "name" not in it and "quote" not in it:
            raise SpecError(f"{w}: needs a quote from the statement or a name")
        if "quote" in it and _str(it["quote"], f"{w}.quote") not in statement_text:
            raise SpecError(f"{w}.quote: {it['quote']!r} is not in the statement of work")
        st = it["status"]
        if st not in ITEM_STATUSES:
            raise SpecError(f"{w}.status: {st!r} not one of {', '.join(ITEM_STATUSES)}")
        if st == "not_applicable":
            if not isinstance(it.get("reason"), str) or not it["reason"].strip():
                raise SpecError(f"{w}: status not_applicable needs a reason")
        elif "reason" in it:
            raise SpecError(f"{w}: reason is only for status not_applicable (use note)")
        if st == "by_signoff":
            _str(it.get("cell"), f"{w}.cell (required with status by_signoff)")
        elif "cell" in it:
            raise SpecError(f"{w}: cell is only for status by_signoff")
    return ids


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------
# ---------------------------------------------------------------------------
# A cell's bench: testbench, control, saved currents, timing, figures and table
# ---------------------------------------------------------------------------
# keys of cells.<cell>.bench besides name, folder, results and command
BENCH_KEYS = ("testbench", "control", "dut_instance", "currents", "timing", "settle", "figures", "aux",
              "balances", "run_table")
TIMING_NUM = ("t_edge_s", "t_off_periods", "timeout_s")
TIMING_INT = ("n_settle", "n_win", "steps_per_period")
# how a figure is computed from the waveforms over the measurement window:
#   min / max / avg: [a, b]      the least, greatest or mean of v(a) - v(b) ("0" is ground)
#   power_from: [{source, across: [a, b]}, ...]   mean power the sources deliver, sum of -v(a,b)*i(source)
#   power_into: [{source, across: [a, b]}, ...]   mean power into the elements each sense source feeds,
#                                                 sum of v(a,b)*i(source) (the current measured by it)
#   current_from: source / current_into: source   mean of -i(source) / i(source)
#   expr: "text"                 arithmetic (+ - * / and parentheses) of figures declared before it
FIGURE_KINDS = ("min", "max", "avg", "power_from", "power_into", "current_from", "current_into", "expr")
_NAME_RE = re.compile(r"^[a-z][a-z0-9_]*$")
_NODE_RE = re.compile(r"^(0|[a-z][a-z0-9_]*)$")


def _expr_tree(text, where):
    import ast
    if not isinstance(text, str) or not text.strip():
        raise SpecError(f"{where}: expected an arithmetic expression, got {text!r}")
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError as e:
        raise SpecError(f"{where}: expression {text!r} does not parse: {e.msg}") from None
    for node in ast.walk(tree):
        ok = isinstance(node, (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Name, ast.Load, ast.Add, ast.Sub,
                               ast.Mult, ast.Div, ast.USub, ast.UAdd))
        if isinstance(node, ast.Constant):
            ok = is_number(node.value)
        if not ok:
            raise SpecError(f"{where}: expression {text!r} holds {type(node).__name__}; only numbers, "
                            f"figure names, + - * / and parentheses are allowed")
    return tree


def expr_names(text, where="expression") -> list:
    """The figure names an arithmetic expression reads, in order of first use."""
    import ast
    out = []
    for node in ast.walk(_expr_tree(text, where)):
        if isinstance(node, ast.Name) and node.id not in out:
            out.append(node.id)
    return out


def eval_expr(text, values: dict, where="expression") -> float:
    """Evaluate an arithmetic expression of named values (+ - * / only). A missing name, a
    non-number or a division by zero is a SpecError, never a silent zero."""
    import ast

    def ev(n):
        if isinstance(n, ast.Expression):
            return ev(n.body)
        if isinstance(n, ast.Constant):
            return float(n.value)
        if isinstance(n, ast.Name):
            v = values.get(n.id)
            if not is_number(v):
                raise SpecError(f"{where}: {n.id} is {v!r}, not a number")
            return float(v)
        if isinstance(n, ast.UnaryOp):
            return -ev(n.operand) if isinstance(n.op, ast.USub) else ev(n.operand)
        a, b = ev(n.left), ev(n.right)
        if isinstance(n.op, ast.Add):
            return a + b
        if isinstance(n.op, ast.Sub):
            return a - b
        if isinstance(n.op, ast.Mult):
            return a * b
        if b == 0:
            raise SpecError(f"{where}: division by zero")
        return a / b
    r = ev(_expr_tree(text, where))
    if not math.isfinite(r):
        raise SpecError(f"{where}: result {r!r} is not finite")
    return r


def _validate_pair(v, where):
    pair = _list(v, where)
    if len(pair) != 2 or not all(isinstance(n, str) and _NODE_RE.match(n) for n in pair) or pair[0] == pair[1]:
        raise SpecError(f"{where}: expected two different node names [a, b] (lower case, 0 for ground)")


def _validate_bench(b, w, port_names):
    if not _NAME_RE.match(b["dut_instance"]):
        raise SpecError(f"{w}.dut_instance: {b['dut_instance']!r} is not an instance name (lower case)")
    if not b["testbench"].endswith(".sch"):
        raise SpecError(f"{w}.testbench: expected an xschem schematic (.sch)")
    currents = _list(b["currents"], f"{w}.currents")
    for s in currents:
        if not isinstance(s, str) or not _NAME_RE.match(s):
            raise SpecError(f"{w}.currents: {s!r} is not a source name (lower case)")
    if len(set(currents)) != len(currents):
        raise SpecError(f"{w}.currents: a source is listed twice")
    t = _mapping(b["timing"], f"{w}.timing", required=TIMING_NUM + TIMING_INT)
    for k in TIMING_NUM:
        if not _number(t[k], f"{w}.timing.{k}") > 0:
            raise SpecError(f"{w}.timing.{k}: must be positive")
    for k in TIMING_INT:
        if not isinstance(t[k], int) or isinstance(t[k], bool) or t[k] < 1:
            raise SpecError(f"{w}.timing.{k}: expected a positive whole number")
    if not t["t_off_periods"] < 1:
        raise SpecError(f"{w}.timing.t_off_periods: must be below one period")
    declared = {}   # name -> "figure" | "aux", in order
    for part in ("figures", "aux"):
        for i, f in enumerate(_list(b[part], f"{w}.{part}")):
            fw = f"{w}.{part}[{i}]"
            _mapping(f, fw, required=("name", "tol"), optional=FIGURE_KINDS + ("window",))
            name = f["name"]
            if not isinstance(name, str) or not _NAME_RE.match(name):
                raise SpecError(f"{fw}.name: {name!r} is not a figure name (lower case)")
            if name in declared:
                raise SpecError(f"{fw}.name: {name!r} declared twice")
            fw = f"{w}.{part}.{name}"
            if not _number(f["tol"], f"{fw}.tol") > 0:
                raise SpecError(f"{fw}.tol: must be positive")
            kinds = [k for k in FIGURE_KINDS if k in f]
            if len(kinds) != 1:
                raise SpecError(f"{fw}: give exactly one of {', '.join(FIGURE_KINDS)}")
            kind = kinds[0]
            if "window" in f:
                if f["window"] not in ("last", "previous"):
                    raise SpecError(f"{fw}.window: {f['window']!r} not one of last, previous")
                if kind == "expr":
                    raise SpecError(f"{fw}.window: an expr figure takes the windows of its terms")
            if kind in ("min", "max", "avg"):
                _validate_pair(f[kind], f"{fw}.{kind}")
            elif kind in ("power_from", "power_into"):
                for j, term in enumerate(_list(f[kind], f"{fw}.{kind}")):
                    _mapping(term, f"{fw}.{kind}[{j}]", required=("source", "across"))
                    if term["source"] not in currents:
                        raise SpecError(f"{fw}.{kind}[{j}].source: {term['source']!r} is not among the "
                                        f"bench's saved currents")
                    _validate_pair(term["across"], f"{fw}.{kind}[{j}].across")
            elif kind in ("current_from", "current_into"):
                if f[kind] not in currents:
                    raise SpecError(f"{fw}.{kind}: {f[kind]!r} is not among the bench's saved currents")
            else:
                expr_names(f["expr"], f"{fw}.expr")
            declared[name] = part
    figure_order(b)   # every expr names declared figures, without a cycle
    s = _mapping(b["settle"], f"{w}.settle", required=("figure", "previous", "tol"))
    for k in ("figure", "previous"):
        if s[k] not in declared:
            raise SpecError(f"{w}.settle.{k}: {s[k]!r} is not a declared figure")
    if not _number(s["tol"], f"{w}.settle.tol") > 0:
        raise SpecError(f"{w}.settle.tol: must be positive")
    bnames = set()
    for i, bal in enumerate(_list(b["balances"], f"{w}.balances")):
        bw = f"{w}.balances[{i}]"
        _mapping(bal, bw, required=("name", "value", "at_least", "note"))
        _str(bal["name"], f"{bw}.name")
        if bal["name"] in bnames:
            raise SpecError(f"{bw}.name: {bal['name']!r} given twice")
        bnames.add(bal["name"])
        _str(bal["note"], f"{bw}.note")
        for k in ("value", "at_least"):
            for n in expr_names(bal[k], f"{bw}.{k}"):
                if n not in declared:
                    raise SpecError(f"{bw}.{k}: {n!r} is not a declared figure")
    cols = set()
    for i, col in enumerate(_list(b["run_table"], f"{w}.run_table")):
        cw = f"{w}.run_table[{i}]"
        _mapping(col, cw, required=("figure", "heading", "scale", "format"))
        if col["figure"] not in declared or declared[col["figure"]] != "figures":
            raise SpecError(f"{cw}.figure: {col['figure']!r} is not one of the bench's reported figures")
        if col["figure"] in cols:
            raise SpecError(f"{cw}.figure: {col['figure']!r} listed twice")
        cols.add(col["figure"])
        _str(col["heading"], f"{cw}.heading")
        if not _number(col["scale"], f"{cw}.scale") > 0:
            raise SpecError(f"{cw}.scale: must be positive")
        try:
            format(1.0, _str(col["format"], f"{cw}.format"))
        except ValueError:
            raise SpecError(f"{cw}.format: {col['format']!r} is not a number format (e.g. .4f)") from None


def figure_order(bench) -> list:
    """Every figure definition of a bench (reported and auxiliary) in an order where each expr
    comes after the figures it reads. An unknown name or a cycle is a SpecError."""
    defs = {f["name"]: f for f in list(bench["figures"]) + list(bench["aux"])}
    order, state = [], {}

    def visit(name, via):
        if name not in defs:
            raise SpecError(f"bench figure {via}: expr names {name!r}, which is not a declared figure")
        if state.get(name) == "done":
            return
        if state.get(name) == "busy":
            raise SpecError(f"bench figure {name}: its expr depends on itself")
        state[name] = "busy"
        if "expr" in defs[name]:
            for n in expr_names(defs[name]["expr"], f"bench figure {name}"):
                visit(n, name)
        state[name] = "done"
        order.append(defs[name])
    for name in defs:
        visit(name, name)
    return order


def bench_figures(c) -> list:
    """Names of the figures a cell's bench reports (the records' figures), in the file's order."""
    return [f["name"] for f in c["bench"]["figures"]]


# kinds of a cell's bench: the periodic switched-capacitor bench the generic runner drives
# (covast/sim), or a bench module of the cell's own (script) that the runner calls
BENCH_KINDS = ("periodic", "script")
# keys of a script bench (a module of the cell's own runs it; see the brief's contract)
SCRIPT_BENCH_KEYS = ("kind", "name", "folder", "testbenches", "module", "dut_instance", "results", "cases",
                     "figures", "run_table")
# how a script bench's case picks its corners: the corner set asked for, the set's Monte Carlo
# entry (records with corner = that entry's name), or a list of corner tokens
CASE_CORNERS = ("all", "monte_carlo")
# units of a script bench's figures, conditions and budgets
FIGURE_UNITS = ("V", "A", "s", "Hz", "F", "ohm", "W", "J", "C", "1", "code", "mm2")
PORT_DOMAINS = ("stack", "upper", "lower", "input")
# which side of a limit each check kind judges
SIDE_OF = {"max": "max", "min": "min", "abs_max": "abs_max"}
_MODULE_RE = re.compile(r"covast(\.[a-z_][a-z0-9_]*)+")


def _repo_path(v, where, allow_sub=True):
    """A path inside the repository: relative, without '..'."""
    _str(v, where)
    if v.startswith("/") or ".." in v.split("/") or "\\" in v:
        raise SpecError(f"{where}: {v!r} must be a path inside the repository (relative, no '..')")
    if not allow_sub and "/" in v:
        raise SpecError(f"{where}: {v!r} must be a file name in the bench folder")
    return v


def _validate_ports(c, w):
    ports = _list(c["ports"], f"{w}.ports")
    names = []
    for i, p in enumerate(ports):
        _mapping(p, f"{w}.ports[{i}]", required=("name", "domain", "role"))
        if not re.match(r"^[A-Z][A-Z0-9_]*$", str(p["name"])):
            raise SpecError(f"{w}.ports[{i}].name: {p['name']!r} is not a port name")
        if p["domain"] not in PORT_DOMAINS:
            raise SpecError(f"{w}.ports[{i}].domain: {p['domain']!r} not one of {', '.join(PORT_DOMAINS)}")
        _str(p["role"], f"{w}.ports[{i}].role")
        names.append(p["name"])
    if len(set(names)) != len(names):
        raise SpecError(f"{w}.ports: a port is listed twice")
    return names


def _validate_periodic(name, c, spec, w, port_names):
    """The periodic bench (covast/sim drives it) and its conditions; returns the load cases."""
    b = _mapping(c["bench"], f"{w}.bench", required=("kind", "name", "folder", "results") + BENCH_KEYS,
                 optional=("command",))
    for k in ("name", "folder", "results", "command", "testbench", "control", "dut_instance"):
        if k in b:
            _str(b[k], f"{w}.bench.{k}")
            if b[k].startswith("/") or (k in ("testbench", "control") and ("/" in b[k] or ".." in b[k])):
                raise SpecError(f"{w}.bench.{k}: absolute paths are not allowed (testbench and control "
                                f"are file names in the bench folder)")
    if "{view}" not in b["results"]:
        raise SpecError(f"{w}.bench.results: must contain {{view}}")
    _validate_bench(b, f"{w}.bench", port_names)
    cond = _mapping(c["conditions"], f"{w}.conditions", required=("vtop", "loads", "f_switch"),
                    optional=("load_decoupling", "dead_time"))
    if "load_decoupling" in cond:
        ld = _mapping(cond["load_decoupling"], f"{w}.conditions.load_decoupling",
                      required=("value", "unit", "held_by", "note"))
        if not _number(ld["value"], f"{w}.conditions.load_decoupling.value") >= 0:
            raise SpecError(f"{w}.conditions.load_decoupling.value: must not be negative")
        if ld["unit"] != "F":
            raise SpecError(f"{w}.conditions.load_decoupling.unit: expected F")
        _str(ld["held_by"], f"{w}.conditions.load_decoupling.held_by")
        _str(ld["note"], f"{w}.conditions.load_decoupling.note")
    vt = _mapping(cond["vtop"], f"{w}.conditions.vtop", required=("value", "unit", "held_by"))
    _number(vt["value"], f"{w}.conditions.vtop.value")
    if vt["unit"] != "V":
        raise SpecError(f"{w}.conditions.vtop.unit: expected V")
    _str(vt["held_by"], f"{w}.conditions.vtop.held_by")
    loads = _mapping(cond["loads"], f"{w}.conditions.loads", required=("count", "nominal", "cases"))
    if loads["count"] != 2:
        raise SpecError(f"{w}.conditions.loads.count: the binding table has two loads")
    if _dec(_number(loads["nominal"], f"{w}.conditions.loads.nominal")) != _dec(spec["imbalance"]["nominal_load"]):
        raise SpecError(f"{w}.conditions.loads.nominal: differs from imbalance.nominal_load")
    cases = _list(loads["cases"], f"{w}.conditions.loads.cases")
    for case in cases:
        if not _known(case, spec["imbalance"]["cases"]):
            raise SpecError(f"{w}.conditions.loads.cases: unknown case {case!r}")
    if len(set(cases)) != len(cases):
        raise SpecError(f"{w}.conditions.loads.cases: a case is listed twice")
    for ck in ("f_switch", "dead_time"):
        if ck not in cond:
            continue
        fs = _mapping(cond[ck], f"{w}.conditions.{ck}", required=("from", "key"), optional=("note",))
        for k in fs:
            _str(fs[k], f"{w}.conditions.{ck}.{k}")
        if fs["from"].startswith("/") or ".." in fs["from"]:
            raise SpecError(f"{w}.conditions.{ck}.from: must be a path inside the repository")
    if "monte_carlo" in c:
        raise SpecError(f"{w}.monte_carlo: a periodic bench runs no Monte Carlo (only a script bench does)")
    return list(cases)


def _validate_script(name, c, spec, w):
    """A script bench (the cell's own module runs it) and its named conditions; returns the
    bench's case names."""
    bw = f"{w}.bench"
    b = _mapping(c["bench"], bw, required=SCRIPT_BENCH_KEYS)
    _str(b["name"], f"{bw}.name")
    _repo_path(b["folder"], f"{bw}.folder")
    tbs = _list(b["testbenches"], f"{bw}.testbenches")
    for t in tbs:
        _repo_path(t, f"{bw}.testbenches", allow_sub=False)
        if not t.endswith(".sch"):
            raise SpecError(f"{bw}.testbenches: {t!r} is not an xschem schematic (.sch)")
    if len(set(tbs)) != len(tbs):
        raise SpecError(f"{bw}.testbenches: a testbench is listed twice")
    mod = _str(b["module"], f"{bw}.module")
    if not _MODULE_RE.fullmatch(mod):
        raise SpecError(f"{bw}.module: {mod!r} is not a module under covast")
    if not isinstance(b["dut_instance"], str) or not _NAME_RE.match(b["dut_instance"]):
        raise SpecError(f"{bw}.dut_instance: {b['dut_instance']!r} is not an instance name (lower case)")
    want = f"build/{name}/{{view}}/results.json"
    if b["results"] != want:
        raise SpecError(f"{bw}.results: {b['results']!r} is not {want!r} (the flow reads the records there)")
    mc = c.get("monte_carlo")
    if "monte_carlo" in c and not _known(mc, spec["corners"]["monte_carlo"]):
        raise SpecError(f"{w}.monte_carlo: {mc!r} is not a Monte Carlo entry of corners.monte_carlo")
    procs = spec["corners"]["processes"]
    cases = []
    for i, case in enumerate(_list(b["cases"], f"{bw}.cases")):
        cw = f"{bw}.cases[{i}]"
        _mapping(case, cw, required=("name", "corners", "what"))
        cn = case["name"]
        if not isinstance(cn, str) or not _NAME_RE.match(cn):
            raise SpecError(f"{cw}.name: {cn!r} is not a case name (lower case)")
        if cn in cases:
            raise SpecError(f"{cw}.name: case {cn!r} given twice")
        cw = f"{bw}.cases.{cn}"
        _str(case["what"], f"{cw}.what")
        rule = case["corners"]
        if isinstance(rule, list):
            _list(rule, f"{cw}.corners")
            for t in rule:
                try:
                    parse_corner(t, procs)
                except SpecError as e:
                    raise SpecError(f"{cw}.corners: {e}") from None
            if len(set(rule)) != len(rule):
                raise SpecError(f"{cw}.corners: a corner is listed twice")
        elif rule not in CASE_CORNERS:
            raise SpecError(f"{cw}.corners: {rule!r} is not all, monte_carlo or a list of corner tokens")
        elif rule == "monte_carlo" and "monte_carlo" not in c:
            raise SpecError(f"{cw}.corners: monte_carlo, but the cell names no monte_carlo entry")
        cases.append(cn)
    if "monte_carlo" in c and not any(x["corners"] == "monte_carlo" for x in b["cases"]):
        raise SpecError(f"{w}.monte_carlo: no case of the bench runs it (corners: monte_carlo)")
    figs = {}
    for i, f in enumerate(_list(b["figures"], f"{bw}.figures")):
        fw = f"{bw}.figures[{i}]"
        _mapping(f, fw, required=("name", "unit", "what"))
        fn = f["name"]
        if not isinstance(fn, str) or not _NAME_RE.match(fn):
            raise SpecError(f"{fw}.name: {fn!r} is not a figure name (lower case)")
        if fn in figs:
            raise SpecError(f"{fw}.name: {fn!r} declared twice")
        if fn == "n_draws":
            raise SpecError(f"{fw}.name: n_draws is the draw count every Monte Carlo record carries, "
                            f"not a figure to declare")
        if f["unit"] not in FIGURE_UNITS:
            raise SpecError(f"{bw}.figures.{fn}.unit: {f['unit']!r} not one of {', '.join(FIGURE_UNITS)}")
        _str(f["what"], f"{bw}.figures.{fn}.what")
        figs[fn] = f["unit"]
    _validate_run_table(b["run_table"], bw, set(figs))
    conds = _named(c["conditions"], f"{w}.conditions")
    for cn, cd in conds.items():
        cw = f"{w}.conditions.{cn}"
        if not isinstance(cn, str) or not _NAME_RE.match(cn):
            raise SpecError(f"{w}.conditions: {cn!r} is not a condition name (lower case)")
        if not isinstance(cd, dict):
            raise SpecError(f"{cw}: expected {{value, unit, held_by[, note]}} or {{from, key, unit[, note]}}")
        if "from" in cd or "key" in cd:
            _mapping(cd, cw, required=("from", "key", "unit"), optional=("note",))
            _repo_path(cd["from"], f"{cw}.from")
            _str(cd["key"], f"{cw}.key")
        else:
            _mapping(cd, cw, required=("value", "unit", "held_by"), optional=("note",))
            _number(cd["value"], f"{cw}.value")
            _str(cd["held_by"], f"{cw}.held_by")
        if cd["unit"] not in FIGURE_UNITS:
            raise SpecError(f"{cw}.unit: {cd['unit']!r} not one of {', '.join(FIGURE_UNITS)}")
        if "note" in cd:
            _str(cd["note"], f"{cw}.note")
    return cases, figs


def _validate_run_table(table, bw, reported):
    cols = set()
    for i, col in enumerate(_list(table, f"{bw}.run_table")):
        cw = f"{bw}.run_table[{i}]"
        _mapping(col, cw, required=("figure", "heading", "scale", "format"))
        if col["figure"] not in reported:
            raise SpecError(f"{cw}.figure: {col['figure']!r} is not one of the bench's reported figures")
        if col["figure"] in cols:
            raise SpecError(f"{cw}.figure: {col['figure']!r} listed twice")
        cols.add(col["figure"])
        _str(col["heading"], f"{cw}.heading")
        if not _number(col["scale"], f"{cw}.scale") > 0:
            raise SpecError(f"{cw}.scale: must be positive")
        try:
            format(1.0, _str(col["format"], f"{cw}.format"))
        except ValueError:
            raise SpecError(f"{cw}.format: {col['format']!r} is not a number format (e.g. .4f)") from None


def _validate_budgets(budgets, w):
    _named(budgets, w)
    for bn, bd in budgets.items():
        bw = f"{w}.{bn}"
        if not isinstance(bn, str) or not _NAME_RE.match(bn):
            raise SpecError(f"{w}: {bn!r} is not a budget name (lower case)")
        _mapping(bd, bw, required=("value", "unit", "derived", "what"))
        v = _number(bd["value"], f"{bw}.value")
        if v <= 0:
            raise SpecError(f"{bw}.value: must be positive")
        if bd["unit"] not in FIGURE_UNITS:
            raise SpecError(f"{bw}.unit: {bd['unit']!r} not one of {', '.join(FIGURE_UNITS)}")
        if bd["derived"] is not True:
            raise SpecError(f"{bw}.derived: a cell's budget is a derived design budget (derived: true), "
                            f"not a specification limit")
        _str(bd["what"], f"{bw}.what")


def _validate_cell(name, c, spec, items):
    w = f"cells.{name}"
    _mapping(c, w, required=("item", "ports", "bench", "conditions", "corners", "views", "checks", "gates",
                             "faults"), optional=("note", "independent", "budgets", "monte_carlo"))
    it = items.get(c["item"]) if _known(c["item"], items) else None
    if it is None or it["status"] != "by_signoff" or it.get("cell") != name:
        raise SpecError(f"{w}.item: {c['item']!r} is not an item with status by_signoff and cell {name}")
    names = _validate_ports(c, w)
    if not isinstance(c["bench"], dict) or c["bench"].get("kind") not in BENCH_KINDS:
        got = c["bench"].get("kind") if isinstance(c["bench"], dict) else c["bench"]
        raise SpecError(f"{w}.bench.kind: {got!r} not one of {', '.join(BENCH_KINDS)}")
    kind = c["bench"]["kind"]
    if kind == "periodic":
        cases = _validate_periodic(name, c, spec, w, names)
        fig_units = {}
        reported = set(bench_figures(c))
    else:
        cases, fig_units = _validate_script(name, c, spec, w)
        reported = set(fig_units)
    budgets = {}
    if "budgets" in c:
        _validate_budgets(c["budgets"], f"{w}.budgets")
        budgets = c["budgets"]
    if not _known(c["corners"], spec["corners"]["sets"]):
        raise SpecError(f"{w}.corners: unknown corner set {c['corners']!r}")
    views = _list(c["views"], f"{w}.views")
    for v in views:
        if v not in VIEWS:
            raise SpecError(f"{w}.views: {v!r} not one of {', '.join(VIEWS)}")
    if len(set(views)) != len(views):
        raise SpecError(f"{w}.views: a view is listed twice")

    if "independent" in c:
        _validate_independent(c["independent"], f"{w}.independent")

    case_word = "load cases" if kind == "periodic" else "bench cases"
    checks = _list(c["checks"], f"{w}.checks")
    cnames = set()
    stretch_ids = {r["id"] for r in spec["stretch"]}
    shares = spec["window_budget"]["shares"]
    for i, ch in enumerate(checks):
        cw = f"{w}.checks[{i}]"
        _mapping(ch, cw, required=("name", "kind", "gates", "cases", "note"),
                 optional=("limit_from", "terms", "figure", "figures", "worst", "partial_for_row", "stretch",
                           "budget", "full_row"))
        cn = _str(ch["name"], f"{cw}.name")
        if cn in cnames:
            raise SpecError(f"{cw}.name: {cn!r} given twice")
        cnames.add(cn)
        cw = f"{w}.checks.{cn}"
        _str(ch["note"], f"{cw}.note")
        _bool(ch["gates"], f"{cw}.gates")
        if ch["cases"] != "all":
            clist = _list(ch["cases"], f"{cw}.cases")
            for case in clist:
                if not _known(case, cases):
                    raise SpecError(f"{cw}.cases: {case!r} is not one of the cell's {case_word} "
                                    f"({', '.join(map(str, cases))})")
            if len(set(clist)) != len(clist):
                raise SpecError(f"{cw}.cases: a case is listed twice")
        kind_c = ch["kind"]
        if kind_c not in CHECK_KINDS:
            raise SpecError(f"{cw}.kind: {kind_c!r} not one of {', '.join(CHECK_KINDS)}")
        allowed = {"window": {"limit_from", "terms"}, "abs_max": {"limit_from", "figure"},
                   "max": {"limit_from", "figure", "full_row"}, "min": {"limit_from", "figure", "full_row"},
                   "report": {"figures", "worst", "partial_for_row", "stretch", "budget"}}[kind_c]
        for k in ("limit_from", "terms", "figure", "figures", "worst", "partial_for_row", "stretch", "budget",
                  "full_row"):
            if k in ch and k not in allowed:
                raise SpecError(f"{cw}: key {k!r} does not belong to a {kind_c} check")
        if kind_c == "report":
            if ch["gates"]:
                raise SpecError(f"{cw}.gates: a report check gates nothing (gates: false)")
            for f in _list(ch.get("figures"), f"{cw}.figures"):
                _str(f, f"{cw}.figures")
                if f not in reported:
                    raise SpecError(f"{cw}.figures: {f!r} is not a figure of the bench")
            if ch.get("worst") not in ("min", "max"):
                raise SpecError(f"{cw}.worst: expected min or max (which side is the worst), got {ch.get('worst')!r}")
            if "partial_for_row" in ch and not _is_row_id(ch["partial_for_row"]):
                raise SpecError(f"{cw}.partial_for_row: not a binding row")
            if "stretch" in ch and not _known(ch["stretch"], stretch_ids):
                raise SpecError(f"{cw}.stretch: unknown stretch row {ch['stretch']!r}")
            if "budget" in ch and not _known(ch["budget"], shares):
                raise SpecError(f"{cw}.budget: unknown share {ch['budget']!r}")
            continue
        if "limit_from" not in ch:
            raise SpecError(f"{cw}: a {kind_c} check needs limit_from")
        lf = _mapping(ch["limit_from"], f"{cw}.limit_from", optional=("row", "budget", "cell_budget"))
        if len(lf) != 1:
            raise SpecError(f"{cw}.limit_from: give exactly one of row, budget or cell_budget")
        limit_unit = None
        if "row" in lf:
            if not _is_row_id(lf["row"]):
                raise SpecError(f"{cw}.limit_from.row: {lf['row']!r} is not a binding row id")
            row = next((r for r in spec["binding"] if r["id"] == lf["row"]), None)
            if row is None:
                raise SpecError(f"{cw}.limit_from.row: {lf['row']!r} is not a binding row")
            if kind_c == "window" and not ("min" in row["limit"] and "max" in row["limit"]):
                raise SpecError(f"{cw}: a window check needs a row with both sides")
            if kind_c == "abs_max":
                raise SpecError(f"{cw}: an abs_max check takes its limit from a budget (budget or cell_budget)")
            if kind_c in ("max", "min") and kind_c not in row["limit"]:
                raise SpecError(f"{cw}.limit_from.row: row {lf['row']} has no {kind_c} side "
                                f"(its limit: {', '.join(sorted(row['limit']))}); a {kind_c} check needs one")
            limit_unit = row["unit"]
        elif "budget" in lf:
            if not _known(lf["budget"], shares):
                raise SpecError(f"{cw}.limit_from.budget: unknown share {lf['budget']!r}")
            if kind_c == "window":
                raise SpecError(f"{cw}: a window check takes its limits from a binding row")
            limit_unit = "V"    # the window budget's shares are in volts
        else:
            if not _known(lf["cell_budget"], budgets):
                raise SpecError(f"{cw}.limit_from.cell_budget: {lf['cell_budget']!r} is not one of this "
                                f"cell's budgets ({', '.join(budgets) or 'none given'})")
            if kind_c == "window":
                raise SpecError(f"{cw}: a window check takes its limits from a binding row")
            limit_unit = budgets[lf["cell_budget"]]["unit"]
        if "full_row" in ch:
            _bool(ch["full_row"], f"{cw}.full_row")
            if "row" not in lf:
                raise SpecError(f"{cw}.full_row: only a check whose limit is a binding row's can measure the row")
        if kind_c == "window":
            terms = _list(ch.get("terms"), f"{cw}.terms")
            for j, t in enumerate(terms):
                _mapping(t, f"{cw}.terms[{j}]", required=("domain", "min_figure", "max_figure"))
                for k in ("domain", "min_figure", "max_figure"):
                    _str(t[k], f"{cw}.terms[{j}].{k}")
                for k in ("min_figure", "max_figure"):
                    if t[k] not in reported:
                        raise SpecError(f"{cw}.terms[{j}].{k}: {t[k]!r} is not a figure of the bench")
                    if fig_units and fig_units[t[k]] != limit_unit:
                        raise SpecError(f"{cw}.terms[{j}].{k}: figure unit {fig_units[t[k]]!r} is not the "
                                        f"limit's {limit_unit!r}")
        else:
            _str(ch.get("figure"), f"{cw}.figure")
            if ch["figure"] not in reported:
                raise SpecError(f"{cw}.figure: {ch['figure']!r} is not a figure of the bench")
            if fig_units and fig_units[ch["figure"]] != limit_unit:
                raise SpecError(f"{cw}.figure: {ch['figure']!r} is in {fig_units[ch['figure']]!r} but its limit "
                                f"is in {limit_unit!r}")

    gates = _list(c["gates"], f"{w}.gates")
    gids = []
    for i, g in enumerate(gates):
        gw = f"{w}.gates[{i}]"
        _mapping(g, gw, required=("id", "report", "what"), optional=("details_zero", "details_true"))
        if g["id"] not in GATE_IDS:
            raise SpecError(f"{gw}.id: {g['id']!r} not one of {', '.join(GATE_IDS)}")
        _str(g["report"], f"{gw}.report")
        if g["report"].startswith("/") or ".." in g["report"]:
            raise SpecError(f"{gw}.report: must be a path inside the cell's build folder")
        _str(g["what"], f"{gw}.what")
        for k in ("details_zero", "details_true"):
            if k in g:
                for x in _list(g[k], f"{gw}.{k}"):
                    _str(x, f"{gw}.{k}")
        gids.append(g["id"])
    for need in GATE_IDS:
        if need not in gids:
            raise SpecError(f"{w}.gates: sign-off gate {need!r} is missing")
    if len(set(gids)) != len(gids):
        raise SpecError(f"{w}.gates: a gate is listed twice")

    faults = _list(c["faults"], f"{w}.faults")
    fids = set()
    for i, f in enumerate(faults):
        fw = f"{w}.faults[{i}]"
        _mapping(f, fw, required=("id", "what", "must_fail", "status"), optional=("covers", "note"))
        fid = _str(f["id"], f"{fw}.id")
        if fid in fids or fid in items:
            raise SpecError(f"{fw}.id: {fid!r} given twice")
        fids.add(fid)
        _str(f["what"], f"{fw}.what")
        if f["must_fail"] not in FAULT_GATES:
            raise SpecError(f"{fw}.must_fail: {f['must_fail']!r} is not one of {', '.join(FAULT_GATES)}")
        if f["status"] not in FAULT_STATUSES:
            raise SpecError(f"fault {fid}.status: {f['status']!r} not one of {', '.join(FAULT_STATUSES)}")
        if "covers" in f and not _known(f["covers"], items):
            raise SpecError(f"{fw}.covers: unknown item {f['covers']!r}")


def _validate_independent(ind, w):
    """The cell's independent model: a module under covast/ and one tolerance per figure,
    {abs, rel, why, [from: another figure with a tolerance], [center: a number]}."""
    _mapping(ind, w, required=("module", "tolerances", "note"))
    mod = _str(ind["module"], f"{w}.module")
    if not re.fullmatch(r"covast(\.[a-z_][a-z0-9_]*)+", mod):
        raise SpecError(f"{w}.module: {mod!r} is not a module under covast")
    _str(ind["note"], f"{w}.note")
    tols = ind["tolerances"]
    if not isinstance(tols, dict):
        raise SpecError(f"{w}.tolerances: expected a mapping of figure to tolerance")
    if not tols:
        raise SpecError(f"{w}.tolerances: empty")
    for fig, t in tols.items():
        tw = f"{w}.tolerances.{fig}"
        _str(fig, tw)
        _mapping(t, tw, required=("abs", "rel", "why"), optional=("from", "center"))
        for k in ("abs", "rel"):
            if not _number(t[k], f"{tw}.{k}") >= 0:
                raise SpecError(f"{tw}.{k}: must not be negative")
        if not (t["abs"] > 0 or t["rel"] > 0):
            raise SpecError(f"{tw}: abs and rel are both zero")
        _str(t["why"], f"{tw}.why")
        if "from" in t and "center" in t:
            raise SpecError(f"{tw}: give at most one of from and center")
        if "from" in t and (t["from"] not in tols or t["from"] == fig):
            raise SpecError(f"{tw}.from: {t['from']!r} is not another figure with a tolerance")
        if "center" in t:
            _number(t["center"], f"{tw}.center")


# ---------------------------------------------------------------------------
# Whole file
# ---------------------------------------------------------------------------
TOP_KEYS = ("schema", "source", "binding", "stretch", "corners", "imbalance", "window_budget", "items", "cells")


def validate(spec, statement_text: str) -> dict:
    """Validate a parsed specification against the statement's text. Returns the spec (limits normalised)."""
    try:
        return _validate(spec, statement_text)
    except (TypeError, KeyError, AttributeError, IndexError, ValueError) as e:
        if isinstance(e, SpecError):
            raise
        # a structure the checks above did not foresee: still a refusal, never a crash or a pass
        raise SpecError(f"spec: malformed structure ({type(e).__name__}: {e})") from None


def _validate(spec, statement_text: str) -> dict:
    _mapping(spec, "spec", required=TOP_KEYS)
    if spec["schema"] != SCHEMA:
        raise SpecError(f"spec.schema: expected {SCHEMA!r}, got {spec['schema']!r}")
    src = _mapping(spec["source"], "spec.source", required=("title", "binding_section", "stretch_section"))
    for k in src:
        _str(src[k], f"spec.source.{k}")
    rows = statement_binding_rows(statement_text, src["binding_section"])
    m_load = re.search(r"two ([0-9]+) uA loads", src["binding_section"])
    if not m_load:
        raise SpecError(f"spec.source.binding_section: the load current cannot be read from "
                        f"{src['binding_section']!r}")
    _validate_corners(spec["corners"], "corners")
    _validate_imbalance(spec["imbalance"], "imbalance")
    if _dec(spec["imbalance"]["nominal_load"]) != Decimal(m_load.group(1)) * Decimal("1e-6"):
        raise SpecError(f"imbalance.nominal_load: {spec['imbalance']['nominal_load']} A is not the binding "
                        f"table's {m_load.group(1)} uA load")
    items = _validate_items(spec["items"], "items", statement_text)
    _validate_binding(spec["binding"], "binding", rows, spec, items, statement_text)
    _validate_stretch(spec["stretch"], "stretch", statement_text, spec, items)
    if not any(r["section"] == src["stretch_section"] for r in spec["stretch"]):
        raise SpecError(f"stretch: no row from the statement's {src['stretch_section']!r}")
    _validate_budget(spec["window_budget"], "window_budget", spec)
    cells = _named(spec["cells"], "cells")
    for name, c in cells.items():
        if not re.match(r"^[a-z][a-z0-9_]*$", str(name)):
            raise SpecError(f"cells: {name!r} is not a cell name")
        _validate_cell(name, c, spec, items)
    for iid, it in items.items():
        if it["status"] == "by_signoff" and not _known(it["cell"], cells):
            raise SpecError(f"item {iid}.cell: unknown cell {it['cell']!r}")
    return spec


def cell_fragments(cells_dir) -> list:
    """[(path, cell name, section)] of every cell fragment <cells_dir>/<cell>.yaml, in name order.

    Each file holds one mapping `<cell>: {...}` whose one key is the file's name; any other
    file in the folder, a second key, another name or a file that does not parse (strictly, as
    the specification) is a SpecError. A missing folder holds no fragment."""
    d = Path(cells_dir)
    if not d.exists():
        return []
    if not d.is_dir():
        raise SpecError(f"{d}: the folder of cell fragments is not a folder")
    out = []
    for f in sorted(d.iterdir()):
        if f.name.startswith("."):
            continue
        if not f.is_file() or f.suffix != ".yaml":
            raise SpecError(f"{f}: the folder of cell fragments holds only <cell>.yaml files")
        try:
            text = f.read_text(encoding="utf-8")
        except OSError as e:
            raise SpecError(f"{f}: cannot read the cell fragment: {e}") from None
        doc = strict_yaml(text, str(f))
        if not isinstance(doc, dict) or len(doc) != 1:
            raise SpecError(f"{f}: a cell fragment holds exactly one mapping <cell>: {{...}}")
        (name, section), = doc.items()
        if name != f.stem:
            raise SpecError(f"{f}: the fragment's cell {name!r} is not its file's name {f.stem!r}")
        out.append((f, name, section))
    return out


def merge_fragments(spec: dict, fragments, where: str) -> dict:
    """spec with every fragment's cell added to spec["cells"]; a cell given twice is a SpecError."""
    cells = spec.get("cells")
    if cells is None:
        cells = spec["cells"] = {}
    if not isinstance(cells, dict):
        raise SpecError(f"{where}: cells: expected a mapping, got {type(cells).__name__}")
    for f, name, section in fragments:
        if name in cells:
            raise SpecError(f"{f}: cell {name!r} is given twice (also in {where}'s cells or another fragment)")
        cells[name] = section
    return spec


def load_spec(path=None, reference=None, cells_dir=None) -> dict:
    """Read and validate the specification (default spec/covast.yaml) with the cell fragments of
    cells_dir (default: the folder `cells` beside the file). Any fault: SpecError."""
    p = Path(path) if path is not None else DEFAULT_SPEC
    try:
        text = p.read_text(encoding="utf-8")
    except OSError as e:
        raise SpecError(f"{p}: cannot read the specification: {e}") from None
    spec = strict_yaml(text, str(p))
    if not isinstance(spec, dict):
        raise SpecError(f"{p}: expected a mapping at the top, got {type(spec).__name__}")
    src = spec.get("source")
    if not isinstance(src, dict) or not isinstance(src.get("title"), str):
        _mapping(spec, "spec", required=TOP_KEYS)  # reports unknown/missing keys first
        raise SpecError("spec.source.title: missing; the statement of work cannot be found")
    frags = cell_fragments(Path(cells_dir) if cells_dir is not None else p.parent / CELLS_SUBDIR)
    merge_fragments(spec, frags, str(p))
    statement = find_statement(src["title"], reference).read_text(encoding="utf-8")
    try:
        return validate(spec, statement)
    except SpecError as e:
        raise SpecError(f"{p}: {e}") from None


# ---------------------------------------------------------------------------
# Accessors
# ---------------------------------------------------------------------------
def binding_row(spec, row_id) -> dict:
    for r in spec["binding"]:
        if r["id"] == row_id:
            return r
    raise KeyError(f"no binding row {row_id!r}")


def stretch_row(spec, row_id) -> dict:
    for r in spec["stretch"]:
        if r["id"] == row_id:
            return r
    raise KeyError(f"no stretch row {row_id!r}")


def row_limit(spec, row_id) -> dict:
    """The specification's sided limit of binding row `row_id`: {"min": x}, {"max": y} or both."""
    return dict(binding_row(spec, row_id)["limit"])


def budget_share(spec, name) -> float:
    """A share of the window budget (a derived design budget, not a specification limit)."""
    return spec["window_budget"]["shares"][name]["value"]


def corner_sets(spec) -> dict:
    """{set name: [Corner, ...]} in the file's order."""
    procs = spec["corners"]["processes"]
    return {name: [parse_corner(t, procs) for t in toks] for name, toks in spec["corners"]["sets"].items()}


def monte_carlo(spec, name) -> dict:
    return dict(spec["corners"]["monte_carlo"][name])


def imbalance_loads(spec, case) -> tuple:
    """(i_upper, i_lower) in A for an imbalance case: +x keeps the upper load at nominal."""
    x = spec["imbalance"]["cases"][case]
    nom = spec["imbalance"]["nominal_load"]
    if x >= 0:
        return nom, (1 - x) * nom
    return (1 + x) * nom, nom


def cell_ports(cell, spec_file=None) -> list:
    """The specification's port list of a cell (its symbol's pin order), read through the strict
    loader. A specification that does not load raises SpecError; an unknown cell, KeyError."""
    return list(cell_spec(load_spec(spec_file), cell)["ports"])


def cell_budget(spec, cell, name) -> float:
    """A cell's own derived design budget (not a specification limit)."""
    return spec["cells"][cell]["budgets"][name]["value"]


def _resolve_limit(spec, cell, ch):
    """(limit, basis, limit_source) of a judged check (window, abs_max, max, min)."""
    lf = ch["limit_from"]
    side = SIDE_OF.get(ch["kind"])
    if "row" in lf:
        rid = lf["row"]
        lim = row_limit(spec, rid)
        limit = lim if ch["kind"] == "window" else {side: lim[side]}
        return limit, "specification", f"the specification's row {rid}"
    if "budget" in lf:
        share = lf["budget"]
        return ({side: budget_share(spec, share)}, "derived",
                f"derived budget: window share {share} (not a specification limit)")
    name = lf["cell_budget"]
    return ({side: cell_budget(spec, cell, name)}, "derived",
            f"derived budget of cell {cell}: {name} (not a specification limit)")


def case_corners(c, case) -> list:
    """The corners at which a resolved cell (cell_spec) expects a record of `case`: the cell's
    corners (the set asked for) for rule all, the listed tokens, or the Monte Carlo entry's
    name (one record whose corner is that name) for rule monte_carlo."""
    rule = c["case_rules"][case]
    if rule == "all":
        return list(c["corners"])
    if rule == "monte_carlo":
        return [c["monte_carlo"]]
    return list(rule)


def expected_records(c, cases=None) -> list:
    """Every (corner, case) a resolved cell's bench must report, for `cases` (default all), in
    the specification's order of cases and corners."""
    out = []
    for case in (c["cases"] if cases is None else cases):
        for corner in case_corners(c, case):
            out.append((corner, case))
    return out


def cell_spec(spec, name) -> dict:
    """The cell's section with names resolved: kind, corners, cases and each check's limit and basis.

    kind is the bench's kind (periodic or script). cases are the load cases (periodic) or the
    bench's cases (script); case_rules maps each case to its corners rule (all, monte_carlo or
    a list of tokens; periodic: all); monte_carlo is the cell's Monte Carlo entry or None;
    budgets the cell's own derived budgets ({} when none).
    Each resolved check has: name, kind, gates, cases, note, basis ("specification", "derived" or
    "report"), limit ({"min", "max"} for window, {"abs_max"}, {"max"} or {"min"} for the others,
    None for report), limit_source (text), and kind-specific keys (terms / figure / figures, worst, ...).
    """
    if name not in spec["cells"]:
        raise KeyError(f"no cell {name!r} in the specification")
    c = spec["cells"][name]
    kind = c["bench"]["kind"]
    if kind == "periodic":
        all_cases = list(c["conditions"]["loads"]["cases"])
        rules = {case: "all" for case in all_cases}
    else:
        all_cases = [x["name"] for x in c["bench"]["cases"]]
        rules = {x["name"]: x["corners"] for x in c["bench"]["cases"]}
    checks = []
    for ch in c["checks"]:
        r = dict(ch)
        r["cases"] = list(all_cases) if ch["cases"] == "all" else list(ch["cases"])
        if ch["kind"] == "report":
            r["limit"] = None
            r["basis"] = "report"
            r["limit_source"] = "none (reported, gates nothing)"
            if "budget" in ch:
                r["reference"] = budget_share(spec, ch["budget"])
                r["reference_source"] = f"derived budget: window share {ch['budget']} (gates nothing)"
        else:
            r["limit"], r["basis"], r["limit_source"] = _resolve_limit(spec, name, ch)
        checks.append(r)
    return {
        "name": name,
        "kind": kind,
        "item": c["item"],
        "ports": [p["name"] for p in c["ports"]],
        "port_table": [dict(p) for p in c["ports"]],
        "bench": dict(c["bench"]),
        "conditions": c["conditions"],
        "corner_set": c["corners"],
        "corners": [k.token for k in corner_sets(spec)[c["corners"]]],
        "views": list(c["views"]),
        "cases": all_cases,
        "case_rules": rules,
        "monte_carlo": c.get("monte_carlo"),
        # the least draw count a Monte Carlo record may carry: the entry's CI count
        "mc_least_draws": (spec["corners"]["monte_carlo"][c["monte_carlo"]]["count"]["ci"]
                           if "monte_carlo" in c else None),
        "budgets": dict(c.get("budgets", {})),
        "checks": checks,
        "gates": [dict(g) for g in c["gates"]],
        "faults": [dict(f) for f in c["faults"]],
        "independent": dict(c["independent"]) if "independent" in c else None,
    }


def bench_code(spec, cell) -> list:
    """The files of a cell's bench code, relative to the repository: the generic runner for a
    periodic bench, the cell's own module (covast/benches/<cell>.py) for a script bench."""
    b = spec["cells"][cell]["bench"]
    if b["kind"] == "periodic":
        return ["covast/sim/run.py", "covast/sim/measure.py"]
    return [b["module"].replace(".", "/") + ".py"]


def main(argv=None) -> int:
    """`python -m covast.spec [--cell C] [--corner-set] [--bench-code]`: load the specification
    (exit 2 with the message when it does not load); print the cell's corner set name and/or
    its bench code files (one line each, for the Makefile)."""
    import argparse
    import sys
    ap = argparse.ArgumentParser(prog="python -m covast.spec", description="load the specification")
    ap.add_argument("--cell")
    ap.add_argument("--corner-set", action="store_true", help="print the cell's corner set (needs --cell)")
    ap.add_argument("--bench-code", action="store_true", help="print the cell's bench code files (needs --cell)")
    a = ap.parse_args(argv)
    try:
        spec = load_spec()
        if a.corner_set or a.bench_code:
            if not a.cell or a.cell not in spec["cells"]:
                raise SpecError(f"no cell {a.cell!r} in the specification (has: {', '.join(spec['cells'])})")
            if a.corner_set:
                print(spec["cells"][a.cell]["corners"])
            if a.bench_code:
                print(" ".join(bench_code(spec, a.cell)))
            return 0
    except SpecError as e:
        print(f"SPEC FAILED: {e}", file=sys.stderr)
        return 2
    print(f"specification loads: cells {', '.join(spec['cells'])}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
