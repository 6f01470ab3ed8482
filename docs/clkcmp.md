# The clocked comparator (`clkcmp`)

One of the four comparators of the 2-bit quantizer (issue 6, specification row 5: "Quantizer
threshold error is at most 25 mV (3 sigma, Monte Carlo, divider and comparator together)"). It
compares a divider tap (INP) with the reference VREF (INN) once per quantizer period. The
comparator's own share of row 5 is a derived design budget (not a specification limit):
input-referred offset |mean| + 3 sigma <= 4 mV over the Monte Carlo draws of `mc_tt_27`.

## Terminals (port order, fixed)

| # | port | meaning |
|---|------|---------|
| 1 | INP | positive input (a divider tap), 0.8 V common mode |
| 2 | INN | negative input (VREF) |
| 3 | CLK | clock, lower-domain logic: low = reset, rising edge = decide |
| 4 | OUTP | 1 iff V(INP) > V(INN) at the last rising CLK edge; held through the reset phase |
| 5 | OUTN | the complement of OUTP |
| 6 | VDD | the lower domain's supply (the stack's VMID), 1.1-1.3 V |
| 7 | VSS | ground, substrate |

## Circuit

StrongARM latch (nFET input pair, clocked nFET tail, cross-coupled nFET/pFET pair, pFET reset
switches on both outputs and both internal nodes) followed by an SR latch of two NAND2 gates,
set and reset straight from the StrongARM outputs (active low: they precharge high). 1.8 V
devices only (`nfet_01v8`, `pfet_01v8`). Drawing: `cells/clkcmp/clkcmp.sch` (with the block
`clkcmp_nand2.sch`, placed twice), symbols `clkcmp.sym`, `clkcmp_nand2.sym`; sizes are the
`.param` values of `cells/clkcmp/clkcmp_sizes.spice`, written from `sizing.json` by the sizing code.

| device | class | drain | gate | source | body |
|---|---|---|---|---|---|
| XTAIL | TAIL | TAIL | CLK | VSS | VSS |
| XINP / XINN | PAIR | XP / XN | INP / INN | TAIL | VSS |
| XDUM | DUM (the pair row's two end fingers) | TAIL | VSS | VSS | VSS |
| XLNP / XLNN | LATN | SETB / RSTB | RSTB / SETB | XP / XN | VSS |
| XLPP / XLPN | LATP | SETB / RSTB | RSTB / SETB | VDD | VDD |
| XRSP / XRSN | RSTO | SETB / RSTB | CLK | VDD | VDD |
| XRXP / XRXN | RSTI | XP / XN | CLK | VDD | VDD |
| XSRP (NAND2: A=SETB, B=OUTN, Y=OUTP) | NANDN x2, NANDP x2 | | | | |
| XSRN (NAND2: A=RSTB, B=OUTP, Y=OUTN) | NANDN x2, NANDP x2 | | | | |

Inside each NAND2 the StrongARM output (A) drives the nFET next to VSS (XMA) and one pFET; the
other latch output (B) drives the top nFET (XMB, over the stack node NM) and the other pFET.

Two choices found during the design, each from a measured failure:

- **The NAND input next to VSS.** With the StrongARM output on the top nFET of the NAND stack,
  the capacitance that output sees depends on the SR latch's state (the stack node floats or is
  grounded), and a 1 mV decision at ss_m40 and 1.1 V came out wrong. With it on the bottom nFET
  that capacitance is the same in both states.
