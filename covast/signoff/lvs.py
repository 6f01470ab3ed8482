"""LVS: the layout's extracted netlist against the schematic netlist.

``python -m covast.signoff.lvs --cell CELL [--gds PATH] [--netlist PATH]``

Defaults: GDS ``build/<cell>/layout/<cell>.gds``, schematic netlist
``build/<cell>/netlist/<cell>.spice``. Steps (old outputs deleted first):

1. Magic (kit magicrc; ``gds read``, ``magic::load``, ``extract all``,
   ``ext2spice lvs``, ``ext2spice subcircuit top on``) writes
   ``build/<cell>/lvs/<cell>_lvs.spice``.
2. Netgen with the kit's setup compares it with the schematic; report
   ``build/<cell>/lvs/<cell>_netgen.txt`` and ``.json``. Netgen always exits 0, so the
   report is parsed: it passes only when its last ``Final result:`` reads
   ``Circuits match uniquely.`` and none of the failure phrases below appears
   anywhere (property errors, subcell failures, port errors, ``**Mismatch**``,
   ``(no matching pin)`` ...); the JSON must also parse and list no bad nets, bad
   elements or property differences for the cell. Netgen compares W and L within 1%
   of the mean of the two values (measured: with layout W=1, schematic 1.0100 and
   0.9901 pass, 1.0101 and 0.9900 fail) and ignores finger counts.
3. Port order. Netgen matches the cell's own pins by name, so a swap of two ports in
   a ``.subckt`` line passes it; this step compares the order of the extracted
   ``.subckt`` line with the schematic's, and both with the specification's port list
   when the specification gives one.
4. Device counts per model (fingers and multipliers counted, m x nf) must be equal.
   Both netlists are flattened first (covast.signoff.devices.flatten): the schematic's
   blocks, which the layout does not have (Netgen flattens them too, "Flattening unmatched
   subcell"), count by the kit devices inside them. Sizes given as global ``.param`` values
   (``W={S1_W}``) are resolved exactly; a W, L, nf or m that does not resolve to a number,
   or a parameter passed down to a block (Netgen ignores those, measured), fails this step.

Writes ``build/<cell>/signoff/lvs.json`` (``gate``, ``passed``, ``details`` with
``netgen_match``, ``port_order_match``, ``device_counts_match``, then the parts
``netgen``, ``port_order``, ``device_counts``, ``reason``, ``command``); exits non-zero on any miss. A missing tool,
GDS or netlist, a truncated report or one without a final result: FAIL.
"""
from __future__ import annotations

import argparse
import json
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from covast.paths import build_dir
from covast.signoff import devices as dv
from covast.signoff.magic_util import (HANG_GUARD_S, MagicError, load_cell_tcl, netgen_setup,
                                       run_magic, tool)

MATCH = "Circuits match uniquely."
# Any of these anywhere in the report is a failure, whatever the final line says.
FAIL_PHRASES = (
    "with property errors",
    "The following cells had property errors",
    "Property errors were found",
    "The following subcells failed to match",
    "with port errors",
    "**Mismatch**",
    "(no matching pin)",
    "(no matching net)",
    "(no matching element)",
    "Netlists do not match",
    "do not match",
    "Top level cell failed pin matching",
)
FINAL = re.compile(r"^\s*Final result:\s*(.*)$")


# ------------------------------------------------------------------ report parsing
def parse_netgen_report(text: str) -> dict:
    """Verdict from the text of a netgen report (pure function)."""
    lines = text.splitlines()
    finals = []
    for i, ln in enumerate(lines):
        m = FINAL.match(ln)
        if not m:
            continue
        verdict = m.group(1).strip()
        if not verdict:  # netgen sometimes puts the verdict on the next line
            nxt = [x.strip() for x in lines[i + 1:i + 3] if x.strip()]
            verdict = nxt[0] if nxt else ""
        finals.append(verdict)
    hits = sorted({p for p in FAIL_PHRASES for ln in lines if p in ln})
    reasons = []
    if not finals:
        reasons.append("no 'Final result' line (report missing, truncated or netgen stopped early)")
    elif finals[-1] != MATCH:
        reasons.append(f"final result: {finals[-1] or '(empty)'}")
    if hits:
        reasons.append("report says: " + "; ".join(hits))
    return {"passed": not reasons, "final_results": finals, "failure_phrases": hits,
            "reason": "; ".join(reasons) if reasons else "circuits match uniquely"}


