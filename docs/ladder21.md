# The 2:1 ladder cell (`ladder21`), small form

The ladder balances the middle node of the two stacked 1.2 V domains
(statement of work, Milestone 1: "a reconfigurable 2:1 ladder that balances the
middle node"). This small form is not yet reconfigurable; it is the first cell to
go through the whole sign-off spine.

## Terminals (port order, fixed)

| # | port | domain | meaning |
|---|------|--------|---------|
| 1 | VTOP | - | top of the stack (2.4 V with direct connection) |
| 2 | VMID | - | middle node: ground of the upper domain, supply of the lower |
| 3 | VSS  | - | bottom of the stack, substrate |
| 4 | P1U  | upper (VMID..VTOP) | phase 1, active high |
| 5 | P2U  | upper (VMID..VTOP) | phase 2, active high |
| 6 | P1L  | lower (VSS..VMID) | phase 1, active high |
| 7 | P2L  | lower (VSS..VMID) | phase 2, active high |

P1 and P2 do not overlap (dead time between them). Level shifting comes later:
the bench drives each domain's phases from sources referenced to that domain.

## Circuit

Two flying capacitors, A and B, work in antiphase (interleaved), so the middle
node receives charge in both phases.

| device | kind | drain | gate | source | body | on in |
|--------|------|-------|------|--------|------|-------|
| S1A | pfet_01v8 | TA | G1UB | VTOP | VTOP | P1 |
| S1B | pfet_01v8 | TB | G2UB | VTOP | VTOP | P2 |
| S3A | nfet_01v8 (deep n-well, p-well at VMID) | TA | G2U | VMID | VMID | P2 |
| S3B | nfet_01v8 (deep n-well, p-well at VMID) | TB | G1U | VMID | VMID | P1 |
| S2A | pfet_01v8 | BA | G1LB | VMID | VMID | P1 |
| S2B | pfet_01v8 | BB | G2LB | VMID | VMID | P2 |
| S4A | nfet_01v8 | BA | G2L | VSS | VSS | P2 |
| S4B | nfet_01v8 | BB | G1L | VSS | VSS | P1 |

- CFA between TA (top plate) and BA; CFB between TB and BB: cap_mim_m3_1 unit arrays.
- CDU between VTOP and VMID, CDL between VMID and VSS: domain decoupling, cap_mim_m3_1.
- Drivers: each phase input goes through two inverters in its own domain:
  P1U -> G1UB -> G1U, P2U -> G2UB -> G2U (supply VTOP, ground VMID; their nMOS sit
  in the deep n-well with the p-well at VMID), P1L -> G1LB -> G1L,
  P2L -> G2LB -> G2L (supply VMID, ground VSS).

Why the deep n-well: S3 and the upper drivers' nMOS have their source at VMID
(1.2 V). With the body on the substrate (VSS) their drain-to-body junction would see
up to 2.4 V, more than a 1.8 V device may see, and the body effect would weaken
them. In the isolated p-well the body sits at VMID and no terminal pair of any
1.8 V device spans more than one domain.

Sizes come from the sizing code (`covast/sizing/ladder21.py`), which writes
`cells/ladder21/sizing.json`. The schematic and the layout script both follow
that file; a test holds them equal.

## Bench conditions

The specification file's cell section holds them: VTOP held at 2.4 V by an ideal
source (direct connection), two 200 uA loads with the imbalance cases 0, +-10 % and
+-30 % ("x% imbalance means one load at 200 uA and the other at (1-x)*200 uA, each way
round"), 1 nF of decoupling across each load domain (a bench element standing for a
microcontroller domain's own decoupling; a well-decoupled middle node is the worst
case for the ladder's mean deviation), phases at the sizing's switching frequency with
its dead time. The schematic runs at the CI corners; the extracted view runs each
corner on the netlist extracted at the RC corner the specification pairs with it (ss
with hrhc, ff with lrlc, the others nominal).

## The middle node's bottom-plate offset

Each flying capacitor's bottom plate (met3 over the substrate) sits at VMID in one phase and
at VSS in the other, so its ground capacitance C_bp is charged from VMID and emptied into VSS
every cycle: a load on the lower domain of I_bp = 2 C_bp V f, taken as a charge packet at each
switching instant. The ladder returns such packets through its charge-multiplier resistance
only, so on the extracted view the middle node sits I_bp R_SSL = C_bp V / (2 C_tot) low at every
imbalance, whatever the switch resistance (the exact periodic solution of the network agrees
within 1 %; I_bp R_out would overstate it by R_out / R_SSL). The top plates' smaller ground
capacitance pulls the other way. The schematic's MIM devices have no bottom-plate capacitance,
so the schematic view has no offset.

The sizing code (`covast/sizing/ladder21.py`) holds it: with alpha_off, the kit's high-C met3
area capacitance over each unit's share of the array divided by the unit's MIM capacitance,
the offset is -alpha_off V / 4 = -2.58 mV, and the constraint at the worst corner is
I_mid R_out + alpha_off V / 4 <= share / (1 + margin). Without it the 15 % design margin was
used up on the extracted view at ss_m40, fs_m40 and ss_27. The extraction at the sizing of
2ab1aeb gave -2.01 mV at tt_27 and -2.61 mV at ss_m40 (high RC) at zero imbalance (`make sim
pex`, CI corners, work tree of 2ab1aeb). Adding the offset changed the chosen sizing: 47 units
per flying capacitor (was 40), pFET switches 16 x 5 um (was 14 x 5 um), INV1P 3.15 um (was
2.77 um).

## Independent model of every figure

`python -m covast.independent --cell ladder21 --view sch|pex` (run by `make sim` and `make pex`
after the bench) predicts every figure of every bench record with a second computation that
shares no code with the bench or its measures (`covast/sizing/ladder21_model.py`) and fails
when one is outside its tolerance or cannot be predicted. It writes
`build/ladder21/<view>/independent.json` (bench value, prediction and tolerance per figure).

The model is the ladder's switched network, linear between switching instants, solved
exactly: each interval's state equation is advanced with a matrix exponential, the fixed point
of the period map is the periodic steady state, and the waveform is sampled 400 times per
interval (exact at each sample) for the least and greatest values; means and the charge drawn
from VTOP are exact integrals. Its elements:

- switches: the on-conductance of each switch at its drawn size, measured with ngspice at the
  corner at gate drives of 1.1, 1.2 and 1.3 V and taken at the domain's mean voltage; off, the
  off-current at one domain across it; each switch's drain capacitance (its drain charge over
  a 1.2 V swing, gate at its source) to its source rail;
- wiring (extracted view): the extraction's wire resistance in each switch's current path, in
  series with its channel whenever it is on. From the reduced R+C netlist of the RC corner
  (the one the bench runs on), per switch: the DC resistance from its rail's port (the node
  VTOP, VMID or VSS, where the bench holds the rail) to the switch's source terminals, plus the
  DC resistance from its drain terminals to the terminals of its flying capacitor's units on
  that plate (the plate's spreading resistance to the units). Each is a nodal solve of that
  one net's resistor network, written in the model (it calls neither the reduction nor the
  bench), with each group of terminals joined into one node: a switch's fingers are the
  netlist's FETs of its type between its drain net and its rail, and their widths must add up
  to the sizing file's; a plate's units are the MIM capacitors between its two plates, as many
  as the sizing file's count. Joining the terminals leaves out how the current spreads over
  the fingers and units: a solve with each finger's channel in the network (at tt_27's
  on-resistance at 1.2 V) moved each sum by less than 1.5 ohm. A netlist whose resistors
  contradict its report's mode (R+C or C only), or whose wiring cannot be read (a switch's
  width or a plate's units not the sizing file's, a path not joined, a line not understood),
  is not predicted, and the comparison fails. A C-only extraction has no wiring (zero);