- **Strong NAND gates** (NANDN 12 um, NANDP 2 um). While the StrongARM outputs sit at mid-level
  during a slow decision, the NAND whose other input is high acts as an inverter and its Miller
  feedback slows the falling output: the comparator keeps its last decision. Hysteresis (half the
  difference of the thresholds after OUTP low and after OUTP high, the sizing's own runs without
  the bench's output loads) at ss_m40, 1.1 V, NANDN / NANDP: 1 / 1 um 1.7 mV, 0.42 / 0.42 um
  2.9 mV, 4 / 0.42 um 0.6 mV, 8 / 0.42 um 0.28 mV, 8 / 2 um 0.21 mV, 12 / 2 um 0.14 mV; at tt_27
  12 / 2 um gives 27 uV (8 / 0.42 um: 5 uV). A strong pull-down holds the NAND output until the
  StrongARM output is well below the nFET's threshold; the pull-up must then be strong enough to
  charge OUTP and the stack node NM: with 8 / 0.42 um the SR latch took 6 ns at ss_m40 after
  SETB fell, and the extracted view's 1 mV decision at ss_m40 took 18.2 ns of the 20 ns budget
  (commit 49354bd). 12 / 2 um gives 9.1 ns there in the sizing's run (8 / 0.42 um: 14.8 ns).
- **Short latch devices.** At ss_m40 and 1.1 V a 0.5 um pFET conducts under 1 uA at full gate
  drive (its threshold is near 1 V) and a latch nFET of 0.25 um or longer misses a 20 ns decision:
  both latch pairs are 0.15 um.

## Sizing (`python -m covast.sizing.clkcmp`)

Writes `cells/clkcmp/sizing.json`, `clkcmp_sizes.spice` and `sizing_report.md`; every ngspice
measurement is cached in `cells/clkcmp/sizing_measurements.json` (key: the deck's text), so
`--check` recomputes the sizing from the cache and never simulates (a missing entry fails).

1. **Pelgrom fit.** Monte Carlo (section tt_mm, 27 C, seed 7, 200 pairs per geometry in one
   ngspice process) of Vgs(a) - Vgs(b) of diode-connected pairs at 1 uA per square: nFET pairs at
   L = 1 um, W = 2 ... 64 um, and the latch geometries. A = sigma sqrt(WL) of the pair is 5.9 mV um at
   2 um2 and 4.4-4.9 mV um from 8 um2 up; the fit (relative least squares, W L >= 8 um2) gives
   A = 4.778 mV um. Latch nFET (6 / 0.15 um): sigma 7.28 mV; latch pFET (4 / 0.15 um): 8.29 mV.
2. **Latch contribution.** The offset's sensitivity to a 10 mV gate offset on one latch device,
   by bisection (14 steps over +-30 mV, both SR-latch states, tt_27, 1.2 V, 0.8 V): G_n = 0.0851,
   G_p < 0.0001 at the chosen size. Input-referred: 0.62 mV (latch nFETs), under 0.001 mV (pFETs).
3. **Pair size.** The smallest finger width (0.25 um grid, 8 fingers per side at 1 um) with
   3 sqrt(sigma_pair^2 + (G_n s_n)^2 + (G_p s_p)^2) <= 4 mV / 1.35 = 2.96 mV (design margin 35 %: it
   also covers a 32-draw estimate): 5 um, W = 40 um per side, W L = 40 um2; predicted sigma
   0.977 mV (pair 0.756, latch nFETs 0.620), 3 sigma 2.932 mV; the schematic's own hysteresis
   +16.5 uV.
4. **Decision time** at ss_m40, 1.1 V, 0.8 V, 1 mV (OUTP rising, no output load): 4.59 ns,
   within 20 ns / 1.5.
5. **Kickback** (each input behind 100 kOhm): estimated channel charge Cox W L (Vcm - Vth) = 117 fC
   on about 333 fF of gate; recovery R C_in = 33 ns, to 1 % of the offset budget in 0.31 us, within
   half the quantizer period (5 us). The sizing's 40 ns run shows 0.43 V at the decision edge; the
   bench's (400 ns phases) shows the reset edge's kick, larger (below).
6. **Energy** at tt_27, 1.2 V: 310 fJ per decision (the sizing's own transient; the bench's
   figure below also counts its output loads and both signs).

| class | model | L (um) | finger W (um) | nf | total W (um) |
|---|---|---|---|---|---|
| TAIL | nfet_01v8 | 0.5 | 2 | 2 | 4 |
| PAIR | nfet_01v8 | 1 | 5 | 8 | 40 |
| DUM | nfet_01v8 | 1 | 5 | 2 | 10 |
| LATN | nfet_01v8 | 0.15 | 3 | 2 | 6 |
| LATP | pfet_01v8 | 0.15 | 2 | 2 | 4 |
| RSTO | pfet_01v8 | 0.15 | 1 | 1 | 1 |
| RSTI | pfet_01v8 | 0.15 | 1 | 1 | 1 |
| NANDN | nfet_01v8 | 0.15 | 6 | 2 | 12 |
| NANDP | pfet_01v8 | 0.15 | 2 | 1 | 2 |

## Bench (`python -m covast.benches.clkcmp`)

Two xschem testbenches in `benches/clkcmp/`: `clkcmp_tb.sch` (the input difference changes sign
every period; each input behind `r_src`; 5 fF on each output; CLK = v(clkn) x VDD so its high
level follows VDD; VDD steps from `vdd_a` to `vdd_b` for the function case) and `clkcmp_mc_tb.sch`
(two decisions per transient: a preset decision that sets the SR latch's state, then the
decision under test). The runner copies the DUT block once per overdrive or Monte Carlo draw.
All conditions are in `spec/cells/clkcmp.yaml` (conditions).

- `offset_mc` (`mc_tt_27`): draw j (j = 0, 1, ...) runs with seed 1200 + j, set by `setseed`
  before its circuit (one DUT) is sourced: the specification's seed rule as written. The draws
  run in turn, 8 to an ngspice process (one run folder, `draws_per_deck`), each circuit removed
  (`remcirc`) before the next seed is set (32 draws: decks 0-3, seeds 1200-1231; 200: decks
  0-24). Each draw's threshold by bisection (12 steps over +-20 mV, resolution 9.8 uV) after a
  preset that left OUTP low and after one that left it high; offset = their mean, hysteresis =
  half their difference. Each draw is checked: +-20 mV decide 1 and 0, and the last interval's
  ends decide 0 and 1 again.
- `decision`: VDD 1.1 V; 1, 10, 100 mV; OUTP rising and OUTN rising, the larger. The run fails
  when a smaller overdrive decides faster than a larger one (a 1 mV time below the 10 mV time).
- `energy`: VDD 1.2 V, 10 mV, energy from the VDD source over two decisions of opposite sign / 2.
- `kickback`: each input behind 100 kOhm, phases of 400 ns (the input settles between edges),
  10 mV; peak |V(input) - V(source)| of both inputs.
- `function`: 10 mV alternating, VDD 1.1 V for four periods then 1.3 V; OUTP/OUTN sampled at the
  end of every decision and every reset phase.

Until commit 55b0cd5 the bench held 8 DUT copies in one circuit per seed (deck i seeded
1200 + i); it now runs one draw per seed as above. On the schematic the 32 draws take about
30 s on 2 cores either way; on the extracted view (R+C) one draw per circuit takes about 6 min
for 32 draws on 2 cores, where one deck of 8 copies of the R+C netlist had not finished in 900 s.

## Figures

From `make signoff CELL=clkcmp JOBS=2` at commit 811a0aa (this worktree, clean tree, corner set
ci_short: tt_27, ss_m40, ff_125; 32 Monte Carlo draws on each view; 862 s wall on 2 cores, the
machine shared with other processes; exit status 0): **sign-off PASSED** and published
(`make publish CELL=clkcmp`: `cells/clkcmp/datasheet.md`, `figures.json`, `pictures/`). Every
bench record names `python -m covast.benches.clkcmp ... --corners ci_short --jobs 2 --mc ci` at
811a0aa. Steps passed: sizing-check; sim (schematic, 13 records ok, SPEC GATE PASSED:
offset_budget, decision_budget, function_level; independent comparison PASS); drc (Magic full 0,
KLayout mr 0 in feol/beol/offgrid, project front-end rules 0); ring (closed, contacted p+ ring on
VSS around all 9 device regions); lvs (netgen match, port order, device counts); pex (R+C at
nominal, hrhc, lrlc: 4992 -> 1109 resistors; the bench on the extracted view 13 of 13 records ok,
SPEC GATE PASSED, independent comparison PASS); devices (schematic 20, extracted 44 rated devices,
kit devices only, none over its rating); datasheet.

A first run of the same sign-off at 6e84818 also passed (863 s) with the same figures, but its
records say "uncommitted" (this document and the tests were edited in the tree while it ran);
its datasheet was replaced by the clean run's.

| view | mean (mV) | sigma (mV) | |mean| + 3 sigma (mV) | hysteresis (uV) | budget (mV) |
|---|---|---|---|---|---|
| sch | +0.003 | 1.086 | 3.260 | +13.7 | 4 |
| pex | -0.071 | 0.983 | 3.020 | +100.9 | 4 |

Per corner (decision at VDD 1.1 V; energy, kickback at 1.2 V; function at 1.1 and 1.3 V):

| view | corner | t_dec 1 mV (ns) | 10 mV | 100 mV | energy (fJ) | kickback (mV) | function level |
|---|---|---|---|---|---|---|---|
| sch | tt_27 | 3.75 | 3.00 | 2.48 | 445 | 823 | 1.0000 |
| sch | ss_m40 | 5.48 | 4.68 | 4.18 | 400 | 581 | 1.0000 |
| sch | ff_125 | 2.99 | 2.38 | 1.94 | 529 | 970 | 1.0000 |
| pex | tt_27 | 5.99 | 4.23 | 3.40 | 549 | 794 | 1.0000 |
| pex | ss_m40 | 10.79 | 7.20 | 6.16 | 521 | 570 | 1.0000 |
| pex | ff_125 | 4.07 | 3.08 | 2.44 | 622 | 954 | 1.0000 |

Decision budget 20 ns at 1 mV: worst 5.48 ns (schematic, ss_m40), 10.8 ns (extracted, ss_m40).
Function: no wrong sample at any corner on either view (function_errors 0).

**A start-up fault of the bench, found and fixed in the previous round.** A sign-off at 0a3007e
failed one record: the extracted view's ss_125 decision, where OUTP never rose in period 2. The
waveforms showed why: the SR latch started at its symmetric DC point (OUTP = OUTN = 0.511 V),
drifted toward OUTP during the first reset phase, and the first decision (-1 mV) did not bring
it back, so OUTP was already high when period 2 (+1 mV) was timed. Period 3 (-1 mV, from a
defined state) decided in 6.40 ns. The decision case now starts the latch with OUTP low (.ic)
and fails a run whose period 1 does not leave OUTP low and OUTN high; ss_125 extracted then
decides 1 mV in 6.62 ns, as in the first sign-off of this round.

The previous round's figures (commit 2dc7b82, three corners, the decks of 8 copies) agree with
this run's at tt_27, ss_m40 and ff_125 on both views; its 200-draw release run (schematic):
mean +0.073 mV, sigma 1.032 mV, |mean| + 3 sigma 3.168 mV, hysteresis +13.8 uV (then 8 copies
per seed; not rerun with one draw per seed).

**Kickback is large.** Behind 100 kOhm with no capacitance of its own, an input moves by
0.4-0.5 V at the decision edge (down) and 0.6-1.0 V at the reset edge (up: XP/XN and the tail
rise under a floating gate). A one-off run of the kickback deck at VDD 1.3 V, ff_125 (schematic,
not part of the bench) gave a kick of 1.06 V and the input node at 1.86 V, over the 1.8 V of the
input devices. The divider (qdiv) must hold its taps and VREF with capacitance (MIM is allowed
there): the kick scales as the input's charge (about 0.1 pC) over the node's capacitance.
The decision edge's kick is common to both inputs when their impedances match; what differs
between a tap and VREF turns into an offset.

Independent model against the bench (`python -m covast.independent`, tolerances of
`spec/cells/clkcmp.yaml`; bench / model, or the bench's value where the model predicts zero),
both views from the sign-off above:

- schematic (passed: True):
  - decision_time_100mv: tt_27 0.94; ss_m40 1.02; ff_125 1.02
  - decision_time_10mv: tt_27 1.02; ss_m40 1.07; ff_125 1.07
  - decision_time_1mv: tt_27 1.09; ss_m40 1.10; ff_125 1.13
  - energy_per_decision: tt_27 1.15; ss_m40 1.19; ff_125 1.17
  - function_errors: tt_27 bench 0; ss_m40 bench 0; ff_125 bench 0
  - function_level: tt_27 1.00; ss_m40 1.00; ff_125 1.00
  - kickback_peak: tt_27 1.19; ss_m40 1.04; ff_125 1.26
  - offset_3sig: mc_tt_27 1.11
  - offset_hyst: mc_tt_27 bench +13.7 uV, model +15.0 uV
  - offset_mean: mc_tt_27 bench 3.36e-06
  - offset_sigma: mc_tt_27 1.11
- extracted (passed: True):
  - decision_time_100mv: tt_27 0.91; ss_m40 1.01; ff_125 0.93
  - decision_time_10mv: tt_27 0.99; ss_m40 1.09; ff_125 0.96
  - decision_time_1mv: tt_27 1.17; ss_m40 1.40; ff_125 1.02
  - energy_per_decision: tt_27 1.14; ss_m40 1.17; ff_125 1.16
  - function_errors: tt_27 bench 0; ss_m40 bench 0; ff_125 bench 0
  - function_level: tt_27 1.00; ss_m40 1.00; ff_125 1.00
  - kickback_peak: tt_27 1.23; ss_m40 1.12; ff_125 1.32
  - offset_3sig: mc_tt_27 1.03
  - offset_hyst: mc_tt_27 bench +100.9 uV, model +105.0 uV
  - offset_mean: mc_tt_27 bench -7.1e-05
  - offset_sigma: mc_tt_27 1.01

The ss_125 and ff_m40 corners (in the `ci` set of the previous rounds) are no longer run in CI;
their figures at 749196a (both views, all within the budgets and tolerances) are in the history of
this document.

## Layout (`python -m covast.layout.clkcmp`)

Floor plan (in the module's docstring): nMOS line at the bottom (input pair row, tail, latch
nFETs, NAND nFETs; gate bars face up, the INN gates face down), a routing band of one met3 track
per net (pins INP INN CLK OUTP OUTN at the left ends), the pMOS line above in one n-well with an
n-tap strip and the VDD rail, everything inside one contacted p+ guard ring on VSS (its bottom
side is VSS's rail and pin). nMOS terminals drop to the band on met2, pMOS terminals on met4.

Input pair: one diffusion row, XINP (A) and XINN (B) interdigitated in units of two fingers that
share a drain, A B B A A B B A (both centroids at the row's middle), TAIL sources between units,
one dummy finger at each end (gate and outer strip on VSS).

## Independent model (`covast/sizing/clkcmp_model.py`)

Shares no code with the bench. Offset: the sizing's Pelgrom fit and latch sensitivities; mean
zero. Hysteresis: its own ngspice analysis (below). Decision time: the tail current empties the tail node, XP/XN and both
outputs down to the latch inverter's threshold (charges from device test circuits), then the
regeneration tau = (C_O + C_X + 2 C_couple) / G_diff and ln of the gain still needed, and the SR
latch's delay simulated on its own. Energy: the charges the reset refills (the X/tail network
emptied, one output, one SR output) times VDD. Kickback: a floating pair gate while its source
and drain make the decision edge's and the reset edge's swings. On the extracted view every
net's wiring capacitance is read from the extracted netlist of the corner's RC pair.

What changed in this round, each from a measured cause of the extracted view's 1 mV decision
time (1.56 and 1.77 times the model at tt_27 and ss_m40 before):

- **G_diff, not gm_n + gm_p.** The latch's differential transconductance in the stack, from the
  change of both sides' currents when one output of the StrongARM core (CLK high, inputs at vcm,
  outputs at 0.75 VDD) is 5 mV higher: the latch nFETs' sources sit on XP/XN, degenerated by the
  pair and the shared tail node. G_diff is 0.56-0.69 of the lone devices' gm (tt_27 0.61,
  ss_m40 0.69, ff_125 0.56): a one-off differential operating-point run at tt_27 (outputs 0.825 V
  and 0.835 V) showed one side's current rise by 2.07 uA and the other's fall by 0.71 uA,
  0.278 mS against a device gm of 0.459 mS.
- **XP/XN wiring on the X node.** The extracted XP/XN capacitance (about 19.5 fF) was added to the
  reset network's nodes but not to the node whose charge gives C_X: now it is.
- **Capacitance between the two sides.** The wiring capacitance between XP and XN (2.7 fF) and
  between SETB and RSTB (5.2 fF) is charged from both sides by the differential signal (twice,
  in tau) and not at all while both sides fall together (taken out of the discharge).
- **The NAND stack nodes' wiring** (9 fF each, the nets between each NAND's lower and upper nFET,
  found in the extracted netlist by their devices) on the SR latch's stack nodes.

Bench / model for the 1 mV decision time over the ci corners afterwards: schematic 1.07-1.13,
extracted 1.02-1.40 (ss_m40 1.40, inside rel 0.45). The largest remaining ratio is at ss_m40 on
the extracted view, where the regeneration slows as the outputs' common level falls (a swept
operating-point model of that fall was tried in two forms, a common-level sweep with the gain
integrated along it and a two-node integration on the swept currents: bench / model 1.33-1.88 and
0.24-0.89 on the two views: not kept).

