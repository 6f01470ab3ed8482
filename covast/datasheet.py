"""Markdown datasheet of a cell, and the small figures file the unmet list reads.

    python -m covast.datasheet --cell <cell> [--out PATH] [--build-root DIR] [--figures PATH] [--spec PATH]

Reads the specification, and under build/<cell>/:
  {view}/results.json       the bench's records of each view (covast.sim.run);
  {view}/independent.json   the independent simulation's prediction of each figure for each
                            corner and case ({"cell", "view", "command", "commit", "records":
                            [{"corner", "case", "bench": {fig: v}, "predicted": {fig: v},
                            "tolerance": {...}, "problems": [...]}], "passed": bool});
  signoff/pex.json          the extraction's report; its "view"
                            names the extracted view: {"extraction": "R+C", "reduction": text,
                            "resistors_unreduced": {rc: n}, "resistors": {rc: n}, "limit": N};
  signoff/*.json            the gate reports the cell's section names;
  pictures/schematic.svg (or .png) and pictures/layout.png, embedded;
  layout/area.json          if present ({"area_um2": x} or {"area_mm2": x}, optionally
                            "command" and "commit").

Writes the datasheet (default build/<cell>/datasheet.md) and cells/<cell>/figures.json (the
figures the unmet list uses: partial figures of binding rows and stretch figures, each with the
run that made it). Every figure is shown beside its independent prediction; the per-run table's
columns are the specification's (the cell's bench run_table). No absolute path of the machine
is written: files under the build folder are named $BUILD/..., pictures by their relative path.

The sign-off fails (exit 1) when any gate or gating check fails, and also when the extracted
view is not named or is not R+C, when a view's independent prediction is missing, does not
parse, has not passed or lacks a reported figure, or when a picture is missing. A missing report
is printed as FAILED (missing). Exit 2 when the specification does not load. Both files are
written whenever the specification loads.
"""
from __future__ import annotations

import argparse
import json
import os
import sys
from pathlib import Path

from covast import paths
from covast.spec import (SpecError, binding_row, case_corners, cell_spec, expected_records, imbalance_loads,
                         is_number, load_spec, monte_carlo, stretch_row)
from covast.verdict import (Unreadable, best_of, cell_verdict, collect, judge_cell, judge_gates, read_cell_inputs,
                            read_json, worst_max, worst_min)


def _fmt(v):
    return "-" if v is None else f"{v:.9g}"


def _cell_text(s):
    return str(s).replace("|", "\\|").replace("\n", " ")


def _unit_of(spec, ch, c=None):
    """The unit of a check's figures: a script bench declares each figure's unit; else the unit
    of the row or budget the limit comes from."""
    if c is not None and c.get("kind") == "script":
        units = {f["name"]: f["unit"] for f in c["bench"]["figures"]}
        figs = [ch["figure"]] if "figure" in ch else list(ch.get("figures", [])) + \
            [t[k] for t in ch.get("terms", []) for k in ("min_figure", "max_figure")]
        got = {units.get(f, "?") for f in figs}
        return got.pop() if len(got) == 1 else "?"
    if ch["kind"] == "window":
        return binding_row(spec, ch["limit_from"]["row"])["unit"]
    if ch["kind"] in ("abs_max", "max", "min"):
        lf = ch["limit_from"]
        if "row" in lf:
            return binding_row(spec, lf["row"])["unit"]
        if "cell_budget" in lf and c is not None:
            return c["budgets"][lf["cell_budget"]]["unit"]
        return "V"  # window budget shares are in V
    if "partial_for_row" in ch:
        return binding_row(spec, ch["partial_for_row"])["unit"]
    if "stretch" in ch:
        return stretch_row(spec, ch["stretch"])["unit"]
    return "?"


def _run_of(results_by_view, view, build=None):
    doc = results_by_view.get(view)
    if isinstance(doc, dict) and isinstance(doc.get("command"), str) and isinstance(doc.get("commit"), str):
        return {"command": paths.portable(doc["command"], build or paths.build_dir()), "commit": doc["commit"]}
    return None


def parse_area(doc):
    """(area in mm2, run or None, problem or None) from an area.json document (None: not given)."""
    if doc is None:
        return None, None, "area not given (layout/area.json missing)"
    if isinstance(doc, Unreadable):
        return None, None, f"area.json does not parse ({doc.reason})"
    if not isinstance(doc, dict):
        return None, None, "area.json is not a JSON object"
    if is_number(doc.get("area_mm2")) and doc["area_mm2"] > 0:
        mm2 = float(doc["area_mm2"])
    elif is_number(doc.get("area_um2")) and doc["area_um2"] > 0:
        mm2 = float(doc["area_um2"]) * 1e-6
    else:
        return None, None, "area.json gives no positive area_um2 or area_mm2"
    run = None
    if isinstance(doc.get("command"), str) and isinstance(doc.get("commit"), str):
        run = {"command": doc["command"], "commit": doc["commit"]}
    return mm2, run, None