- timing: each switch conducts from its phase's start to its end (the phase inputs' 50 %
  points, dead time as the sizing file gives it), each edge delayed by its driver: the pFET
  switches by one inverter, the nFET switches by two, as measured on one driver chain with its
  switch gates as load;
- capacitors: the flying capacitors (count x the kit's MIM unit), the load decoupling and CDU
  or CDL per domain; on the extracted view every capacitor the extraction reports between
  TA, BA, TB, BB, VMID, VTOP and VSS (at the RC corner the specification pairs with the
  process);
- currents: the loads (the specification's currents of the case); each domain's two driver
  chains as their measured mean supply current, plus on the extracted view the extraction's
  capacitance of the gate nets switched every cycle;
- efficiency as the bench defines it: load power over VTOP's power plus the phase inputs'.

Tolerances (the specification's `cells.ladder21.independent`; each compares |bench - predicted|
with abs + rel x |predicted| of the compared quantity):

| figure | compared as | abs | rel | why |
|---|---|---|---|---|
| dev_mid | itself, sign kept | 0.15 mV | 2 % | largest difference seen 0.27 mV at 16.8 mV (R+C extracted view), 0.21 mV at 18 mV on the earlier C-only view |
| v_upper_mean, v_lower_mean | distance from 1.2 V | 0.15 mV | 2 % | the same quantity as dev_mid |
| v_*_min, v_*_max | excursion from the domain's mean | 0.12 mV | 10 % | a least value reported as the greatest fails whatever the absolute accuracy; largest difference 0.093 mV (C-only extracted view), 0.074 mV (R+C), both at zero imbalance, ss_m40 |
| ripple_*_hpp | itself | 0.06 mV | 10 % | largest difference 0.043 mV (C-only extracted view), 0.035 mV (R+C), both at zero imbalance, ss_m40 |
| eff_ladder | itself | 0.008 | 0 | the model's loss is 10-20 % under the bench's; the smallest loss is 0.017, so a doubled loss is off by 0.017 or more, a halved one by 0.008 or more |

A factor of 2 on a compared quantity q is caught wherever |q| > abs / (1 - rel): every level
and efficiency, dev_mid beyond 0.15 mV, ripple beyond 0.067 mV (every case with imbalance),
excursions beyond 0.133 mV (30 % imbalance, and the larger excursion at 10 %). dev_mid with its
sign swapped fails wherever |dev_mid| > 0.15 mV; least and greatest swapped fail wherever the
domain's peak-to-peak exceeds 0.12 mV plus a tenth of the larger excursion (every case with
imbalance, and zero imbalance on the extracted view at tt and ss). `tests/test_independent.py` plants each on a copy of the bench's output of a sign-off
(stored in `tests/cases/independent`).

Agreement on the R+C extracted view (`make sim pex BUILD=... JOBS=2` on a work tree of 6207a84
whose only change was this model, at the committed sizing: 47 units per flying capacitor, 16
pFET fingers; CI corners, 25 records per view; worst difference bench minus prediction, and
the largest share of its tolerance): schematic view dev_mid +0.024 mV (6 %), excursions 0.017
mV (11 %), ripple 0.008 mV (9 %), efficiency -0.0030 (38 %); extracted view dev_mid +0.27 mV
at -16.8 mV (ss_m40, -30 %; the largest share is 57 %, +0.17 mV at ss_m40, -10 %), excursions
0.074 mV (61 %), ripple 0.035 mV (50 %), efficiency -0.0047 (59 %). The same run without the
wiring (the model as it was written for the C-only view) puts dev_mid and the domain means up
to 0.80 mV off and fails at ss_m40 and ss_125 (+10 %, +30 % and -30 % imbalance; up to 225 %
of the tolerance, at ss_125, +30 %); `tests/test_independent.py` holds both. No tolerance was changed.
The wiring of each switch's path at that run (ohm, port to source terminals + drain terminals
to the plate's units; the channel at 1.2 V for comparison: about 95 ohm for the pFET switches
and 73 ohm for the nFET switches at tt_27, 145 and 71 ohm at ss_m40):

