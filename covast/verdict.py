"""Judge simulation result records and sign-off gate reports against the specification.

Result records (build/<cell>/<view>/results.json, written by the simulation side):
    {"cell": ..., "view": ..., "command": ..., "commit": ...,
     "records": [{"corner": "ss_m40", "case": "imb_p30", "status": "ok",
                  "figures": {"<figure>": 1.17, ...}}, ...]}

A script bench's Monte Carlo record carries corner = the Monte Carlo entry's name (e.g. the
set mc_tt_27), figures that are statistics over the draws, and n_draws.

Rules (a check that cannot be decided FAILS, it is never skipped):
- every record the bench must give for the cases a check needs (each case at its corners:
  the cell's corner set, the case's own tokens, or the Monte Carlo entry) x every view must
  have exactly one record; a missing or repeated record fails the check;
- a Monte Carlo record without n_draws, or with fewer draws than the entry's CI count, fails;
- a record whose status is not "ok" fails every check it feeds;
- a missing figure, a non-number (bool, text, null) or a NaN/infinity fails the check;
- margins are signed: positive inside the limit, negative outside.

The judging functions are pure (data in, results out). The two readers at the end
(`read_json`, `read_cell_inputs`) are the only functions that touch files.

API
    worst_min(samples) / worst_max(samples) / worst_abs(samples) -> Sample | None
    best_of(samples, side) -> Sample | None
    within(value, limit, side) -> bool;  signed_margin(value, limit, side) -> float
    collect(cell, results_by_view, figure, cases) -> (samples, problems)
    judge_cell(spec, cell, results_by_view) -> list[CheckResult]
    judge_gates(spec, cell, reports, results_by_view) -> list[GateResult]
    cell_verdict(check_results, gate_results) -> (passed, reasons)
    read_json(path) -> dict | Unreadable | None
    read_cell_inputs(spec, cell, build_root) -> (results_by_view, reports)
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from covast.spec import case_corners, cell_spec, is_number


# ---------------------------------------------------------------------------
# Samples and reductions
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Sample:
    value: float
    corner: str
    case: str
    view: str


def _key(s: Sample):
    return (s.view, s.corner, s.case)


def worst_min(samples):
    """The least value (and where it came from). Ties: first by (view, corner, case), order-free."""
    samples = list(samples)
    if not samples:
        return None
    least = min(s.value for s in samples)
    return min((s for s in samples if s.value == least), key=_key)


def worst_max(samples):
    """The greatest value (and where it came from). Ties: first by (view, corner, case), order-free."""
    samples = list(samples)
    if not samples:
        return None
    greatest = max(s.value for s in samples)
    return min((s for s in samples if s.value == greatest), key=_key)


def worst_abs(samples):
    """The value of greatest magnitude, sign kept. Ties: the positive one, then by (view, corner, case)."""
    samples = list(samples)
    if not samples:
        return None
    mag = max(abs(s.value) for s in samples)
    tied = [s for s in samples if abs(s.value) == mag]
    pos = [s for s in tied if s.value >= 0]
    return min(pos or tied, key=_key)


def best_of(samples, side):
    """Best value toward a limit of `side`: greatest for a min limit, least for a max limit."""
    if side == "min":
        return worst_max(samples)
    if side == "max":
        return worst_min(samples)
    raise ValueError(f"best_of: side {side!r} is not min or max")


def within(value, limit, side) -> bool:
    """value inside the limit (equal to the limit is inside). Non-numbers are never inside."""
    if not is_number(value):
        return False
    if side == "min":
        return value >= limit
    if side == "max":
        return value <= limit
    if side == "abs_max":
        return abs(value) <= limit
    raise ValueError(f"within: side {side!r} is not min, max or abs_max")


def signed_margin(value, limit, side) -> float:
    """Signed margin: positive = inside the limit."""
    if side == "min":
        return value - limit
    if side == "max":
        return limit - value
    if side == "abs_max":
        return limit - abs(value)
    raise ValueError(f"signed_margin: side {side!r} is not min, max or abs_max")


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Unreadable:
    """A file that exists but could not be read or parsed."""
    reason: str


def _index_view(doc, cell, view):
    """({(corner, case): record}, problems) for one view's results document."""
    if doc is None:
        return {}, [f"{view}: no results file"]
    if isinstance(doc, Unreadable):
        return {}, [f"{view}: results unreadable ({doc.reason})"]
    if not isinstance(doc, dict):
        return {}, [f"{view}: results are not a JSON object"]
    missing = [k for k in ("cell", "view", "command", "commit", "records") if k not in doc]
    if missing:
        return {}, [f"{view}: results lack {', '.join(missing)}"]
    probs = []
    if doc["cell"] != cell:
        probs.append(f"{view}: results are for cell {doc['cell']!r}, not {cell!r}")
    if doc["view"] != view:
        probs.append(f"{view}: results say view {doc['view']!r}")
    if not isinstance(doc["records"], list):
        return {}, probs + [f"{view}: records is not a list"]
    if probs:
        return {}, probs
    index = {}
    for i, r in enumerate(doc["records"]):
        if not isinstance(r, dict) or not isinstance(r.get("corner"), str) or not isinstance(r.get("case"), str):
            probs.append(f"{view}: record {i} has no corner/case")
            continue
        k = (r["corner"], r["case"])
        if k in index:
            probs.append(f"{view}: two records for {k[0]}/{k[1]}")
            index[k] = None  # ambiguous: judged as a failure below
            continue
        index[k] = r
    return index, probs