def extracted_view(doc):
    """(view, problem) from the extraction report signoff/pex.json (covast.signoff.pex writes it):
    its "view": {"extraction", "reduction", "resistors_unreduced", "resistors", "limit"}."""
    if doc is None:
        return None, "not named (signoff/pex.json missing)"
    if isinstance(doc, Unreadable):
        return None, f"not named (signoff/pex.json does not parse: {doc.reason})"
    v = doc.get("view") if isinstance(doc, dict) else None
    if not isinstance(v, dict):
        return None, "not named (signoff/pex.json has no view)"
    probs = []
    if not isinstance(v.get("extraction"), str):
        probs.append("extraction")
    if not isinstance(v.get("reduction"), str) or not v.get("reduction", "").strip():
        probs.append("reduction")
    for k in ("resistors", "resistors_unreduced"):
        d = v.get(k)
        if not isinstance(d, dict) or not d or not all(isinstance(n, int) and not isinstance(n, bool) and n >= 0
                                                          for n in d.values()):
            probs.append(k)
    if not (is_number(v.get("limit")) and v["limit"] > 0):
        probs.append("limit")
    if probs:
        return None, f"not named (its description in signoff/pex.json lacks or garbles {', '.join(probs)})"
    return v, None


def view_text(v):
    rc = ", ".join(f"{k} {n}" for k, n in sorted(v["resistors"].items()))
    un = ", ".join(f"{k} {n}" for k, n in sorted(v["resistors_unreduced"].items()))
    return (f"{v['extraction']}, reduced by {v['reduction']}; resistors per RC corner {rc} "
            f"(unreduced {un}; limit {v['limit']})")


def parse_independent(doc, view, c):
    """({(corner, case): record}, problems) of one view's independent.json (pure)."""
    where = f"{view}/independent.json"
    if doc is None:
        return {}, [f"view {view} not run ({where} missing)"]
    if isinstance(doc, Unreadable):
        return {}, [f"{where} does not parse ({doc.reason})"]
    if not isinstance(doc, dict) or not isinstance(doc.get("records"), list):
        return {}, [f"{where} is malformed (no records)"]
    probs = []
    if doc.get("cell") != c["name"] or doc.get("view") != view:
        probs.append(f"{where} is for cell {doc.get('cell')!r} view {doc.get('view')!r}")
    index = {}
    for r in doc["records"]:
        if not isinstance(r, dict) or not isinstance(r.get("predicted"), dict):
            probs.append(f"{where}: a record without predictions")
            continue
        key = (r.get("corner"), r.get("case"))
        if key in index:
            probs.append(f"{where}: {key[0]}/{key[1]} given twice")
        index[key] = r
    if doc.get("passed") is not True:
        bad = [f"{r.get('corner')}/{r.get('case')}" for r in doc["records"]
               if isinstance(r, dict) and r.get("problems")]
        probs.append(f"view {view} does not agree with the bench"
                     + (f" ({', '.join(bad[:10])})" if bad else "") + f" ({where} passed is {doc.get('passed')!r})")
    return index, probs


def prediction(indep, view, corner, case, fig):
    """(predicted value or None, 'agrees' | 'DISAGREES' | 'missing')."""
    r = (indep.get(view) or {}).get((corner, case))
    if r is None:
        return None, "missing"
    v = r["predicted"].get(fig)
    if not is_number(v):
        return None, "missing"
    # agreement is the comparison's own verdict for this figure: its tolerance entry, passed
    # (a figure the comparison did not judge does not agree)
    tol = (r.get("tolerance") or {}).get(fig)
    if not isinstance(tol, dict) or tol.get("passed") is not True:
        return float(v), "DISAGREES"
    return float(v), "agrees"


PICTURES = (("schematic", ("schematic.svg", "schematic.png")), ("layout", ("layout.png",)))


def _picture_ok(p: Path) -> bool:
    try:
        data = p.read_bytes()[:4096]
    except OSError:
        return False
    if p.suffix == ".png":
        return data.startswith(b"\x89PNG\r\n\x1a\n")
    return b"<svg" in data


def find_pictures(base: Path):
    """({what: path or None}, problems): the rendered schematic and layout pictures."""
    found, probs = {}, []
    for what, names in PICTURES:
        hit = None
        for n in names:
            p = base / "pictures" / n
            if p.is_file():
                if _picture_ok(p):
                    hit = p
                    break
                probs.append(f"{what} picture pictures/{n} is not a readable {p.suffix[1:].upper()} picture")
        found[what] = hit
        if hit is None and not any(what in x for x in probs):
            probs.append(f"{what} picture missing (pictures/{' or pictures/'.join(names)})")
    return found, probs


