# Layout primitives for the quantizer: res_xhigh_po strips and thick-oxide MOS lines

Two primitives in `covast/layout/prims.py`, drawn with klayout.db from the layer and rule
values of `covast/layout/rules.py` (each value there names the rule it follows and where
the kit states it: the kit's periphery design rules, its Magic tech file `sky130A.tech`, its
KLayout deck `sky130A_mr`, or its SPICE models). Held by `tests/test_prims.py` (about 20 s
on this machine).

## `res_strip`: res_xhigh_po strips

```python
rs = res_strip(cv, x0, y0, w, l, n, dummies=1, space=None, dummy_tie=True) -> ResStrip
nodes = res_series(cv, rs)        # serpentine series string, met1 box of each node
res_link(cv, rs, i, "top"|"bottom")   # join unit i and i+1 at one end in met1
```

`n` identical unit strips of width `w` (one of 0.35, 0.69, 1.41, 2.85, 5.73 um; any
other width is refused) and length `l`, vertical, side by side, lower left poly corner of
the first strip at (x0, y0) in nm, and `dummies` identical strips at each end. Returned
(`ResStrip`, all in nm): `poly`, `body` (poly-resistor id), `bot_m1`, `top_m1` per unit,
`dummy_poly`, `dummy_m1` per dummy (with `dummy_tie`, a met1 strap over the dummy joins
its two heads: a resistor with both ends on one net for the cell to tie, e.g. to VSS),
`urpm`, `bbox`, `pitch`. `res_series` returns node k = the met1 k units from the start
(node 0 the first unit's lower head, node n the last unit's free head), so a tap n_i units
above VSS is node n_i.

What each strip is, and why:

| drawn | value | rule |
|---|---|---|
| poly width | w | rpm.1b-1f binned widths; Magic names the device `res_xhigh_po_<w>` from it |
| poly-resistor id (66/13) | over the body, l long | Magic's extracted `l` is its length |
| contact heads | 2.08 um of poly past the id at each end | Magic's contact head (poly in urpm outside the id, grown 0.08 um back) is then 2.16 um, its `extend` check (licon.1c + li.5) |
| licon slots | 0.19 x 2.0 um, 1/1/2/4/8 per head, 0.52 um apart, 0.08 um poly around | licon.1b/1c, rpm.1g-1k, Magic's slot spacing (>= licon.2b), licon.8a |
| li, mcon, met1 | li 0.08 um past the slot ends; met1 0.06 um past the mcons, >= 0.26 um wide | li.5, ct.4, m1.4/m1.5; room for a via1 |
| strip spacing | 0.48 um (`RES_SP`, refused below) | poly.9; Magic and the mr deck check only 0.21 um between two precision resistors (poly.2) |
| urpm | one box 0.2 um past all poly, at least 1.27 um wide | rpm.3 (urpm as rpm), urpm.1a |
| psdm | 0.11 um past all poly | rpm.4 |
| npc | 0.095 um past all poly | rpm.5 (also licon.15 on the slots) |

The cell keeps around the array: other poly 0.48 um from the strips and 0.2 um from urpm
(poly.9, rpm.7), diff/tap 0.48 um (poly.9), n+ diff 0.525 um (Magic), nsdm 0.2 um from
urpm (rpm.6), other urpm 0.84 um (urpm.2), square licons 0.51 um from the slots (licon.2d).

## `hv_mos_line`: nfet_g5v0d10v5 / pfet_g5v0d10v5 lines

```python
hl = hv_mos_line(cv, kind, rows, x0, x1, y_ref, up, hvi=True) -> HvMosLine
```