def mc_problem(cell, record):
    """Why a Monte Carlo record (corner = the cell's Monte Carlo entry) cannot be judged, or
    None: n_draws must be a whole number of at least the entry's CI count."""
    n = (record.get("figures") or {}).get("n_draws") if isinstance(record.get("figures"), dict) else None
    least = cell.get("mc_least_draws")
    if not is_number(n) or n != int(n):
        return f"Monte Carlo record without a whole n_draws ({n!r})"
    if least is not None and n < least:
        return f"Monte Carlo record of {int(n)} draws, fewer than the entry's CI count {least}"
    return None


def collect(cell, results_by_view, figure, cases):
    """Samples of `figure` over every record the bench owes for `cases` x views, and the problems met.

    `cell` is a resolved cell section (spec.cell_spec): each case at its corners (the cell's
    corners, the case's tokens or the Monte Carlo entry). A problem is any required sample that
    could not be had; the caller fails the check when there is any.
    """
    samples, problems = [], []
    for view in cell["views"]:
        index, vprobs = _index_view(results_by_view.get(view), cell["name"], view)
        problems.extend(vprobs)
        if vprobs and not index:
            continue
        for corner, case in _owed(cell, cases):
            where = f"{view} {corner}/{case}"
            if (corner, case) not in index:
                problems.append(f"{where}: record missing")
                continue
            r = index[(corner, case)]
            if r is None:
                problems.append(f"{where}: repeated record")
                continue
            if r.get("status") != "ok":
                problems.append(f"{where}: run status {r.get('status')!r} (not ok)")
                continue
            if corner == cell.get("monte_carlo"):
                mp = mc_problem(cell, r)
                if mp:
                    problems.append(f"{where}: {mp}")
                    continue
            figs = r.get("figures")
            if not isinstance(figs, dict):
                problems.append(f"{where}: record has no figures")
                continue
            if figure not in figs:
                problems.append(f"{where}: figure {figure} missing")
                continue
            v = figs[figure]
            if not is_number(v):
                problems.append(f"{where}: figure {figure} is not a finite number ({v!r})")
                continue
            samples.append(Sample(float(v), corner, case, view))
    return samples, problems


def _owed(cell, cases):
    """(corner, case) pairs the bench owes for `cases` (periodic cells: corners x cases)."""
    if "case_rules" not in cell:
        return [(corner, case) for case in cases for corner in cell["corners"]]
    return [(corner, case) for case in cases for corner in case_corners(cell, case)]


@dataclass(frozen=True)
class CheckResult:
    name: str
    passed: bool
    worst_value: float | None
    limit: float | None
    side: str
    margin: float | None
    corner: str | None
    case: str | None
    view: str | None
    reason: str
    check: str = ""
    figure: str = ""
    gating: bool = True
    basis: str = ""


def _summary(problems, n=4):
    if len(problems) <= n:
        return "; ".join(problems)
    return "; ".join(problems[:n]) + f"; and {len(problems) - n} more"


