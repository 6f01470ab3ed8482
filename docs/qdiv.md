# The quantizer's duty-cycled divider (cell `qdiv`)

The divider that turns VIN (the storage capacitor, 3.0 V down to 1.3 V) into the four taps
the quantizer's comparators hold against one reference. Design brief of the quantizer
("Issue 6 (quantizer) - design brief shared by all helpers", cell qdiv); the sign-off flow
as for every cell (the design note "The sign-off flow for any cell").

Ports, in this order: `VIN EN VDD VSS T1 T2 T3 T4 R1 R2 R3 R4` (attempt 3; attempts 1 and 2
had `... T4 VREF`).

| port | domain | what |
|---|---|---|
| VIN | input | the storage capacitor; reaches the string only through the thick-oxide switch |
| EN | lower | enable (0 / VDD): the divider draws current only while EN is high |
| VDD | lower | the lower domain's supply (the stack's VMID): the reference string's top |
| VSS | stack | ground, substrate, guard ring |
| T1..T4 | lower | the taps (T1 the largest fraction of VIN, the lowest threshold), to comparator i's INP |
| R1..R4 | lower | comparator i's own reference node (rho x VDD), to comparator i's INN |

The cell was designed three times. Attempt 3 (next section, the cell as it stands) gives each
comparator its own reference node; it keeps attempt 2's strings, switches, MIM units on the taps
and timing, which the sections of attempt 2 describe. Attempts 2 and 1 stay recorded as they
were signed off.

## Attempt 3: per-comparator reference nodes R1..R4

### Why

Attempt 2's kick measurement with the four real comparators (below, "Kickback with the real
comparators") left the thresholds -40 .. +80 mV off (T1 and T4 past row 5's 25 mV), because
the four comparators shared VREF and kicked it differently (the overdriven ones late and
weakly). The integrator's decision on that finding: build the per-comparator reference nodes
that attempt 2 measured as a variant: Ri, comparator i's own reference node, joined to the
reference string's tap (VREF) by one res_xhigh_po device and holding its tap's MIM
capacitance, the device and the counts chosen from kick measurements so that each
comparator's two inputs see matched source impedance and capacitance, checked on the extracted
view; the kick error (referred to VIN) a few mV at most at every threshold; taps and reference
nodes settled to 0.1 mV before CLK at the worst corner and under 1.8 V at every edge. The
shared VREF port goes; VREF stays inside the cell.

### What changed

- **Reference nodes.** RIi: one `res_xhigh_po_5p73` device from VREF to Ri (no DC current: Ri
  sits at VREF, the thresholds do not move), and 3 MIM units on Ri, as on Ti (CR1..CR4 beside
  CT1..CT4); VREF keeps its 12 units. The kit model puts half of a device's capacitance,
  W (L + 2.08 um), at each end, so RIi's base length is the two string devices' beside Ti plus
  2.08 um (Ri then carries the device capacitance Ti does), plus two added lengths from the
  measurements (`covast/sizing/qdiv.py`, ISO_HEAD_UM, ISO_KICK_UM, ISO_WIRE_UM):

  | i | base (um) | kick balance (um) | extracted wiring (um) | RIi L (um) |
  |---|---|---|---|---|
  | 1 | 214.09 | +70 | -4.155 | 279.935 |
  | 2 | 205.48 | +10 | -35.945 | 179.535 |
  | 3 | 210.345 | -15 | +40.935 | 236.280 |
  | 4 | 219.90 | +35 | -57.675 | 197.225 |

  The wiring term comes from the extracted netlist (`python -m covast.sizing.qdiv --wire-trim
  build/qdiv/pex/qdiv_pex_nominal.spice`: each Ri's extracted capacitance against Ti's, over
  half a device's capacitance per um, 0.332 fF/um), iterated three times with the layout (the
  columns move with the lengths, so it converges only to a few fF: the last extraction leaves
  Ti - Ri wiring of -2.6, +2.1, +2.6, +6.8 fF). The kick term was found with the kick tool:
  first on the schematic (+35, -20, 0, +65 um), then on the extracted view at tt_27 (+70, +10,
  -15, +35 um, the values built). Equal capacitance alone (base lengths only, schematic, tt_27)
  left -2 .. -1, +1 .. +2, 0 .. +1 and -5 .. -3 mV at T1..T4: T4 and T1 sit next to the long
  end segments RS0 and RS4, whose inner (not kicked) nodes take up part of a tap's kick, so
  their reference nodes want a little more capacitance than their taps; on the extracted view
  the tracks' coupling to their (also kicked) neighbours (about 18 fF per neighbouring met4
  track) changes that again, which is why the balance was tuned there and not on the
  schematic.
- **Sizing** (`covast/sizing/qdiv.py`): the isolation segments in sizing.json
  ("isolation": RI1..RI4, each one device from VREF), the settling analysis with R1..R4 hanging
  from VREF (each with its device, MIM, comparator input), the parameter file's RI1_L..RI4_L.
  Thresholds, strings, switches, MIM units (3 per tap, 12 on VREF) and timing are attempt 2's:
  **t_q = 10 us, t_en = 8.85 us, t_clk = 8.75 us** (no new timing key). The sizing's own
  settling at the worst release corner (ss_27): taps 6.72 us, VREF with R1..R4 1.90 us.
- **Schematic**: RI1..RI4 (one instance each, L = {RIi_L}), CR1..CR4 (3 units each), one pair
  of dummies (XDRI[1:0]) for the block that holds RI1..RI4 in the layout; symbol with the new
  ports.
- **Layout** (`covast/layout/qdiv.py`): RI1..RI4 side by side with a dummy of RD_L on each
  side, drawn upright in a frame of their own and turned a quarter, so the block lies under
  the array (its strips horizontal, the VREF ends lined up under the array's right edge and
  joined by met1, one column to the VREF track; each Ri end a met1-met2 stack, a met2 jog
  along its own row to the nearest free column over its track, up on met3); a met1 VSS bus
  between the array and the block takes the array's dummy lines, the block's upper dummy
  joins the bus, the lower one the ring. Channel tracks now T4 T3 T2 T1 R1 R2 R3 R4 VREF VDD
  RB TOP VSS EN GP VIN; the tap and reference MIM arrays are single columns of 3 units.
  292.3 x 245.5 um = **0.0718 mm2** (attempt 2: 0.0525 mm2; the 180-280 um RI strips and four
  more MIM arrays).
- **Bench** (`covast/benches/qdiv.py`, benches/qdiv/qdiv_tb.sch): ports R1..R4 in place of
  VREF, one comparator input (c_tap, 0.32 pF) on each of T1..T4 and R1..R4 (the condition
  c_vref is gone); settle_err_max, t_settle_max and tap_max over T1..T4 and R1..R4; figures
  ref_frac1..4 = V(Ri) / VDD at the pulse at threshold i, in place of vref_frac; thr_i =
  V(Ri) / ratio_i.
