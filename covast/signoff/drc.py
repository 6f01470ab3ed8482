"""DRC gate: Magic `drc(full)` and the kit's KLayout deck, both must report exactly 0.

    python -m covast.signoff.drc --cell ladder21 [--gds PATH] [--out DIR]

Writes <out>/drc.json (default out: build/<cell>/signoff): gate, passed, details
{magic_full_count, klayout_mr_count} (null when not counted), each tool's count and
per-rule counts, the commands, the seconds each tool took and the reason. Exits 0 only
when both tools were seen to finish and both counts are 0. Every other outcome is a FAIL with a
reason: a missing tool, kit or GDS, a Magic run without its closing sentinel, a missing,
truncated or unparsable KLayout report, a report for another cell, a time-out.

Why each guard (facts measured on this machine, see the sign-off tool notes):
- Magic exits 0 even when its script aborts half-way or finds errors: the script prints
  sentinels, and its exit status must agree with the count it printed.
- `drc count` prints a false "0"; the count comes from `drc list count total`, and each
  rule's error boxes from `drc listall why`.
- `magic::load` of a cell that is not in the GDS makes a new empty cell with 0 errors:
  the script checks the cell exists after `gds read`.
- The KLayout deck checks nothing without `-rd feol=1 -rd beol=1` and reports 0: the
  report must list categories of both sections. It exits 0 with violations: the lyrdb
  is parsed. A relative report path lands beside the GDS: the path is absolute.
"""
from __future__ import annotations

import argparse
import json
import os
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

from covast import paths
from covast.signoff.magic_util import MagicError, magicrc, tool

SENT = "COVAST_MAGIC"
TIMEOUT_S = 3600          # hang guard only: a time-out is a FAIL, never a pass
# categories that prove the front-end and back-end sections of the deck ran
KLAYOUT_FEOL_CAT = "poly.1a"
KLAYOUT_BEOL_CAT = "m1.1"
OUTPUTS = ("drc.json", "drc_magic.tcl", "drc_magic.log", "drc_klayout.lyrdb", "drc_klayout.log")


class DrcError(Exception):
    """A DRC run that cannot be counted (it fails the gate)."""


# --------------------------------------------------------------------------- Magic
def magic_script(gds: Path, cell: str) -> str:
    return f"""# DRC of {cell}: written by covast.signoff.drc
puts "{SENT}_START"
gds read {{{gds}}}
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
}}
puts "{SENT}_END"
if {{$n > 0}} {{ exit 1 }}
exit 0
"""


def parse_magic(text: str, rc: int | None = None) -> dict:
    """Count Magic's errors from its output; raise DrcError unless the run visibly finished."""
    start = count = end = False
    n = None
    rules: dict[str, int] = {}
    for line in text.splitlines():
        if not line.startswith(SENT):
            continue
        if line.startswith(SENT + "_RULE\t"):
            tag, rest = SENT + "_RULE", line[len(SENT + "_RULE\t"):]
        else:
            tag, _, rest = line.partition(" ")
        if tag == SENT + "_START":
            start = True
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
                rules[why.strip()] = rules.get(why.strip(), 0) + int(k)
            except ValueError:
                raise DrcError(f"Magic: unparsed rule line {line!r}")
        elif tag == SENT + "_END":
            end = True
        else:
            raise DrcError(f"Magic: unknown sentinel line {line!r}")
    if not start:
        raise DrcError("Magic: start sentinel missing (script did not run)")
    if not count or n is None:
        raise DrcError("Magic: count sentinel missing (script aborted before counting)")
    if not end:
        raise DrcError("Magic: end sentinel missing (script aborted)")
    if n < 0:
        raise DrcError(f"Magic: negative count {n}")
    if n == 0 and rules:
        raise DrcError("Magic: count 0 but rules listed")
    if rc is not None and rc != (1 if n > 0 else 0):
        raise DrcError(f"Magic: exit status {rc} disagrees with count {n}")
    return {"count": n, "rules": rules}


# --------------------------------------------------------------------------- KLayout
def parse_lyrdb(path: Path, cell: str) -> dict:
    """Count items per category of a KLayout report database; raise DrcError if unusable."""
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
    for need in (KLAYOUT_FEOL_CAT, KLAYOUT_BEOL_CAT):
        if need not in cats:
            raise DrcError(f"KLayout: category {need} absent: the deck's front-end or back-end "
                           "section did not run")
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
    return {"count": sum(rules.values()), "rules": rules}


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
           "details": {"magic_full_count": None, "klayout_mr_count": None},
           "magic": {"count": None, "rules": {}}, "klayout": {"count": None, "rules": {}},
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
        res["klayout"] = parse_lyrdb(lyrdb, cell)
    except DrcError as e:
        reasons.append(str(e))
    res["passed"], reasons = verdict(res["magic"]["count"], res["klayout"]["count"], reasons)
    res["reason"] = "; ".join(reasons) if reasons else "both decks report 0"
    return _finish(res, out)


def verdict(magic_count: int | None, klayout_count: int | None, problems=()) -> tuple[bool, list]:
    """Pass only with no problem and both counts exactly 0 (a missing count fails)."""
    reasons = list(problems)
    for tool, n in (("magic", magic_count), ("klayout", klayout_count)):
        if n is None:
            if not any(r.lower().startswith(tool) for r in reasons):
                reasons.append(f"{tool}: no count")
        elif n != 0:
            reasons.append(f"{tool}: {n} errors")
    return (not reasons), reasons


def _finish(res: dict, out: Path) -> dict:
    # the gate reader's fields (spec: details_zero magic_full_count, klayout_mr_count)
    res["details"] = {"magic_full_count": res["magic"]["count"], "klayout_mr_count": res["klayout"]["count"]}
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
    m, k = res["magic"]["count"], res["klayout"]["count"]
    print(f"DRC {a.cell}: magic={m} klayout={k} seconds={res['seconds']} -> "
          f"{'PASS' if res['passed'] else 'FAIL'} ({res['reason']})")
    for tool in ("magic", "klayout"):
        for rule, n in sorted(res[tool]["rules"].items()):
            print(f"  {tool:8s} {n:6d}  {rule}")
    return 0 if res["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
