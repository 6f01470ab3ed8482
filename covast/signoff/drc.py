"""DRC gate: Magic `drc(full)`, the kit's KLayout deck and the project's own front-end
rules; all three must report exactly 0.

    python -m covast.signoff.drc --cell <cell> [--gds PATH] [--out DIR]

Writes <out>/drc.json (default out: build/<cell>/signoff): gate, passed, details
{magic_full_count, klayout_mr_count, project_fe_count} (null when not counted), each
section's count and per-rule counts (the KLayout deck's also per deck section: feol, beol,
offgrid), the commands, the seconds each tool took and the reason. Exits 0 only when all
three were seen to finish and every count is 0. Every other outcome is a FAIL with a
reason: a missing tool, kit or GDS, a GDS that Magic reports errors reading, a Magic run
without its closing sentinel, Magic's total count unequal to its per-rule count, a
missing, truncated or unparsable KLayout report, a report for another cell, a report
without one of the deck's sections, a time-out. The project's rules are in
`covast.signoff.fe_rules` (npc over poly contacts, implant enclosure of diff and tap).

Why each guard (facts measured on this machine, see the sign-off tool notes):
- Magic exits 0 even when its script aborts half-way or finds errors: the script prints
  sentinels, and its exit status must agree with the count it printed.
- `drc count` prints a false "0"; the count comes from `drc list count total`, and each
  rule's error boxes from `drc listall why`.
- `magic::load` of a cell that is not in the GDS makes a new empty cell with 0 errors:
  the script checks the cell exists after `gds read`.
- Magic reads a truncated GDS, prints "Error while reading cell ... Unexpected EOF" and
  then counts 0 errors on what it got: the script brackets `gds read` with sentinels and
  every line printed between them must be one of the reader's known progress lines.
- `drc listall why` lists an error area as pieces (tiles), which may overlap or repeat
  (measured: a met2 spacing cut gave 3 boxes, one inside another, and a met1 spacing cut
  16 abutting pieces, where `drc list count total` gave 2 for each; four via enclosure
  pieces meeting only at corners counted 4). The per-rule count counts each rule's
  connected error areas (its boxes merged where they overlap or share an edge), and the
  sum must equal the total count; a disagreement fails the gate.
- The KLayout deck checks nothing without `-rd feol=1 -rd beol=1` and reports 0: the
  report must list categories of both sections. It exits 0 with violations: the lyrdb
  is parsed. A relative report path lands beside the GDS: the path is absolute.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

from klayout import db

from covast import paths
from covast.signoff import fe_rules
from covast.signoff.magic_util import MagicError, magicrc, tool

SENT = "COVAST_MAGIC"
TIMEOUT_S = 3600          # hang guard only: a time-out is a FAIL, never a pass
# categories that prove the front-end and back-end sections of the deck ran
KLAYOUT_FEOL_CAT = "poly.1a"
KLAYOUT_BEOL_CAT = "m1.1"
KLAYOUT_OFFGRID_CAT = "m1_OFFGRID"
KLAYOUT_SECTIONS = ("FEOL", "BEOL", "OFFGRID")
# the lines Magic's GDS reader prints on a clean read (anything else between the read
# sentinels fails the run)
MAGIC_READ_OK = ("Warning: Calma reading is not undoable!", "Library written using GDS-II Release",
                 "Library name:", "Reading \"")
OUTPUTS = ("drc.json", "drc_magic.tcl", "drc_magic.log", "drc_klayout.lyrdb", "drc_klayout.log")


class DrcError(Exception):
    """A DRC run that cannot be counted (it fails the gate)."""


# --------------------------------------------------------------------------- Magic
def magic_script(gds: Path, cell: str) -> str:
    return f"""# DRC of {cell}: written by covast.signoff.drc
