# clkcmp: datasheet

Cell `clkcmp` (clocked comparator, cell clkcmp). Written by `python -m covast.datasheet --cell clkcmp` from the specification and the records under the build folder; every figure below is the worst over the records named and can be recomputed from them.

Sign-off verdict: **PASSED**

## Pins

| # | pin | domain | role |
|---|-----|--------|------|
| 1 | INP | lower | positive input (in the quantizer a divider tap Ti), 0.8 V common mode |
| 2 | INN | lower | negative input (in the quantizer the reference VREF) |
| 3 | CLK | lower | clock, lower-domain logic level: low = reset, rising edge = decide |
| 4 | OUTP | lower | 1 iff V(INP) > V(INN) at the last rising CLK edge; held through the reset phase |
| 5 | OUTN | lower | the complement of OUTP |
| 6 | VDD | stack | supply: the stack's middle node VMID (the lower domain, 1.1-1.3 V) |
| 7 | VSS | stack | ground: the bottom of the stack, substrate |

## Conditions

- Bench: the xschem testbench(es) `benches/clkcmp/clkcmp_tb.sch`, `benches/clkcmp/clkcmp_mc_tb.sch`, netlisted in batch and run by `python -m covast.benches.clkcmp`; each view's DUT netlist is included in place of the cell's subcircuit (instance x1).