- **Independent model** (`covast/sizing/qdiv_model.py`): measures RI1..RI4 too; R1..R4 hang
  from VREF in the settling (backward Euler) and their charge is in the VDD current;
  ref_frac_i = VREF / VDD.
- **Kick tool** (`covast/sizing/qdiv_kick.py`): the comparators now on Ti and Ri of the cell
  itself (the external variant of attempt 2 is gone); `--matrix` runs every threshold at
  tt_27, ss_m40, ff_125 (VDD 1.2 V) and tt_27 at VDD 1.1 and 1.3 V, and VIN 3.0 V at VDD 1.3 V
  at the three corners; `--pex` takes the extracted netlist of each corner's RC pair;
  `--cmp-netlist` the comparator's netlist.

### Kick error with the four real comparators

The comparator is clkcmp's committed schematic on branch clkcmp (55b0cd5): its schematic
netlist as this branch's xschem writes it, with branch clkcmp's parameter file
(`git show clkcmp:cells/clkcmp/clkcmp_sizes.spice`: PAIR_W 40, NANDN_W 12, NANDP_W 2, DUM_W 10)
in place of this branch's older one, written to build/clkcmp_ref/clkcmp.spice (the drawing is
the same on both branches). Command (at 3d2a104):

    python -m covast.sizing.qdiv_kick --matrix --jobs 2 --pex --cmp-netlist build/clkcmp_ref/clkcmp.spice
    python -m covast.sizing.qdiv_kick --matrix --jobs 2 --cmp-netlist build/clkcmp_ref/clkcmp.spice

VIN one level per period at the sizing's threshold (scaled with VDD) plus -10, -5, -3, -2, -1,
0, +1, +2, +3, +5, +10 mV; the error lies between the last offset comparator i decides 0 and
the first it decides 1 (the bracket includes the view's and corner's static shift of the
threshold, under 1 mV). Every run gave one clean crossing.

| corner, VDD | T1 (mV) | T2 (mV) | T3 (mV) | T4 (mV) |
|---|---|---|---|---|
| extracted, tt_27, 1.2 V | -1 .. 0 | -1 .. 0 | 0 .. +1 | 0 .. +1 |
| extracted, ss_m40, 1.2 V | -1 .. 0 | -1 .. 0 | 0 .. +1 | -1 .. 0 |
| extracted, ff_125, 1.2 V | 0 .. +1 | -1 .. 0 | 0 .. +1 | -2 .. -1 |
| extracted, tt_27, 1.1 V | -1 .. 0 | 0 .. +1 | 0 .. +1 | 0 .. +1 |
| extracted, tt_27, 1.3 V | -1 .. 0 | -2 .. -1 | -1 .. 0 | 0 .. +1 |
| schematic, tt_27, 1.2 V | 0 .. +1 | 0 .. +1 | +1 .. +2 | -10 .. -5 |
| schematic, ss_m40, 1.2 V | 0 .. +1 | 0 .. +1 | +1 .. +2 | -10 .. -5 |
| schematic, ff_125, 1.2 V | +1 .. +2 | 0 .. +1 | +2 .. +3 | -10 .. -5 |
| schematic, tt_27, 1.1 V | 0 .. +1 | +1 .. +2 | +1 .. +2 | -10 .. -5 |
| schematic, tt_27, 1.3 V | +1 .. +2 | -1 .. 0 | +1 .. +2 | -10 .. -5 |

(attempt 2, shared VREF: -40 .. -20, -10 .. -5, 0 .. +5, +40 .. +80 mV at tt_27.)

**On the extracted view every threshold is within 2 mV at every corner and VDD measured.**
The schematic view has no wiring: RI4 is 57.7 um shorter than its base to make up for R4's
longer extracted wiring, so on the schematic R4 has about 19 fF less than it has in the
layout and T4's error there is -5 .. -10 mV. A Monte Carlo of the schematic view carries that
offset into row 5's mean at T4; the extracted view is the one that matches the layout.