puts "{SENT}_START"
puts "{SENT}_READ_BEGIN"
gds read {{{gds}}}
puts "{SENT}_READ_END"
if {{[cellname list exists {cell}] == 0}} {{
    puts "{SENT}_NOCELL {cell}"
    exit 2
}}
magic::load {cell}
select top cell
drc style drc(full)
drc check
drc catchup
set n [drc list count total]
puts "{SENT}_COUNT $n"
foreach {{why boxes}} [drc listall why] {{
    puts "{SENT}_RULE\\t[llength $boxes]\\t$why"
    foreach b $boxes {{
        puts "{SENT}_BOX\\t$b\\t$why"
    }}
}}
puts "{SENT}_END"
if {{$n > 0}} {{ exit 1 }}
exit 0
"""


def _areas(boxes: list[tuple]) -> int:
    """Connected error areas of a rule: its boxes merged, boxes that overlap or share an
    edge joined; boxes that meet at a corner only stay apart (as Magic counts them)."""
    reg = db.Region()
    for (x0, y0, x1, y1) in boxes:
        reg.insert(db.Box(x0, y0, x1, y1))
    return reg.merged(True, 0).count()


def parse_magic(text: str, rc: int | None = None) -> dict:
    """Count Magic's errors from its output; raise DrcError unless the run visibly finished,
    read its GDS without a complaint, and its total count equals its per-rule count."""
    start = count = end = False
    reading = read_done = False
    n = None
    raw: dict[str, int] = {}
    boxes: dict[str, list] = {}
    read_bad: list[str] = []
    for line in text.splitlines():
        if reading and not line.startswith(SENT):
            if line.strip() and not line.startswith(MAGIC_READ_OK):
                read_bad.append(line.strip())
            continue
        if not line.startswith(SENT):
            continue
        if line.startswith((SENT + "_RULE\t", SENT + "_BOX\t")):
            tag, _, rest = line.partition("\t")
        else:
            tag, _, rest = line.partition(" ")
        if tag == SENT + "_START":
            start = True
        elif tag == SENT + "_READ_BEGIN":
            reading = True
        elif tag == SENT + "_READ_END":
            reading, read_done = False, True
        elif tag == SENT + "_NOCELL":
            raise DrcError(f"Magic: cell {rest.strip()} not found in the GDS")
        elif tag == SENT + "_COUNT":
            try:
                n = int(rest.strip())
            except ValueError:
                raise DrcError(f"Magic: unparsed count line {line!r}")
            count = True
        elif tag == SENT + "_RULE":
            k, _, why = rest.partition("\t")
            try:
                raw[why.strip()] = raw.get(why.strip(), 0) + int(k)
            except ValueError:
                raise DrcError(f"Magic: unparsed rule line {line!r}")
        elif tag == SENT + "_BOX":
            b, _, why = rest.partition("\t")
            try:
                x0, y0, x1, y1 = (int(v) for v in b.split())
            except ValueError:
                raise DrcError(f"Magic: unparsed error box line {line!r}")
            boxes.setdefault(why.strip(), []).append((x0, y0, x1, y1))
        elif tag == SENT + "_END":
            end = True
        else:
            raise DrcError(f"Magic: unknown sentinel line {line!r}")
    if not start:
        raise DrcError("Magic: start sentinel missing (script did not run)")
    if reading or not read_done:
        raise DrcError("Magic: GDS read sentinels missing (the read did not finish)")
    if read_bad:
        raise DrcError(f"Magic: the GDS reader reported: {' | '.join(read_bad[:3])}"
                       + (f" (and {len(read_bad) - 3} more lines)" if len(read_bad) > 3 else ""))
    if not count or n is None:
        raise DrcError("Magic: count sentinel missing (script aborted before counting)")
    if not end:
        raise DrcError("Magic: end sentinel missing (script aborted)")
    if n < 0:
        raise DrcError(f"Magic: negative count {n}")
    for why, k in raw.items():
        if len(boxes.get(why, [])) != k:
            raise DrcError(f"Magic: rule {why!r} lists {len(boxes.get(why, []))} boxes, not its {k}")
    if set(boxes) - set(raw):
        raise DrcError(f"Magic: error boxes of an unlisted rule {sorted(set(boxes) - set(raw))[0]!r}")
    rules = {why: _areas(bs) for why, bs in boxes.items()}
    per_rule = sum(rules.values())
    if per_rule != n:
        raise DrcError(f"Magic: total count {n} (drc list count total) disagrees with the per-rule "
                       f"count {per_rule} (drc listall why)")
    if rc is not None and rc != (1 if n > 0 else 0):
        raise DrcError(f"Magic: exit status {rc} disagrees with count {n}")
    return {"count": n, "rules": rules}


# --------------------------------------------------------------------------- KLayout
def deck_sections(text: str) -> dict:
    """{category: section} from the deck's text: the categories each `if FEOL`, `if BEOL`,
    `if OFFGRID` block outputs (a category output in two sections keeps the first)."""
    out: dict[str, str] = {}
    sec = None
    for line in text.splitlines():
        t = line.strip()
        m = re.fullmatch(r"if\s+(FEOL|BEOL|OFFGRID)", t) if not line.startswith((" ", "\t")) else None
        if m:
            sec = m.group(1).lower()
            continue
        if sec and re.match(r"end\s*#\s*(FEOL|BEOL|OFFGRID)\b", t) and not line.startswith((" ", "\t")):
            sec = None
            continue
        if sec:
            for name in re.findall(r'''\.output\(\s*["']([^"']+)["']''', line):
                out.setdefault(name, sec)
    missing = [s.lower() for s in KLAYOUT_SECTIONS if s.lower() not in out.values()]
    if missing:
        raise DrcError(f"KLayout: no category of section(s) {missing} found in the deck")
    return out


def parse_lyrdb(path: Path, cell: str, sections: dict | None = None) -> dict:
    """Count items per category of a KLayout report database; raise DrcError if unusable.
    With `sections` ({category: feol|beol|offgrid}), count the items of each section too."""
    path = Path(path)
    if not path.is_file():
        raise DrcError(f"KLayout: report {path} missing")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise DrcError(f"KLayout: report {path} does not parse ({e})")
    if root.tag != "report-database":
        raise DrcError(f"KLayout: {path} is not a report database")
    top = root.findtext("top-cell")
    if top != cell:
        raise DrcError(f"KLayout: report is for top cell {top!r}, not {cell!r}")
    cats_el = root.find("categories")
    items_el = root.find("items")
    if cats_el is None or items_el is None:
        raise DrcError("KLayout: report has no categories or no items section")
    cats = set()

    def walk(el, prefix=""):
        for c in el.findall("category"):
            name = (c.findtext("name") or "").strip()
            full = f"{prefix}{name}"
            cats.add(full)
            sub = c.find("categories")
            if sub is not None:
                walk(sub, full + ".")

    walk(cats_el)
    for need, sec in ((KLAYOUT_FEOL_CAT, "front-end"), (KLAYOUT_BEOL_CAT, "back-end"),
                      (KLAYOUT_OFFGRID_CAT, "off-grid")):
        if need not in cats:
            raise DrcError(f"KLayout: category {need} absent: the deck's {sec} section did not run")
    rules: dict[str, int] = {}
    for it in items_el.findall("item"):
        cat = (it.findtext("category") or "").strip().strip("'")
        if not cat:
            raise DrcError("KLayout: item without a category")
        if cat not in cats:
            raise DrcError(f"KLayout: item of unknown category {cat!r}")
        mult = it.findtext("multiplicity")
        try:
            k = int(mult) if mult is not None else 1
        except ValueError:
            raise DrcError(f"KLayout: unparsed multiplicity {mult!r}")
        rules[cat] = rules.get(cat, 0) + k
    res = {"count": sum(rules.values()), "rules": rules}
    if sections is not None:
        per = {s.lower(): 0 for s in KLAYOUT_SECTIONS}
        per["other"] = 0
        for cat, k in rules.items():
            per[sections.get(cat, "other")] += k
        res["sections"] = per
    return res


def klayout_finished(log: str) -> bool:
    """The deck's last log lines (its cell exclusion list and release) were printed."""
    return "Cell exclusion list:" in log and "\nrelease " in log