def parse_netgen_json(path: Path, cell: str) -> dict:
    """Cross-check with netgen's JSON: it must parse and show a clean entry for `cell`."""
    out = {"passed": False, "reason": "", "devices": None, "nets": None}
    if not path.is_file():
        out["reason"] = f"netgen JSON {path.name} missing"
        return out
    try:
        data = json.loads(path.read_text())
    except ValueError as e:
        out["reason"] = f"netgen JSON does not parse: {e}"
        return out
    if not isinstance(data, list):
        out["reason"] = "netgen JSON is not a list of comparisons"
        return out
    problems = []
    top = None
    for entry in data:
        if not isinstance(entry, dict):
            problems.append("unexpected JSON entry")
            continue
        name = entry.get("name")
        for k in ("badnets", "badelements"):
            if entry.get(k):
                problems.append(f"{k} in {name}")
        if entry.get("properties"):
            problems.append(f"property differences in {name}")
        if "devices" in entry and len(entry["devices"]) == 2:
            a, b = (sorted(map(tuple, x)) for x in entry["devices"])
            if a != b:
                problems.append(f"device counts differ in {name}")
        if "nets" in entry and len(entry["nets"]) == 2 and entry["nets"][0] != entry["nets"][1]:
            problems.append(f"net counts differ in {name}")
        if isinstance(name, list) and [str(n).lower() for n in name] == [cell.lower()] * 2:
            top = entry
    if top is None:
        problems.append(f"no comparison of {cell} in the JSON")
    else:
        out["devices"] = {"layout": dict(map(tuple, top["devices"][0])),
                          "schematic": dict(map(tuple, top["devices"][1]))} if "devices" in top else None
        out["nets"] = top.get("nets")
    out["passed"] = not problems
    out["reason"] = "; ".join(problems) if problems else "clean"
    return out


def judge_netgen(report: Path, rjson: Path, cell: str) -> dict:
    """Verdict from netgen's text report and its JSON together (both must be clean)."""
    text = report.read_text(errors="replace") if report.is_file() else ""
    ng = parse_netgen_report(text)
    if not report.is_file():
        ng["reason"] = f"netgen report {report.name} missing; " + ng["reason"]
    ng["report"] = str(report)
    js = parse_netgen_json(rjson, cell)
    ng["json"] = js
    ng["passed"] = ng["passed"] and js["passed"] and report.is_file()
    if not js["passed"]:
        ng["reason"] += f"; JSON: {js['reason']}"
    return ng


# ------------------------------------------------------------------------ port order
def subckt_ports(path: Path, cell: str) -> list[str]:
    nl = dv.read_spice(path)
    sub = nl.subckts.get(cell.lower())
    if sub is None:
        raise dv.NetlistError(f"{path}: no .subckt {cell}")
    return list(sub.ports)


def spec_ports(cell: str, spec_file: Path | None = None) -> list[str]:
    """The specification's port list for `cell`, read through the strict loader.

    A specification that does not load, or that has no such cell, raises: the port-order
    check never runs without the specification's list."""
    from covast import spec as spec_mod
    return spec_mod.cell_ports(cell, spec_file)


def compare_ports(layout: list[str], schematic: list[str], spec: list[str] | None) -> dict:
    reasons = []
    if layout != schematic:
        reasons.append(f"layout ports {layout} != schematic ports {schematic}")
    if spec is not None:
        if schematic != spec:
            reasons.append(f"schematic ports {schematic} != specification {spec}")
        if layout != spec:
            reasons.append(f"layout ports {layout} != specification {spec}")
    return {"passed": not reasons, "layout": layout, "schematic": schematic, "spec": spec,
            "reason": "; ".join(reasons) if reasons else "same order"}