| switch | nominal (tt_27) | hrhc (ss_m40, ss_125) | lrlc (ff_m40, ff_125) |
|---|---|---|---|
| S1A | 10.41 + 8.39 = 18.81 | 16.24 + 11.74 = 27.98 | 6.47 + 5.43 = 11.91 |
| S1B | 9.46 + 7.47 = 16.93 | 15.14 + 10.63 = 25.77 | 5.67 + 4.69 = 10.36 |
| S2A | 11.22 + 8.48 = 19.70 | 17.19 + 11.72 = 28.91 | 7.12 + 5.57 = 12.70 |
| S2B | 10.16 + 6.83 = 16.99 | 15.97 + 9.74 = 25.72 | 6.24 + 4.24 = 10.48 |
| S3A | 17.54 + 10.99 = 28.53 | 26.17 + 16.39 = 42.56 | 10.88 + 6.49 = 17.37 |
| S3B | 16.49 + 9.95 = 26.44 | 24.95 + 15.15 = 40.10 | 9.99 + 5.65 = 15.65 |
| S4A | 16.50 + 11.07 = 27.57 | 24.94 + 16.37 = 41.31 | 10.02 + 6.63 = 16.65 |
| S4B | 15.71 + 9.41 = 25.12 | 24.02 + 14.38 = 38.41 | 9.36 + 5.29 = 14.64 |