def not_run_list(spec, c, results_by_view, reports, area_problem, view=None, view_problem=None,
                 indep_problems=None):
    """Plain list of what was not run or not given (pure)."""
    out = []
    if "pex" in c["views"]:
        if view_problem:
            out.append(f"Extracted view: {view_problem}; whether wire resistance is in its figures is not shown.")
        elif view["extraction"] != "R+C":
            out.append(f"R+C extraction: not run. The extracted view is {view['extraction']} only, so its figures "
                       f"hold no wire resistance.")
    for p in indep_problems or []:
        out.append(f"Independent simulation: {p}.")
    for v in c["views"]:
        doc = results_by_view.get(v)
        if doc is None:
            out.append(f"View {v}: no results (build/{c['name']}/{v}/results.json missing).")
        elif isinstance(doc, Unreadable):
            out.append(f"View {v}: results do not parse ({doc.reason}).")
        elif isinstance(doc, dict) and isinstance(doc.get("records"), list):
            have = {(r.get("corner"), r.get("case")) for r in doc["records"] if isinstance(r, dict)}
            owed = expected_records(c)
            miss = [f"{k}/{s}" for k, s in owed if (k, s) not in have]
            failed = [f"{r.get('corner')}/{r.get('case')}" for r in doc["records"]
                      if isinstance(r, dict) and r.get("status") != "ok"]
            if miss:
                out.append(f"View {v}: {len(miss)} of {len(owed)} corner/case "
                           f"records not run: {', '.join(miss)}.")
            if failed:
                out.append(f"View {v}: runs that failed: {', '.join(failed)}.")
        else:
            out.append(f"View {v}: results file malformed.")
    for g in c["gates"]:
        if g["id"] != "pex" and reports.get(g["id"]) is None:
            out.append(f"Gate {g['id']}: no report ({g['report']} missing).")
    sets = spec["corners"]["sets"]
    for sname, toks in sets.items():
        if sname != c["corner_set"]:
            extra = [t for t in toks if t not in c["corners"]]
            if extra:
                out.append(f"Corner set {sname}: {len(extra)} corners not run for this cell ({', '.join(extra)}).")
    if not c.get("monte_carlo"):
        out.append("Monte Carlo: not run for this cell (it names no Monte Carlo entry).")
    else:
        mc = monte_carlo(spec, c["monte_carlo"])
        for v in c["views"]:
            for rec, n in mc_records(results_by_view.get(v), c):
                if n is not None and n < mc["count"]["release"]:
                    out.append(f"Monte Carlo {c['monte_carlo']} ({v}, {rec.get('case')}): {n} draws, the CI "
                               f"count; the release count of {mc['count']['release']} draws was not run.")
    if area_problem:
        out.append(f"Layout area: {area_problem}.")
    gated = {ch["limit_from"]["row"] for ch in c["checks"] if ch["kind"] == "window"
             or (ch["kind"] in ("max", "min") and "row" in ch["limit_from"] and not ch.get("full_row"))}
    full = {ch["limit_from"]["row"] for ch in c["checks"] if ch["kind"] in ("max", "min")
            and "row" in ch["limit_from"] and ch.get("full_row")}
    partial = {ch["partial_for_row"] for ch in c["checks"] if "partial_for_row" in ch}
    for row in spec["binding"]:
        rid = row["id"]
        if rid in full:
            out.append(f"Row {rid}: measured by this cell's bench at the row's own conditions (its figure is "
                       f"the row's, not a partial one).")
        elif rid in gated:
            out.append(f"Row {rid}: only its limits are applied here, at this cell's bench conditions; "
                       f"the row's own conditions were not run.")
        elif rid in partial or (rid == 6 and not area_problem):
            out.append(f"Row {rid}: only a partial figure from this cell; the row itself was not measured.")
        else:
            out.append(f"Row {rid}: not measured by this cell.")
    nb = [f["id"] for f in c["faults"] if f["status"] != "built"]
    if nb:
        out.append(f"Planted faults not built yet: {', '.join(nb)}.")
    return out