# --------------------------------------------------------------------------- run
def run(cell: str, gds: Path | None = None, out: Path | None = None, threads: int = 1) -> dict:
    out = Path(out) if out else paths.build_dir() / cell / "signoff"
    out.mkdir(parents=True, exist_ok=True)
    for f in OUTPUTS:
        (out / f).unlink(missing_ok=True)
    gds = Path(gds) if gds else paths.build_dir() / cell / "layout" / f"{cell}.gds"
    gds = gds.resolve()
    res = {"gate": "drc", "cell": cell, "gds": str(gds), "passed": False,
           "details": {"magic_full_count": None, "klayout_mr_count": None, "project_fe_count": None},
           "magic": {"count": None, "rules": {}}, "klayout": {"count": None, "rules": {}},
           "project": {"count": None, "rules": {}},
           "command": f"python -m covast.signoff.drc --cell {cell} --gds {gds}",
           "tool_commands": {}, "seconds": {}, "reason": ""}
    reasons = []
    try:
        if not gds.is_file():
            raise DrcError(f"GDS {gds} missing")
        kit = paths.pdk_root()
        try:
            magic, klayout, rc_file = tool("magic"), tool("klayout"), magicrc()
        except MagicError as e:
            raise DrcError(str(e)) from None
        deck = kit / "libs.tech" / "klayout" / "drc" / f"{kit.name}_mr.drc"
        if not deck.is_file():
            raise DrcError(f"kit file {deck} missing")
        sections = deck_sections(deck.read_text(errors="replace"))
    except (DrcError, RuntimeError) as e:
        res["reason"] = str(e)
        return _finish(res, out)

    tcl = out / "drc_magic.tcl"
    tcl.write_text(magic_script(gds, cell))
    lyrdb = (out / "drc_klayout.lyrdb").resolve()
    mcmd = [magic, "-dnull", "-noconsole", "-rcfile", str(rc_file), str(tcl)]
    kcmd = [klayout, "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"top_cell={cell}",
            "-rd", f"report={lyrdb}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
            "-rd", f"thr={threads}"]
    res["tool_commands"] = {"magic": " ".join(mcmd) + " < /dev/null", "klayout": " ".join(kcmd)}
    # both tools run at the same time, one core each
    t0 = time.monotonic()
    mlog = open(out / "drc_magic.log", "w")
    klog = open(out / "drc_klayout.log", "w")
    procs = {
        "magic": subprocess.Popen(mcmd, stdin=subprocess.DEVNULL, stdout=mlog, stderr=subprocess.STDOUT, cwd=out),
        "klayout": subprocess.Popen(kcmd, stdin=subprocess.DEVNULL, stdout=klog, stderr=subprocess.STDOUT, cwd=out),
    }
    rcs = {}
    for name, p in procs.items():
        try:
            rcs[name] = p.wait(timeout=max(1.0, TIMEOUT_S - (time.monotonic() - t0)))
        except subprocess.TimeoutExpired:
            p.kill()
            p.wait()
            rcs[name] = None
        res["seconds"][name] = round(time.monotonic() - t0, 2)
    mlog.close()
    klog.close()

    try:
        if rcs["magic"] is None:
            raise DrcError("Magic: time-out")
        res["magic"] = parse_magic((out / "drc_magic.log").read_text(errors="replace"), rcs["magic"])
    except DrcError as e:
        reasons.append(str(e))
    try:
        if rcs["klayout"] is None:
            raise DrcError("KLayout: time-out")
        if rcs["klayout"] != 0:
            raise DrcError(f"KLayout: exit status {rcs['klayout']}")
        if not klayout_finished((out / "drc_klayout.log").read_text(errors="replace")):
            raise DrcError("KLayout: the deck's closing log lines are missing")
        res["klayout"] = parse_lyrdb(lyrdb, cell, sections)
    except DrcError as e:
        reasons.append(str(e))
    # the project's own front-end rules (in-process, klayout.db)
    t1 = time.monotonic()
    try:
        res["project"] = fe_rules.check(gds, cell)
    except fe_rules.FeRuleError as e:
        reasons.append(f"Project rules: {e}")
    res["seconds"]["project"] = round(time.monotonic() - t1, 2)
    res["passed"], reasons = verdict(res["magic"]["count"], res["klayout"]["count"], reasons,
                                     res["project"]["count"])
    res["reason"] = "; ".join(reasons) if reasons else "all three sections report 0"
    return _finish(res, out)