The same line as `mos_line` (rows of `MosRowSpec`, shared contacted tap strip under a met1
source bus, source = body, each row nf fingers with a contacted gate bar in met1 and a met2
drain bus), drawn with the thick-oxide values of `hv_rules()`: L >= 0.5 um (hvpoly.13),
finger W >= 0.42 um (the kit's model bins), poly end cap 0.16 um (hv.poly.6a), gate bar
0.30 um from the diff (hv.poly.2), rows of a line at least 0.30 um apart (hvdifftap.15a),
tap strip 0.40 um from the diffs (>= hvdifftap.15b 0.37) and reaching at least 0.10 um past
the rows at both ends (`HV_TAP_REACH`; measured: a tap strip cut to the row's length leaves
an li notch that both decks flag as li.1, and `mos_line` does the same for 1.8 V rows). Over it:

- pMOS: an n-well 0.33 um past every p-diff and the n-tap (hvdifftap.17/19) and 0.30 um
  past the field poly (hv.poly.4); hvi exactly over the n-well (hvnwell.9: an n-well
  under hvi lies wholly inside it);
- nMOS: hvntm 0.185 um past the n+ diffs (hvntm.3, >= hvntm.1 wide), 0.215 um off the p-tap
  (>= hvntm.6a); hvi 0.18 um past every diff, tap and poly (hvdifftap.22, hvpoly.14).

Returned (`HvMosLine`): `line` (the `MosLine`: rows with their gate met1, drain met2 and
source met1, the tap, the bus), `hvi`, `nwell` (pMOS), `hvntm` (nMOS), `bbox`. The cell keeps
around `bbox`: other hvi 0.70 um (hvi.2a), 1.8 V n-wells 0.70 um from hvi (hvi.5) and
0.825 um from an nMOS diff (Magic), p-taps 0.76 um from a pMOS diff (Magic) and 0.43 um from
its n-well (hvdifftap.20), diff/tap outside hvi 0.18 um from it (hvdifftap.23); near an nMOS
line any n-well 0.43 um from the diffs (hvdifftap.18/24) and 0.55 um from the poly
(hv.poly.3).

The 1.8 V rows are drawn by the same code with `lv_rules()` (the values they always had);
ladder21's GDS written without time stamps is byte-identical before and after.

## What the tests hold (tests/test_prims.py)

Run: `.venv/bin/python -m pytest tests/test_prims.py` (21 tests; DRC through
`covast.signoff.drc.run`, extraction through `covast.signoff.lvs.extract_lvs_netlist`).

| test | figure |
|---|---|
| clean resistor cell (each binned width: 3 units in series and a tied dummy at each end, l = 4 um) | Magic 0, mr 0, project 0 |
| its extraction | 5 x `res_xhigh_po_<w>` per width with l = 4; both dummies tied end to end; the units one string A - x - T - B |
| clean thick-oxide cell (nMOS and pMOS lines, each drawn up and mirrored, rows W/L/nf 0.42/0.5/1 and 2.0/1.0/2) | Magic 0, mr 0, project 0 |
| its extraction | `nfet_g5v0d10v5` and `pfet_g5v0d10v5` with w, l per finger as drawn |
| the same cell without hvi | `nfet_01v8` / `pfet_01v8`, and all three DRC sections still 0: only LVS sees it |
| resistor without urpm | no `res_xhigh_po` extracted |
| values no deck checks, measured on the drawings | urpm 0.2, psdm 0.11, npc 0.095 past the poly; strips 0.48 apart; slots 0.19 x 2.0 in the kit's counts; hvi >= 0.18 past diff/tap/poly; n-well 0.33 past the n-tap, >= 0.33 past p-diff, 0.30 past poly; hvntm 0.185 past n-diff, >= 0.185 from the p-tap; end cap 0.16; gate bar 0.30 |
| just inside (one cell) | strips 0.21 apart, urpm 1.27 wide, hv L 0.5, n-well 0.33 past the hv n-tap, hvi 0.70 apart: all three sections 0 |
| just outside (one cell, 5 nm past each) | mr: poly.2, urpm.1a, hvi.2a; Magic: "Distance between precision resistors" (poly.2), "MV NMOS minimum length" (poly.13), "N-well overlap of MV N-tap" (diff/tap.19); nothing else |
| refusals | unbinned width, strips below poly.9, off-grid length, hv L 0.495, hv W 0.415, hv rows 0.295 apart, a tap strip 5 nm short of HV_TAP_REACH (0.10 um) past the rows; rows exactly 0.30 apart and a tap exactly 0.10 um past are drawn (the latter is in the just-inside cell) |

Not checked by any of the three DRC sections on these drawings (held only by the measured
values above): rpm.3/4/5 enclosures, poly.9 at 0.48 um between strips, hvdifftap.22/23,
hv.poly.2/3/4/6a, hvntm.*. The mr deck has no thick-oxide diffusion, gate-length or
hvntm rules; Magic rebuilds hvi, hvntm and urpm from the devices, so it never sees the drawn
layers' widths or spacings.

Magic's count on two just-outside cases differs from the gate's per-rule count (one edge
listed under two rules and counted once; a surround error listed as edge markers and counted
6 where merged areas are 2): the gate then fails without a count. The two outputs are kept
in `tests/cases/prims/`; the outside test reads the rule names from the gate's Magic log.