def figures_record(spec, c, checks, results_by_view, area_mm2, area_run, signoff_passed, reasons, command,
                   build=None):
    """The figures file (pure): complete figures only, each with where and by which run it was made."""
    rows, stretch = {}, {}
    by_name = {(r.check, r.figure): r for r in checks}
    for ch in c["checks"]:
        if ch["kind"] != "report":
            continue
        for fig in ch["figures"]:
            r = by_name.get((ch["name"], fig))
            if r is None or not r.passed or r.worst_value is None:
                continue  # incomplete figures are not recorded
            run = _run_of(results_by_view, r.view, build)
            if run is None:
                continue
            samples, _ = collect(c, results_by_view, fig, ch["cases"])
            best = worst_max(samples) if ch["worst"] == "min" else worst_min(samples)
            entry = {
                "figure": fig,
                "what": f"{ch['name']}: {'least' if ch['worst'] == 'min' else 'greatest'} {fig} over "
                        f"{c['corner_set']} corners x {', '.join(ch['cases'])} x {', '.join(c['views'])}",
                "value": r.worst_value, "unit": _unit_of(spec, ch, c), "partial": True,
                "corner": r.corner, "case": r.case, "view": r.view,
                "best": {"value": best.value, "corner": best.corner, "case": best.case, "view": best.view},
                "run": run,
            }
            if "partial_for_row" in ch:
                key = str(ch["partial_for_row"])
                rows[key] = entry
            if "stretch" in ch:
                sid = ch["stretch"]
                old = stretch.get(sid)
                # several figures for one stretch row: keep the worst side of the check
                if old is None or (ch["worst"] == "max" and entry["value"] > old["value"]) or \
                        (ch["worst"] == "min" and entry["value"] < old["value"]):
                    stretch[sid] = entry
    # a window check that applies a two-sided binding row at the cell's own bench conditions gives
    # that row a partial figure: the least or greatest value with the least margin to either side
    for ch in c["checks"]:
        if ch["kind"] != "window":
            continue
        judged = [r for r in checks if r.check == ch["name"]]
        if not judged or any(r.worst_value is None or r.margin is None for r in judged):
            continue  # incomplete figures are not recorded
        r = sorted(judged, key=lambda x: (x.margin, x.name))[0]
        run = _run_of(results_by_view, r.view, build)
        if run is None:
            continue
        rid = ch["limit_from"]["row"]
        lim = ch["limit"]
        rows[str(rid)] = {
            "figure": r.figure,
            "what": f"{ch['name']}: of every domain's least and greatest value over {c['corner_set']} corners x "
                    f"{', '.join(ch['cases'])} x {', '.join(c['views'])}, the one nearest a side of "
                    f"{lim['min']:g}-{lim['max']:g} (at the cell's bench conditions, not the row's own)",
            "value": r.worst_value, "unit": _unit_of(spec, ch, c), "partial": True,
            "corner": r.corner, "case": r.case, "view": r.view, "run": run,
        }
    # a gating max or min check whose limit is a binding row's gives that row its figure: the
    # worst value over the check's records (the row's figure), with the best record beside it;
    # a full figure when the check measures the row at the row's own conditions (full_row)
    for ch in c["checks"]:
        if ch["kind"] not in ("max", "min") or "row" not in ch["limit_from"] or not ch["gates"]:
            continue
        r = by_name.get((ch["name"], ch["figure"]))
        if r is None or r.worst_value is None or "incomplete:" in r.reason:
            continue  # incomplete figures are not recorded (a complete figure past the limit is)
        run = _run_of(results_by_view, r.view, build)
        if run is None:
            continue
        rid = ch["limit_from"]["row"]
        samples, _ = collect(c, results_by_view, ch["figure"], ch["cases"])
        best = best_of(samples, ch["kind"])
        side_word = "greatest" if ch["kind"] == "max" else "least"
        entry = {
            "figure": ch["figure"],
            "what": f"{ch['name']}: {side_word} {ch['figure']} over {', '.join(ch['cases'])} at their corners x "
                    f"{', '.join(c['views'])}" + ("" if ch.get("full_row") else
                                                  " (at the cell's bench conditions, not the row's own)"),
            "value": r.worst_value, "unit": _unit_of(spec, ch, c), "partial": not ch.get("full_row", False),
            "corner": r.corner, "case": r.case, "view": r.view,
            "best": {"value": best.value, "corner": best.corner, "case": best.case, "view": best.view},
            "run": run,
        }
        old = rows.get(str(rid))
        # two checks on one row: the row's figure is the worse of the two
        if old is None or (entry["value"] > old["value"] if ch["kind"] == "max" else entry["value"] < old["value"]):
            rows[str(rid)] = entry
    if area_mm2 is not None and area_run is not None:
        rows["6"] = {"figure": "area", "what": f"area of cell {c['name']} alone (the row counts the whole "
                     "converter, flying capacitors included)", "value": area_mm2, "unit": "mm2",
                     "partial": True, "run": area_run}
    return {"cell": c["name"], "written_by": command, "signoff_passed": signoff_passed,
            "signoff_reasons": reasons, "rows": rows, "stretch": stretch}