def _judged(name, check, figure, samples, problems, limit, side, reduce, basis, gating=True):
    w = reduce(samples)
    if w is None:
        return CheckResult(name, False, None, limit, side, None, None, None, None,
                           "no figure: " + _summary(problems or ["no samples"]),
                           check, figure, gating, basis)
    ok = within(w.value, limit, side)
    m = signed_margin(w.value, limit, side)
    reasons = []
    if not ok:
        reasons.append(f"worst {figure} {w.value:.6g} at {w.view} {w.corner}/{w.case} is outside "
                       f"{side} {limit:.6g}")
    if problems:
        reasons.append("incomplete: " + _summary(problems))
    return CheckResult(name, ok and not problems, w.value, limit, side, m, w.corner, w.case, w.view,
                       "; ".join(reasons), check, figure, gating, basis)


def judge_cell(spec, cell, results_by_view):
    """Judge one cell's records ({view: results document | None | Unreadable}) against its checks.

    Returns one CheckResult per check term and side: window checks give <name>.<domain>.min and
    <name>.<domain>.max; abs_max, max and min checks give <name> (the greatest magnitude, the
    greatest and the least value); report checks give <name>.<figure>
    (gating False: they gate nothing; passed means the figure was obtained from every record).
    """
    c = cell_spec(spec, cell) if isinstance(cell, str) else cell
    out = []
    for ch in c["checks"]:
        kind, cases = ch["kind"], ch["cases"]
        if kind == "window":
            for t in ch["terms"]:
                for side, fig, red in (("min", t["min_figure"], worst_min), ("max", t["max_figure"], worst_max)):
                    samples, probs = collect(c, results_by_view, fig, cases)
                    out.append(_judged(f"{ch['name']}.{t['domain']}.{side}", ch["name"], fig, samples, probs,
                                       ch["limit"][side], side, red, ch["basis"], ch["gates"]))
        elif kind in ("abs_max", "max", "min"):
            red = {"abs_max": worst_abs, "max": worst_max, "min": worst_min}[kind]
            samples, probs = collect(c, results_by_view, ch["figure"], cases)
            out.append(_judged(ch["name"], ch["name"], ch["figure"], samples, probs,
                               ch["limit"][kind], kind, red, ch["basis"], ch["gates"]))
        else:
            red = worst_min if ch["worst"] == "min" else worst_max
            for fig in ch["figures"]:
                samples, probs = collect(c, results_by_view, fig, cases)
                w = red(samples)
                ref = ch.get("reference")
                if w is None:
                    out.append(CheckResult(f"{ch['name']}.{fig}", False, None, ref, "report", None, None, None,
                                           None, "no figure: " + _summary(probs or ["no samples"]),
                                           ch["name"], fig, False, "report"))
                    continue
                m = None
                if ref is not None:
                    m = signed_margin(w.value, ref, "max" if ch["worst"] == "max" else "min")
                out.append(CheckResult(f"{ch['name']}.{fig}", not probs, w.value, ref, "report", m, w.corner,
                                       w.case, w.view, ("incomplete: " + _summary(probs)) if probs else "",
                                       ch["name"], fig, False, "report"))
    return out


# ---------------------------------------------------------------------------
# Sign-off gates
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class GateResult:
    name: str
    passed: bool
    reason: str
    report: str