def compare_counts(layout: dict, schematic: dict) -> dict:
    diff = {m: {"layout": layout.get(m, 0), "schematic": schematic.get(m, 0)}
            for m in sorted(set(layout) | set(schematic)) if layout.get(m, 0) != schematic.get(m, 0)}
    return {"passed": not diff and bool(layout), "layout": layout, "schematic": schematic,
            "differences": diff,
            "reason": "equal" if not diff and layout else
            ("no device in the layout" if not layout else f"counts differ: {diff}")}


def unresolved_sizes(leaves) -> list[str]:
    """Devices whose W, L, nf or m is not a number after parameter resolution."""
    out = []
    for lf in leaves:
        for k in ("w", "l", "nf", "m"):
            v = lf.params.get(k)
            if v is None:
                continue
            try:
                float(v)
            except ValueError:
                out.append(f"{lf.name} {k}={v}")
    return out


# ------------------------------------------------------------------------------ run
def extract_lvs_netlist(gds: Path, cell: str, workdir: Path) -> tuple[Path, object]:
    out = workdir / f"{cell}_lvs.spice"
    body = "\n".join([
        load_cell_tcl(gds, cell),
        "extract all",
        "ext2spice lvs",
        "ext2spice subcircuit top on",
        f"ext2spice -o {out.name}",
    ])
    return out, run_magic(body, workdir, f"{cell}_lvs_extract", outputs=[out])