def render(spec, c, checks, gates, results_by_view, passed, reasons, not_run, area_mm2, command, extra=None):
    """The datasheet text (pure). extra: {"view", "view_problem", "indep" ({view: {(corner, case):
    record}}), "pictures" ({what: relative path or None}), "build"}."""
    extra = extra or {}
    L = []
    L.append(f"# {c['name']}: datasheet")
    L.append("")
    item = next(it for it in spec["items"] if it["id"] == c["item"])
    L.append(f"Cell `{c['name']}` ({item.get('name') or item.get('quote')}). Written by `{command}` from the "
             f"specification and the records under the build folder; every figure below is the worst "
             f"over the records named and can be recomputed from them.")
    L.append("")
    L.append(f"Sign-off verdict: **{'PASSED' if passed else 'FAILED'}**"
             + ("" if passed else f" ({len(reasons)} reason(s), listed under Verdict)."))
    L.append("")
    L.append("## Pins")
    L.append("")
    L.append("| # | pin | domain | role |")
    L.append("|---|-----|--------|------|")
    for i, p in enumerate(c["port_table"], 1):
        L.append(f"| {i} | {p['name']} | {p['domain']} | {_cell_text(p['role'])} |")
    L.append("")
    L.append("## Conditions")
    L.append("")
    if c.get("kind") == "script":
        L += script_conditions(spec, c, extra)
    else:
        L += periodic_conditions(spec, c)
    L.append(f"- Corners (set {c['corner_set']}): {', '.join(c['corners'])}.")
    L.append(f"- Views: {', '.join(c['views'])}.")
    if "pex" in c["views"]:
        v = extra.get("view")
        vp = extra.get("view_problem") or "not named (signoff/pex.json not read)"
        L.append(f"- Extracted view: {view_text(v)}." if v else
                 f"- Extracted view: {vp.replace('not named', 'NOT NAMED', 1)}.")
    L.append("")
    if c.get("budgets"):
        L.append("## Budgets")
        L.append("")
        L.append("Derived design budgets of this cell: NOT limits of the specification. A check that holds a "
                 "figure to one says so in its limit column.")
        L.append("")
        L.append("| budget | value | unit | derived | what |")
        L.append("|--------|-------|------|---------|------|")
        for bn, bd in c["budgets"].items():
            L.append(f"| {bn} | {_fmt(bd['value'])} | {bd['unit']} | derived (not a specification limit) | "
                     f"{_cell_text(bd['what'])} |")
        L.append("")
    L += _pictures_and_figures(spec, c, checks, gates, results_by_view, passed, reasons, not_run, area_mm2, extra)
    return "\n".join(L)


def periodic_conditions(spec, c) -> list:
    """The conditions of a periodic bench (pure)."""
    L = []
    cond = c["conditions"]
    L.append(f"- VTOP {cond['vtop']['value']} {cond['vtop']['unit']}, held by the {cond['vtop']['held_by']} "
             f"(the xschem testbench `{c['bench']['folder']}/{c['bench']['testbench']}`, netlisted in batch; "
             f"each view's DUT netlist is included in place of the cell's subcircuit).")
    loads = []
    for case in c["cases"]:
        up, lo = imbalance_loads(spec, case)
        loads.append(f"{case} (upper {up * 1e6:.4g} uA, lower {lo * 1e6:.4g} uA)")
    L.append(f"- Two loads, nominal {cond['loads']['nominal'] * 1e6:.4g} uA: {'; '.join(loads)}. "
             f"{spec['imbalance']['definition']} {spec['imbalance']['sign']}")
    if "load_decoupling" in cond:
        L.append(f"- Each load domain's decoupling: {cond['load_decoupling']['value']:.4g} F. Load power is the "
                 f"domain voltage times the current measured through each load's 0 V sense source.")
    L.append(f"- Switching frequency: as written in {cond['f_switch']['from']} ({cond['f_switch']['key']})"
             + (f"; dead time: as written in {cond['dead_time']['from']} ({cond['dead_time']['key']})."
                if "dead_time" in cond else "."))
    return L


def condition_value(cd, repo=None):
    """(value, problem) of a script bench's condition: its value, or the number under `key` in
    the repository file `from` (a missing file, key or non-number is a problem, never a value)."""
    if "value" in cd:
        return cd["value"], None
    f = Path(repo or paths.REPO) / cd["from"]
    try:
        doc = json.loads(f.read_text(encoding="utf-8"))
    except (OSError, ValueError) as e:
        return None, f"{cd['from']} cannot be read ({type(e).__name__})"
    v = doc.get(cd["key"]) if isinstance(doc, dict) else None
    if not is_number(v):
        return None, f"{cd['key']} in {cd['from']} is {v!r}, not a number"
    return v, None