def judge_gate(gate, report, cell=None, results_by_view=None) -> GateResult:
    """One gate against its report. The pex gate reads the extraction's summary (its report: it
    must have passed, and name an R+C view, `view.extraction`) and the pex results (every
    record status ok)."""
    name, where = gate["id"], gate["report"]
    if name == "pex":
        c = cell
        probs = pex_report_problems(report)
        index, p2 = _index_view((results_by_view or {}).get("pex"), c["name"], "pex")
        probs += p2
        owed = _owed(c, c["cases"])
        if not probs:
            for corner, case in owed:
                r = index.get((corner, case))
                if r is None:
                    probs.append(f"pex {corner}/{case}: record missing or repeated")
                elif r.get("status") != "ok":
                    probs.append(f"pex {corner}/{case}: run status {r.get('status')!r}")
        if c.get("kind", "periodic") == "periodic":
            done = f"extracted netlist simulated at {len(c['corners'])} corners x {len(c['cases'])} cases"
        else:
            done = f"extracted netlist simulated: all {len(owed)} records the bench owes"
        return GateResult(name, not probs, _summary(probs) if probs else done, where)
    if report is None:
        return GateResult(name, False, f"report missing ({where})", where)
    if isinstance(report, Unreadable):
        return GateResult(name, False, f"report does not parse: {report.reason}", where)
    if not isinstance(report, dict):
        return GateResult(name, False, "report is not a JSON object", where)
    lacks = [k for k in ("gate", "passed", "details") if k not in report]
    if lacks:
        return GateResult(name, False, f"report lacks {', '.join(lacks)}", where)
    if report["gate"] != name:
        return GateResult(name, False, f"report is for gate {report['gate']!r}, not {name!r}", where)
    if not isinstance(report["passed"], bool):
        return GateResult(name, False, f"report's passed is {report['passed']!r}, not true or false", where)
    probs = []
    details = report["details"]
    for k in gate.get("details_zero", ()):
        v = details.get(k) if isinstance(details, dict) else None
        if not is_number(v):
            probs.append(f"details.{k} missing or not a number ({v!r})")
        elif v != 0:
            probs.append(f"details.{k} = {v} (must be 0)")
    for k in gate.get("details_true", ()):
        v = details.get(k) if isinstance(details, dict) else None
        if v is not True:
            probs.append(f"details.{k} = {v!r} (must be true)")
    if not report["passed"]:
        probs.insert(0, "the gate reports a failure")
    if probs:
        return GateResult(name, False, "; ".join(probs), where)
    return GateResult(name, True, "", where)


def pex_report_problems(report) -> list:
    """What keeps an extraction summary (build/<cell>/signoff/pex.json) from signing off a view:
    missing, unreadable, not passed, or a view other than R+C."""
    if report is None:
        return ["extraction report missing"]
    if isinstance(report, Unreadable):
        return [f"extraction report does not parse: {report.reason}"]
    if not isinstance(report, dict):
        return ["extraction report is not a JSON object"]
    probs = []
    if report.get("gate") != "pex":
        probs.append(f"extraction report is for gate {report.get('gate')!r}, not 'pex'")
    if report.get("passed") is not True:
        probs.append(f"the extraction reports passed = {report.get('passed')!r}")
    view = report.get("view")
    if not isinstance(view, dict) or view.get("extraction") != "R+C":
        probs.append(f"the extracted view is not R+C (view {view!r})")
    return probs


def judge_gates(spec, cell, reports, results_by_view):
    """All sign-off gates of a cell. reports: {gate id: report dict | None | Unreadable}."""
    c = cell_spec(spec, cell) if isinstance(cell, str) else cell
    return [judge_gate(g, reports.get(g["id"]), c, results_by_view) for g in c["gates"]]


def cell_verdict(check_results, gate_results):
    """(passed, reasons): every gating check and every gate must pass."""
    reasons = [f"check {r.name}: {r.reason or 'failed'}" for r in check_results if r.gating and not r.passed]
    reasons += [f"gate {g.name}: {g.reason or 'failed'}" for g in gate_results if not g.passed]
    if not check_results:
        reasons.append("no checks judged")
    if not gate_results:
        reasons.append("no gates judged")
    return (not reasons), reasons


# ---------------------------------------------------------------------------
# Reading (the only file access in this module)
# ---------------------------------------------------------------------------
def read_json(path):
    """dict/list from a JSON file; None if the file is missing; Unreadable if it does not parse."""
    p = Path(path)
    if not p.exists():
        return None
    try:
        return json.loads(p.read_text(encoding="utf-8"))
    except (OSError, ValueError) as e:
        return Unreadable(f"{p.name}: {e}")


def read_cell_inputs(spec, cell, build_root):
    """({view: results}, {gate id: report}) from build_root/<cell>/ as the spec names them."""
    c = cell_spec(spec, cell) if isinstance(cell, str) else cell
    base = Path(build_root) / c["name"]
    results = {v: read_json(base / v / "results.json") for v in c["views"]}
    reports = {g["id"]: read_json(base / g["report"]) for g in c["gates"]}
    return results, reports

