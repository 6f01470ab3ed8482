# qdiv: datasheet

Cell `qdiv` (duty-cycled divider, cell qdiv). Written by `python -m covast.datasheet --cell qdiv` from the specification and the records under the build folder; every figure below is the worst over the records named and can be recomputed from them.

Sign-off verdict: **PASSED**

## Pins

| # | pin | domain | role |
|---|-----|--------|------|
| 1 | VIN | input | storage capacitor, 3.0 V down to 1.3 V: the divided input, through the thick-oxide switch |
| 2 | EN | lower | enable, active high (lower-domain logic, 0 / VDD): the divider draws current only while EN is high |
| 3 | VDD | lower | lower domain supply (the stack's VMID): the reference string's top |
| 4 | VSS | stack | ground, substrate, guard ring |
| 5 | T1 | lower | tap 1 (the lowest threshold, largest fraction of VIN), to comparator 1's INP |
| 6 | T2 | lower | tap 2, to comparator 2's INP |
| 7 | T3 | lower | tap 3, to comparator 3's INP |
| 8 | T4 | lower | tap 4 (the highest threshold), to comparator 4's INP |
| 9 | R1 | lower | comparator 1's own reference node (rho x VDD, from the reference string's tap VREF through one device, with T1's capacitance), to comparator 1's INN |
| 10 | R2 | lower | comparator 2's reference node, to comparator 2's INN |
| 11 | R3 | lower | comparator 3's reference node, to comparator 3's INN |
| 12 | R4 | lower | comparator 4's reference node, to comparator 4's INN |

## Conditions

- Bench: the xschem testbench(es) `benches/qdiv/qdiv_tb.sch`, netlisted in batch and run by `python -m covast.benches.qdiv`; each view's DUT netlist is included in place of the cell's subcircuit (instance x1).

| condition | value | unit | held by / read from | note |
|-----------|-------|------|---------------------|------|
| vdd | 1.2 | V | bench | the lower domain's nominal level |
| vdd_stress | 1.3 | V | bench | the lower domain's highest level (row 1's window), for the stress case |
| vin_settle_lo | 1.3 | V | bench | the storage capacitor's lowest level |
| vin_settle_hi | 3 | V | bench | the storage capacitor's highest level |
| vin_current_hi | 3 | V | bench | the storage capacitor's highest level |
| vin_current_mid | 2.4 | V | bench | row 2's VIN |
| vin_stress | 3 | V | bench | - |
| c_tap | 3.2e-13 | F | bench | each tap's and each reference node's load: one comparator input (the comparator's sizing: C_in about Cox W L of its input device, 316 fF) |
| t_q | 1e-05 | s | cells/qdiv/sizing.json (t_q_s) | the quantizer's clock period |
| t_en | 8.85e-06 | s | cells/qdiv/sizing.json (t_en_s) | EN high from each period's start |
| t_clk | 8.75e-06 | s | cells/qdiv/sizing.json (t_clk_s) | the comparators decide t_clk after EN rises |

| case | corners | what |
|------|---------|------|
| settle | the corner set (tt_27, ss_m40, ff_125) | VIN 1.3 V then 3.0 V, one EN pulse each, VDD 1.2 V: each tap and reference node at t_clk against its final value (EN held high), and the time each takes to come within 0.1 mV |
| current | the corner set (tt_27, ss_m40, ff_125) | VIN 3.0 V (two periods) then 2.4 V, EN pulsing: the average VIN current over a whole clock period at each level, the VIN current with EN low (leakage) and the average VDD current |
| ratios | the corner set (tt_27, ss_m40, ff_125) | one EN pulse at each realized threshold of the sizing: each tap's fraction of VIN at the pulse's end, each reference node's fraction of VDD, the thresholds V(Ri) / ratio_i and their errors against the state map's thresholds |
| stress | the corner set (tt_27, ss_m40, ff_125) | VIN 3.0 V, VDD 1.3 V, EN pulsing: the largest tap or reference node voltage (and every node's waveform for the device check) |

- Corners (set ci_short): tt_27, ss_m40, ff_125.
- Views: sch, pex.
- Extracted view: R+C, reduced by exact: internal network nodes (neither a device terminal nor a port) eliminated by the star-mesh transform (series, parallel, star-delta), their capacitance moved to the neighbouring nodes in proportion to conductance, nodes chosen by resistor count only; resistors per RC corner hrhc 388, lrlc 388, nominal 388 (unreduced hrhc 2354, lrlc 2354, nominal 2354; limit 4000).

## Budgets

Derived design budgets of this cell: NOT limits of the specification. A check that holds a figure to one says so in its limit column.

| budget | value | unit | derived | what |
|--------|-------|------|---------|------|
| ratio_err | 0.0045 | 1 | derived (not a specification limit) | divider ratio error \|mean\| + 3 sigma of each threshold, tap and reference together, relative (about 13 mV at 2.9 V): the divider's share of row 5, judged with the comparators in the quantizer's Monte Carlo bench; the sizing holds its Pelgrom estimate under it with a 15 % margin |
| settle_err | 0.0001 | V | derived (not a specification limit) | every tap T1..T4 and reference node R1..R4 within 0.1 mV of its final value when the comparators decide (t_clk after EN rises), worst corner |
| tap_max | 1.8 | V | derived (not a specification limit) | no tap or reference node above 1.8 V to VSS at VIN 3.0 V, VDD 1.3 V: the comparators' thin-oxide inputs (the 1.8 V rating of the kit's device list) |

## Pictures

![schematic of qdiv](pictures/schematic.svg)

![layout of qdiv](pictures/layout.png)

## Figures

| figure | term | worst | independent | indep. check | unit | corner | case | view | side | limit | limit is | margin | verdict | run |
|--------|------|-------|-------------|--------------|------|--------|------|------|------|-------|----------|--------|---------|-----|
| settle_budget | settle_err_max | 3.26803696e-06 | 6.30019549e-06 | agrees | V | ss_m40 | settle | pex | max | 0.0001 | derived budget of cell qdiv: settle_err (not a specification limit) | 9.6731963e-05 | PASS | `python -m covast.benches.qdiv --cell qdiv --view pex --corners ci_short --jobs 2` at 0f4125d406b645395181d00f3980621b1522c090 |
| tap_stress | tap_max | 1.465135 | 1.4627373 | agrees | V | ss_m40 | stress | pex | max | 1.8 | derived budget of cell qdiv: tap_max (not a specification limit) | 0.334865 | PASS | `python -m covast.benches.qdiv --cell qdiv --view pex --corners ci_short --jobs 2` at 0f4125d406b645395181d00f3980621b1522c090 |
| vin_current.i_vin_avg_3v0 | i_vin_avg_3v0 | 5.7423e-06 | 5.67338918e-06 | agrees | A | tt_27 | current | pex | report | - | none (reported, gates nothing) | - | reported | `python -m covast.benches.qdiv --cell qdiv --view pex --corners ci_short --jobs 2` at 0f4125d406b645395181d00f3980621b1522c090 |
| vin_current.i_vin_avg_2v4 | i_vin_avg_2v4 | 4.416964e-06 | 4.5383005e-06 | agrees | A | tt_27 | current | pex | report | - | none (reported, gates nothing) | - | reported | `python -m covast.benches.qdiv --cell qdiv --view pex --corners ci_short --jobs 2` at 0f4125d406b645395181d00f3980621b1522c090 |
| vin_leakage.i_vin_leak_3v0 | i_vin_leak_3v0 | 2.09678142e-09 | 0 | agrees | A | ff_125 | current | pex | report | - | none (reported, gates nothing) | - | reported | `python -m covast.benches.qdiv --cell qdiv --view pex --corners ci_short --jobs 2` at 0f4125d406b645395181d00f3980621b1522c090 |
| thresholds.thr1 | thr1 | 1.69821132 | 1.69830577 | agrees | V | ff_125 | ratios | sch | report | - | none (reported, gates nothing) | - | reported | `python -m covast.benches.qdiv --cell qdiv --view sch --corners ci_short --jobs 2 --netlist $BUILD/qdiv/netlist/qdiv.spice` at 0f4125d406b645395181d00f3980621b1522c090 |
| thresholds.thr2 | thr2 | 1.90431732 | 1.904523 | agrees | V | ff_125 | ratios | sch | report | - | none (reported, gates nothing) | - | reported | `python -m covast.benches.qdiv --cell qdiv --view sch --corners ci_short --jobs 2 --netlist $BUILD/qdiv/netlist/qdiv.spice` at 0f4125d406b645395181d00f3980621b1522c090 |
| thresholds.thr3 | thr3 | 2.11038071 | 2.11071814 | agrees | V | ff_125 | ratios | sch | report | - | none (reported, gates nothing) | - | reported | `python -m covast.benches.qdiv --cell qdiv --view sch --corners ci_short --jobs 2 --netlist $BUILD/qdiv/netlist/qdiv.spice` at 0f4125d406b645395181d00f3980621b1522c090 |
| thresholds.thr4 | thr4 | 2.93458442 | 2.93569849 | agrees | V | ff_125 | ratios | sch | report | - | none (reported, gates nothing) | - | reported | `python -m covast.benches.qdiv --cell qdiv --view sch --corners ci_short --jobs 2 --netlist $BUILD/qdiv/netlist/qdiv.spice` at 0f4125d406b645395181d00f3980621b1522c090 |
| thr1_placement | thr_err1 | -0.000381214604 | 0.000154600259 | agrees | V | ss_m40 | ratios | pex | abs_max | 0.025 | derived budget: window share quantizer_threshold (not a specification limit) | 0.0246187854 | PASS | `python -m covast.benches.qdiv --cell qdiv --view pex --corners ci_short --jobs 2` at 0f4125d406b645395181d00f3980621b1522c090 |
| thr2_placement | thr_err2 | -0.000439134571 | 0.000186041816 | agrees | V | ss_m40 | ratios | pex | abs_max | 0.025 | derived budget: window share quantizer_threshold (not a specification limit) | 0.0245608654 | PASS | `python -m covast.benches.qdiv --cell qdiv --view pex --corners ci_short --jobs 2` at 0f4125d406b645395181d00f3980621b1522c090 |
| thr3_placement | thr_err3 | 0.00038071364 | 0.000718143498 | agrees | V | ff_125 | ratios | sch | abs_max | 0.025 | derived budget: window share quantizer_threshold (not a specification limit) | 0.0246192864 | PASS | `python -m covast.benches.qdiv --cell qdiv --view sch --corners ci_short --jobs 2 --netlist $BUILD/qdiv/netlist/qdiv.spice` at 0f4125d406b645395181d00f3980621b1522c090 |
| thr4_placement | thr_err4 | 0.000584417856 | 0.00169849071 | agrees | V | ff_125 | ratios | sch | abs_max | 0.025 | derived budget: window share quantizer_threshold (not a specification limit) | 0.0244155821 | PASS | `python -m covast.benches.qdiv --cell qdiv --view sch --corners ci_short --jobs 2 --netlist $BUILD/qdiv/netlist/qdiv.spice` at 0f4125d406b645395181d00f3980621b1522c090 |

Each worst figure stands beside the independent simulation's prediction for the same view, corner and case (independent.json of the view); indep. check says whether the two agree within the independent check's tolerance. Margins are signed: positive inside the limit. Figures of kind `report` gate nothing; vin_current: The divider's average current from VIN at its duty cycle: a part of row 4's controller current (the row asks for the whole controller over the discharge); it gates nothing.; vin_leakage: VIN current with EN low (the divider off); reported.; thresholds: The realized thresholds at every corner of the set (no mismatch); their error over the Monte Carlo draws is row 5's, judged on the quantizer.

Cell area: 0.0717648506 mm2 (this cell alone: a partial figure for row 6, which counts the whole converter, flying capacitors included).

## Sign-off gates

| gate | verdict | report | what | reason |
|------|---------|--------|------|--------|
| drc | PASSED | signoff/drc.json | Magic full deck (drc style drc(full)) error count == 0, KLayout sky130A_mr deck (feol, beol, offgrid) error count == 0 and the project's front-end rules (npc over poly contacts, nsdm/psdm enclosure of diff and tap) error count == 0 | - |
| lvs | PASSED | signoff/lvs.json | netgen: circuits match uniquely, no property, port or pin errors; the project's own port-order check equal to ports above | - |
| pex | PASSED | signoff/pex.json | the extraction passed with an R+C view and the extracted netlist simulated by the same bench at every corner and case (pex/results.json, every record status ok) | extracted netlist simulated: all 12 records the bench owes |
| ring | PASSED | signoff/ring.json | guard-ring presence check of the layout | - |
| devices_sch | PASSED | signoff/devices_sch.json | device check of the schematic netlist: only kit devices in the cell, no ideal element, every device within its class's rating in every bench run | - |
| devices_pex | PASSED | signoff/devices_pex.json | device check of the extracted netlist: only kit devices (plus the extraction's parasitic R and C), every device within its class's rating in every bench run | - |

## Verdict

Every gate and every gating check passed.

## Not run

- Corner set ci: 2 corners not run for this cell (ss_125, ff_m40).
- Corner set release: 12 corners not run for this cell (tt_m40, tt_125, ss_27, ss_125, ff_m40, ff_27, sf_m40, sf_27, sf_125, fs_m40, fs_27, fs_125).
- Monte Carlo: not run for this cell (it names no Monte Carlo entry).
- Row 1: not measured by this cell.
- Row 2: not measured by this cell.
- Row 3: not measured by this cell.
- Row 4: only a partial figure from this cell; the row itself was not measured.
- Row 5: not measured by this cell.
- Row 6: only a partial figure from this cell; the row itself was not measured.

## Every run

Each run's figures as the bench's records hold them, in the columns the specification names; in parentheses the independent simulation's prediction for the same view, corner and case (- where none was given). One row per view, corner and case, in the specification's order of corners and cases.

| view | corner | RC | case | status | settle err (uV) | t_settle (us) | I_VIN 3.0 V (uA) | I_VIN 2.4 V (uA) | I_VIN EN low (nA) | I_VDD (uA) | thr1 (V) | thr2 (V) | thr3 (V) | thr4 (V) | thr err1 (mV) | thr err2 (mV) | thr err3 (mV) | thr err4 (mV) | tap max (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sch | tt_27 | none | settle | ok | 2.01 (2.28) | 6.070 (6.264) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) |
| sch | tt_27 | none | current | ok | - (-) | - (-) | 5.650 (5.661) | 4.379 (4.529) | 0.012 (0.000) | 10.260 (10.428) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) |
| sch | tt_27 | none | ratios | ok | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | 1.6980 (1.6982) | 1.9040 (1.9043) | 2.1100 (2.1105) | 2.9341 (2.9353) | 0.03 (0.17) | 0.03 (0.30) | 0.04 (0.45) | 0.07 (1.29) | - (-) |
| sch | tt_27 | none | stress | ok | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | 1.4632 (1.4626) |
| sch | ss_m40 | none | settle | ok | 1.65 (2.27) | 6.071 (6.264) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) |
| sch | ss_m40 | none | current | ok | - (-) | - (-) | 5.646 (5.661) | 4.377 (4.529) | 0.006 (0.000) | 10.260 (10.428) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) |
| sch | ss_m40 | none | ratios | ok | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | 1.6980 (1.6982) | 1.9039 (1.9042) | 2.1099 (2.1103) | 2.9338 (2.9351) | 0.01 (0.15) | -0.08 (0.19) | -0.12 (0.29) | -0.16 (1.07) | - (-) |
| sch | ss_m40 | none | stress | ok | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | 1.4633 (1.4627) |
| sch | ff_125 | none | settle | ok | 2.02 (2.27) | 6.062 (6.262) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) |
| sch | ff_125 | none | current | ok | - (-) | - (-) | 5.658 (5.662) | 4.383 (4.530) | 2.090 (0.000) | 10.262 (10.430) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) |
| sch | ff_125 | none | ratios | ok | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | 1.6982 (1.6983) | 1.9043 (1.9045) | 2.1104 (2.1107) | 2.9346 (2.9357) | 0.21 (0.31) | 0.32 (0.52) | 0.38 (0.72) | 0.58 (1.70) | - (-) |
| sch | ff_125 | none | stress | ok | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | 1.4631 (1.4625) |
| pex | tt_27 | nominal | settle | ok | 2.92 (5.73) | 6.318 (6.730) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) |
| pex | tt_27 | nominal | current | ok | - (-) | - (-) | 5.742 (5.673) | 4.417 (4.538) | 0.015 (0.000) | 10.259 (10.443) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) |
| pex | tt_27 | nominal | ratios | ok | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | 1.6977 (1.6982) | 1.9037 (1.9043) | 2.1098 (2.1105) | 2.9339 (2.9353) | -0.29 (0.17) | -0.28 (0.30) | -0.21 (0.45) | -0.09 (1.29) | - (-) |
| pex | tt_27 | nominal | stress | ok | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | 1.4648 (1.4626) |
| pex | ss_m40 | hrhc | settle | ok | 3.27 (6.30) | 6.387 (6.782) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) |
| pex | ss_m40 | hrhc | current | ok | - (-) | - (-) | 5.738 (5.674) | 4.413 (4.539) | 0.009 (0.000) | 10.256 (10.446) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) |
| pex | ss_m40 | hrhc | ratios | ok | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | 1.6976 (1.6982) | 1.9036 (1.9042) | 2.1096 (2.1103) | 2.9338 (2.9351) | -0.38 (0.15) | -0.44 (0.19) | -0.36 (0.29) | -0.22 (1.07) | - (-) |
| pex | ss_m40 | hrhc | stress | ok | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | 1.4651 (1.4627) |
| pex | ff_125 | lrlc | settle | ok | 2.92 (4.74) | 6.268 (6.630) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) |
| pex | ff_125 | lrlc | current | ok | - (-) | - (-) | 5.736 (5.672) | 4.415 (4.537) | 2.097 (0.000) | 10.262 (10.441) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) |
| pex | ff_125 | lrlc | ratios | ok | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | 1.6979 (1.6983) | 1.9040 (1.9045) | 2.1101 (2.1107) | 2.9343 (2.9357) | -0.10 (0.31) | 0.00 (0.52) | 0.10 (0.72) | 0.32 (1.70) | - (-) |
| pex | ff_125 | lrlc | stress | ok | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | 1.4642 (1.4625) |