def script_conditions(spec, c, extra) -> list:
    """The conditions of a script bench (pure but for reading the condition files): its
    testbenches and module, every named condition, its cases and their corners."""
    b = c["bench"]
    tbs = ", ".join(f"`{b['folder']}/{t}`" for t in b["testbenches"])
    L = [f"- Bench: the xschem testbench(es) {tbs}, "
         f"netlisted in batch and run by `python -m {b['module']}`; each view's DUT netlist is included in "
         f"place of the cell's subcircuit (instance {b['dut_instance']}).", "",
         "| condition | value | unit | held by / read from | note |",
         "|-----------|-------|------|---------------------|------|"]
    for cn, cd in c["conditions"].items():
        v, prob = condition_value(cd, extra.get("repo"))
        val = _fmt(v) if prob is None else f"MISSING ({_cell_text(prob)})"
        src = cd["held_by"] if "held_by" in cd else f"{cd['from']} ({cd['key']})"
        L.append(f"| {cn} | {val} | {cd['unit']} | {_cell_text(src)} | {_cell_text(cd.get('note', '')) or '-'} |")
    L += ["", "| case | corners | what |", "|------|---------|------|"]
    for case in b["cases"]:
        rule = case["corners"]
        if rule == "all":
            txt = f"the corner set ({', '.join(c['corners'])})"
        elif rule == "monte_carlo":
            txt = f"Monte Carlo {c['monte_carlo']} (one record, statistics over the draws)"
        else:
            txt = ", ".join(rule)
        L.append(f"| {case['name']} | {txt} | {_cell_text(case['what'])} |")
    L.append("")
    if c.get("monte_carlo"):
        mc = monte_carlo(spec, c["monte_carlo"])
        L.append(f"- Monte Carlo {c['monte_carlo']}: kit section {mc['section']}, {mc['temperature']} C, "
                 f"{mc['count']['ci']} draws in CI and {mc['count']['release']} at release; {mc['seed_rule']} "
                 f"(seed_base {mc['seed_base']}).")
    return L


def mc_records(doc, c):
    """[(record, n_draws or None)] of a view's Monte Carlo records (corner = the cell's entry)."""
    if not c.get("monte_carlo") or not isinstance(doc, dict) or not isinstance(doc.get("records"), list):
        return []
    out = []
    for r in doc["records"]:
        if isinstance(r, dict) and r.get("corner") == c["monte_carlo"]:
            n = (r.get("figures") or {}).get("n_draws") if isinstance(r.get("figures"), dict) else None
            out.append((r, int(n) if is_number(n) and n == int(n) else None))
    return out


def mc_table(spec, c, results_by_view) -> list:
    """Monte Carlo statistics: every Monte Carlo record with its draw count and seeds (pure)."""
    if not c.get("monte_carlo"):
        return []
    mc = monte_carlo(spec, c["monte_carlo"])
    units = {f["name"]: f["unit"] for f in c["bench"]["figures"]}
    L = ["## Monte Carlo statistics", "",
         f"Each record of Monte Carlo entry {c['monte_carlo']} (kit section {mc['section']}, {mc['temperature']} C): "
         f"its statistics over the draws as the bench reports them, the draw count and the seeds ({mc['seed_rule']}). "
         f"Statistic: {mc['statistic']}.", "",
         "| view | case | status | draws | seeds | figure | value | unit |",
         "|------|------|--------|-------|-------|--------|-------|------|"]
    any_rec = False
    for v in c["views"]:
        for r, n in mc_records(results_by_view.get(v), c):
            any_rec = True
            seeds = f"{mc['seed_base']}..{mc['seed_base'] + n - 1}" if n else "-"
            figs = {k: x for k, x in (r.get("figures") or {}).items() if k != "n_draws"}
            if not figs:
                L.append(f"| {v} | {r.get('case')} | {r.get('status')} | {n if n is not None else 'MISSING'} | {seeds} "
                         f"| - | - | - |")
            for k, x in sorted(figs.items()):
                L.append(f"| {v} | {r.get('case')} | {r.get('status')} | {n if n is not None else 'MISSING'} | "
                         f"{seeds} | {k} | {_fmt(x) if is_number(x) else repr(x)} | {units.get(k, '?')} |")
    if not any_rec:
        L.append("| - | - | no Monte Carlo record | - | - | - | - | - |")
    L.append("")
    return L