Earlier, on the C-only extracted view (no wiring in the view or the model): agreement
(`make sim pex BUILD=... JOBS=2`, CI corners, 25 records per view; worst difference
bench minus prediction), at the sizing of 2ab1aeb (40 units per flying capacitor, 14 pFET
fingers): schematic view dev_mid +0.05 mV, excursions 0.02 mV, ripple 0.007 mV, efficiency
-0.0028; extracted view dev_mid +0.21 mV, excursions 0.074 mV, ripple 0.034 mV, efficiency
-0.0044. At an intermediate sizing with the offset (48 units, 17 pFET fingers; the schematic
regenerated from it in a scratch copy, not committed): schematic view dev_mid +0.03 mV,
excursions 0.017 mV, ripple 0.007 mV, efficiency -0.0031; extracted view dev_mid +0.18 mV,
excursions 0.093 mV, ripple 0.043 mV, efficiency -0.0049. At the committed sizing (47 units,
16 fingers; commit 224f572, schematic regenerated from it in a scratch copy, not committed):
schematic view dev_mid +0.03 mV, excursions 0.015 mV, ripple 0.006 mV, efficiency -0.0030;
extracted view dev_mid +0.19 mV, excursions 0.089 mV, ripple 0.041 mV, efficiency -0.0048. That
run's specification gate passed on both views: worst |dev_mid| 13.40 mV on the schematic and
15.71 mV on the extracted view (ss_m40, -30 %), inside the 20 mV share with more than the 15 %
design margin; the release corners (fs_m40, ss_27 among them) were not run. The model's efficiency is the higher at every
record (its loss about 1.2 uW under the bench's on the schematic view, up to 1.7 uW on the
extracted view). It leaves out the charge the switches' channels exchange with a switching node
while it swings, and conduction while two switches on one node are both partly on; which of
them makes the difference was not measured. The extracted view's zero-imbalance ripple
is under-predicted: its spikes at the switching instants follow the switches' gate edges
(about 2 ns at ss_m40), which the model follows only through the drivers' 50 % delays.

## Design record

Each attempt, its figures and the run that made them. Figures in mV are the middle
node's deviation from VTOP/2 (dev_mid); the gate holds |dev_mid| within the ladder's
share (20 mV, a derived budget of the 1.1-1.3 V window, not a specification limit) and
each domain within 1.1-1.3 V.

Attempt 1 (sizing code as committed in 8bb57f0, unchanged since): f_sw 10 MHz, dead
time 2 ns, flying capacitors 2 x 40 units of 25 x 25 um (101.2 pF in all), pFET
switches 70 um (14 x 5 um), nFET switches 20 um (4 x 5 um), decoupling 2 x 4 units,
drivers of two inverters per phase and domain. Predicted R_out 281.9 ohm at fs_m40,
deviation 16.9 mV at 30 % imbalance (closed form, infinite middle-node decoupling;
`python -m covast.sizing.ladder21` at 8bb57f0, cells/ladder21/sizing_report.md).

- Schematic, CI corners, bench without load decoupling (`python -m covast.sim.run
  --cell ladder21 --view sch --corners ci`, work tree of 4583755): worst |dev_mid|
  11.08 mV (ss_m40, +-30 %), ripple up to 17.0 mV half peak-to-peak (over the 15 mV
  ripple share; ripple is a stretch row), domains 1.168-1.232 V. The small middle-node
  capacitance shares the charge packets and lowers the mean deviation, which is why the
  bench now carries each domain's own decoupling.
- Schematic with 1 nF per load domain, CI corners (work tree of 51f04b5): worst
  |dev_mid| 15.59 mV (ss_m40), ripple 0.38 mV, domains 1.184-1.216 V, ladder
  efficiency at 10 % imbalance 0.969 at worst (ff_125). Release set (15 corners, same
  bench, `--corners release`): worst |dev_mid| 15.88 mV at fs_m40 (the sizing's worst
  corner), all 75 runs inside the window.