What the tolerances catch (each tolerance's `why` in `spec/cells/clkcmp.yaml`): doubled figures
fail everywhere. Halved figures fail everywhere except two: the 1 mV decision time where its
ratio is over 1.10 (there the bench's own check fails the run: the 1 mV time is under twice the
10 mV time in every record, and a smaller overdrive may not decide faster), and the kickback at
ff_m40 and ff_125 on the extracted view (ratios 1.32-1.34): not caught; the figure gates nothing.

**Hysteresis by a separate analysis (this round).** Until 749196a the model predicted zero, which
is no independent figure, and the extracted view's bench value (+100.9 uV) failed against it. The
model now runs, in `prepare()`, two small ngspice transients of its own on the view's DUT netlist
(the schematic's as the flow netlists it, or the extracted netlist at the nominal RC pair), section
tt without mismatch, 27 C, VDD 1.2 V, 0.8 V common mode, 5 fF on each output, the Monte Carlo
decks' phases (5 ns reset, 20 ns decide): a staircase of the input difference in 10 uV steps over
+-0.25 mV, one decision per clock, once upwards and once downwards, each level under test preceded
by a firm +-20 mV decision (OUTP low before each upward level, high before each downward one). Each
switching point is the middle between the highest level deciding 0 and the lowest deciding 1
(upwards; mirrored downwards), resolution 5 uV; a band of up to 3 levels of mixed decisions next
to it is accepted and widens the resolution; a staircase whose decisions do not change inside the
span, a wider band, an unreadable or short output, a non-zero exit or an error line is a ModelError
(the comparison fails). Hysteresis = (up - down) / 2. A linear scan of one draw-free circuit, not
the bench's bisection over mismatched draws. Cost: about 5 s on the schematic, about 60 s on the
extracted view (both staircases at once, 2 processes).

The firm decision before each level matters on the extracted view: a first form of the staircase
with no firm decision between levels (each level after the previous level's own, marginal decision)
gave +70 uV on the extracted view (up +5 uV, down -135 uV) against the bench's +100.9 uV; with the
firm decision (the bench's definition: the threshold after a decision that left OUTP low, and after
one that left it high) +105 uV (up +45 uV, down -165 uV; two mixed levels next to the upward point),
and +15 uV on the schematic (bench +13.7 uV). So the extracted view's hysteresis depends on how
firm the previous decision was; the quantity judged is the bench's (after a firm decision).

Tolerance 20 uV absolute: the model's resolution (5 uV, 15 uV with the two mixed levels) plus the
bench's (4.9 uV). On the extracted view a factor of 2 (difference 50-100 uV) and a swapped sign
(about 200 uV) are caught; on the schematic a swapped sign is caught (29 uV) but a factor of 2 is
not (the value, 14 uV, is about 3 times either method's resolution).

## Planted faults (`tests/faults/clkcmp_faults.yaml`, `tests/faults/clkcmp_*.patch`)

Listed in the flow's form (`tests/faults/clkcmp_faults.yaml`: id, patch, gate, expect); run by
`tests/test_faults.py`, each patch applied to a copy of the project and its gate run there with
`CELL=clkcmp` (`make lvs` or `make drc`); the gate must fail with the expected reason.

| fault | gate | caught by |
|---|---|---|
| latch nFET XLNP drawn at half width | lvs | netgen property error |
| XLNP's W 1.005 % off (5.94 um vs 6) | lvs | netgen property error |
| INP and INN swapped in the .subckt line (symbol's pin order) | lvs | the port-order check |
| met3 bar shorting the XP and XN tracks | lvs | netgen: netlists do not match |
| XRXP's drain cut off from XP | lvs | netgen: netlists do not match |
| met3 tracks 0.29 um apart | drc | KLayout m3.2 |

## In the flow

`spec/cells/clkcmp.yaml` is merged by the loader; item `m1.clocked_comparator` is by_signoff with
cell clkcmp; `make signoff CELL=clkcmp` runs the whole sign-off (`python -m covast.sim.run`
dispatches to `covast.benches.clkcmp` with `--mc ci`). The corner set is now `ci_short` (tt_27,
ss_m40, ff_125: the flow's short CI form of a new cell) on both views, with the 32 Monte Carlo
draws of `mc_tt_27` on both views (the extracted view's Monte Carlo record uses the netlist of the
RC corner paired with the entry's process, tt: nominal).

**CI cost: not within the issue's allowance, so the cell is NOT in `SIGNOFF_CELLS`**
(`tests/covast_test_cases.py` unchanged). The sign-off passes, but it took 862 s (clean run at 811a0aa) and
863 s (first run) on 2 cores, against the 6 minutes the issue allows the new cells' CI form
together and the 4 minutes this round set as the condition for listing it. Where the time goes
(first run, from the times of its output files): the extracted view's 32-draw Monte Carlo about 580 s
(four decks of 8 draws, 2 at a time, about 290 s per deck: about 36 s per draw, 30 transients of
50 ns each: 2 range checks, 2 x 12 bisection steps, 2 x 2 repeat checks); the extracted view's 12
corner runs about 3 min; the schematic's whole bench and checks about 4 min; drc, ring, lvs,
extraction under a minute; the model's hysteresis staircase on the extracted view about 60 s (new
this round). Cutting the corner set from `ci` to `ci_short` (12 corner runs per view instead of 20) was taken
back by the staircase and a machine shared with other ngspice runs (889 s before, 862-863 s now, the staircase run afresh in both).

Not done (no measurement weakened): the bisection's 12 steps over +-20 mV (9.8 uV) were kept: the
hysteresis (14 uV on the schematic) is compared at a 20 uV tolerance built from that resolution, so
fewer steps would weaken that comparison; a narrower interval with the same resolution would also
change the preset (+-20 mV, the bisection range), which the extracted view's hysteresis depends on
(see Independent model). The 20 ns decision phase was kept (10 ns gave a 10 % larger extracted
hysteresis). Two range checks per draw duplicate the "bisection ended at the interval's edge" check
and could go (2 of 30 transients, about 7 %); not changed in this round (no time to rerun). Even
with every transient of the Monte Carlo halved the extracted view's 32 draws would take about 290 s
on 2 cores: listing the cell within 4 minutes needs a decision of the flow (for example the
extracted view's Monte Carlo at release only, the schematic's in CI), which this cell does not
make on its own.