def _pictures_and_figures(spec, c, checks, gates, results_by_view, passed, reasons, not_run, area_mm2, extra):
    indep = extra.get("indep", {})
    build = extra.get("build", paths.build_dir())
    L = []
    L.append("## Pictures")
    L.append("")
    for what, _names in PICTURES:
        rel = (extra.get("pictures") or {}).get(what)
        if rel:
            L.append(f"![{what} of {c['name']}]({rel})")
        else:
            L.append(f"The {what} picture is missing: not rendered.")
        L.append("")
    L.append("## Figures")
    L.append("")
    L.append("| figure | term | worst | independent | indep. check | unit | corner | case | view | side | limit | "
             "limit is | margin | verdict | run |")
    L.append("|--------|------|-------|-------------|--------------|------|--------|------|------|------|-------|"
             "----------|--------|---------|-----|")
    chk = {ch["name"]: ch for ch in c["checks"]}
    for r in checks:
        ch = chk[r.check]
        if r.basis == "specification":
            lim_is = ch["limit_source"]
        elif r.basis == "derived":
            lim_is = ch["limit_source"]
        elif r.limit is not None:
            lim_is = ch.get("reference_source", "reference")
        else:
            lim_is = "none (reported, gates nothing)"
        if r.gating:
            verdict = "PASS" if r.passed else "FAIL"
        else:
            verdict = "reported" if r.passed else "reported, INCOMPLETE"
        run = _run_of(results_by_view, r.view, build) if r.view else None
        run_s = f"`{_cell_text(run['command'])}` at {run['commit']}" if run else "-"
        pv, agree = prediction(indep, r.view, r.corner, r.case, r.figure) if r.view else (None, "missing")
        L.append(f"| {r.name} | {r.figure} | {_fmt(r.worst_value)} | {_fmt(pv)} | {agree} | {_unit_of(spec, ch, c)} | "
                 f"{r.corner or '-'} | "
                 f"{r.case or '-'} | {r.view or '-'} | {r.side} | {_fmt(r.limit)} | {_cell_text(lim_is)} | "
                 f"{_fmt(r.margin)} | {verdict} | {run_s} |")
    L.append("")
    L.append("Each worst figure stands beside the independent simulation's prediction for the same view, corner and "
             "case (independent.json of the view); indep. check says whether the two agree within the "
             "independent check's tolerance. Margins are signed: positive inside the limit. Figures of kind "
             "`report` gate nothing; "
             + "; ".join(f"{ch['name']}: {_cell_text(ch['note'])}" for ch in c["checks"] if ch["kind"] == "report"))
    if area_mm2 is not None:
        L.append("")
        L.append(f"Cell area: {_fmt(area_mm2)} mm2 (this cell alone: a partial figure for row 6, which counts the "
                 f"whole converter, flying capacitors included).")
    L.append("")
    L.append("## Sign-off gates")
    L.append("")
    L.append("| gate | verdict | report | what | reason |")
    L.append("|------|---------|--------|------|--------|")
    gw = {g["id"]: g for g in c["gates"]}
    for g in gates:
        v = "PASSED" if g.passed else ("FAILED (missing)" if "missing" in g.reason else "FAILED")
        L.append(f"| {g.name} | {v} | {g.report} | {_cell_text(gw[g.name]['what'])} | {_cell_text(g.reason) or '-'} |")
    L.append("")
    L.append("## Verdict")
    L.append("")
    if passed:
        L.append("Every gate and every gating check passed.")
    else:
        for x in reasons:
            L.append(f"- {x}")
    L.append("")
    L.append("## Not run")
    L.append("")
    for x in not_run:
        L.append(f"- {x}")
    L.append("")
    L += mc_table(spec, c, results_by_view)
    L += per_run_table(c, results_by_view, indep)
    return L


def per_run_table(c, results_by_view, indep=None) -> list:
    """Every run's figures, per view, corner and imbalance case, as the records hold them, each
    beside its independent prediction in parentheses; the columns are the specification's (pure)."""
    indep = indep or {}
    cols = c["bench"]["run_table"]
    L = ["## Every run", "",
         "Each run's figures as the bench's records hold them, in the columns the specification names; "
         "in parentheses the independent simulation's prediction for the same view, corner and case "
         "(- where none was given). One row per view, corner and case, in the specification's order "
         "of corners and cases.", "",
         "| view | corner | RC | case | status | " + " | ".join(_cell_text(col["heading"]) for col in cols) + " |",
         "|" + "---|" * (5 + len(cols))]

    def fmt(x, col):
        return format(x * col["scale"], col["format"]) if is_number(x) else "-"
    for v in c["views"]:
        doc = results_by_view.get(v)
        recs = doc.get("records") if isinstance(doc, dict) else None
        if not isinstance(recs, list):
            L.append(f"| {v} | - | - | - | no records | " + " | ".join("-" for _ in cols) + " |")
            continue
        ck, sk = list(c["corners"]), list(c["cases"])

        def order(r):
            k, cs = r.get("corner"), r.get("case")
            return (ck.index(k) if k in ck else len(ck), str(k), sk.index(cs) if cs in sk else len(sk), str(cs))
        for r in sorted((r for r in recs if isinstance(r, dict)), key=order):
            f = r.get("figures") if isinstance(r.get("figures"), dict) else {}
            cells = []
            for col in cols:
                pv, _ = prediction(indep, v, r.get("corner"), r.get("case"), col["figure"])
                cells.append(f"{fmt(f.get(col['figure']), col)} ({fmt(pv, col)})")
            L.append(f"| {v} | {r.get('corner')} | {r.get('rc_corner', '-')} | {r.get('case')} | "
                     f"{r.get('status')} | " + " | ".join(cells) + " |")
    L.append("")
    return L