- Sign-off (`make signoff JOBS=3` at 7f0ef0f; the committed datasheet
  committed datasheet "ladder21: datasheet" of that run holds every figure and run): extracted view (C only, MIM
  plate overlap removed, corner-RC pairs) worst |dev_mid| 17.89 mV (ss_m40 on hrhc),
  domains 1.182-1.218 V, ladder efficiency 0.935 at 10 % and 0.927 at 30 % imbalance at
  worst (ss_125 on hrhc); schematic view as above. At zero imbalance the extracted middle
  node sits low by 1.67 mV (ff_m40 and ff_125 on lrlc), 2.01 mV (tt_27, nominal) and
  2.61-2.65 mV (ss_m40, ss_125 on hrhc), where the schematic sits at 0.00 mV (same run,
  the datasheet's per-run table): the flying capacitors' bottom plates (met3 over
  substrate, about 0.4 pF each) are charged from VMID every cycle. The release set on the extracted view
  (`make pex CORNERS=release`, work tree of 34ad845, outside CI) also passes: worst
  |dev_mid| 17.89 mV.
- The planted fault "one flying capacitor halved" (CFA at 20 units) gives 20.32 mV at
  ss_m40 on the schematic: out of the 20 mV share, so the specification gate fails it.
  It is caught by 0.32 mV at one corner: the design keeps the sizing code's 15 % margin
  and was not made weaker for the fault's sake.

Layout (`make signoff JOBS=3` at 7f0ef0f, the committed datasheet's gate table):
361.6 x 210.8 um (0.076 mm2, 72 % of it MIM); both DRC decks report 0; LVS matches
with the schematic's port order.

Attempt 2 (sizing code with the middle node's bottom-plate offset, commit 9eb2167; the
schematic drawn by hand and the extracted view R+C, reduced exactly, since 6207a84):
f_sw 10 MHz, dead time 2 ns, flying capacitors 2 x 47 units of 25 x 25 um, pFET switches
80 um (16 x 5 um), nFET switches 20 um (4 x 5 um), INV1P 3.15 um, the rest as attempt 1.
The driver pFET of 3.15 um first left via1 on the inverter's output jumper with 0.070 um
of met1 and met2 along the jumper (via.5a, m2.5: 12 KLayout errors); the via1 placement
on a jumper now keeps the one-direction enclosures along it (`make drc` clean since).

- Sign-off (`make signoff JOBS=6` at b2998b5; the committed datasheet
  committed datasheet "ladder21: datasheet" holds every figure, its independent prediction and its run):
  schematic view worst |dev_mid| 13.40 mV (ss_m40, +30 %), domains 1.1862-1.2138 V,
  ladder efficiency at 10 % imbalance 0.9662 at worst (ff_125); extracted view (R+C,
  3,120-3,134 resistors after the reduction of 15,874) worst |dev_mid| 16.54 mV (ss_m40 on
  hrhc, -30 %; 3.46 mV inside the 20 mV share), domains 1.1830-1.2170 V, ladder efficiency
  0.9283 at 10 % and 0.9189 at 30 % imbalance at worst (ss_125 on hrhc). At zero imbalance
  the extracted middle node sits low by 1.66 mV (ff, lrlc), 2.00 mV (tt_27) and
  2.56-2.61 mV (ss, hrhc); the sizing code's offset term is -2.58 mV. Area 0.0872 mm2.
  Every figure agrees with the independent model within its tolerance on both views.
- The planted fault "one flying capacitor halved" (CFA at 23 of its 47 units, in the
  schematic and the layout) is judged on the extracted view at ss_m40: the model predicts
  about -20.9 mV at -30 % there, outside the 20 mV share, and `tests/test_faults.py` holds
  that `make pex CORNERS=ss_m40` fails with ladder_share at ss_m40/imb_m30 (that test
  passed twice on work trees of this sizing before b2998b5, once alone and once with the
  whole fault list; the value the gate failed with was not kept). On the schematic the same fault stays inside the share (about
  17.5-17.8 mV by the model), which is why it is judged on the extracted view; the design
  was not made weaker for the fault's sake.
- Not run: the release corners on either view at this sizing (CI runs the ci set; the
  sizing code holds its margin at the worst of the release set by its own model).