def run_netgen(lay: Path, sch: Path, cell: str, workdir: Path, guard_s: float = HANG_GUARD_S):
    report = workdir / f"{cell}_netgen.txt"
    rjson = report.with_suffix(".json")
    for f in (report, rjson):
        if f.exists():
            f.unlink()
    cmd = [tool("netgen"), "-batch", "lvs", f"{lay} {cell}", f"{sch} {cell}",
           str(netgen_setup()), str(report), "-json"]
    t0 = time.monotonic()
    try:
        proc = subprocess.run(cmd, cwd=workdir, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace", timeout=guard_s)
    except subprocess.TimeoutExpired as e:
        raise MagicError(f"netgen timed out after {guard_s} s") from e
    (workdir / f"{cell}_netgen.log").write_text(proc.stdout)
    return cmd, report, rjson, proc, time.monotonic() - t0


SPEC = object()   # default of lvs(ports=...): the specification's port list for the cell


def lvs(cell: str, gds: Path | None = None, netlist: Path | None = None, ports=SPEC) -> dict:
    """LVS of one cell. `ports`: the port order the specification demands (default: read from
    the specification file; a cell it does not hold fails). Only a caller that has no
    specification cell, such as a test's hand-drawn case, passes ports=None, and then the
    layout's order is held against the schematic's alone."""
    root = build_dir() / cell
    gds = Path(gds or root / "layout" / f"{cell}.gds").resolve()
    netlist = Path(netlist or root / "netlist" / f"{cell}.spice").resolve()
    workdir = root / "lvs"
    out_json = root / "signoff" / "lvs.json"
    if out_json.exists():
        out_json.unlink()
    if workdir.exists():
        shutil.rmtree(workdir)  # this folder holds only this step's output
    workdir.mkdir(parents=True)
    rep: dict = {"gate": "lvs", "cell": cell, "passed": False, "gds": str(gds),
                 "netlist": str(netlist), "command": [], "netgen": None, "port_order": None,
                 "device_counts": None, "reason": None, "seconds": {},
                 "details": {"netgen_match": False, "port_order_match": False,
                             "device_counts_match": False}}
    try:
        for what, p in (("GDS", gds), ("schematic netlist", netlist)):
            if not p.is_file():
                raise FileNotFoundError(f"{what} {p} not found")
        lay, mrun = extract_lvs_netlist(gds, cell, workdir)
        rep["layout_netlist"] = str(lay)
        rep["command"].append(f"magic -dnull -noconsole -rcfile <kit magicrc> {mrun.script}")
        rep["seconds"]["magic"] = round(mrun.seconds, 2)
        # Magic's own word on shorted ports (a hint for the layout; netgen decides)
        rep["magic_shorts"] = sorted({ln.strip() for ln in mrun.stdout.splitlines()
                                      if "electrically shorted" in ln})

        cmd, report, rjson, proc, secs = run_netgen(lay, netlist, cell, workdir)
        rep["command"].append(" ".join(f'"{c}"' if " " in c else c for c in cmd))
        rep["seconds"]["netgen"] = round(secs, 2)
        ng = judge_netgen(report, rjson, cell)
        ng["exit_status"] = proc.returncode
        rep["netgen"] = ng

        spec = spec_ports(cell) if ports is SPEC else (list(ports) if ports is not None else None)
        po = compare_ports(subckt_ports(lay, cell), subckt_ports(netlist, cell), spec)
        po["spec_note"] = ("the specification's port list" if ports is SPEC else
                           "port list given by the caller" if ports is not None else
                           "no specification port list (caller's choice): layout against schematic only")
        rep["port_order"] = po

        lay_leaves, lay_prob = dv.flatten(dv.read_spice(lay), cell)
        sch_leaves, sch_prob = dv.flatten(dv.read_spice(netlist), cell)
        unresolved = unresolved_sizes(lay_leaves) + unresolved_sizes(sch_leaves)
        try:
            dc = compare_counts(dv.device_counts(lay_leaves), dv.device_counts(sch_leaves))
        except dv.NetlistError as e:
            dc = {"passed": False, "layout": None, "schematic": None, "differences": None,
                  "reason": f"devices cannot be counted: {e}"}
        if lay_prob or sch_prob:
            dc["passed"] = False
            dc["reason"] += (f"; elements that are not kit devices or blocks with parameters: "
                             f"layout {len(lay_prob)}, schematic {len(sch_prob)}")
            dc["problems"] = {"layout": lay_prob, "schematic": sch_prob}
        if unresolved:
            dc["passed"] = False
            dc["reason"] += "; sizes that are not numbers: " + ", ".join(unresolved[:10])
            dc["unresolved"] = unresolved
        rep["device_counts"] = dc

        rep["details"] = {"netgen_match": ng["passed"], "port_order_match": po["passed"],
                          "device_counts_match": dc["passed"]}
        rep["passed"] = ng["passed"] and po["passed"] and dc["passed"]
        misses = [f"{k}: {rep[k]['reason']}" for k in ("netgen", "port_order", "device_counts")
                  if not rep[k]["passed"]]
        if rep["magic_shorts"] and misses:
            misses.append("Magic: " + " ".join(rep["magic_shorts"]))
        rep["reason"] = "; ".join(misses) if misses else "netgen match, same port order, same device counts"
    except Exception as e:  # any crash is a failed gate, with the reason written down
        rep["reason"] = f"LVS could not run: {type(e).__name__}: {e}"
    out_json.parent.mkdir(parents=True, exist_ok=True)
    out_json.write_text(json.dumps(rep, indent=1) + "\n")
    return rep


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="LVS of a cell: Magic extraction, Netgen, port order.")
    ap.add_argument("--cell", required=True)
    ap.add_argument("--gds", type=Path)
    ap.add_argument("--netlist", type=Path)
    a = ap.parse_args(argv)
    rep = lvs(a.cell, a.gds, a.netlist)
    print(f"lvs {a.cell}: {'PASS' if rep['passed'] else 'FAIL'}: {rep['reason']}")
    print(f"report: {build_dir() / a.cell / 'signoff' / 'lvs.json'}")
    return 0 if rep["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