| condition | value | unit | held by / read from | note |
|-----------|-------|------|---------------------|------|
| vdd | 1.2 | V | bench | - |
| vdd_decision | 1.1 | V | bench | the lowest lower-domain voltage: the slowest decisions |
| vdd_function_low | 1.1 | V | bench | - |
| vdd_function_high | 1.3 | V | bench | - |
| vcm | 0.8 | V | bench | input common mode: the reference is 2/3 of VDD |
| r_kick | 100000 | ohm | bench | source impedance of each input in the kickback case, the order of the divider's tap impedance |
| c_out | 5e-15 | F | bench | load on each output (the quantizer's logic input) |
| t_reset | 2e-08 | s | bench | - |
| t_decide | 3e-08 | s | bench | - |
| t_edge | 1e-10 | s | bench | - |
| t_step | 2e-11 | s | bench | largest internal step of every transient |
| od_small | 0.001 | V | bench | - |
| od_mid | 0.01 | V | bench | - |
| od_large | 0.1 | V | bench | - |
| bisect_range | 0.02 | V | bench | - |
| bisect_steps | 12 | 1 | bench | resolution 2 x 20 mV / 2^12 = 9.8 uV |
| draws_per_deck | 8 | 1 | bench | draws run in turn in one ngspice process (one run folder) |
| mc_t_reset | 5e-09 | s | bench | reset phase of the Monte Carlo decks (tt_27 only) |
| mc_t_decide | 2e-08 | s | bench | decision phase of the Monte Carlo decks: on the extracted view a draw's hysteresis came out about 10 % larger with 10 ns than with 20 ns (a decision a few uV from the threshold not finished when sampled) and the same with 20 ns and 60 ns (4 draws, tt_27) |
| kick_t_reset | 4e-07 | s | bench | reset phase of the kickback case: the input recovers from each kick (time constant r_kick x input capacitance, about 30 ns) before the next clock edge, as in the quantizer's 10 us period |
| kick_t_decide | 4e-07 | s | bench | decision phase of the kickback case (as kick_t_reset) |
| kick_t_step | 1e-10 | s | bench | largest internal step of the kickback case |
| mc_t_step | 5e-11 | s | bench | largest internal step of the Monte Carlo decks |
| timeout | 900 | s | bench | hang guard of one ngspice run; reaching it is a failure |

| case | corners | what |
|------|---------|------|
| offset_mc | Monte Carlo mc_tt_27 (one record, statistics over the draws) | offset of each draw by bisection on the input difference (bisect_steps steps over +-bisect_range), after a decision that left OUTP low and after one that left it high (offset: their mean; hysteresis: half their difference); draw j (j = 0, 1, ...) seeded seed_base + j by setseed before its circuit (one DUT) is sourced, draws_per_deck draws in turn in one ngspice process (remcirc between them); VDD vdd, common mode vcm |
| decision | the corner set (tt_27, ss_m40, ff_125) | decision time from CLK 50 % to the toggling output's 50 % at overdrives od_small, od_mid, od_large, both signs (OUTP rising, OUTN rising; the larger), VDD vdd_decision |
| energy | the corner set (tt_27, ss_m40, ff_125) | energy from the VDD source per decision (two decisions of opposite sign, od_mid, divided by 2), VDD vdd; the clock's gate charge is the clock source's |
| kickback | the corner set (tt_27, ss_m40, ff_125) | peak \|V(input node) - V(its source)\| of both inputs, each behind r_kick, over two decisions (od_mid, VDD vdd) with long phases kick_t_reset, kick_t_decide (each edge finds the inputs settled); includes the input's own step of od_mid |
| function | the corner set (tt_27, ss_m40, ff_125) | alternating signs (od_mid): OUTP/OUTN on the right rail at the end of every decision and every reset phase, VDD vdd_function_low for four periods, then vdd_function_high |

- Monte Carlo mc_tt_27: kit section tt_mm, 27 C, 32 draws in CI and 200 at release; draw i (i = 0, 1, 2, ...) runs with seed seed_base + i, set by setseed before the netlist is sourced (seed_base 1200).
- Corners (set ci_short): tt_27, ss_m40, ff_125.
- Views: sch, pex.
- Extracted view: R+C, reduced by exact: internal network nodes (neither a device terminal nor a port) eliminated by the star-mesh transform (series, parallel, star-delta), their capacitance moved to the neighbouring nodes in proportion to conductance, nodes chosen by resistor count only; resistors per RC corner hrhc 1109, lrlc 1109, nominal 1109 (unreduced hrhc 4992, lrlc 4992, nominal 4992; limit 4000).

## Budgets

Derived design budgets of this cell: NOT limits of the specification. A check that holds a figure to one says so in its limit column.

| budget | value | unit | derived | what |
|--------|-------|------|---------|------|
| offset_3sig | 0.004 | V | derived (not a specification limit) | input-referred offset \|mean\| + 3 sigma over the Monte Carlo draws of mc_tt_27 at 0.8 V common mode: the comparator's share of row 5 (times T/VREF, up to about 3.6 at the highest threshold, about 14 mV at the input voltage) |
| decision_time | 2e-08 | s | derived (not a specification limit) | decision time (CLK 50 % to the toggling output's 50 %) at 1 mV overdrive, VDD 1.1 V, 0.8 V common mode, every corner: the quantizer clock's decision window |
| function_level | 0.9 | 1 | derived (not a specification limit) | least margin of OUTP and OUTN from the rail their decision gives, as a fraction of VDD (V/VDD for a 1, 1 - V/VDD for a 0), at the end of every decision and every reset phase |

## Pictures

![schematic of clkcmp](pictures/schematic.svg)

![layout of clkcmp](pictures/layout.png)

## Figures

| figure | term | worst | independent | indep. check | unit | corner | case | view | side | limit | limit is | margin | verdict | run |
|--------|------|-------|-------------|--------------|------|--------|------|------|------|-------|----------|--------|---------|-----|
| offset_budget | offset_3sig | 0.00325986282 | 0.00293151336 | agrees | V | mc_tt_27 | offset_mc | sch | max | 0.004 | derived budget of cell clkcmp: offset_3sig (not a specification limit) | 0.000740137176 | PASS | `python -m covast.benches.clkcmp --cell clkcmp --view sch --corners ci_short --jobs 2 --netlist $BUILD/clkcmp/netlist/clkcmp.spice --mc ci` at 811a0aa8d7549f734579964a2eda4512ef789ec8 |
| decision_budget | decision_time_1mv | 1.079495e-08 | 7.69714721e-09 | agrees | s | ss_m40 | decision | pex | max | 2e-08 | derived budget of cell clkcmp: decision_time (not a specification limit) | 9.20505e-09 | PASS | `python -m covast.benches.clkcmp --cell clkcmp --view pex --corners ci_short --jobs 2 --mc ci` at 811a0aa8d7549f734579964a2eda4512ef789ec8 |
| function_level | function_level | 0.999952936 | 1 | agrees | 1 | ff_125 | function | pex | min | 0.9 | derived budget of cell clkcmp: function_level (not a specification limit) | 0.0999529355 | PASS | `python -m covast.benches.clkcmp --cell clkcmp --view pex --corners ci_short --jobs 2 --mc ci` at 811a0aa8d7549f734579964a2eda4512ef789ec8 |
| function_errors.function_errors | function_errors | 0 | 0 | agrees | 1 | ff_125 | function | pex | report | - | none (reported, gates nothing) | - | reported | `python -m covast.benches.clkcmp --cell clkcmp --view pex --corners ci_short --jobs 2 --mc ci` at 811a0aa8d7549f734579964a2eda4512ef789ec8 |
| decision_other_overdrives.decision_time_10mv | decision_time_10mv | 7.200457e-09 | 6.6345994e-09 | agrees | s | ss_m40 | decision | pex | report | - | none (reported, gates nothing) | - | reported | `python -m covast.benches.clkcmp --cell clkcmp --view pex --corners ci_short --jobs 2 --mc ci` at 811a0aa8d7549f734579964a2eda4512ef789ec8 |
| decision_other_overdrives.decision_time_100mv | decision_time_100mv | 6.15796e-09 | 6.11644517e-09 | agrees | s | ss_m40 | decision | pex | report | - | none (reported, gates nothing) | - | reported | `python -m covast.benches.clkcmp --cell clkcmp --view pex --corners ci_short --jobs 2 --mc ci` at 811a0aa8d7549f734579964a2eda4512ef789ec8 |
| kickback.kickback_peak | kickback_peak | 0.9703159 | 0.770501 | agrees | V | ff_125 | kickback | sch | report | - | none (reported, gates nothing) | - | reported | `python -m covast.benches.clkcmp --cell clkcmp --view sch --corners ci_short --jobs 2 --netlist $BUILD/clkcmp/netlist/clkcmp.spice --mc ci` at 811a0aa8d7549f734579964a2eda4512ef789ec8 |
| energy.energy_per_decision | energy_per_decision | 6.2208e-13 | 5.34298692e-13 | agrees | J | ff_125 | energy | pex | report | - | none (reported, gates nothing) | - | reported | `python -m covast.benches.clkcmp --cell clkcmp --view pex --corners ci_short --jobs 2 --mc ci` at 811a0aa8d7549f734579964a2eda4512ef789ec8 |
| offset_statistics.offset_mean | offset_mean | 3.35693359e-06 | 0 | agrees | V | mc_tt_27 | offset_mc | sch | report | - | none (reported, gates nothing) | - | reported | `python -m covast.benches.clkcmp --cell clkcmp --view sch --corners ci_short --jobs 2 --netlist $BUILD/clkcmp/netlist/clkcmp.spice --mc ci` at 811a0aa8d7549f734579964a2eda4512ef789ec8 |
| offset_statistics.offset_sigma | offset_sigma | 0.00108550196 | 0.000977171119 | agrees | V | mc_tt_27 | offset_mc | sch | report | - | none (reported, gates nothing) | - | reported | `python -m covast.benches.clkcmp --cell clkcmp --view sch --corners ci_short --jobs 2 --netlist $BUILD/clkcmp/netlist/clkcmp.spice --mc ci` at 811a0aa8d7549f734579964a2eda4512ef789ec8 |
| offset_statistics.offset_hyst | offset_hyst | 0.000100860596 | 0.000105 | agrees | V | mc_tt_27 | offset_mc | pex | report | - | none (reported, gates nothing) | - | reported | `python -m covast.benches.clkcmp --cell clkcmp --view pex --corners ci_short --jobs 2 --mc ci` at 811a0aa8d7549f734579964a2eda4512ef789ec8 |

Each worst figure stands beside the independent simulation's prediction for the same view, corner and case (independent.json of the view); indep. check says whether the two agree within the independent check's tolerance. Margins are signed: positive inside the limit. Figures of kind `report` gate nothing; function_errors: output samples on the wrong side of VDD/2: reported. A wrong sample has a margin under 0.5 of VDD, so the function_level check (least margin at least 0.9) fails on it.; decision_other_overdrives: decision time at 10 mV and 100 mV overdrive: reported, gates nothing.; kickback: peak disturbance of an input node behind 100 kOhm (the reset edge's kick is the larger): reported for the divider's design (qdiv): a tap or VREF of about 100 kOhm needs capacitance to hold it. Gates nothing.; energy: energy from VDD per decision at 1.2 V: reported, gates nothing.; offset_statistics: the offset's mean, sigma and hysteresis (half the difference of the thresholds after OUTP low and after OUTP high): reported.

Cell area: 0.00131988 mm2 (this cell alone: a partial figure for row 6, which counts the whole converter, flying capacitors included).

## Sign-off gates

| gate | verdict | report | what | reason |
|------|---------|--------|------|--------|
| drc | PASSED | signoff/drc.json | Magic full deck (drc style drc(full)) error count == 0, KLayout sky130A_mr deck (feol, beol, offgrid) error count == 0 and the project's front-end rules (npc over poly contacts, nsdm/psdm enclosure of diff and tap) error count == 0 | - |
| lvs | PASSED | signoff/lvs.json | netgen: circuits match uniquely, no property, port or pin errors; the project's own port-order check equal to ports above | - |
| pex | PASSED | signoff/pex.json | the extraction passed with an R+C view and the extracted netlist simulated by the same bench at every CI corner (pex/results.json, every record status ok) | extracted netlist simulated: all 13 records the bench owes |
| ring | PASSED | signoff/ring.json | guard-ring presence check of the layout | - |
| devices_sch | PASSED | signoff/devices_sch.json | device check of the schematic netlist: only kit devices in the cell, no ideal element, no 1.8 V device over-stressed in any bench run | - |
| devices_pex | PASSED | signoff/devices_pex.json | device check of the extracted netlist: only kit devices (plus the extraction's parasitic R and C), no 1.8 V device over-stressed in any bench run | - |

## Verdict

Every gate and every gating check passed.

## Not run

- Corner set ci: 2 corners not run for this cell (ss_125, ff_m40).
- Corner set release: 12 corners not run for this cell (tt_m40, tt_125, ss_27, ss_125, ff_m40, ff_27, sf_m40, sf_27, sf_125, fs_m40, fs_27, fs_125).
- Monte Carlo mc_tt_27 (sch, offset_mc): 32 draws, the CI count; the release count of 200 draws was not run.
- Monte Carlo mc_tt_27 (pex, offset_mc): 32 draws, the CI count; the release count of 200 draws was not run.
- Row 1: not measured by this cell.
- Row 2: not measured by this cell.
- Row 3: not measured by this cell.
- Row 4: not measured by this cell.
- Row 5: not measured by this cell.
- Row 6: only a partial figure from this cell; the row itself was not measured.

## Monte Carlo statistics

Each record of Monte Carlo entry mc_tt_27 (kit section tt_mm, 27 C): its statistics over the draws as the bench reports them, the draw count and the seeds (draw i (i = 0, 1, 2, ...) runs with seed seed_base + i, set by setseed before the netlist is sourced). Statistic: mean +- 3 sigma over the draws (row 5 gates |mean| + 3 sigma).

| view | case | status | draws | seeds | figure | value | unit |
|------|------|--------|-------|-------|--------|-------|------|
| sch | offset_mc | ok | 32 | 1200..1231 | offset_3sig | 0.00325986282 | V |
| sch | offset_mc | ok | 32 | 1200..1231 | offset_hyst | 1.37329102e-05 | V |
| sch | offset_mc | ok | 32 | 1200..1231 | offset_mean | 3.35693359e-06 | V |
| sch | offset_mc | ok | 32 | 1200..1231 | offset_sigma | 0.00108550196 | V |
| pex | offset_mc | ok | 32 | 1200..1231 | offset_3sig | 0.00302041329 | V |
| pex | offset_mc | ok | 32 | 1200..1231 | offset_hyst | 0.000100860596 | V |
| pex | offset_mc | ok | 32 | 1200..1231 | offset_mean | -7.09533691e-05 | V |
| pex | offset_mc | ok | 32 | 1200..1231 | offset_sigma | 0.000983153308 | V |

## Every run

Each run's figures as the bench's records hold them, in the columns the specification names; in parentheses the independent simulation's prediction for the same view, corner and case (- where none was given). One row per view, corner and case, in the specification's order of corners and cases.

| view | corner | RC | case | status | offset \|mean\|+3sigma (mV) | offset sigma (mV) | offset mean (mV) | hysteresis (uV) | t_dec 1 mV (ns) | t_dec 10 mV (ns) | t_dec 100 mV (ns) | energy (fJ) | kickback (mV) | function level |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sch | tt_27 | schematic | decision | ok | - (-) | - (-) | - (-) | - (-) | 3.75 (3.43) | 3.00 (2.95) | 2.48 (2.65) | - (-) | - (-) | - (-) |
| sch | tt_27 | schematic | energy | ok | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | 445.0 (385.9) | - (-) | - (-) |
| sch | tt_27 | schematic | kickback | ok | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | 823.4 (694.3) | - (-) |
| sch | tt_27 | schematic | function | ok | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | 1.000 (1.000) |
| sch | ss_m40 | schematic | decision | ok | - (-) | - (-) | - (-) | - (-) | 5.48 (4.97) | 4.68 (4.39) | 4.18 (4.11) | - (-) | - (-) | - (-) |
| sch | ss_m40 | schematic | energy | ok | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | 400.5 (336.4) | - (-) | - (-) |
| sch | ss_m40 | schematic | kickback | ok | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | 581.0 (557.9) | - (-) |
| sch | ss_m40 | schematic | function | ok | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | 1.000 (1.000) |
| sch | ff_125 | schematic | decision | ok | - (-) | - (-) | - (-) | - (-) | 2.99 (2.65) | 2.38 (2.22) | 1.94 (1.90) | - (-) | - (-) | - (-) |
| sch | ff_125 | schematic | energy | ok | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | 529.2 (450.5) | - (-) | - (-) |
| sch | ff_125 | schematic | kickback | ok | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | 970.3 (770.5) | - (-) |
| sch | ff_125 | schematic | function | ok | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | 1.000 (1.000) |
| sch | mc_tt_27 | schematic | offset_mc | ok | 3.260 (2.932) | 1.086 (0.977) | +0.003 (+0.000) | +13.7 (+15.0) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) |
| pex | tt_27 | nominal | decision | ok | - (-) | - (-) | - (-) | - (-) | 5.99 (5.12) | 4.23 (4.25) | 3.40 (3.72) | - (-) | - (-) | - (-) |
| pex | tt_27 | nominal | energy | ok | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | 548.8 (479.8) | - (-) | - (-) |
| pex | tt_27 | nominal | kickback | ok | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | 794.1 (644.1) | - (-) |
| pex | tt_27 | nominal | function | ok | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | 1.000 (1.000) |
| pex | ss_m40 | hrhc | decision | ok | - (-) | - (-) | - (-) | - (-) | 10.79 (7.70) | 7.20 (6.63) | 6.16 (6.12) | - (-) | - (-) | - (-) |
| pex | ss_m40 | hrhc | energy | ok | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | 521.4 (445.5) | - (-) | - (-) |
| pex | ss_m40 | hrhc | kickback | ok | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | 569.9 (509.2) | - (-) |
| pex | ss_m40 | hrhc | function | ok | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | 1.000 (1.000) |
| pex | ff_125 | lrlc | decision | ok | - (-) | - (-) | - (-) | - (-) | 4.07 (3.99) | 3.08 (3.21) | 2.44 (2.62) | - (-) | - (-) | - (-) |
| pex | ff_125 | lrlc | energy | ok | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | 622.1 (534.3) | - (-) | - (-) |
| pex | ff_125 | lrlc | kickback | ok | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | 953.5 (724.3) | - (-) |
| pex | ff_125 | lrlc | function | ok | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) | 1.000 (1.000) |
| pex | mc_tt_27 | nominal | offset_mc | ok | 3.020 (2.932) | 0.983 (0.977) | -0.071 (+0.000) | +100.9 (+105.0) | - (-) | - (-) | - (-) | - (-) | - (-) | - (-) |
