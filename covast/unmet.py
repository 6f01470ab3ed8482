"""The one unmet list.

    python -m covast.unmet [--results-root build] [--spec PATH] [--met PATH] [--figures-root DIR]
    python -m covast.unmet --check-met MEASURED.json
    python -m covast.unmet --release

The plain listing prints one line per item:
    UNMET row N ...     a binding row not met, with its best figure and the run that made it,
                        or "no figure yet"
    UNMET item ...      an item (block, bench, proof, view, ...) not built
    UNMET fault ...     a planted fault of a cell not built
    N/A item ...        an item not applicable, with its reason (not unmet)
    STRETCH ...         a stretch row with its figure if any (gates nothing)
    MET row N ...       a binding row recorded as met in spec/met.yaml
and ends with `unmet: <count> items (...)`. Its exit status is 0: the list is information.
A cells/<cell>/figures.json that exists but does not parse makes it exit 2.

--check-met exits 1 when a row recorded as met in spec/met.yaml is missed by the measured
figures, or has no (full) figure there; 2 when the measured file is missing or does not parse.

--release exits 1 while any binding row is unmet, unless the row is recorded out of reach
with three recorded attempts (it must then be named in the release notes).

Figures come from <results root>/<cell>/figures.json, written by `python -m covast.datasheet`
in the sign-off that made the records under the same root (`make signoff` writes it there),
so the list judges the run it reads and never the committed copy in cells/<cell>/ (a test
holds the committed copy equal to a fresh run). --figures-root reads them from another
folder. The status of an item `by_signoff` comes from its cell's sign-off records under the
results root.

The list ends with the tests kept as known misses (tests/known_misses.yaml): each a case that
fails and stays in, listed here, failing nothing.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from covast import paths
from covast.spec import SpecError, _mapping, is_number, load_spec, strict_yaml
from covast.verdict import (best_of, cell_verdict, judge_cell, judge_gates, read_cell_inputs, signed_margin,
                            within, Sample)

DEFAULT_MET = paths.SPEC_DIR / "met.yaml"
DEFAULT_MISSES = paths.REPO / "tests" / "known_misses.yaml"
RELEASE_ATTEMPTS = 3


class FiguresError(ValueError):
    """A figures file exists but cannot be used."""


# ---------------------------------------------------------------------------
# Figures files (cells/<cell>/figures.json)
# ---------------------------------------------------------------------------
def _check_entry(e, where):
    if not isinstance(e, dict):
        raise FiguresError(f"{where}: not an object")
    if not is_number(e.get("value")):
        raise FiguresError(f"{where}: value is not a finite number ({e.get('value')!r})")
    if not isinstance(e.get("partial"), bool):
        raise FiguresError(f"{where}: partial must be true or false")
    run = e.get("run")
    if not isinstance(run, dict) or not isinstance(run.get("command"), str) or not isinstance(run.get("commit"), str):
        raise FiguresError(f"{where}: run must give command and commit")


def parse_figures(doc, where="figures") -> dict:
    """Validate a figures document: {"cell", "rows": {"<row>": entry}, "stretch": {id: entry}, ...}."""
    if not isinstance(doc, dict):
        raise FiguresError(f"{where}: not a JSON object")
    for k in ("cell", "rows", "stretch", "signoff_passed"):
        if k not in doc:
            raise FiguresError(f"{where}: lacks {k!r}")
    if not isinstance(doc["rows"], dict) or not isinstance(doc["stretch"], dict):
        raise FiguresError(f"{where}: rows and stretch must be objects")
    if not isinstance(doc["signoff_passed"], bool):
        raise FiguresError(f"{where}: signoff_passed must be true or false")
    rows = {}
    for k, e in doc["rows"].items():
        try:
            rid = int(k)
        except ValueError:
            raise FiguresError(f"{where}: row key {k!r} is not a row number") from None
        if rid not in range(1, 7):
            raise FiguresError(f"{where}: row {rid} is not a binding row")
        _check_entry(e, f"{where}: row {rid}")
        rows[rid] = e
    for k, e in doc["stretch"].items():
        _check_entry(e, f"{where}: stretch {k}")
    return {"cell": doc["cell"], "rows": rows, "stretch": dict(doc["stretch"]),
            "signoff_passed": doc["signoff_passed"]}


def read_figures(path):
    """Parsed figures of one cell; None if the file is missing; FiguresError if it does not parse."""
    p = Path(path)
    if not p.exists():
        return None
    try:
        doc = json.loads(p.read_text(encoding="utf-8"))
    except (OSError, ValueError) as e:
        raise FiguresError(f"{p}: does not parse: {e}") from None
    return parse_figures(doc, str(p))


def all_figures(spec, figures_root) -> dict:
    """{cell: parsed figures or None} for every cell of the specification, from
    <figures_root>/<cell>/figures.json (the sign-off's build folder)."""
    return {c: read_figures(Path(figures_root) / c / "figures.json") for c in spec["cells"]}


# ---------------------------------------------------------------------------
# The met record (spec/met.yaml)
# ---------------------------------------------------------------------------
def _run(run, where):
    _mapping(run, where, required=("command", "commit"))
    for k in ("command", "commit"):
        if not isinstance(run[k], str) or not run[k].strip():
            raise SpecError(f"{where}.{k}: expected a non-empty text")


def validate_met(doc, spec, where="met") -> dict:
    """Validate the met record against the specification. Returns {"met": {row: e}, "out_of_reach": {row: e}}."""
    _mapping(doc, where, required=("met", "out_of_reach"))
    rows = {r["id"]: r for r in spec["binding"]}
    met, oor = {}, {}
    if not isinstance(doc["met"], list) or not isinstance(doc["out_of_reach"], list):
        raise SpecError(f"{where}: met and out_of_reach must be lists")
    for i, e in enumerate(doc["met"]):
        w = f"{where}.met[{i}]"
        _mapping(e, w, required=("row", "figure", "unit", "run"), optional=("note",))
        rid = e["row"]
        if rid not in rows or isinstance(rid, bool):
            raise SpecError(f"{w}.row: {rid!r} is not a binding row")
        if rid in met:
            raise SpecError(f"{w}: row {rid} recorded as met twice")
        if not is_number(e["figure"]):
            raise SpecError(f"{w}.figure: expected a finite number, got {e['figure']!r}")
        if e["unit"] != rows[rid]["unit"]:
            raise SpecError(f"{w}.unit: {e['unit']!r} is not row {rid}'s unit {rows[rid]['unit']!r}")
        for side, lim in rows[rid]["limit"].items():
            if not within(e["figure"], lim, side):
                raise SpecError(f"{w}: figure {e['figure']} misses row {rid}'s {side} {lim}: it is not met")
        _run(e["run"], f"{w}.run")
        met[rid] = e
    for i, e in enumerate(doc["out_of_reach"]):
        w = f"{where}.out_of_reach[{i}]"
        _mapping(e, w, required=("row", "analysis", "attempts"), optional=("note",))
        rid = e["row"]
        if rid not in rows or isinstance(rid, bool):
            raise SpecError(f"{w}.row: {rid!r} is not a binding row")
        if rid in oor:
            raise SpecError(f"{w}: row {rid} recorded out of reach twice")
        if rid in met:
            raise SpecError(f"{w}: row {rid} is recorded both met and out of reach")
        if not isinstance(e["analysis"], str) or not e["analysis"].strip():
            raise SpecError(f"{w}.analysis: expected a non-empty text")
        if not isinstance(e["attempts"], list):
            raise SpecError(f"{w}.attempts: expected a list")
        for j, a in enumerate(e["attempts"]):
            _mapping(a, f"{w}.attempts[{j}]", required=("figure", "run"), optional=("note",))
            if not is_number(a["figure"]):
                raise SpecError(f"{w}.attempts[{j}].figure: expected a finite number")
            _run(a["run"], f"{w}.attempts[{j}].run")
        oor[rid] = e
    return {"met": met, "out_of_reach": oor}


def load_met(path, spec) -> dict:
    p = Path(path)
    try:
        text = p.read_text(encoding="utf-8")
    except OSError as e:
        raise SpecError(f"{p}: cannot read the met record: {e}") from None
    try:
        return validate_met(strict_yaml(text, str(p)), spec, str(p))
    except SpecError as e:
        msg = str(e)
        raise SpecError(msg if msg.startswith(str(p)) else f"{p}: {msg}") from None


# ---------------------------------------------------------------------------
# Pure listing
# ---------------------------------------------------------------------------
def _fmt(v):
    return f"{v:.6g}"


def _unit(unit):
    """' V', ' A', ...; a plain ratio (unit "1") prints no unit."""
    return "" if unit == "1" else f" {unit}"


def _limit_text(row):
    parts = [f"{side} {_fmt(v)}" for side, v in sorted(row["limit"].items(), key=lambda kv: kv[0] != "min")]
    return ", ".join(parts) + _unit(row["unit"])


def _run_text(run):
    return f"run: `{run['command']}` at commit {run['commit']}"


def best_row_figure(row, figures):
    """(cell, entry) of the best figure for a binding row over all cells' figures (or None).

    Best = closest to meeting the row: greatest for a min limit, least for a max limit (a row with
    both sides has no single best side; the least margin to either side decides).
    """
    cands = [(cell, f["rows"][row["id"]]) for cell, f in sorted(figures.items())
             if f is not None and row["id"] in f["rows"]]
    if not cands:
        return None
    lim = row["limit"]

    # full figures before partial ones, then the greatest margin, then the cell name (order-free)
    return sorted(cands, key=lambda ce: (ce[1]["partial"], -row_margin(ce[1]["value"], lim), ce[0]))[0]


def row_margin(value, limit) -> float:
    """Least signed margin of a value to every side of a row's limit (positive = inside)."""
    return min(signed_margin(value, lim, side) for side, lim in limit.items())


def best_attempt(limit, values):
    """The best of several attempts at a row: for a one-sided limit the greatest (min limit) or
    least (max limit) value; for a two-sided limit the value with the greatest least margin to
    either side (ties: the smaller value, so the answer does not depend on the order)."""
    values = list(values)
    if not values:
        return None
    if len(limit) == 1:
        side = next(iter(limit))
        return best_of([Sample(v, "", "", "") for v in values], side).value
    return sorted(values, key=lambda v: (-row_margin(v, limit), v))[0]


def _figure_text(cell, e, unit, signoff_passed):
    kind = "partial figure" if e["partial"] else "figure"
    where = "/".join(x for x in (e.get("corner"), e.get("case"), e.get("view")) if x)
    what = e.get("what", "")
    s = f"{kind} {_fmt(e['value'])}{_unit(unit)} from cell {cell}"
    if what:
        s += f" ({what}"
        s += f"; at {where})" if where else ")"
    elif where:
        s += f" (at {where})"
    best = e.get("best")
    if isinstance(best, dict) and is_number(best.get("value")):
        bw = "/".join(x for x in (best.get("corner"), best.get("case"), best.get("view")) if x)
        s += f", best {_fmt(best['value'])} at {bw}"
    s += f", {_run_text(e['run'])}"
    if not signoff_passed:
        s += f"; sign-off of {cell} not passed"
    return s


def unmet_lines(spec, met, figures, item_status):
    """(lines, count). figures: {cell: parsed figures | None}; item_status: {item id: (status, why)}
    for items `by_signoff` (resolved to built / not_built)."""
    lines = []
    n_rows = n_items = n_faults = 0
    for row in spec["binding"]:
        rid = row["id"]
        head = f"row {rid} ({_limit_text(row)}): {row['text']}"
        if rid in met["met"]:
            e = met["met"][rid]
            lines.append(f"MET {head} - figure {_fmt(e['figure'])}{_unit(e['unit'])}, {_run_text(e['run'])}")
            continue
        n_rows += 1
        best = best_row_figure(row, figures)
        if best is None:
            tail = "no figure yet"
        else:
            cell, e = best
            tail = _figure_text(cell, e, row["unit"], figures[cell]["signoff_passed"])
        if rid in met["out_of_reach"]:
            o = met["out_of_reach"][rid]
            tail += f"; out of reach by analysis with {len(o['attempts'])} recorded attempt(s)"
            if o["attempts"]:
                b = best_attempt(row["limit"], [x["figure"] for x in o["attempts"]])
                tail += f", best attempt {_fmt(b)}{_unit(row['unit'])}"
        lines.append(f"UNMET {head} - {tail}")
    for it in spec["items"]:
        label = it.get("name") or it.get("quote")
        st = it["status"]
        if st == "by_signoff":
            st, why = item_status.get(it["id"], ("not_built", f"no sign-off record of cell {it['cell']}"))
            if st != "built":
                n_items += 1
                lines.append(f"UNMET item {it['id']} (not_built by the sign-off of cell {it['cell']}: {why}): {label}")
            continue
        if st == "not_built":
            n_items += 1
            lines.append(f"UNMET item {it['id']} (not_built): {label}")
        elif st == "not_applicable":
            lines.append(f"N/A item {it['id']}: {label} - {it['reason']}")
    for cname, c in spec["cells"].items():
        for f in c["faults"]:
            if f["status"] != "built":
                n_faults += 1
                lines.append(f"UNMET fault {f['id']} (not_built): {f['what']}; must fail: {f['must_fail']}")
    for srow in spec["stretch"]:
        lim = "limit none stated" if srow["limit"] == "none_stated" else \
            _limit_text(srow)
        cands = [(cell, f["stretch"][srow["id"]]) for cell, f in sorted(figures.items())
                 if f is not None and srow["id"] in f["stretch"]]
        if cands:
            tail = "; ".join(_figure_text(cell, e, srow["unit"], figures[cell]["signoff_passed"]) for cell, e in cands)
        else:
            tail = "no figure yet"
        lines.append(f"STRETCH {srow['id']} ({lim}; gates nothing): {srow['text']} - {tail}")
    count = n_rows + n_items + n_faults
    lines.append(f"unmet: {count} items ({n_rows} binding rows, {n_items} items, {n_faults} planted faults)")
    return lines, count


# ---------------------------------------------------------------------------
# Tests kept as known misses (tests/known_misses.yaml)
# ---------------------------------------------------------------------------
def load_known_misses(path) -> list:
    """The list of test cases that fail and stay in, each {"test", "what", "why"}. The file must
    exist (an empty list is written `misses: []`); a malformed file is a SpecError."""
    p = Path(path)
    try:
        text = p.read_text(encoding="utf-8")
    except OSError as e:
        raise SpecError(f"{p}: cannot read the list of known misses: {e}") from None
    doc = strict_yaml(text, str(p))
    _mapping(doc, str(p), required=("misses",))
    if not isinstance(doc["misses"], list):
        raise SpecError(f"{p}: misses must be a list")
    seen = set()
    for i, e in enumerate(doc["misses"]):
        w = f"{p}: misses[{i}]"
        _mapping(e, w, required=("test", "what", "why"))
        for k in ("test", "what", "why"):
            if not isinstance(e[k], str) or not e[k].strip():
                raise SpecError(f"{w}.{k}: expected a non-empty text")
        if "::" not in e["test"] or not e["test"].startswith("tests/"):
            raise SpecError(f"{w}.test: {e['test']!r} is not a pytest node id (tests/<file>.py::<name>)")
        if e["test"] in seen:
            raise SpecError(f"{w}.test: {e['test']!r} listed twice")
        seen.add(e["test"])
    return list(doc["misses"])


def miss_lines(misses) -> list:
    out = [f"KNOWN MISS {m['test']}: {m['what']} - {m['why']}" for m in misses]
    out.append(f"known misses: {len(misses)} test case(s) that fail and stay in (tests/known_misses.yaml); "
               "they fail nothing")
    return out


def check_met(spec, met, measured) -> list:
    """Problems (empty = every met row holds). measured: parsed figures document ({"rows": {...}})."""
    probs = []
    rows = {r["id"]: r for r in spec["binding"]}
    got = measured["rows"] if measured is not None else {}
    for rid, e in sorted(met["met"].items()):
        row = rows[rid]
        m = got.get(rid)
        if m is None:
            probs.append(f"MISSED row {rid}: recorded met ({_fmt(e['figure'])}{_unit(e['unit'])}) but no figure was measured")
            continue
        if m["partial"]:
            probs.append(f"MISSED row {rid}: recorded met but only a partial figure was measured")
            continue
        for side, lim in row["limit"].items():
            if not within(m["value"], lim, side):
                probs.append(f"MISSED row {rid}: recorded met ({_fmt(e['figure'])}) but measured "
                             f"{_fmt(m['value'])}{_unit(row['unit'])} misses {side} {_fmt(lim)}")
    return probs


def release_problems(spec, met) -> tuple:
    """(refusals, named): rows that stop a release, and out-of-reach rows the notes must name."""
    refusals, named = [], []
    for row in spec["binding"]:
        rid = row["id"]
        if rid in met["met"]:
            continue
        o = met["out_of_reach"].get(rid)
        if o is not None and len(o["attempts"]) >= RELEASE_ATTEMPTS:
            named.append(f"row {rid}: out of reach ({o['analysis']})")
        elif o is not None:
            refusals.append(f"row {rid}: out of reach with only {len(o['attempts'])} recorded attempt(s), "
                            f"{RELEASE_ATTEMPTS} needed")
        else:
            refusals.append(f"row {rid}: unmet")
    return refusals, named


# ---------------------------------------------------------------------------
# Sign-off status of by_signoff items (reads the results root)
# ---------------------------------------------------------------------------
def signoff_status(spec, cell, results_root) -> tuple:
    """("built", "") when every gate and every gating check of the cell passes and the sign-off's
    own verdict in its figures file (<results root>/<cell>/figures.json, written by the datasheet
    step: it also holds the independent check on each view, the named R+C view and the
    pictures) is a pass; else ("not_built", why)."""
    results, reports = read_cell_inputs(spec, cell, results_root)
    checks = judge_cell(spec, cell, results)
    gates = judge_gates(spec, cell, reports, results)
    ok, reasons = cell_verdict(checks, gates)
    if ok:
        try:
            figs = read_figures(Path(results_root) / cell / "figures.json")
        except FiguresError as e:
            return "not_built", f"the sign-off's figures file does not parse: {e}"
        if figs is None:
            return "not_built", "no figures file of the sign-off (the datasheet step did not run)"
        if not figs["signoff_passed"]:
            return "not_built", "the datasheet step's sign-off verdict is FAILED (see its datasheet)"
        return "built", ""
    bad_c = [r for r in checks if r.gating and not r.passed]
    bad_g = [g for g in gates if not g.passed]
    n_c = sum(1 for r in checks if r.gating)
    return "not_built", (f"{len(bad_c)} of {n_c} gating checks and {len(bad_g)} of {len(gates)} gates "
                         f"not passed; first: {reasons[0]}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m covast.unmet", description="Print the one unmet list.")
    ap.add_argument("--results-root", default=None, help="build folder with the sign-off records (default: build)")
    ap.add_argument("--spec", default=None, help="specification file (default spec/covast.yaml)")
    ap.add_argument("--met", default=None, help="met record (default spec/met.yaml)")
    ap.add_argument("--figures-root", default=None,
                    help="folder of <cell>/figures.json (default: the results root, i.e. the sign-off just run)")
    g = ap.add_mutually_exclusive_group()
    g.add_argument("--check-met", metavar="MEASURED_JSON", default=None,
                   help="exit 1 if a row recorded as met is missed or has no figure in this file")
    g.add_argument("--release", action="store_true",
                   help="exit 1 while any binding row is unmet (unless out of reach with three attempts)")
    a = ap.parse_args(argv)
    try:
        spec = load_spec(a.spec)
        met = load_met(a.met or DEFAULT_MET, spec)
    except SpecError as e:
        print(f"ERROR {e}", file=sys.stderr)
        return 2

    if a.check_met is not None:
        try:
            measured = read_figures(a.check_met)
        except FiguresError as e:
            print(f"ERROR measured figures: {e}", file=sys.stderr)
            return 2
        if measured is None:
            print(f"ERROR measured figures: {a.check_met} does not exist", file=sys.stderr)
            return 2
        probs = check_met(spec, met, measured)
        for p in probs:
            print(p)
        print(f"met rows: {len(met['met'])} recorded, {len(probs)} missed")
        return 1 if probs else 0

    if a.release:
        refusals, named = release_problems(spec, met)
        for r in refusals:
            print(f"RELEASE REFUSED {r}")
        for n in named:
            print(f"RELEASE NOTES MUST NAME {n}")
        print(f"release: {'refused' if refusals else 'allowed'} ({len(refusals)} binding rows stop it)")
        return 1 if refusals else 0

    try:
        root = Path(a.results_root) if a.results_root else paths.build_dir()
        figures = all_figures(spec, a.figures_root or root)
        misses = load_known_misses(DEFAULT_MISSES)
    except (FiguresError, SpecError) as e:
        print(f"ERROR {e}", file=sys.stderr)
        return 2
    status = {it["id"]: signoff_status(spec, it["cell"], root) for it in spec["items"] if it["status"] == "by_signoff"}
    lines, _ = unmet_lines(spec, met, figures, status)
    print("\n".join(lines + miss_lines(misses)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
