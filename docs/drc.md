# DRC: the three sections of the gate, and the layers Magic does not read back

`make drc` (`covast/signoff/drc.py`) runs three sections on the cell's GDS and passes
only when each was seen to finish and each counts 0 errors. `build/<cell>/signoff/drc.json`
holds each section's count and per-rule counts; the specification's drc gate reads
`details.magic_full_count`, `details.klayout_mr_count` and `details.project_fe_count`.

| section | what | count |
|---|---|---|
| Magic `drc(full)` | the kit's Magic rules, on what Magic reads from the GDS | `drc list count total`, held equal to the per-rule count of `drc listall why` (each rule's error boxes merged into connected areas) |
| KLayout `sky130A_mr` deck | front-end, back-end and off-grid sections; the report is counted per section too | items of the report database, per category |
| the project's front-end rules | `covast/signoff/fe_rules.py`, klayout.db on the flattened cell | error places per rule |

Guards of the Magic section (each measured on this machine):

- a truncated GDS: Magic prints "Error while reading cell ... Unexpected EOF" and then
  counts 0 errors on what it read. The script brackets `gds read` with sentinels, and
  every line between them must be one of the reader's progress lines ("Reading ...",
  "Library name: ...", ...); any other line fails the Magic section with that line as
  the reason. An off-grid shape is caught the same way ("Input off lambda grid by 2/5;
  snapped to grid"), besides KLayout's off-grid section.
- the two counts: `drc listall why` lists an error area in pieces, sometimes repeated.
  Seen: a met2 spacing cut as 3 boxes, one inside another (total 2); a met1 spacing cut as
  16 abutting pieces in two columns (total 2); four via-enclosure pieces meeting only at
  corners (total 4). Merging each rule's boxes where they overlap or share an edge gives
  the total in the cases above; a run where the sum differs from the total fails with
  both numbers in the reason. Seen once since: 24 by `drc list count total` against 32
  merged, on a layout with real errors (the driver pFET at 3.15 um left via1 with 0.070 um
  of met1 and met2 along the jumper, which KLayout reported as 4 via.5a and 8 m2.5;
  `make drc` on the work tree of 6207a84 before the fix). The gate failed, as it had to on
  that layout; there the per-rule list cannot be read as Magic's count.

## The project's front-end rules

Why they are needed: Magic ignores npc when it reads a GDS (the kit's tech file,
`cifinput`: `ignore NPC`) and makes its own npc around each poly contact when it writes
one; it reads nsdm and psdm only where they lie over diff or tap, to give them their type.
Measured on `ladder21`: a copy with every npc shape deleted and psdm shrunk by 5 nm
everywhere, read by Magic and written back, gives the same npc, nsdm and psdm as the
undamaged cell. The kit's `sky130A_mr` deck checks npc over poly contacts only inside the
core marker (its licon.6, areaid:ce, which the project's cells do not draw) and has no
implant enclosure rule.

The values are the kit's: the rule text of the kit's other KLayout deck, `sky130A.lydrc`
(its front-end section), which names each rule, its value and its exception. The project
holds them in `covast/layout/rules.py`.

| rule | checks | value | the kit's text |
|---|---|---|---|
| licon.15_cover | every poly contact (licon over poly) lies wholly inside npc | - | the project's guard for licon.15: an enclosure check measures only what lies inside the outer layer |
| licon.15 | npc enclosure of a poly contact | 0.100 um | "licon.15 : min. npc enclosure of poly-licon : 0.1um" |
| npc.4 | npc spacing to a gate (diff x poly); no npc over a gate | 0.090 um | "npc.4 : min. npc spacing to gate : 0.09um" |
| nsd.5a, psd.5a | nsdm enclosure of n-diff, psdm enclosure of p-diff, except a butting edge | 0.125 um | "n/psdm.5a : min. n/psdm enclosure diff except butting edge : 0.125um" |
| nsd.5b, psd.5b | nsdm enclosure of n-tap, psdm enclosure of p-tap, except a butting edge | 0.125 um | "n/psdm.5b : min. n/psdm enclosure tap except butting edge : 0.125um" |
| n/psdm.10a, n/psdm.10b | least nsdm, psdm area | 0.265 um2 | "n/psdm.10a : min. nsdm area : 0.265um²" (10b: psdm) |
| sdm.cover | every diff and tap lies wholly inside exactly one of nsdm and psdm | - | the project's guard for the 5a/5b rules (a diff outside every implant would pass them) |
| n/psdm.8 | diff of the type opposite to its well, tap of the same type | - | "n/psdm.8 : diff should be the opposite type of well/substrate underneath" (and the tap rule) |

Enclosures and spacings are measured as the kit's deck measures them: euclidean, an
error below the value, so exactly the value passes. The tests draw each case exactly at
its rule (passes all three sections) and one grid step (5 nm) past it (fails with that
rule and no other project rule), and plant each rule failing alone among clean cases.

## Every layer the generator writes, and what checks it

The generator (`covast/layout/prims.py`) writes the layers of `rules.LAYERS`, pin shapes
and their text on purpose 16, and net names as text on purpose 5. "Read back" means:
Magic's GDS input turns the layer into its own layout, so its `drc(full)` and its
extraction (LVS) see the drawn shape. Measured by reading `ladder21` into Magic and
writing it out again: every drawn layer but npc, nsdm and psdm comes back unchanged.

| layer (GDS) | Magic reads it back | checked by |
|---|---|---|
| dnwell 64/18, nwell 64/20 | yes | Magic (well rules, nwell.5a/6/7), mr (dnwell.1/2, nwell.1/2a/6); LVS (body nets) |
| diff 65/20, tap 65/44 | yes | Magic (difftap, latch-up), mr (difftap.1-3); LVS |
| poly 66/20 | yes | Magic, mr (poly.*); LVS |
| licon 66/44, li 67/20, mcon 67/44 | yes | Magic, mr (licon.*, li.*, ct.*); LVS |
| met1-met4 68/20-71/20, via 68/44, via2 69/44, via3 70/44 | yes | Magic, mr (m1-m4, via-via3); LVS; ring (VSS net) |
| capm 89/44 | yes | Magic, mr (capm.*); LVS (MIM device count, W, L) |
| npc 95/20 | **no**: ignored on input, made anew on output | project rules licon.15_cover, licon.15, npc.4; mr: npc.1, npc.2 (width, spacing), licon.4, licon.4_a (diff contact to npc) |
| nsdm 93/44, psdm 94/20 | **only over diff and tap** (the type); their outline is made anew on output | project rules nsd/psd.5a, nsd/psd.5b, n/psdm.8, n/psdm.10a/b, sdm.cover; mr: nsdm.1/2, psdm.1/2, nsdm_psdm_overlap; ring (p+ tap = tap x psdm) |
| pin shapes and text, purpose 16 (69/16, 71/16) | yes, as ports | no mask is made from them. LVS reads the ports through Magic's extraction, and the project's port-order check compares them with the specification's port list; the ring check names the ring's net by them |
| net-name text, purpose 5 (69/5, 71/5) | yes, as net names | no rule needed: text has no geometry and makes no mask. The generator places each name only on drawn metal of its layer (`prims.label` refuses otherwise), and LVS reads the names as net names |

Kit rules on these layers that are not checked, and why none is needed for what the
generator draws:

- n/psdm.6 (implant enclosure of a butting diff/tap edge, 0 um): the generator draws no
  butting junction (each tap strip stands TAP_GAP, 0.40 um, from its diffs); Magic's own
  butting-junction rules (its psd.5a/5b, nsd.5a/5b edge rules) check butted junctions from
  the diffusion types.
- n/psdm.7 (n-difftap to p-difftap across the implants, 0.13 um, except butting): with no
  butting junction, difftap.3 (0.27 um, both decks) is the larger spacing and is checked.