def verdict(magic_count: int | None, klayout_count: int | None, problems,
            project_count: int | None) -> tuple[bool, list]:
    """Pass only with no problem and every count exactly 0 (a missing count fails)."""
    reasons = list(problems)
    for tool, n in (("magic", magic_count), ("klayout", klayout_count), ("project rules", project_count)):
        if n is None:
            if not any(r.lower().startswith(tool) for r in reasons):
                reasons.append(f"{tool}: no count")
        elif n != 0:
            reasons.append(f"{tool}: {n} errors")
    return (not reasons), reasons


def _finish(res: dict, out: Path) -> dict:
    # the gate reader's fields (spec: details_zero magic_full_count, klayout_mr_count,
    # project_fe_count)
    res["details"] = {"magic_full_count": res["magic"]["count"], "klayout_mr_count": res["klayout"]["count"],
                      "project_fe_count": res["project"]["count"]}
    (out / "drc.json").write_text(json.dumps(res, indent=2) + "\n")
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--gds", type=Path)
    ap.add_argument("--out", type=Path, help="output folder (default build/<cell>/signoff)")
    ap.add_argument("--threads", type=int, default=int(os.environ.get("COVAST_DRC_THREADS", "1")),
                    help="KLayout threads (Magic uses one core)")
    a = ap.parse_args(argv)
    res = run(a.cell, a.gds, a.out, a.threads)
    m, k, p = res["magic"]["count"], res["klayout"]["count"], res["project"]["count"]
    print(f"DRC {a.cell}: magic={m} klayout={k} project={p} seconds={res['seconds']} -> "
          f"{'PASS' if res['passed'] else 'FAIL'} ({res['reason']})")
    if res["klayout"].get("sections"):
        print("  klayout sections: " + " ".join(f"{s}={n}" for s, n in res["klayout"]["sections"].items()))
    for tool in ("magic", "klayout", "project"):
        for rule, n in sorted(res[tool]["rules"].items()):
            print(f"  {tool:8s} {n:6d}  {rule}")
    for rule, boxes in sorted(res["project"].get("examples", {}).items()):
        print(f"  project  at     {rule}: " + "; ".join(f"({b[0]}, {b[1]})-({b[2]}, {b[3]}) um" for b in boxes))
    return 0 if res["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
