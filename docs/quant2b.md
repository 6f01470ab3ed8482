# The 2-bit quantizer (`quant2b`)

The quantizer of Milestone 1 ("a 2-bit quantizer made of four clocked comparators on a
duty-cycled divider"): one divider (cell `qdiv`) and four clocked comparators (cell `clkcmp`) in
the lower domain (VDD = VMID, VSS). Row 5 of the binding table is its figure: "Quantizer
threshold error is at most 25 mV (3 sigma, Monte Carlo, divider and comparator together)".

## Attempt with per-comparator reference nodes

The divider's attempt 3 (branch qdiv, merged here at fb16249; described by its commits a2df5a2,
fdc433a, 3d2a104 and fdefe26; the divider's design note has its attempt-3 section since 5273b76) gives each
comparator its own reference node: ports `VIN EN VDD VSS T1 T2 T3 T4 R1 R2 R3 R4`, Ri joined to
the divider's inner VREF by one res_xhigh_po_5p73 device RIi and holding the tap's 3 MIM units, so
that each comparator's kick lands alike on its two inputs and no other comparator kicks its
reference. The quantizer follows:

| block | instance | connections |
|---|---|---|
| qdiv | XDIV | VIN EN VDD VSS -> taps T1..T4, reference nodes R1..R4 (VREF is XDIV.VREF) |
| clkcmp | XCi | INP = Ti, INN = Ri, CLK, OUTP = Di, OUTN = DiN, VDD, VSS |

- Schematic `cells/quant2b/quant2b.sch`: Ri drawn as a wire from the divider's pin to
  comparator i's INN (four lanes, one label each); the shared VREF wire is gone.
- Composition `covast/sizing/quant2b.py`: the divider's ports and nets R1..R4, comparator i's
  INN on Ri. `make sizing-check CELL=quant2b`: SIZING CHECK OK, netlist against the sizing OK
  (83 MOS, 36 MIM units: 12 on the taps, 12 on R1..R4, 12 on VREF).
- Bench: the designed thresholds are the divider sizing's `predicted.thresholds_realized_v` as
  it stands (1.69801, 1.90401, 2.11001, 2.93402 V), timing `t_q_s` 10 us, `t_en_s` 8.85 us,
  `t_clk_s` 8.75 us from `cells/qdiv/sizing.json`. The Monte Carlo now runs after the
  bisection at tt_27 and brackets each threshold around it, coarser (below, "Cost").
- Independent model: unchanged in its arithmetic. The divider's Pelgrom estimate it imports
  (`covast.sizing.qdiv.threshold_sigma_rel`) has no term of RI1..RI4: they carry no DC current,
  so their values do not enter Ri's DC level; their mismatch and the MIM units' move only the
  kick balance, a dynamic part the model leaves out as it leaves out the kickback.
- Layout `covast/layout/quant2b.py`: the channel's columns are T1 T2 T3 T4 R1 R2 R3 R4 CLK VDD;
  the divider's R1..R4 met4 tracks come down to their columns and comparator i's INN track runs
  on met3 to column Ri. Area 94,089 um2 (bbox 372.0 x 252.9 um; the divider grew with attempt 3).
- Faults: `quant2b_ports_swapped.patch` (context of the column list) and
  `quant2b_cmp_inputs_swapped.patch` (T1 and R1 swapped at XC1) remade; the others apply
  unchanged.

### Figures, CI form on the schematic view

`make sim CELL=quant2b JOBS=2` (corner set ci_short, 32 Monte Carlo draws, seeds 1200-1231), run
three times: at 2dc4b46 (the bench as before: Monte Carlo bisection designed threshold +- 80 mV
in 11 steps), at 9111f8d (designed +- 40 mV in 7 steps) and at **82006da** (the bench as it
stands: tt_27's found threshold +- 20 mV in 6 steps, see "Cost"). Each: 8 runs ok, the
specification gate PASSED (row 5 and the code check), the independent model FAILED on threshold
4 (below). The results files carry those commits (clean trees).

Thresholds, bisection +- 80 mV in 11 steps, no mismatch, V, and error, mV (82006da and 9111f8d
alike; 2dc4b46 the same to the printed digit but for ss_m40 thr4 2.92836 V, -5.66 mV):

| corner | thr1 | thr2 | thr3 | thr4 | err1 | err2 | err3 | err4 |
|---|---|---|---|---|---|---|---|---|
| designed | 1.69801 | 1.90401 | 2.11001 | 2.93402 | | | | |
| tt_27 | 1.69899 | 1.90436 | 2.11154 | 2.92812 | +0.98 | +0.35 | +1.52 | -5.90 |
| ss_m40 | 1.69852 | 1.90452 | 2.11146 | 2.92828 | +0.51 | +0.51 | +1.45 | -5.74 |
| ff_125 | 1.69938 | 1.90459 | 2.11224 | 2.92875 | +1.37 | +0.59 | +2.23 | -5.27 |

(With the shared VREF: -21.8 / -9.7 / +2.8 / +64.0 mV at tt_27.) Every threshold is within the
window budget's 25 mV share at every CI corner, the largest threshold 4's -5.9 mV.

Monte Carlo mc_tt_27, 32 draws, error statistics, mV (Pelgrom: the independent model's sigma):

| threshold | mean | sigma | Pelgrom sigma | abs(mean) + 3 sigma | 9111f8d | 2dc4b46 (11 steps) |
|---|---|---|---|---|---|---|
| 1 | +1.04 | 2.93 | 2.49 | 9.81 | +1.07, 2.93, 9.85 | +1.06, 2.96, 9.93 |
| 2 | +0.33 | 3.47 | 2.82 | 10.74 | +0.35, 3.46, 10.73 | +0.33, 3.45, 10.70 |
| 3 | +2.15 | 3.64 | 3.16 | 13.07 | +2.15, 3.64, 13.08 | +2.16, 3.65, 13.11 |
| 4 | -5.25 | 4.11 | 4.56 | 17.59 | -5.21, 4.07, 17.41 | -5.21, 4.09, 17.49 |

(first columns: 82006da.) **Row 5 at 32 draws: thr_err_3sig_max = 17.59 mV at 82006da (17.41 at
9111f8d, 17.49 at 2dc4b46) against 25 mV: met, margin 7.4 mV** (worst threshold 4). The sigmas
are within 23 % of the Pelgrom estimates (thresholds 1-3 above them by 15-23 %, threshold 4
below by 10 %). The draws' errors span -5.6..+6.9 mV (threshold 1), -5.6..+6.9, -5.0..+7.5 and
-16.2..+0.7 mV (threshold 4).

Ramp against bisection at tt_27 (ramp minus bisection, mV): -0.125, +0.125, -0.125, +0.125
(all three runs; half a ramp step, tolerance 0.25 mV): the two methods meet.

Code: no wrong code at any CI corner (VDD 1.1 and 1.3 V).

Independent model (`make sim` runs it): sigmas, 3-sigma figures, row 5's figure, ramp and code
within tolerance; **thr4 and err4 fail at all three corners** (-5.3 to -5.9 mV against 0
predicted, tolerance 2 mV) **and err_mean_4** (-5.21 mV, tolerance 2.5 mV): the residual kick at
threshold 4, which the hand analysis does not hold. Thresholds 1-3 (within 2.3 mV) pass.
No tolerance was widened. (The same in all three runs.)

Device check (`python -m covast.signoff.devices --cell quant2b --view sch --netlist
build/quant2b/netlist/quant2b.spice --out build/quant2b/signoff/devices_sch.json`, on the 18
run folders of each of the three runs): kit devices only (PASS); **stress FAILS as before**: 14 devices of the four
comparators (XINP/XINN drains, XLNP/XLNN sources against the bulk) at 1.809 to 1.827 V over the
1.8 V rating, only in tt_27_code at VDD 1.3 V (CLK's rising edge lifting XP and XN; "Findings",
"Over-stress"): the comparator's to settle.

### Cost

Time of the CI form (`make sim CELL=quant2b JOBS=2`, 2 cores, `/usr/bin/time`):

| commit | whole target | bench wall | CPU (user) | Monte Carlo CPU | thresholds CPU | code CPU | ramp CPU |
|---|---|---|---|---|---|---|---|
| 2dc4b46 | 9 min 01 s | 540 s | 1064 s | 921 s (28.8 s a draw) | 28.4-30.8 s | 6.4-6.8 s | 29.0 s |
| 9111f8d | 6 min 16 s | 374 s | 728 s | 601 s (18.8 s a draw) | 26.9-30.2 s | 6.1-6.8 s | 28.4 s |
| 82006da | **5 min 46 s** | 344 s | 670 s | 529 s (16.5 s a draw) | 27.4-30.0 s | 6.3-6.8 s | 28.8 s |

The Monte Carlo is 84 % of the bench's CPU at 82006da (87 % at 2dc4b46). At 82006da the bench
runs in two phases on the 2 cores: the thresholds and code runs (about 55 s), then the Monte
Carlo's two chunks and the ramp's.

Where the time goes (the Monte Carlo's waveforms at 2dc4b46): 264-270 simulator points per
10 us period, 0.58-0.60 s of CPU per period; per period about 62 points at EN's rising edge
(the divider switching on, 2 ns edge), 73 at CLK's rising edge (the decision), 56 at CLK's and
EN's falling edges, 37 in the stimulus's sampling window, 14 at VIN's step and about 20 at the
largest step (0.5 us) in between. Loading one draw's circuit (the kit's library, mismatch
section) costs 0.6 s, 2 % of a draw.

What changed:

- 9111f8d: **Monte Carlo bisection designed threshold +- 40 mV in 7 steps** (was +- 80 mV in
  11): 8 periods per threshold in place of 12, 32 per draw in place of 48.
- 82006da: **the Monte Carlo after the bisection at tt_27, each bracket that corner's found
  threshold +- 20 mV in 6 steps**: 7 periods per threshold, 28 per draw. The systematic error is
  measured where it was, by the thresholds case at tt_27 (no mismatch, +- 80 mV, 11 steps:
  an error up to 80 mV is measured, more fails the run); the Monte Carlo bracket only has to hold
  each draw's random part: 20 mV is 4.9 of threshold 4's sigma (4.1 mV measured, 4.6 mV Pelgrom)
  and 5.8 of the others'; a draw beyond it makes every decision alike and fails the run (the
  largest seen: 10.3 mV from the centre). The Monte Carlo fails when the tt_27 bisection is not
  in the same invocation or failed. The error is still found minus designed.
- Resolution of both: the last bracket is 0.625 mV wide, each draw's value within 0.3125 mV of
  its switching point, 1.25 % of row 5's 25 mV; as a rounding spread (0.18 mV rms) beside draw
  sigmas of 2.9 to 4.1 mV it adds 0.2 % or less to a sigma. Measured on the same 32 draws against
  the 11-step values (2dc4b46): 0.18 to 0.25 mV rms, 0.63 mV at most at 82006da (0.21 mV rms,
  0.43 mV at most at 9111f8d): the rounding plus the simulator's own move of a switching point
  with a changed sequence of steps, up to about 0.1 mV (the unchanged thresholds case moved so at
  ss_m40, threshold 4, between 2dc4b46 and 9111f8d); the row's figure moved by 0.10 mV.
  The thresholds case keeps +- 80 mV in 11 steps (0.039 mV), since the ramp is held to it within
  0.25 mV.
- **The stimulus's sampling pulse** (bench only) with edges of a quarter of its window and the bit
  node's tracking time constant 1/32 of it (was 2 ns edges and 1 ns): about 10 fewer points per
  period (3-4 %).

Not changed, and why: the conditioning period before each threshold's block (without it the
first test follows a VIN up to 1.3 V away; that history moved thresholds by up to 0.7 mV with the
first divider); the quantizer period and EN/CLK timing (the divider's); reltol 1e-4 (the
decision needs it, "Simulator settings").

**The CI form on 2 cores: 5 min 46 s** (`make sim`, 344 s of it the bench). Against the issue's
6 minutes for the new cells' CI form together on 2 cores: `make sim CELL=clkcmp JOBS=2` took
72.7 s and `make sim CELL=qdiv JOBS=2` 7.3 s in this tree at 3ecf85d (both gates and both
independent models PASS), so **the three one after the other take 7 min 06 s, 66 s over**.
Further options, not done:

- the ramp over +- 1.0 mV in place of +- 1.5 mV (16 periods, about 9 s of CPU, 5 s of wall);
- the ss_m40 and ff_125 thresholds (reported, gating nothing) in the Monte Carlo's coarser form
  (about 20 s of CPU);
- no Monte Carlo on the extracted view: the flow's pex gate and the row-5 check owe every case
  on both views (covast/verdict.py, the flow's), so the quantizer cannot leave it out by itself.
  Today the extraction fails the flow's 4,000-resistor limit before any bench runs on it.

### Layout, DRC, ring, LVS and faults on the re-routed layout

`make layout drc ring CELL=quant2b` and `make lvs CELL=quant2b` at 9111f8d (the layout code is
the same at 82006da): DRC Magic 0, KLayout 0 (feol, beol, offgrid), project 0: PASS; ring PASS
(closed, contacted p+ ring on VSS around all 39 device regions); LVS PASS (netgen match, same
port order, same device counts). `.venv/bin/python -m pytest -q tests/test_faults.py -k quant2b`
at b2c1ddf and again at 3ecf85d: **7 passed** (each built fault fails its gate with its expected
reason; 26-27 s). The
comparator-inputs-swapped patch (not in the list) applies and netlists XC1 with INP = R1,
INN = T1 (checked on a copy at 82006da); its gate (the specification's, through `make sim`) was
not run.

The extracted view fails the flow's resistor limit as before: `python -m covast.signoff.pex
--cell quant2b --corners ci_short` at 4882ab0 (the re-routed layout): the reduced R+C network has
7,714 resistors (48,534 before the reduction) at each of the three RC corners, over the limit of
4,000 (419 s); the limit was not raised, and the bench did not run on the extracted view
(at 2878a84, with the shared VREF: 7,573 from 44,561).

Not done here: the extracted view, the 200-draw release Monte Carlo, `make signoff` as one
target (its steps were run one by one as above, but for pex and datasheet), the independent
model's kick term (threshold 4's -5.3 to -5.9 mV fails its 2 mV tolerance).

The sections after this one describe the quantizer on the shared VREF (before the divider's
attempt 3, figures at 2878a84 and earlier): they are kept as the design record of that attempt.
The bench's description there holds but for the Monte Carlo's bracket (above). Their figures,
costs, fault shifts and "Not done" list are those of the shared-VREF attempt and are superseded
by the section above: row 5 is 17.59 mV at 32 draws (met at the CI count, schematic view), the CI
form takes 5 min 46 s on 2 cores, and the divider's resistor-cut fault now moves threshold 4 by
+35.7 mV (the divider's design note, attempt 3 and its threshold check).

# Record of the attempt on the shared VREF (superseded)

## The cell

Ports, in order: `VIN EN CLK VDD VSS D1 D2 D3 D4` (the specification's section
`spec/cells/quant2b.yaml` gives each port's domain and role).

| block | instance | connections |
|---|---|---|
| qdiv | XDIV | VIN EN VDD VSS -> taps T1..T4, VREF |
| clkcmp | XC1..XC4 | INP = Ti, INN = VREF, CLK, OUTP = Di, OUTN = the named net DiN (used by nothing), VDD, VSS |

Comparator i decides Di = 1 when Ti > VREF at CLK's rising edge, so Di = 1 when VIN is above
threshold i = VREF N / n_i. D1..D4 is a thermometer code (D1 the lowest threshold). The cell has
no device of its own: `cells/quant2b/quant2b.sch` places the blocks' symbols, drawn with wires
(the taps and VREF as wires from the divider to the comparators, CLK and the supplies by label).

Sizing: `covast/sizing/quant2b.py` composes the blocks for the flow's netlisting. The netlist of
a hierarchical schematic carries one parameter block, so `cells/quant2b/quant2b_sizes.spice` is
the blocks' own parameter files together (a parameter named by both blocks is refused); the
expected devices (`make sizing-check`, `--against-sizing`) are the blocks' expected devices under
their instance names with the blocks' port nets mapped to the quantizer's. `python -m
covast.sim.netlist --cell quant2b` needs no change of the flow for the hierarchy.

## The bench (`covast/benches/quant2b.py`, `benches/quant2b/quant2b_tb.sch`)

One xschem testbench for every case and view: the quantizer (DUT `x1`), VDD from a bench source
(1.2 V, or 1.1 V then 1.3 V in the code case), EN and CLK from bench sources at VDD's amplitude
with the divider's duty cycle (`cells/qdiv/sizing.json`: period `t_q_s` 10 us, EN high for
`t_en_s` 2.1 us, CLK rising `t_clk_s` 2 us after EN and falling with it; EN rises half the low
time after the period start), and the VIN stimulus `xstim` (bench only, behavioural sources;
its subcircuit is written by the bench module per case). VIN changes only at the period start,
while EN is low.

### Bisection in one transient (cases thresholds and mc)

Each threshold is found by bisection on VIN with a fixed count of steps, all four in one
transient by a successive-approximation loop in the stimulus: threshold i has a block of
12 periods, one at its centre (conditioning, not judged) and then its 11 tests one after the
other; test m applies x_m. After the decision the stimulus holds Di on a bit node
(sample-and-hold on a capacitor while EN is low) and the next value is
x_{m+1} = x_m - H / 2^(m+1) if Di = 1, + H / 2^(m+1) if Di = 0. 48 periods per transient.

Why blocks: with the tests of the four thresholds interleaved (each test after a test of another
threshold, VIN up to 1.3 V away), the thresholds at tt_27 differed from the ramp's (which moves
0.25 mV a period) by -0.62, +0.13, -0.12, -0.37 mV; a falling ramp gave the rising ramp's
thresholds within one step (no hysteresis of the comparator beyond 0.25 mV), so the difference
was the history of the previous period's VIN. In blocks each test follows a VIN within its last
step, as a slowly discharging VIN does in operation: ramp minus bisection became +0.13, +0.13,
+0.12, +0.13 mV (half a ramp step).

- bracket: the designed threshold (the divider sizing's realized threshold at VDD 1.2 V) +- H,
  H = 80 mV (three times row 5's limit, so a systematic error that fails the row is still
  measured); 11 steps; the found value is the middle of the last bracket, within
  H / 2^11 = 0.039 mV of the comparator's switching point (bracket width 0.078 mV).
- the decisions are read back by the bench module from the waveforms (VIN at each CLK rising
  edge, each Di in the sampling window); the bisection is replayed in Python and must agree with
  the value ngspice reports (within 1 uV) and with the VIN applied at every test. A threshold
  whose eleven decisions are alike lies outside the bracket: the run fails. A D that is not within
  10 % of a rail when read fails the run.
- error = found - designed; the designed thresholds are the divider sizing's
  `predicted.thresholds_realized_v` (1.69801, 1.90401, 2.11001, 2.93402 V for the sizing of
  96f0139).

### Monte Carlo (case mc)

`mc_tt_27` of the specification: section tt_mm, 27 C, draw k with `setseed 1200 + k` before its
circuit is sourced (one quantizer per circuit: every device of the divider and of the four
comparators gets its own draw, divider and comparators together). The draws are split into
`--jobs` ngspice processes, each looping over its draws (`setseed`, `source`, one transient,
its values printed between sentinels, `remcirc`). Measured: seed 1201 run alone gives the same
thresholds to the printed digit as in the loop; three draws gave three different sets of
thresholds (the bench fails a run whose draws do not all differ).

Figures: per threshold err_mean_i, err_sigma_i (sample deviation, n - 1), err_3sig_i =
|mean| + 3 sigma; `thr_err_3sig_max` = the greatest err_3sig_i (row 5's figure); n_draws.

### Ramp (case ramp, tt_27)

A different method: a rising VIN staircase of 0.25 mV per period over the bisection's threshold
at tt_27 +- 1.5 mV (the ramp runs after the bisection in the same invocation and fails when
there is none), one decision per period, one transient per threshold (13 decisions and a
warm-up); thr_i_ramp = the first VIN where Di is 1, minus half a step (Di must be 0 before and 1
from there on; a switching point outside the window fails the run). It approaches each
threshold from below, where the bisection comes from both sides: a comparator hysteresis
larger than the tolerance shows as a difference. Centring it on the bisection keeps it to 56
periods whatever the systematic error; the designed threshold +- a few mV would have missed
the switching points of the present blocks by far (see "Findings").

### Code (case code)

VIN at 3.0 V, 1.3 V and the middle of each pair of thresholds (scaled with VDD), at VDD 1.1 V
then 1.3 V (VDD steps while EN is low): code_errors = periods whose D1..D4 differ from the
expected thermometer code. The device check reads these runs (VIN 3.0 V with EN pulsing).

### Simulator settings (measured)

- `.option reltol=1e-4`: with ngspice's default 1e-3 the comparator's decision follows the
  integration error, not the input: the clocked comparator alone with INP - INN = +0.1 mV and
  -0.1 mV, six decisions each, gave wrong decisions in both signs at reltol 1e-3, and right
  ones down to +-0.02 mV at 1e-4 (`trtol` 20 or 50 with 1e-4 also gave wrong ones). On a
  stand-in comparator 1e-4 and 1e-5 agreed down to +-5 uV.
- largest step 0.5 us (5 % of the period), edges 2 ns.

### Cost

See "Findings", "Cost": the divider's kit resistors dominate the simulation time.

## Independent checks (`covast/sizing/quant2b_model.py`)

- thresholds: the divider sizing's realized threshold times (1 + its predicted shift at the
  corner), plus the comparator's mean offset times thr / VREF;
- Monte Carlo sigma of each threshold: sqrt((divider ratio sigma x thr)^2 + (comparator offset
  sigma x thr / VREF)^2), both from the blocks' Pelgrom estimates (qdiv `threshold_sigma_rel`,
  clkcmp `offset_sigma_v`);
- ramp against the bench's bisection at the same corner (resolution of the ramp plus a little);
- no wrong code.

Tolerances and why each catches a factor of 2 are in the specification's section.

## Layout (`covast/layout/quant2b.py`)

The blocks' own layout functions draw them from their sizing files; the divider is mirrored so
its met4 track ends face a channel of met2 columns (T1..T4, VREF, CLK, VDD), the four
comparators stand in a column on the other side with their met3 pin tracks facing it, below
the divider's track band (no met3 or met4 of two nets cross on one layer). Each comparator's
VDD rail rises to met3 and runs to the VDD column; each block's own p+ ring joins the guard
ring on met1. A p+ guard ring on VSS surrounds everything. Pins in port order (VIN EN on met4
at the divider's track ends, CLK VDD on the columns' tops, VSS on the guard ring, Di on
comparator i's OUTP track). Each net carries one name: Magic joins separate pieces that carry
the same label, so a second label of a net hides an open (measured: with T1 labelled at the
divider and at comparator 1, the divider's T1 cut from its column passed LVS).

## Planted faults (`tests/faults/quant2b_*.patch`, `tests/faults/quant2b_faults.yaml`)

| fault | gate | seen |
|---|---|---|
| guard ring around the quantizer dropped (the statement's) | ring | FAIL: 30 device regions outside the ring (the blocks' own rings hold only themselves) |
| divider input switch at half width in the layout | lvs | FAIL: property errors |
| divider input switch W 10.105 um for 10 um (1.04 %) | lvs | FAIL: property errors |
| pins D1 and D2 in the other order | lvs | FAIL: port order |
| met2 bridge between the T1 and T2 columns | lvs | FAIL: netlists do not match |
| divider's T1 not brought down to its column | lvs | FAIL: netlists do not match |
| column pitch 0.785 um (a via pad 0.135 um from the next column) | drc | FAIL: m2.2 (Magic 74, KLayout 37) |
| comparator 1's inputs swapped (schematic) | spec | patch written; not in the list (see below) |
| divider resistor cut by 10 % (the statement's; qdiv's patch) | spec | not in the list (see below) |

Each was run by applying the patch to a copy and running the gate's step (with the branch's
specification made loadable for the port list; the gates through `make` were not run).

The statement's "a divider resistor cut by 10 %, which shifts a quantizer threshold past its
limit": the divider's patch shortens its lowest string unit by 10 %. A tenth of one unit of
209 moves tap i's fraction by about -0.1/n_i + 0.1/N: the thresholds rise by 0.05 % (T1) to
0.12 % (T4, 59 units up); the divider's own bench on the patched copy gave +0.85 mV at T1 and
+3.54 mV at T4 (its design note): inside row 5's 25 mV, so row 5 cannot fail it. It would fail
the independent check's 2 mV on thr4 only by a margin of 1.5 mV, which is not a check made for
it.
How the statement's fault should read is open with the integrator. Both threshold faults need
the specification gate, i.e. `make sim`, which also runs the Monte Carlo at the CI count (about
an hour on two cores with the first divider; 5 min 46 s with attempt 3, above): a fault run without the Monte Carlo needs a way to pass
`--mc none` through make (the flow's Makefile).

## Figures (the CI form on the schematic view)

`make sim CELL=quant2b JOBS=2` at 2878a84 (the corner set ci_short, 32 Monte Carlo draws; the
results file's commit; blocks: qdiv "attempt 2" with MIM capacitors on the taps and VREF as
merged at 72b9bf2, clkcmp as merged at 8bf0278): the bench's 8 runs all ok, 499 s on two cores
(8 min 20 s for the whole target): thresholds 26-28 s per corner, code 6 s per corner, ramp
27 s, Monte Carlo 858 s of CPU for 32 draws (27 s a draw). The same figures came, to the printed
digit, from the module run at d22a2ab (the same bench and schematic). `covast.check` then fails
row 5 (below) and `make independent` fails the thresholds and means (below).

Thresholds (bisection, no mismatch), V, and error against the designed threshold, mV:

| corner | thr1 | thr2 | thr3 | thr4 | err1 | err2 | err3 | err4 |
|---|---|---|---|---|---|---|---|---|
| designed | 1.69801 | 1.90401 | 2.11001 | 2.93402 | | | | |
| tt_27 | 1.67625 | 1.89428 | 2.11279 | 2.99804 | -21.76 | -9.73 | +2.77 | +64.02 |
| ss_m40 | 1.67891 | 1.89639 | 2.11341 | 2.98718 | -19.10 | -7.62 | +3.40 | +53.16 |
| ff_125 | 1.67492 | 1.89280 | 2.11122 | 3.00523 | -23.09 | -11.21 | +1.21 | +71.21 |

Against the window budget's quantizer share (25 mV, reported): thresholds 1-3 inside at every
CI corner (threshold 1 by 1.9 mV at ff_125), threshold 4 outside by 28 to 46 mV.

Monte Carlo mc_tt_27, 32 draws (seeds 1200-1231), error statistics, mV, beside the independent
model's Pelgrom estimate of sigma:

| threshold | mean | sigma | Pelgrom sigma | abs(mean) + 3 sigma |
|---|---|---|---|---|
| 1 | -21.10 | 2.52 | 2.49 | 28.66 |
| 2 | -9.50 | 3.07 | 2.82 | 18.73 |
| 3 | +3.25 | 2.79 | 3.16 | 11.63 |
| 4 | +64.52 | 4.67 | 4.56 | 78.54 |

**Row 5 at 32 draws: thr_err_3sig_max = 78.54 mV against 25 mV: not met** (thresholds 1 and 4
fail, 2 and 3 pass). The random part agrees with the blocks' Pelgrom estimates within 12 % (the
independent model's sigma check passes for all four); the systematic error (the means, equal to
the no-mismatch errors within 0.7 mV) is what fails. Without it the row would read 14.0 mV
(3 x 4.67 mV).

Ramp against bisection at tt_27 (ramp minus bisection, mV): +0.13, +0.13, +0.12, +0.13 (half a
ramp step; tolerance 0.25 mV): the two methods meet.

Code: no wrong code at any CI corner (VDD 1.1 and 1.3 V; at VDD 1.3 V threshold 4 scales to
3.18 V, above VIN 3.0 V, so the expected code there is 1110).

Independent model (`make independent CELL=quant2b`): the four sigmas (3 to 29 % of their
tolerance), the four ramps (50 %) and the code within tolerance; thresholds, errors, means and
the 3-sigma figures outside (the hand analysis has no kickback).

Device check (`python -m covast.signoff.devices --cell quant2b --view sch`, on these run
folders): fails, see "Findings".

Layout at 2878a84 with the blocks' present layouts: `make sizing-check layout drc ring lvs
CELL=quant2b`: sizing-check and the netlist against it OK; area 69,562 um2 (bbox 345.1 x
201.6 um); DRC 0 / 0 / 0 (Magic full, KLayout mr, project front-end); ring PASS (39 device
regions); LVS PASS (netgen match, port order, device counts). Faults:
`pytest tests/test_faults.py -k quant2b`: 7 passed (each gate failed with its expected reason).

## Findings

### The comparators' kickback sets each threshold's systematic error

At CLK's rising edge each comparator's input pair kicks its inputs down, the tap by one
comparator's charge, VREF by four comparators' over its larger capacitance. At the instant the
comparator decides (about 2 ns after CLK rises) the two are not kicked alike, and the
difference is an offset at the comparator's input, times thr / VREF at VIN. Seen at tt_27 at the
switching points (the thresholds case's waveforms):

| test | VIN (V) | tap before | VREF before | tap fall at 2 ns | VREF fall at 2 ns | tap - VREF before |
|---|---|---|---|---|---|---|
| threshold 4 | 2.99847 | 0.84579 | 0.82757 | -34.6 mV | -18.9 mV | +18.2 mV |
| threshold 1 | 1.67699 | 0.81729 | 0.82757 | -33.2 mV | -41.2 mV | -10.3 mV |

Comparator 4 decides at a tap 18 mV above VREF (about +65 mV at VIN), comparator 1 at a tap
10 mV below (about -21 mV at VIN). With the first divider (no capacitor on the taps) the same
mechanism moved the thresholds by -92 to below -320 mV (the bench of that commit failed every
threshold, see "Runs"); the divider's MIM capacitors brought three of them near. Balancing the
kick on each tap against the kick on VREF at the decision instant (capacitance per comparator
alike on both inputs), or a comparator that kicks less, is the blocks' to decide: the quantizer
draws no device of its own.

### Over-stress on the comparators' 1.8 V devices

The flow's device check (`covast.signoff.devices`, run on the CI form's run folders with the
specification copy) fails: in the code case at tt_27, VDD 1.3 V, CLK's rising edge (2 ns) lifts
each comparator's internal nodes XP and XN above VDD for about a nanosecond before the tail pulls
them down (comparator 1: XP 1.821 V, XN 1.804 V against VSS), so the input pair's drains and the
latch nFETs' sources see 1.80 to 1.83 V to their bulk, over the 1.8 V rating (14 devices in the
four comparators). A clock edge from the lower domain's logic is not slower than 2 ns, so this is
the comparator's (clkcmp's) to settle. With the first divider, the kick at CLK's falling edge
also lifted tap T1 from 1.21 to 1.88 V (VIN 3.0 V, VDD 1.3 V; comparator 1's input gate-bulk
1.879 V); with the present divider's capacitors T1 stays at or below 1.54 V.

### Cost

The first divider (260 res_xhigh_po units, each a body resistance evaluated as an expression of
its voltages at every Newton iteration) made one bisection transient 270 to 340 s (on the
divider alone, 5.2 of 7.1 s were spent loading those expressions; with plain resistors in their
place, a measurement only, 0.06 s). The present divider (42 longer units) takes 27 s per
transient, and the CI form 9 minutes on two cores, against the 3 minutes asked for; the Monte
Carlo is 86 % of it. The release Monte Carlo (200 draws) would take about 97 minutes of CPU
(49 on two cores). Many quantizer copies in one deck do not help: the time per step grows with
the copies (measured on a stand-in: 4 copies took 7 times one copy).

## Runs behind the figures

| figures | command | commit |
|---|---|---|
| per-comparator reference nodes: the CI form, three bench forms | `make sim CELL=quant2b JOBS=2` | 2dc4b46, 9111f8d, 82006da |
| per-comparator reference nodes: device check | `python -m covast.signoff.devices --cell quant2b --view sch --netlist build/quant2b/netlist/quant2b.spice --out build/quant2b/signoff/devices_sch.json` | after each of the three |
| per-comparator reference nodes: layout, DRC, ring, LVS | `make layout drc ring CELL=quant2b`, `make lvs CELL=quant2b` | 9111f8d |
| per-comparator reference nodes: extraction (fails the resistor limit) | `python -m covast.signoff.pex --cell quant2b --corners ci_short` | 4882ab0 |
| per-comparator reference nodes: faults | `.venv/bin/python -m pytest -q tests/test_faults.py -k quant2b` | b2c1ddf, 3ecf85d |
| the other new cells' CI form (time) | `make sim CELL=clkcmp JOBS=2`, `make sim CELL=qdiv JOBS=2` | 3ecf85d |
| the CI form ("Figures") | `make sim CELL=quant2b JOBS=2` (then `make independent CELL=quant2b`) | 2878a84 |
| device check | `python -m covast.signoff.devices --cell quant2b --view sch --netlist build/quant2b/netlist/quant2b.spice --out build/quant2b/signoff/devices_sch.json` | 2878a84 |
| layout, DRC, ring, LVS | `make sizing-check layout drc ring lvs CELL=quant2b` | 2878a84 |
| faults | `pytest tests/test_faults.py -k quant2b` | 2878a84 |
| interleaved bisection, rising and falling ramps (why blocks) | the module with `--corners tt_27 --mc none --cases thresholds,ramp`; the falling ramp from a development driver (not committed) that replaced the ramp's staircase and judgement | 5ae83e5 and d22a2ab |
| first divider: thresholds at the CI corners, code, three draws | the module with a development driver (not committed) that set the bracket to +- 320 mV and 12 steps and pointed the loader at a copy of the specification | acf3d04, b3884dc, 7406a79 |
| Monte Carlo engine, ramp, code on a stand-in quantizer (development netlist, never committed) | the module with `--netlist` the stand-in, 3 CI draws, the stand-in's own thresholds as designed | 28bacf0, 4ca5df8 |

The first divider (before its "attempt 2", no capacitor on the taps), thresholds at the CI
corners (wide bracket, no mismatch), V: tt_27 1.4963, 1.8107, 1.9867, below 2.6137;
ss_m40 1.5405, 1.8580, 2.0563, 2.7115; ff_125 1.4430, 1.7500, 1.9053, below 2.6137 (designed
1.6979, 1.9028, 2.1113, 2.9337): errors of -45 to more than -320 mV. Three Monte Carlo draws
on it (seeds 1200-1202): thresholds 1-3 at -203/-93/-128, -203/-91/-126, -202/-93/-128 mV.

## Not done

- Row 5 was not met on the shared VREF (78.54 mV at 32 draws; 79.70 mV at 200 draws on the
  attempt-2 divider); it is met at 32 draws with the per-comparator reference nodes (above).
- The extracted view: `python -m covast.signoff.pex --cell quant2b --corners ci_short` at
  11cdf74 (the layout of 2878a84) fails: the reduced R+C network has 7,573 resistors
  (44,561 before the reduction) at each RC corner, over the flow's limit of 4,000 (311 s). The
  bench on the extracted view was not run; it takes, per corner, the netlist extracted at the
  paired RC corner.
- The two threshold faults (comparator inputs swapped, divider resistor cut) are not in the
  fault list: their gate is the specification's through `make sim`, which has no way to leave
  the Monte Carlo out (and the resistor cut moves a threshold by 3.5 mV at most).
- `make signoff CELL=quant2b` was not run whole (sim fails at the check, so the later steps of
  the target would not run); its steps were run one by one as listed.