**Largest tap and reference node** over the pulse and 0.5 us after it (both CLK edges), VIN
3.0 V, VDD 1.3 V: extracted 1.5334 V (tt_27), 1.5300 V (ss_m40), 1.5351 V (ff_125); reference
nodes at most 1.2477 V; schematic 1.5379 / 1.5352 / 1.5385 V. Over the threshold runs the
largest tap is 1.638 V (schematic, tt_27, VDD 1.3 V, VIN 3.18 V, the threshold 4 scaled with
VDD, past the storage capacitor's 3.0 V). All under 1.8 V.

**Settled before CLK.** The bench's settle case (comparator loads as capacitors) at all 15
release corners, schematic view (`COVAST_BUILD=/tmp/qrel python -m covast.benches.qdiv --cell
qdiv --view sch --corners release --jobs 2 --cases settle`, at fdefe26): every tap and
reference node within 2.03 uV of its final value at t_clk (worst ff_125), within 0.1 mV
6.071 us after EN rises (worst fs_27; t_clk 8.75 us); extracted, ci_short: 3.27 uV, 6.39 us (ss_m40,
hrhc). With the real comparators, Ti - Ri just before CLK at the offset-0 level differs from 0
only by the static threshold shift (at most 0.32 mV at the tap, tt_27 VDD 1.3 V extracted).

### Figures (attempt 3)

`make signoff CELL=qdiv JOBS=2` at fdefe26, and again at 5273b76 (the spec's tolerance text only)
with the same figures (the work tree's only untracked entry the `.venv` link, so the records say
"uncommitted"): **PASSED**. DRC Magic 0, KLayout 0, project 0; LVS
netgen match (port order and device counts equal); ring PASS; R+C extraction 2354 -> 388
resistors per RC corner; devices PASS on both views (3 / 9 rated MOS checked, 84 resistors and
MIM with no documented rating); independent model PASS on both views (10 records each).

| corner | settle_err_max (uV) | t_settle_max (us) | I_VIN 3.0 V (uA) | I_VIN 2.4 V (uA) | I_VIN EN low (nA) | I_VDD (uA) | tap_max (V) |
|---|---|---|---|---|---|---|---|
| tt_27 | 2.01 / 2.92 | 6.070 / 6.318 | 5.650 / 5.742 | 4.379 / 4.417 | 0.012 / 0.015 | 10.26 / 10.26 | 1.4632 / 1.4648 |
| ss_m40 | 1.65 / 3.27 | 6.071 / 6.387 | 5.646 / 5.738 | 4.377 / 4.413 | 0.006 / 0.009 | 10.26 / 10.26 | 1.4633 / 1.4651 |
| ff_125 | 2.02 / 2.93 | 6.062 / 6.268 | 5.658 / 5.736 | 4.383 / 4.415 | 2.09 / 2.10 | 10.26 / 10.26 | 1.4631 / 1.4642 |

(schematic / extracted.) Thresholds at tt_27 (ratios case, V(Ri) / ratio_i): schematic
1.69803, 1.90403, 2.11004, 2.93407 V; extracted 1.69771, 1.90372, 2.10979, 2.93391 V; the
statemap's 1.698, 1.904, 2.110, 2.934 V. ref_frac1..4 = 0.689641 each (schematic). The VIN
current is attempt 2's (the R nodes hang from VDD's string); the VDD current rises by 0.03 uA
(R1..R4 recharged to VDD each period).

`.venv/bin/python -m pytest -q tests/test_qdiv.py tests/test_faults.py -k qdiv` at fdefe26: 64
passed (21 s): 57 of test_qdiv (new: the isolation segments garbled in six ways fail the
sizing file; each Ri's device and MIM units against Ti's in the expected devices; thr_i and
ref_frac_i read Ri, not another node; the isolation block below the array inside the ring)
and the 7 planted faults. Remade for the new drawing: ports swapped (the symbol), W past
tolerance and the resistor cut (the schematic); the others apply unchanged.

**The statement's fault "a divider resistor cut by 10 %"** (tests/faults/qdiv_resistor_cut_10pct.patch,
RS0's lowest device 90.19 um in the schematic and the layout), applied to a copy of fdefe26
(tests/test_faults.py's copy_project and apply_patch): LVS passes, DRC 0/0/0, and the ratios
case at tt_27 (schematic) gives 1.70649, 1.91578, 2.12557, 2.96973 V: **T4 +35.66 mV**, T3
+15.53, T2 +11.75, T1 +8.46 mV (attempt 2's, as the string is unchanged).

### Threshold placement check (thr1..4_placement) and the statement's resistor cut

The statement's fault "a divider resistor cut by 10 %, which shifts a quantizer threshold past
its limit" now fails a gate of the divider itself.

- **Figures** (`covast/benches/qdiv.py`, ratios case): thr_err1..4 = thr_i (V(Ri) / ratio_i, the
  VIN at which Ti equals Ri) minus the state map's threshold i (cells/quant2b/statemap.json,
  four_threshold_map, read through `covast.sizing.quant2b_statemap.load_statemap`; a missing,
  garbled or short map fails the bench). The ratios case now runs at **every corner of the set**
  (it ran at tt_27 only): `case_corners` returns the set for every case, the specification's
  case says `corners: all`.
- **Checks** (spec/cells/qdiv.yaml): four gating checks thr1_placement .. thr4_placement, kind
  abs_max on thr_err_i, `limit_from: {budget: quantizer_threshold}` (the window budget's
  quantizer share, 25 mV, equal to row 5's limit): the divider's nominal threshold (no
  mismatch, comparators as capacitors) inside the share its placement reserved. One check per
  threshold (no combined worst figure), so the only worst pick is the checker's own over
  records (greatest magnitude, sign kept), tested in both orders of the records.
- **Independent model**: thr_err_i = its thr_i minus the map's threshold i; tolerance abs
  3.4, 3.8, 4.2, 5.9 mV (thr_i's 0.2 % made absolute), rel 0. A factor of 2 is caught where
  |thr_err_i| is above that, a swapped sign above half of it; at the committed design the
  values are under 0.6 mV, **below the resolution: neither is caught there** (the 25 mV check
  gates). On the resistor cut (+35.7 mV at T4) both would be caught.
- **Tests** (tests/test_qdiv.py): a synthetic results document of both views with every owed
  record; thr_err_i at 25.0 mV + 0.1 uV fails and at 25.0 mV - 0.1 uV passes, above and below
  zero, for each i; unequal errors at three records (+3, -30, +20 mV) give -30 mV in both
  orders; the figure dropped, NaN or its record failed fails the check; the map loader's
  errors; the model's prediction; the tolerances against the cut's shifts.

`make signoff CELL=qdiv JOBS=2` at 0f4125d: **PASSED** (DRC 0/0/0, LVS match, ring, R+C
extraction 2354 -> 388, devices on both views, spec gate 6 gating checks on both views,
independent model PASS 12 records per view). thr_err (mV) at ci_short:

| corner | view | thr_err1 | thr_err2 | thr_err3 | thr_err4 |
|---|---|---|---|---|---|
| tt_27 | sch | +0.03 | +0.03 | +0.04 | +0.07 |
| ss_m40 | sch | +0.01 | -0.08 | -0.12 | -0.16 |
| ff_125 | sch | +0.21 | +0.32 | +0.38 | +0.58 |
| tt_27 | pex | -0.29 | -0.28 | -0.21 | -0.09 |
| ss_m40 | pex | -0.38 | -0.44 | -0.36 | -0.22 |
| ff_125 | pex | -0.10 | +0.00 | +0.10 | +0.32 |

Worst per check: thr1 -0.38 mV (pex ss_m40), thr2 -0.44 mV (pex ss_m40), thr3 +0.38 mV
(sch ff_125), thr4 +0.58 mV (sch ff_125); margin at least 24.4 mV. The model's largest
difference: thr_err4 -1.22 mV at ss_m40 (21 % of its tolerance). The datasheet, pictures and
figures were published from this run (`make publish CELL=qdiv`, committed at b5084db). After
it, only the thr_err tolerances' `why` text changed (the figures above quoted in it).

**The fault**: tests/faults/qdiv_faults.yaml, id qdiv_divider_cut_10pct (specification: cell
qdiv, must_fail spec, covers fault.divider_cut_10pct, built; the item fault.divider_cut_10pct
in spec/covast.yaml is now built), patch qdiv_resistor_cut_10pct.patch, gate `spec`
(`make sim CELL=qdiv CORNERS=tt_27` on a patched copy). `.venv/bin/python -m pytest -q
tests/test_faults.py -k qdiv` at 5f38f53: **8 passed** (25 s): the seven LVS/DRC faults and qdiv_divider_cut_10pct, whose gate fails with the expected line. On the patched copy the checker
prints `FAIL thr4_placement: worst 0.0357305 at sch tt_27/ratios limit abs_max 0.025
(derived) margin -0.01073`; thr1..3_placement pass at +8.49, +11.78, +15.57 mV. The
quantizer's own section still lists a fault with id qdiv_resistor_cut_10pct (not_built,
attempt 1's +3.54 mV, the same covers); it is its owner's file and was not edited here: the
divider's entry has a different id so that a fault id names one cell.

### What the quantizer changes (its owner's files; not edited here)

- qdiv's ports: `VIN EN VDD VSS T1 T2 T3 T4 R1 R2 R3 R4` (12; VREF is gone from the port list).
- Comparator i: INP = Ti, **INN = Ri** (its own reference node); no net VREF at the
  quantizer's level.
- Timing keys unchanged (t_q_s, t_en_s, t_clk_s in cells/qdiv/sizing.json: 10, 8.85, 8.75 us);
  the quantizer's bench still refuses t_en >= t_q / 2 (attempt 2's open point).
- Layout: the divider's pins are met4 boxes at the left ends of their tracks, now R1..R4 above
  T1 (y 132.2-138.6 um in the divider's frame); the cell's lower-left corner is (-47.3, -47.8)
  um, 292.3 x 245.5 um.
- The quantizer's fault entry for the resistor cut still quotes attempt 1's +3.54 mV; the
  divider's bench now gives +35.66 mV at T4.

### Commands (attempt 3)

    python -m covast.sizing.qdiv [--check]            # sizing.json, qdiv_sizes.spice, sizing_report.md
    python -m covast.sizing.qdiv --wire-trim build/qdiv/pex/qdiv_pex_nominal.spice
    python -m covast.sizing.qdiv_sch [--check]
    make signoff CELL=qdiv JOBS=2
    python -m covast.sizing.qdiv_kick --matrix --jobs 2 [--pex] --cmp-netlist build/clkcmp_ref/clkcmp.spice
    .venv/bin/python -m pytest -q tests/test_qdiv.py tests/test_faults.py -k qdiv
    COVAST_REFERENCE=/work/shared/reference .venv/bin/python -m pytest -q tests/test_qdiv.py tests/test_spec.py tests/test_generic.py

### Not done, and open points (attempt 3)

- The kick matrix covers three corners and VDD 1.1/1.3 V at tt_27 only; no Monte Carlo of the
  kick (the MIM units' and the devices' mismatch on Ti against Ri) was run here: the quantizer's
  row-5 Monte Carlo carries it.
- The schematic view's T4 kick error (-5 .. -10 mV) is a view difference (no wiring in the
  schematic), not fixed: a layout whose R4 wiring equals T4's would remove it.
- The kick balance was tuned at tt_27 on the extracted view only; the wiring trim converges to
  a few fF, not to zero.
- Release corners: the settle case only (schematic); the bench's other cases at ci_short.
- The rest of the test suite at 5273b76 (`pytest tests/ --deselect tests/test_faults.py -k "not signoff
  and not ladder"`): 1563 passed, 3 failed: two of tests/test_quant2b.py (its parameter file carries
  the divider's sizes, and its layout places the divider with nine ports: the quantizer's
  adaptation) and tests/test_spec.py's statement copy check (the shared reference folder is not
  beside this work tree).

## Attempt 2: segments of long devices, MIM on the taps and VREF (as signed off at b3021ad)

### Why

- **Kickback.** At CLK's rising edge each comparator's input pair kicks its inputs; the taps
  (about 190 kohm Thevenin) and VREF (shared by the four comparators) had no capacitance, so the
  thresholds moved by -90 to -320 mV, and at CLK's falling edge T1 rose to 1.88 V (the
  quantizer's note). The integrator's decision: MIM capacitors (cap_mim_m3_1) on each tap and
  VREF, VREF's about four times a tap's, sized from a simulation with the four real comparators
  so that the differential kick referred to VIN is a small part of row 5 (about 2 mV), with the
  taps still settled to 0.1 mV before CLK at the worst corner.
- **Cost.** The kit's res_xhigh_po model evaluates each body's voltage and substrate
  coefficients at every Newton iteration; attempt 1's 264 instances (209 + 29 string units, 22
  dummies, 4 pull-up strips) cost about 5 s of CPU per quantizer period. The decision: the same
  resistor area with about ten times fewer devices, each segment of the strings a few devices of
  about 100 um, lengths chosen continuously so the thresholds are the statemap's exactly.

### What changed

- **Strings.** Five tap segments and two reference segments, each one vector instance of
  res_xhigh_po_5p73 devices of one length (one device per strip in the layout too):

  | segment | nets | devices | L (um) |
  |---|---|---|---|
  | RS0 | VSS-T4 | 6 | 100.210 |
  | RS1 | T4-T3 | 2 | 117.610 |
  | RS2 | T3-T2 | 1 | 90.655 |
  | RS3 | T2-T1 | 1 | 112.745 |
  | RS4 | T1-TOP | 11 | 99.265 |
  | RR0 | RB-VREF | 2 | 101.970 |
  | RR1 | VREF-VDD | 1 | 91.860 |

  24 string devices (attempt 1: 238 units), two dummies per segment (14, all of the longest
  length 117.61 um so each covers its neighbour and Netgen's merge of the VSS-tied dummies pairs
  them), 4 pull-up strips: 42 resistors in all. The total drawn length of each string is
  attempt 1's (2131.8 um tap, 295.8 um reference, W 5.73 um), so the body matching is the same;
  with 24 heads in place of 238 the heads' share of the mismatch falls. The counts come from the
  common length (searched 80-130 um) that gives the least spread: every device within 1.30 x of
  the others (the heads are 0.1 % of a 100 um device, so the heads' tempco against the body's
  moves the ratios by less than 1e-5 over the corners).
- **Lengths from the kit's own resistance.** `covast/sizing/qdiv.py` solves the four lower tap
  segments' total lengths (the top segment takes the rest of 2131.8 um) by Newton so that at
  VIN = threshold i the tap Ti equals VREF, each device's resistance being r_slope L + r_off
  (measured at 10 mV across, ends at the substrate's potential, per corner:
  `covast/sizing/qdiv_devchar.py`; leff = l - 0.0592, heads and body as the model's formula)
  times the model's voltage factor (Efac, bp2, bq2) and substrate factor (sub1..sub5, v(sub, r1))
  evaluated at each device's own voltages, with the input switch's nominal R_on at that VIN and
  the reference switch's; RR0/RR1 likewise give VREF / VDD = 20/29. Lengths are then put on the
  5 nm grid. Predicted distance from the statemap at tt_27: +0.009, +0.009, +0.012, +0.021 mV.
- **MIM.** Each tap holds 3 units of 10 x 10 um (0.61 pF), VREF 12 (2.4 pF): the most units per
  tap for which both strings, from the off state (taps at 0, the reference string floating at
  VDD) with every device's capacitance, the wiring of attempt 1's extraction, the comparators'
  inputs (0.32 pF each: the comparator's sizing report, C_in about Cox W L) and the MIM, settle
  to 0.1 mV within t_en <= 9 us at every release corner (generalized eigenproblem of the RC
  network, `settling`). The comparator load alone (attempt 1's bench assumed 30 fF) already
  takes the taps 3.2 us to settle (slowest time constant 334 ns; with the 3 units 6.7 us, 705 ns).
- **Timing.** t_clk = 1.3 x the worst settling (6.72 us at ss_27) = **8.75 us**, t_en =
  **8.85 us**, t_q = 10 us (attempt 1: 2.90 / 3.00 us, which the comparators' 0.32 pF inputs
  would not have settled). EN is low for 1.15 us; the bench's VIN move and the gate's return fit
  in it (covast/benches/qdiv.py: T_MOVE 0.3 us, T_LEAD 0.2 us). **The quantizer's bench
  refuses t_en >= t_q / 2** ("the bench needs half the period low", covast/benches/quant2b.py,
  Timing.check): it must change before it can run on this divider (its owner's file).
- **Layout.** One block per segment side by side (its strips in series by met1, a dummy at each
  end, one urpm/psdm/npc over the block), each block's two ends on met3 columns to the channel's
  met4 tracks (T4 T3 T2 T1 VREF VDD RB TOP VSS EN GP VIN), the five MIM arrays beside the switches
  (top plate on the node through a via3 landing, bottom plate on VSS). 270.3 x 194.1 um =
  **0.0525 mm2** (attempt 1: 0.0362 mm2).
- **Schematic** drawn by `python -m covast.sizing.qdiv_sch` (one vector instance per segment with
  its length parameter <segment>_L, dummies on RD_L, MIM vector instances CT1..CT4 and CV);
  the independent model (`covast/sizing/qdiv_model.py`) measures one device per segment and a MIM
  unit, solves the network, integrates the settling by backward Euler and counts the charge the
  string loses while EN is low.

### Figures (attempt 2)

`make signoff CELL=qdiv JOBS=2` at 788fccf, and again at b3021ad with the same figures (42 s) (the work tree's only untracked entry the `.venv`
link, so the records say "uncommitted"): **PASSED** in 45 s wall (attempt 1: about 4 minutes).
DRC Magic 0, KLayout 0, project 0; LVS netgen match (port order and device counts equal);
ring PASS; R+C extraction 2214 -> 440 resistors per RC corner; devices PASS on both views;
independent model PASS on both views.

| corner | settle_err_max (uV) | t_settle_max (us) | I_VIN 3.0 V (uA) | I_VIN 2.4 V (uA) | I_VIN EN low (nA) | I_VDD (uA) | tap_max (V) |
|---|---|---|---|---|---|---|---|
| tt_27 | 2.01 / 2.36 | 6.068 / 6.303 | 5.650 / 5.742 | 4.379 / 4.417 | 0.012 / 0.015 | 10.23 / 10.23 | 1.4632 / 1.4655 |
| ss_m40 | 1.65 / 3.39 | 6.068 / 6.365 | 5.646 / 5.736 | 4.377 / 4.411 | 0.006 / 0.009 | 10.23 / 10.23 | 1.4633 / 1.4657 |
| ff_125 | 2.02 / 2.66 | 6.067 / 6.252 | 5.658 / 5.736 | 4.383 / 4.416 | 2.09 / 2.10 | 10.23 / 10.23 | 1.4631 / 1.4647 |

(schematic / extracted.) The average VIN current is now 5.65 uA at 3.0 V (attempt 1: 1.98 uA):
EN is high 88.5 % of the period and the taps' capacitance is recharged each period; the string
held on all the time would draw 3.0 V / 752 kohm + 3.0 V / 1.5 Mohm = 6.0 uA. VDD: 10.2 uA
(the reference string, 107 kohm, on 88.5 % of the time).

**Thresholds at tt_27** (bench, ratios case: VREF / ratio): schematic 1.69803, 1.90403, 2.11004,
2.93407 V, that is **+0.03, +0.03, +0.04, +0.07 mV** from the statemap's 1.698, 1.904, 2.110,
2.934 V (within 0.5 mV); extracted 1.69772, 1.90373, 2.10981, 2.93393 V (-0.28, -0.27, -0.19,
-0.07 mV). **Corner shifts** (`python -m covast.sizing.qdiv_corners` at 8a730dc, operating
points of the schematic netlist at VDD 1.2 V, 15 release corners): from -0.465 mV (ff_m40,
T4) to +0.706 mV (ss_125, T4), every threshold within 0.03 % of tt_27's; they come from the
switches (the kit's resistor model gave the same r_slope, 352.49 ohm/um, at -40, 27 and 125 C
in the device runs: its temperature coefficients did not act in these ngspice runs, so the
heads' and body's tempcos were not exercised).

**CPU time of one quantizer period** (one-off decks in the build folder, not committed: the
divider and the four comparators of clkcmp's schematic netlist, tt_27, VIN 2.4 V, VDD 1.2 V,
three 10 us periods with this sizing's EN and CLK, `set num_threads=1`, ngbehavior=hsa,
ngspice's "Total analysis time"): attempt 1's divider (its 264 resistor instances written from
its sizing file at 84c301a) **15.98 s**, attempt 2's schematic netlist **2.16 s**: 5.3 s ->
0.72 s per period (7.4 x). The divider alone, same stimulus: 13.72 s -> 1.02 s (13 x).

**qdiv's own CI bench** (`python -m covast.benches.qdiv --view sch --corners ci_short --jobs 2`,
10 runs): 5.2 s wall on 2 cores (attempt 1: about 65 s); the extracted view
(`python -m covast.sim.run --cell qdiv --view pex --corners ci_short --jobs 2`): 7.7 s.
`.venv/bin/python -m pytest tests/test_qdiv.py`: 51 passed, 2 s.

### Kickback with the real comparators (`covast/sizing/qdiv_kick.py`)

`python -m covast.sizing.qdiv_kick --corner C --threshold i --offsets ...` (at 788fccf; a
development measurement, not a gate): the divider's schematic netlist and the four comparators
(instance i: INP = Ti, INN = VREF), VIN one level per period at the realized threshold plus an
offset, decisions read after CLK. The error (referred to VIN) lies between the last offset
deciding 0 and the first deciding 1; the taps are settled before CLK (at offset 0 every
Ti - VREF just before CLK is within 0.01 mV of 0).

| | T1 | T2 | T3 | T4 |
|---|---|---|---|---|
| this cell, tt_27 (mV) | -40 .. -20 | -10 .. -5 | 0 .. +5 | +40 .. +80 |
| this cell, ss_m40 (mV) | -20 .. -10 | | | +40 .. +80 |
| this cell, ff_125 (mV) | -40 .. -20 | | | +40 .. +80 |
| variant VRi, 300 um, 3 units, tt_27 (mV) | +1 .. +2 | +5 .. +10 | +2 .. +5 | 0 .. +2 |
| variant, ss_m40 / ff_125 (mV) | +1 .. +2 / +2 .. +5 | | | 0 .. +1 / +1 .. +2 |
| variant, VDD 1.1 V, tt_27 (mV) | | | | 0 .. +1 |

**The MIM capacitors as decided do not bring the kick under 2 mV**: with them the errors fall
from -200 / -92 / -125 / below -320 mV (attempt 1, the quantizer's note) to about -30 / -8 /
+2 / +60 mV, still past row 5's 25 mV at T1 and T4. The kick is about 100 fC per input (the
comparator's sizing: 110 fC channel charge), so keeping it to a millivolt takes tens of pF per
tap; with 190 kohm behind a tap and settling from 0 V every period, 10 pF per tap would take
more than 20 us to settle to 0.1 mV (1.9 us per time constant, about ten of them). Three MIM units are what fit in t_en <= 9 us. The error's sign
tells why the 4:1 ratio does not balance it: at T4's threshold the other three comparators are
overdriven (their INP far above VREF), their INN devices are off when CLK rises and kick VREF
late and weakly, so T4 falls more than VREF (error +); at T1's threshold the other three have
INP below VREF and kick VREF early and strongly (error -).

**What would** (measured, a variant that is not this cell): give each comparator its own
reference node VRi, joined to VREF by one res_xhigh_po_5p73 device (300 um, about 105 kohm) and
holding the same 3 MIM units as its tap (`--riso 300 --ciso 3`): each comparator then sees its
own kick on two equal capacitances, and no other comparator's. Errors: 0 to +10 mV (T2 the
worst, +5 .. +10 mV: T1's and T3's kicks reach T2 through the 33-40 kohm string segments), at
tt_27, ss_m40, ff_125 and VDD 1.1 V. It is sensitive to the two capacitances' balance (at
100 um, 35 kohm isolation: T4 -15 .. -10 mV; 2 units on VRi: below -40 mV; 5 units: above
+10 mV), so the tap's and VRi's wiring and device capacitance would have to be matched within
about 1 %. It changes the divider's ports (four reference outputs in place of VREF) and the
quantizer's wiring: a decision for the integrator, not taken here. Reducing the comparator's
kick (its input pair's charge) is the other way.

**CLK's edges and the 1.8 V rating**: the largest tap over the pulse and 0.5 us after it
(both CLK edges) is 1.535 V at VIN 3.0 V, VDD 1.3 V (tt_27, ss_m40 1.532 V, ff_125 1.535 V);
1.542 V at VIN 3.01 V, VDD 1.2 V (ff_125); VREF at most 1.298 V (VDD). The falling-edge
overshoot to 1.88 V of attempt 1 is gone.

### The statement's fault "a divider resistor cut by 10 %"

tests/faults/qdiv_resistor_cut_10pct.patch cuts **RS0's lowest device** (from VSS, below every
tap: the cut lowers every tap's fraction, and T4's, whose lower part is that segment alone, the
most) to 90.19 um (90 % of 100.21 um) in the schematic (its own instance RS0C) and the layout
(its resistor id 10.02 um shorter). With the patch applied: LVS passes (the
fault is consistent in both views), DRC 0/0/0; the divider's bench, ratios case at tt_27
(schematic; the patch applied to the work tree at b1ccf22, then reverted), gives thresholds 1.70649, 1.91578, 2.12557, 2.96973 V against 1.69803, 1.90403,
2.11004, 2.93407 V: **T4 +35.7 mV (+1.22 %)**, T3 +15.5, T2 +11.7, T1 +8.5 mV, past row 5's
25 mV at T4. (By hand: the device is 1/6 of T4's lower part: 0.1 x (1/6 - 35.2/752) = 1.2 %.)
The divider's own independent model flags the patched run too (every ratio 3-6 times its
tolerance). The quantizer's specification still carries attempt 1's figures for this fault
(+3.54 mV): its owner's file.

### Planted faults (attempt 2)

`.venv/bin/python -m pytest tests/test_faults.py -k qdiv` at c4056c6: 7 passed (20 s).
Remade for the new drawing: the string opened inside RS4 (the met1 link between its strips 5
and 6 cut: LVS), RS0's and RS1's blocks 1.235 um apart (urpm 0.835 um: KLayout urpm.2). The
other five apply and fail their gates unchanged.

### Commands (attempt 2)

    python -m covast.sizing.qdiv [--check]        # sizing.json, qdiv_sizes.spice, sizing_report.md (about 7 s)
    python -m covast.sizing.qdiv_sch [--check]    # the drawn schematic and symbol
    make signoff CELL=qdiv JOBS=2                 # sizing-check, sim, drc, ring, lvs, pex, devices, datasheet
    python -m covast.sizing.qdiv_corners          # thresholds at the release corners (operating points); at 8a730dc only: removed once attempt 3 changed the ports
    python -m covast.sizing.qdiv_kick --corner tt_27 --threshold 4 [--riso 300 --ciso 3]
    .venv/bin/python -m pytest tests/test_qdiv.py  # 51 tests, about 2 s

### Not done, and open points (attempt 2)

- The kick target (about 2 mV) is **not met** (above); the variant with per-comparator
  reference nodes is measured, not built.
- The quantizer's bench refuses this t_en (it wants half the period low); its row-5 Monte Carlo
  was not run on this divider.
- Only ci_short was run through the sign-off; the release corners were run for the thresholds
  (operating points), not for the bench.
- After merging clkcmp and quant2b the specification did not load; this branch flips
  m1.clocked_comparator and m1.quantizer to by_signoff and, in clkcmp's fragment, drops the
  figure n_draws and gives function_errors 0.5 in place of 0 (commit 6c8775e): the owners'
  versions should replace these. tests/test_faults.py's list check fails on the merged tree
  (clkcmp's built faults have no fault list file): not this cell's.

# Attempt 1 (as signed off at af84753 / 84c301a)

## Circuit

- Tap string: N = 209 identical `res_xhigh_po_5p73` units (W 5.73 um, L 10.2 um,
  3.62 kohm each, 757.4 kohm in all) from TOP to VSS; Ti sits n_i units above VSS,
  n = 102, 91, 82, 59.
- Input switch MP: `pfet_g5v0d10v5` 2 x 10 um / 0.5 um from VIN to TOP, body at VIN. Its gate
  GP is pulled up to VIN by four `res_xhigh_po_0p35` strips in series (L 51.4 um each,
  1.52 Mohm) and pulled down by MN, `nfet_g5v0d10v5` 5 um / 0.5 um with its gate on EN.
  EN low: GP sits at VIN, MP is off, no current flows (apart from leakage).
- Reference string: M = 29 units of the same kind from VDD down to RB, VREF 20 units above RB
  (rho = 20/29 = 0.6897, VREF 0.8276 V at VDD 1.2 V); MR, `nfet_01v8` 6 x 5 um / 0.15 um,
  from RB to VSS with its gate on EN, so the reference also draws only during the pulse.
- Threshold i: Vin_i = VREF (N R_u + R_MP) / (n_i R_u), VREF = VDD (a R_u + R_MR) / (M R_u + R_MR).
  The thresholds follow VDD (ratiometric), as the brief decides.
- Dummies: one unit at each end of every layout row and two filling the last row: 22,
  tied to VSS (in the schematic as XRD[21:0], so LVS holds them too).

The schematic cells/qdiv/qdiv.sch (with its symbol qdiv.sym) is drawn by
`python -m covast.sizing.qdiv_sch` from the sizing file: wires from every device pin to a net
label, one vector instance of the kit's width-binned resistor symbol per string segment
(one unit device per unit the layout draws: the units' heads are in every ratio, so series
units stay separate devices), every size a parameter of cells/qdiv/qdiv_sizes.spice.
`python -m covast.sizing.qdiv --check` holds the sizing file, the parameter file and the
drawing equal to what the code computes now.

## Sizing (covast/sizing/qdiv.py, cells/qdiv/sizing_report.md)

Inputs: the thresholds from cells/quant2b/statemap.json (four_threshold_map.thresholds; the
brief's provisional 1.66/2.30/2.50/2.88 V only while the
file is missing; the statemap of 682ef88 gives 1.698, 1.904, 2.110, 2.934 V, the ones below),
the derived budget `ratio_err` = 0.45 % of spec/cells/qdiv.yaml, and device
figures measured with ngspice at every corner of the release set
(covast/sizing/qdiv_devchar.py).

1. **Counts.** The fewest resistor area whose ideal thresholds (no switches) sit within
   0.10 % of the statemap's, with rho between 0.55 and the tap bound (below), searched over
   N <= 300, M <= 40. The switches' nominal on-resistances raise every threshold a little;
   the counts are chosen again for the targets divided by that shift until they repeat.
   Integer counts make fine steps expensive: a 0.1 % step needs n of about 100 at a tap
   (for the previous statemap's thresholds a 0.5 % step would have taken 83 units against
   266, with nearly the same resistor area, which matching sets, below).
2. **Unit area.** sigma(R)/R of a unit = 0.0464 / sqrt(W L) on the body (the kit's
   `sw_mm_sky130_fd_pr__res_xhigh_po`) and 0.063 / sqrt(W) on its heads; a tap k of n units
   has sigma(ratio)/ratio = sigma_u sqrt((n - k)/(n k)); the reference likewise; each
   threshold's sigma is the root sum of squares of its tap's and the reference's
   (`threshold_sigma_rel(sizing)`, exported for the quantizer's Monte Carlo check;
   `threshold_sigma_v` in volts). The shortest L on a 0.1 um grid holds
   |distance| + corner shift + 3 sigma <= 0.45 % / 1.15 at every threshold.
3. **Switches.** MP: R_on at VIN 1.3 V at the slowest corner (fs_m40, 3.41 kohm) at most
   0.5 % of the string (0.45 %); its nominal R_on (792 ohm at 1.698 V down to 378 ohm at
   2.934 V) is in the realized thresholds. Pull-up: twice the string (GP back at VIN 42 ns
   after EN falls). MN: GP within 15 mV of VSS with EN at 1.1 V and VIN 3.0 V at the slowest
   corner (11.4 mV). MR: its corner spread moves VREF by at most 0.02 % (52 ohm nominal).
   The switches move the thresholds by at most 0.033 % between corners.
4. **Timing.** The string is a distributed RC line: slowest mode R C / pi^2 with each node's
   device capacitance (the model's 0.116 fF/um2) and wiring (5.5 fF per node, 55 fF per tap,
   measured on the first layout's extraction), plus the largest tap's Thevenin resistance on
   its load (30 fF comparator input + wiring): tau 213 ns, 2.20 us to 0.1 mV from the largest
   step; t_clk = 1.3 x that = **2.90 us**, t_en = t_clk + 0.1 us = **3.00 us**, t_q = **10 us**.
5. **Tap bound.** The brief's bound rho x 1.3 x 3.0 / Vin_1 = 1.584 V (with VDD 1.3 V) under
   1.8 V / 1.1; the largest tap itself is VIN n_1 / N = 1.463 V at VIN 3.0 V.

| threshold | statemap (V) | realized (V) | distance | sigma (Pelgrom) | \|distance\| + shift + 3 sigma |
|---|---|---|---|---|---|
| T1 (n 102) | 1.6980 | 1.6979 | -0.006 % | 0.086 % | 0.298 % |
| T2 (n 91) | 1.9040 | 1.9028 | -0.065 % | 0.089 % | 0.364 % |
| T3 (n 82) | 2.1100 | 2.1113 | +0.064 % | 0.091 % | 0.370 % |
| T4 (n 59) | 2.9340 | 2.9337 | -0.009 % | 0.100 % | 0.342 % |

Unit sigma 0.603 % (the body 0.0464 / sqrt(5.73 x 10.2)); largest tap Thevenin resistance
(`r_tap_thevenin_ohm`): 189.3 kohm; VREF's 22.5 kohm. Predicted currents at the duty cycle
0.30: VIN 2.21 uA at 3.0 V, 1.77 uA at 2.4 V (5.94 uA while EN is high at 3.0 V); VDD 3.43 uA.

## Bench (covast/benches/qdiv.py, benches/qdiv/qdiv_tb.sch)

The xschem testbench holds the cell's symbol x1, VIN, VDD, EN and VSS sources, 30 fF on each
tap and 120 fF on VREF (the comparators' inputs). Each run is one transient of two to four
clock periods with a real EN pulse per period (timing from sizing.json), VIN moving between
levels only while EN is low; the control script (written per run) measures every node at
t_clk and at each pulse's end, the period-average currents and each node's peak, then solves
the operating point with EN held high at each level (the final values) and with EN low (the
leakage). Every transient value is recomputed in Python from the waveforms and must agree.
Cases: settle (VIN 1.3 and 3.0 V, every corner), current (3.0, 3.0, 2.4 V, every corner),
ratios (one pulse at each realized threshold, tt_27), stress (VIN 3.0 V, VDD 1.3 V, every
corner). The CI form (ci_short: tt_27, ss_m40, ff_125, 10 runs) took about 65 s on the
schematic and 105 s on the extracted view with 2 jobs (the first sizing; the runs are the same).

Results of `make signoff CELL=qdiv` at af84753 (the work tree's only untracked entry was the
`.venv` link, so the records say "uncommitted"; see the end), schematic view / extracted view:

| corner | settle_err_max (uV) | t_settle_max (us) | I_VIN 3.0 V (uA) | I_VIN 2.4 V (uA) | I_VIN EN low (nA) | I_VDD (uA) | tap_max (V) |
|---|---|---|---|---|---|---|---|
| tt_27 | 0.37 / 0.36 | 1.272 / 1.751 | 1.979 / 2.091 | 1.580 / 1.665 | 0.012 / 0.015 | 3.434 / 3.444 | 1.4640 / 1.4793 |
| ss_m40 | 0.32 / 0.24 | 1.264 / 1.841 | 1.976 / 2.098 | 1.576 / 1.670 | 0.006 / 0.009 | 3.435 / 3.444 | 1.4641 / 1.4787 |
| ff_125 | 0.42 / 0.07 | 1.293 / 1.662 | 1.990 / 2.084 | 1.588 / 1.661 | 2.091 / 2.097 | 3.446 / 3.455 | 1.4638 / 1.4774 |

Ratios at tt_27 (schematic / extracted): ratio1..4 = 0.487627 / 0.487607, 0.435145 / 0.435126,
0.392179 / 0.392165, 0.282304 / 0.282297; VREF/VDD 0.689864 / 0.689887; realized thresholds
thr1..4 = 1.69768 / 1.69781, 1.90244 / 1.90258, 2.11087 / 2.11101, 2.93244 / 2.93261 V
(the sizing's 1.6979, 1.9028, 2.1113, 2.9337 V: the kit's resistor voltage coefficient, left
out of the sizing, lowers them by up to 0.04 %; against the statemap: -0.3, -1.6, +0.9,
-1.6 mV on the schematic).

Checks: settle_budget (settle_err_max <= 0.1 mV, derived) PASS on both views, worst
0.42 uV (sch ff_125): every tap is within 0.1 mV after 1.29 us (schematic) and 1.84 us
(extracted) of the 2.90 us t_clk; tap_stress (tap_max <= 1.8 V, derived) PASS, worst
1.4793 V (pex tt_27: the extracted view is 14-15 mV higher because the reference string's
rise to VDD when EN falls couples into the taps' met3 columns that cross the reference rows;
the comparators are in reset then). The currents, the leakage and the thresholds are
reported. Device check: kit devices only; the three MOS (nine fingers on the extracted view)
within their kit ratings in every run; the resistors have no documented rating (listed).

Release corners (15, schematic view only, `python -m covast.benches.qdiv --view sch
--corners release --jobs 2` at 13d6a81, 4.1 minutes, 46 runs all ok): settle_err_max worst
0.49 uV (ff_27), t_settle_max worst 1.296 us (ff_27), tap_max 1.4641 V (ff_m40), VIN current
at 3.0 V up to 1.990 uA (ff_125), EN-low current up to 4.05 nA (fs_125), VDD current up to
3.446 uA (ff_125); covast.check PASS on both gating checks, the independent model PASS on all
46 records, the device check PASS. The extracted view was run at ci_short only.

## Independent model (covast/sizing/qdiv_model.py)

Nodal analysis of both strings with element values from its own single-device ngspice runs
(unit and pull-up strip resistance and capacitance, each switch's on-resistance at its drawn
size, the switch's gate charge); settling from the distributed RC's slowest mode
((2/pi) VIN sin(pi x) decaying with tau1 + R_th C_tap); currents from VIN / R_total over the
duty cycle plus the charge drawn each period; on the extracted view the wiring capacitance
read from the extracted netlist. Agreement (make signoff at af84753, share of each
tolerance used, schematic / extracted): thresholds up to 20 % / 17 % (1.2 mV / 1.0 mV at T4),
ratios 26 % / 25 %, t_settle_max 24 % / 34 %, settle_err_max 8 % / 16 %, VIN currents 39 % /
66 % (the model 3-5 % above the bench), VDD current 3 % / 7 %, tap_max 2 % / 54 % (the
coupling above). Each tolerance's reason, and what a factor of 2 does to it, is in
spec/cells/qdiv.yaml (independent.tolerances).

## Layout (covast/layout/qdiv.py)

One array of 10 rows x 24 `res_xhigh_po_5p73` strips (pitch 6.21 um), one dummy at each end of
every row, the last row filled with 2 dummies; one serpentine through all rows (every strip
the same orientation), holding from VSS the tap string's lower 104 units, then the whole
reference string (slots 104-132, rows 4-5, among the tap rows), then the tap string's upper
units; units of one string joined in met1 within a row and by met2 jumpers at the row ends.
The tap string's two parts meet through the channel (net J). Above the array a channel of 13
met4 tracks (T4 T3 T2 T1 J VREF VDD RB TOP from the array side, then VSS EN GP VIN; no column
of GP or EN crosses a tap's track), each node on its own met3 column; above it the devices
(MP and MN thick-oxide lines with hvi, MR a 1.8 V line); the pull-up strips left of the
array; a p+ guard ring on VSS around everything; pins on met4 at the tracks' left ends, in
port order. Area 176.6 x 204.9 um = **0.0362 mm2**.

Sign-off at af84753: DRC Magic full 0, KLayout mr 0, project front-end rules 0; LVS netgen
match (238 string units, 22 dummies, 4 pull-up strips, 3 MOS), port order equal to the
specification's, device counts equal; ring PASS; R+C extraction reduced 4436 -> 593
resistors at each RC corner; `make signoff CELL=qdiv` PASSED (about 4 minutes).

## Planted faults (tests/faults/qdiv_*.patch, tests/faults/qdiv_faults.yaml)

`.venv/bin/python -m pytest tests/test_faults.py -k qdiv` at af84753: 7 passed (40 s):
MP drawn at half its width (LVS property error), MP's W 19.8 um in the drawing (1.005 %,
LVS), the pull-up strips 1.1 % longer in the layout (Netgen merges them in series: LVS),
T1/T2 swapped in the symbol (port-order check), T1 and T2 tracks shorted (LVS), the string
opened between units 10 and 11 (LVS), two rows' urpm 0.835 um apart (KLayout urpm.2).

The statement's fault "a divider resistor cut by 10 %" is judged on the quantizer;
tests/faults/qdiv_resistor_cut_10pct.patch cuts the tap string's lowest unit (below every
tap) to L = 9.18 um in the schematic (its own instance) and the layout (its resistor id 1.02 um
shorter). On a patched copy of af84753: LVS passes (the fault is consistent in both views),
DRC 0/0/0, and the ratios case at tt_27 (schematic) gives thresholds 1.69853, 1.90361,
2.11242, 2.93598 V against 1.69768, 1.90244, 2.11087, 2.93244 V: every threshold rises, T4
the most, **+3.54 mV (+0.121 %)**; T3 +1.55 mV, T2 +1.17 mV, T1 +0.85 mV. One unit is 1/209
of the string, so a 10 % cut of one unit moves a threshold by at most
0.1 x (1/n_4 - 1/N) = 0.122 %; a check that catches it must compare the thresholds with the
design within about 2 mV (row 5's 25 mV does not).

## Commands

    python -m covast.sizing.qdiv [--check]        # sizing.json, qdiv_sizes.spice, sizing_report.md
    python -m covast.sizing.qdiv_sch [--check]    # the drawn schematic and symbol
    make signoff CELL=qdiv                        # sizing-check, sim, drc, ring, lvs, pex, devices, datasheet
    python -m covast.benches.qdiv --view sch --corners ci_short --jobs 2
    .venv/bin/python -m pytest tests/test_qdiv.py  # 47 tests, about 3 s

## Not done, and open points

- Monte Carlo was not run for this cell (the divider's mismatch is run with the comparators
  in the quantizer's bench, which compares its sigma with `threshold_sigma_rel`); the
  release corners ran on the schematic view only.
- Kickback: the comparators' kickback onto the taps (189 kohm Thevenin, about 80 fF with the
  wiring) was not simulated; no MIM capacitor is on the taps.
- The duty cycle is 30 %: the string's own RC (1.4 pF device plus 1.1 pF wiring over
  757 kohm) sets t_clk; a shorter pulse needs fewer or lower-resistance units.
- The thresholds follow VDD (T4 moves 2.1 mV per mV of VDD): the brief's choice; the lower
  domain's regulation error moves them (the statemap's design note counts it).
- The patches of faults that edit cells/qdiv/qdiv.sch follow the drawing of the current
  counts; a new statemap that changes the counts redraws the schematic and they must be
  made again.
