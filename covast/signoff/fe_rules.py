"""The project's own front-end mask rules: npc and implant rules Magic and the kit's mr deck miss.

    python -m covast.signoff.fe_rules --gds PATH --cell TOP

Run by the DRC gate (covast.signoff.drc) as its third section, with klayout.db on the
flattened top cell. Why these rules (facts measured on this machine, see the sign-off tool
notes and the project's DRC notes in the docs):
- Magic ignores npc when it reads a GDS (the kit's tech file, cifinput: `ignore NPC`) and
  makes its own npc around every poly contact when it writes one; it reads nsdm/psdm only
  where they cover diff or tap (to type them), so an implant edge 5 nm short of its rule
  is invisible to it.
- The kit's `sky130A_mr` deck checks npc enclosure of poly contacts only inside the core
  marker (licon.6, areaid:ce) and no implant enclosure of diff or tap.

Each rule's value is the kit's (its text in the kit's KLayout deck `sky130A.lydrc`), taken
from `covast.layout.rules`:

| id            | rule                                                                | um    |
|---------------|---------------------------------------------------------------------|-------|
| licon.15_cover| every poly contact (licon over poly) lies wholly inside npc          | -     |
| licon.15      | npc enclosure of a poly contact (lydrc licon.15)                     | 0.100 |
| npc.4         | npc spacing to a gate (diff x poly), no npc over a gate (lydrc npc.4) | 0.090 |
| nsd.5a        | nsdm enclosure of n-diff, except a butting edge (lydrc n/psdm.5a)    | 0.125 |
| psd.5a        | psdm enclosure of p-diff, except a butting edge (lydrc n/psdm.5a)    | 0.125 |
| nsd.5b        | nsdm enclosure of n-tap, except a butting edge (lydrc n/psdm.5b)     | 0.125 |
| psd.5b        | psdm enclosure of p-tap, except a butting edge (lydrc n/psdm.5b)     | 0.125 |
| n/psdm.10a    | nsdm area, um^2 (lydrc n/psdm.10a)                                  | 0.265 |
| n/psdm.10b    | psdm area, um^2 (lydrc n/psdm.10b)                                  | 0.265 |
| sdm.cover     | every diff and tap lies wholly inside exactly one of nsdm, psdm      | -     |
| n/psdm.8      | diff of the type opposite to its well, tap of the same (lydrc n/psdm.8) | -  |

`sdm.cover` is the project's: it is what makes the enclosure rules apply at all (an
enclosure check measures only inner edges that lie inside the outer layer, so a diff
wholly or partly outside every implant would pass them). `licon.15_cover` is the same
guard for npc. Enclosures are measured as the kit's deck measures them (euclidean
distance, a violation below the value, so exactly the value passes).

A missing or unreadable GDS or a missing top cell raises FeRuleError (the gate fails).
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from klayout import db

from covast.layout import rules as R

# rule id -> (value in um or None, what it checks, where the kit states it)
RULES = {
    "licon.15_cover": (None, "poly contact not wholly inside npc",
                       "project guard for licon.15 (kit: sky130A.lydrc licon.15)"),
    "licon.15": (R.NPC_ENC_POLY_LICON, "npc enclosure of poly contact",
                 "sky130A.lydrc licon.15: min. npc enclosure of poly-licon : 0.1um"),
    "npc.4": (R.NPC_SP_GATE, "npc spacing to gate (or npc over a gate)",
              "sky130A.lydrc npc.4: min. npc spacing to gate : 0.09um"),
    "nsd.5a": (R.SDM_ENC_DIFF, "nsdm enclosure of n-diff",
               "sky130A.lydrc n/psdm.5a: min. n/psdm enclosure diff except butting edge : 0.125um"),
    "psd.5a": (R.SDM_ENC_DIFF, "psdm enclosure of p-diff",
               "sky130A.lydrc n/psdm.5a: min. n/psdm enclosure diff except butting edge : 0.125um"),
    "nsd.5b": (R.SDM_ENC_TAP, "nsdm enclosure of n-tap",
               "sky130A.lydrc n/psdm.5b: min. n/psdm enclosure tap except butting edge : 0.125um"),
    "psd.5b": (R.SDM_ENC_TAP, "psdm enclosure of p-tap",
               "sky130A.lydrc n/psdm.5b: min. n/psdm enclosure tap except butting edge : 0.125um"),
    "n/psdm.10a": (R.SDM_AREA, "nsdm area (um^2)", "sky130A.lydrc n/psdm.10a: min. nsdm area : 0.265um²"),
    "n/psdm.10b": (R.SDM_AREA, "psdm area (um^2)", "sky130A.lydrc n/psdm.10b: min. psdm area : 0.265um²"),
    "sdm.cover": (None, "diff or tap not wholly inside exactly one of nsdm, psdm",
                  "project guard for n/psdm.5a/5b (Magic types diff and tap by the implant over them)"),
    "n/psdm.8": (None, "diff/tap implant type against its well",
                 "sky130A.lydrc n/psdm.8: diff should be the opposite type of well/substrate "
                 "underneath; tap should be the same type"),
}
LAYERS_USED = ("diff", "tap", "poly", "licon", "npc", "nsdm", "psdm", "nwell")
MAX_EXAMPLES = 5


class FeRuleError(Exception):
    """The rules could not be run (the gate fails)."""


def _um(v: int, dbu: float) -> float:
    return round(v * dbu, 4)


def _where(bb: db.Box, dbu: float) -> list:
    return [_um(bb.left, dbu), _um(bb.bottom, dbu), _um(bb.right, dbu), _um(bb.top, dbu)]


def load(gds: Path, cell: str) -> tuple[dict, float]:
    """Merged flat regions of the layers the rules use, and the database unit (um)."""
    gds = Path(gds)
    if not gds.is_file():
        raise FeRuleError(f"GDS {gds} missing")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise FeRuleError(f"GDS {gds} unreadable: {str(e).splitlines()[0]}")
    top = ly.cell(cell)
    if top is None:
        raise FeRuleError(f"cell {cell} not in {gds}")
    reg = {}
    for name in LAYERS_USED:
        li = ly.find_layer(*R.LAYERS[name])
        reg[name] = db.Region() if li is None else db.Region(top.begin_shapes_rec(li)).merged()
    return reg, ly.dbu


def _enclosure(outer: db.Region, inner: db.Region, d: int, exempt: db.Edges) -> list[db.Box]:
    """Boxes of the places where `outer` encloses `inner` by less than d (euclidean), leaving
    out pairs whose inner edge lies on an `exempt` edge (a butting diff/tap edge)."""
    out = []
    for ep in outer.enclosing_check(inner, d).each():
        if not exempt.is_empty() and (db.Edges(ep.second) - exempt).is_empty():
            continue
        out.append(ep.bbox())
    return out


def check_regions(reg: dict, dbu: float) -> dict:
    """Every rule on the given regions (nm integer coordinates): {rule id: [boxes]}."""
    n = lambda um: int(round(um / dbu))  # noqa: E731
    diff, tap, poly, licon = reg["diff"], reg["tap"], reg["poly"], reg["licon"]
    npc, nsdm, psdm, nwell = reg["npc"], reg["nsdm"], reg["psdm"], reg["nwell"]
    hits: dict[str, list] = {k: [] for k in RULES}
    # npc over poly contacts
    pcon = licon.interacting(poly)
    hits["licon.15_cover"] = [p.bbox() for p in (pcon - npc).each()]
    hits["licon.15"] = _enclosure(npc, pcon & npc, n(RULES["licon.15"][0]), db.Edges())
    gate = diff & poly
    hits["npc.4"] = [ep.bbox() for ep in npc.separation_check(gate, n(RULES["npc.4"][0])).each()]
    hits["npc.4"] += [p.bbox() for p in (npc & gate).each()]
    # implants
    difftap = diff + tap
    butting = diff.edges() & tap.edges()
    for rid, outer, inner in (("nsd.5a", nsdm, diff & nsdm), ("psd.5a", psdm, diff & psdm),
                              ("nsd.5b", nsdm, tap & nsdm), ("psd.5b", psdm, tap & psdm)):
        hits[rid] = _enclosure(outer, inner, n(RULES[rid][0]), butting)
    for rid, imp in (("n/psdm.10a", nsdm), ("n/psdm.10b", psdm)):
        amin = int(round(RULES[rid][0] / (dbu * dbu)))
        hits[rid] = [p.bbox() for p in imp.each() if p.area() < amin]
    hits["sdm.cover"] = [p.bbox() for p in (difftap - (nsdm + psdm)).each()]
    hits["sdm.cover"] += [p.bbox() for p in (difftap & nsdm & psdm).each()]
    wrong = (diff & ((nsdm & nwell) + (psdm - nwell))) + (tap & ((nsdm - nwell) + (psdm & nwell)))
    hits["n/psdm.8"] = [p.bbox() for p in wrong.merged().each()]
    return hits


def check(gds: Path, cell: str) -> dict:
    """{count, rules: {id: n}, examples: {id: [[x0, y0, x1, y1] um, ...]}, checked: [ids],
    layers: {name: polygon count}}; every rule id is listed in `checked`, a rule with no
    violation is absent from `rules` (as in the other decks)."""
    reg, dbu = load(gds, cell)
    # rules over absent layers find nothing: a cell (or a layer map) with none of the layers the
    # rules start from would pass with nothing checked, so it fails
    if all(reg[k].is_empty() for k in ("diff", "tap", "poly", "licon")):
        raise FeRuleError(f"cell {cell} in {gds} has no diff, tap, poly or licon shape: the front-end "
                          f"rules would check nothing")
    hits = check_regions(reg, dbu)
    rules = {k: len(v) for k, v in hits.items() if v}
    ex = {k: [_where(b, dbu) for b in v[:MAX_EXAMPLES]] for k, v in hits.items() if v}
    return {"count": sum(rules.values()), "rules": rules, "examples": ex, "checked": list(RULES),
            "layers": {k: reg[k].count() for k in LAYERS_USED}}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="the project's front-end mask rules")
    ap.add_argument("--gds", type=Path, required=True)
    ap.add_argument("--cell", required=True)
    a = ap.parse_args(argv)
    try:
        r = check(a.gds, a.cell)
    except FeRuleError as e:
        print(f"project rules {a.cell}: FAIL ({e})")
        return 1
    print(json.dumps(r, indent=2))
    return 0 if r["count"] == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