def signoff_extras(c, base: Path, out_dir: Path, build: Path):
    """The extracted view, the independent predictions and the pictures, read from the cell's
    build folder; returns (extra for render, reasons the sign-off fails)."""
    reasons = []
    view, view_problem = (None, None)
    if "pex" in c["views"]:
        view, view_problem = extracted_view(read_json(base / "signoff" / "pex.json"))
        if view_problem:
            reasons.append(f"extracted view: {view_problem}")
        elif view["extraction"] != "R+C":
            reasons.append(f"the extracted view is {view['extraction']} only, not R+C")
    indep, indep_problems = {}, []
    for v in c["views"]:
        idx, probs = parse_independent(read_json(base / v / "independent.json"), v, c)
        indep[v] = idx
        indep_problems += probs
    # every reported figure of every record must have its prediction
    for v in c["views"]:
        doc = read_json(base / v / "results.json")
        if not isinstance(doc, dict) or not isinstance(doc.get("records"), list) or not indep[v]:
            continue
        lacking = []
        declared = [f["name"] for f in c["bench"]["figures"]]
        for r in doc["records"]:
            if not isinstance(r, dict):
                continue
            # a periodic bench's records each report every figure; a script bench's cases each
            # report their own (every figure a record holds, its draw count aside)
            figs = r.get("figures") if isinstance(r.get("figures"), dict) else {}
            wanted = declared if c.get("kind") != "script" else [f for f in figs if f != "n_draws"] or declared
            for fig in wanted:
                if prediction(indep, v, r.get("corner"), r.get("case"), fig)[1] == "missing":
                    lacking.append(f"{r.get('corner')}/{r.get('case')} {fig}")
        if lacking:
            indep_problems.append(f"view {v}: no independent prediction for {len(lacking)} figure(s): "
                                  f"{', '.join(lacking[:6])}" + (" ..." if len(lacking) > 6 else ""))
    reasons += [f"independent simulation: {p}" for p in indep_problems]
    if c.get("kind") == "script":
        for cn, cd in c["conditions"].items():
            _v, prob = condition_value(cd)
            if prob:
                reasons.append(f"condition {cn}: {prob}")
    found, pic_problems = find_pictures(base)
    reasons += pic_problems
    rel = {k: (os.path.relpath(p, out_dir) if p else None) for k, p in found.items()}
    return ({"view": view, "view_problem": view_problem, "indep": indep, "indep_problems": indep_problems,
             "pictures": rel, "build": build}, reasons)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m covast.datasheet", description="Write a cell's datasheet.")
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out", default=None, help="datasheet path (default build/<cell>/datasheet.md)")
    ap.add_argument("--build-root", default=None, help="build folder (default: build, or COVAST_BUILD)")
    ap.add_argument("--figures", default=None,
                    help="figures file (default <build>/<cell>/figures.json; `make publish` copies it into cells/)")
    ap.add_argument("--spec", default=None, help="specification file (default spec/covast.yaml)")
    a = ap.parse_args(argv)
    try:
        spec = load_spec(a.spec)
        c = cell_spec(spec, a.cell)
    except (SpecError, KeyError) as e:
        print(f"ERROR {e}", file=sys.stderr)
        return 2
    build = Path(a.build_root) if a.build_root else paths.build_dir()
    command = f"python -m covast.datasheet --cell {a.cell}"
    results, reports = read_cell_inputs(spec, c, build)
    checks = judge_cell(spec, c, results)
    gates = judge_gates(spec, c, reports, results)
    passed, reasons = cell_verdict(checks, gates)
    area_mm2, area_run, area_problem = parse_area(read_json(build / c["name"] / "layout" / "area.json"))
    if area_mm2 is not None and area_run is None:
        area_problem = "area.json gives no command and commit (the run that made it); not recorded as a figure"
    base = build / c["name"]
    out = Path(a.out) if a.out else base / "datasheet.md"
    extra, more = signoff_extras(c, base, out.parent, build)
    reasons = reasons + more
    passed = passed and not more
    nr = not_run_list(spec, c, results, reports, area_problem, extra["view"], extra["view_problem"],
                      extra["indep_problems"])
    text = render(spec, c, checks, gates, results, passed, reasons, nr, area_mm2, command, extra)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text, encoding="utf-8")
    fig = figures_record(spec, c, checks, results, area_mm2, area_run, passed, reasons, command, build)
    fpath = Path(a.figures) if a.figures else build / c["name"] / "figures.json"
    fpath.parent.mkdir(parents=True, exist_ok=True)
    fpath.write_text(json.dumps(fig, indent=1, sort_keys=True) + "\n", encoding="utf-8")
    for g in gates:
        print(f"gate {g.name}: {'PASSED' if g.passed else 'FAILED'}{(' - ' + g.reason) if g.reason else ''}")
    for r in checks:
        tag = ("PASS" if r.passed else "FAIL") if r.gating else ("reported" if r.passed else "INCOMPLETE")
        print(f"check {r.name}: {tag} worst {_fmt(r.worst_value)}{(' - ' + r.reason) if r.reason else ''}")
    print(f"datasheet: {out}")
    print(f"figures: {fpath}")
    print(f"sign-off: {'PASSED' if passed else 'FAILED'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
