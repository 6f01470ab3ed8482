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

- `offset_mc` (`mc_tt_27`): 8 copies per deck, deck i seeded 1200 + i by `setseed` before the
  netlist is sourced (32 draws: decks 0-3; 200: decks 0-24); each draw's threshold by bisection
  (12 steps over +-20 mV, resolution 9.8 uV) after a preset that left OUTP low and after one that
  left it high; offset = their mean, hysteresis = half their difference. Each deck checks that
  +-20 mV decide 1 and 0 and that the last interval's ends decide 0 and 1 again.
- `decision`: VDD 1.1 V; 1, 10, 100 mV; OUTP rising and OUTN rising, the larger.
- `energy`: VDD 1.2 V, 10 mV, energy from the VDD source over two decisions of opposite sign / 2.
- `kickback`: each input behind 100 kOhm, phases of 400 ns (the input settles between edges),
  10 mV; peak |V(input) - V(source)| of both inputs.
- `function`: 10 mV alternating, VDD 1.1 V for four periods then 1.3 V; OUTP/OUTN sampled at the
  end of every decision and every reset phase.

One caveat on the seed rule: the specification's rule "draw i runs with seed 1200 + i" is applied
per deck (deck i has seed 1200 + i and holds 8 draws), as the brief's "many DUT copies in one
deck" asks; a one-draw-per-seed run would take 8 times the ngspice starts.

## Figures

All figures below are from commit 2dc7b82 (a clean clone of this branch, build folder of its own);
commands, in order: `python -m covast.sizing.clkcmp --check`; `python -m covast.sim.netlist --cell clkcmp`;
`python -m covast.layout.clkcmp`; `python -m covast.signoff.drc --cell clkcmp`; `python -m covast.signoff.ring --cell clkcmp`;
LVS as `covast.signoff.lvs.lvs('clkcmp', ports=[the seven ports])` (see "Flow" below);
`python -m covast.benches.clkcmp --view sch --corners tt_27,ss_m40,ff_125 --jobs 2 --mc ci` (42 s wall on 2 cores);
`python -m covast.benches.clkcmp --view sch --corners ci --jobs 2 --mc none` (the five-corner set, 18 s);
`python -m covast.signoff.pex --cell clkcmp --rc nominal,hrhc,lrlc`; `python -m covast.benches.clkcmp --view pex --corners tt_27,ss_m40,ff_125 --jobs 2 --mc none` (132 s);
`python -m covast.signoff.devices --cell clkcmp --view sch|pex ...`;
`python -m covast.benches.clkcmp --view sch --corners tt_27 --jobs 2 --mc release --cases offset_mc` (219 s).

Sign-off steps: DRC Magic full 0, KLayout mr 0 (feol, beol, offgrid), project front-end rules 0;
LVS: netgen match (20 devices, 14 nets), port order INP INN CLK OUTP OUTN VDD VSS, device counts
32 nFET / 12 pFET fingers on both sides; ring: closed, contacted p+ ring on VSS around all 9 device
regions; PEX R+C at nominal, hrhc, lrlc (1109 resistors each after reduction); device check:
kit devices only, no 1.8 V device over 1.8 V (largest terminal pair 1.775 V schematic, 1.759 V
extracted: the kickback case's input node at ff_125). Area: 51.0 x 25.9 um = 1320 um2.

Offset (mc_tt_27, schematic):

| draws | mean (mV) | sigma (mV) | |mean| + 3 sigma (mV) | hysteresis (uV) | budget (mV) |
|---|---|---|---|---|---|
| 32 (CI, decks 1200-1203) | -0.103 | 1.121 | 3.466 | +13.4 | 4 |
| 200 (release, decks 1200-1224) | +0.073 | 1.032 | 3.168 | +13.8 | 4 |

Sizing prediction (Pelgrom): sigma 0.977 mV, 3 sigma 2.93 mV. The extracted view's Monte Carlo did not
run: one deck of 8 copies of the R+C netlist did not finish within the 900 s hang guard (measured on
the earlier sizing, commit 49354bd), so the layout's own offset (mean) is not measured.

Per corner (decision at VDD 1.1 V; energy, kickback at 1.2 V; function at 1.1 and 1.3 V):

| view | corner | t_dec 1 mV (ns) | 10 mV | 100 mV | energy (fJ) | kickback (mV) | function level |
|---|---|---|---|---|---|---|---|
| sch | tt_27 | 3.75 | 3.00 | 2.48 | 445 | 823 | 1.0000 |
| sch | ss_m40 | 5.48 | 4.68 | 4.18 | 400 | 581 | 1.0000 |
| sch | ss_125 | 4.27 | 3.37 | 2.77 | 503 | 895 | 1.0000 |
| sch | ff_m40 | 3.20 | 2.62 | 2.16 | 407 | 753 | 1.0000 |
| sch | ff_125 | 2.99 | 2.38 | 1.94 | 529 | 970 | 1.0000 |
| pex | tt_27 | 5.99 | 4.23 | 3.40 | 549 | 794 | 1.0000 |
| pex | ss_m40 | 10.80 | 7.20 | 6.16 | 521 | 570 | 1.0000 |
| pex | ff_125 | 4.07 | 3.08 | 2.44 | 622 | 954 | 1.0000 |

Decision budget 20 ns at 1 mV: worst 5.48 ns (schematic, ss_m40), 10.8 ns (extracted, ss_m40).
Function: no wrong sample at any corner on either view (function_errors 0).

**Kickback is large.** Behind 100 kOhm with no capacitance of its own, an input moves by
0.4-0.5 V at the decision edge (down) and 0.6-1.0 V at the reset edge (up: XP/XN and the tail
rise under a floating gate). A one-off run of the kickback deck at VDD 1.3 V, ff_125 (schematic,
not part of the bench) gave a kick of 1.06 V and the input node at 1.86 V, over the 1.8 V of the
input devices. The divider (qdiv) must hold its taps and VREF with capacitance (MIM is allowed
there): the kick scales as the input's charge (about 0.1 pC) over the node's capacitance.
The decision edge's kick is common to both inputs when their impedances match; what differs
between a tap and VREF turns into an offset.

Independent model against the bench (`covast.sizing.clkcmp_model` of the commit after 2dc7b82, which
adds the extracted wiring capacitance, with the tolerances of spec/cells/clkcmp.yaml; each record's
figures compared by |bench - model| <= abs + rel |model|, run with a script outside the repository
because `python -m covast.independent --cell clkcmp` needs the flow's loader), bench / model:

- schematic: mc_tt_27 offset_sigma 1.147; mc_tt_27 offset_3sig 1.182; mc_tt_27 n_draws 1.000; tt_27 decision_time_1mv 1.201; tt_27 decision_time_10mv 1.058; tt_27 decision_time_100mv 0.936; tt_27 energy_per_decision 1.153; tt_27 kickback_peak 1.186; tt_27 function_level 1.000; ss_m40 decision_time_1mv 1.165; ss_m40 decision_time_10mv 1.088; ss_m40 decision_time_100mv 1.015; ss_m40 energy_per_decision 1.190; ss_m40 kickback_peak 1.041; ss_m40 function_level 1.000; ff_125 decision_time_1mv 1.291; ff_125 decision_time_10mv 1.143; ff_125 decision_time_100mv 1.022; ff_125 energy_per_decision 1.175; ff_125 kickback_peak 1.259; ff_125 function_level 1.000
- extracted: tt_27 decision_time_1mv 1.558 (outside); tt_27 decision_time_10mv 1.224; tt_27 decision_time_100mv 1.056; tt_27 energy_per_decision 1.090; tt_27 kickback_peak 1.249; tt_27 function_level 1.000; ss_m40 decision_time_1mv 1.767 (outside); ss_m40 decision_time_10mv 1.293; ss_m40 decision_time_100mv 1.161; ss_m40 energy_per_decision 1.109; ss_m40 kickback_peak 1.134; ss_m40 function_level 1.000; ff_125 decision_time_1mv 1.448; ff_125 decision_time_10mv 1.238; ff_125 decision_time_100mv 1.083; ff_125 energy_per_decision 1.125; ff_125 kickback_peak 1.330; ff_125 function_level 1.000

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

Shares no code with the bench. Offset: the sizing's Pelgrom fit and latch sensitivities.
Decision time: the tail current empties the tail node, XP/XN and both outputs down to the latch
inverter's threshold (charges from device test circuits), the regeneration tau = (C_O + C_X) /
(gm_n + gm_p) at the core's operating point with both outputs at 0.75 VDD and ln of the gain
still needed, and the SR latch's delay simulated on its own. Energy: the charges the reset
refills (the X/tail network emptied, one output, one SR output) times VDD. Kickback: a floating
pair gate while its source and drain make the decision edge's and the reset edge's swings.

Agreement and what the tolerances catch: the figures section and the `why` of each tolerance in
`spec/cells/clkcmp.yaml`. Bench / model on the schematic view 0.94-1.29 (offset sigma 1.15 on 32
draws, 1.06 on 200): with rel 0.35 (0.45 for the 1 mV decision time) every figure passes, a
doubled one fails everywhere and a halved one fails everywhere except the 1 mV decision time and
the extracted view's kickback at ff_125. On the extracted view the 1 mV decision time is 1.45-1.77
times the model's: outside its tolerance at tt_27 and ss_m40. The model's regeneration (time
constant 0.11-0.15 ns at its operating point) is faster than the transient's: from the 1 mV and
10 mV times, about 0.33 ns on the schematic and 0.76 ns on the extracted view at tt_27. The
likely missing piece is the SR latch's Miller feedback while the StrongARM outputs linger near
the NAND threshold (the hysteresis mechanism above), which a small-signal regeneration model does
not hold; not measured further.

## Planted faults (`tests/faults/clkcmp_*.patch`, `tests/test_clkcmp_faults.py`)

| fault | gate | caught by |
|---|---|---|
| latch nFET XLNP drawn at half width | lvs | netgen property error |
| XLNP's W 1.005 % off (5.94 um vs 6) | lvs | netgen property error |
| INP and INN swapped in the .subckt line (symbol's pin order) | lvs | the port-order check |
| met3 bar shorting the XP and XN tracks | lvs | netgen: netlists do not match |
| XRXP's drain cut off from XP | lvs | netgen: netlists do not match |
| met3 tracks 0.29 um apart | drc | KLayout m3.2 |

## Flow (what the flow's files need for this cell; not edited here)

- The specification loader must merge `spec/cells/clkcmp.yaml` into `cells` (the contract). Until
  then `make lvs CELL=clkcmp`, `python -m covast.sim.netlist --cell clkcmp --against-sizing`
  (`make sizing-check`), `make sim/pex CELL=clkcmp` and `python -m covast.independent --cell clkcmp`
  stop at "no cell 'clkcmp' in the specification". The tests here pass the port list themselves.
- `covast.sim.run` must hand kind: script benches to `covast.benches.clkcmp`; the Monte Carlo
  record's corner is `mc_tt_27`, and the independent driver must expect that record beside the
  corner set's.
- `tests/faults/faults.yaml` and `tests/test_faults.py` name ladder21 only; the six clkcmp faults
  run in `tests/test_clkcmp_faults.py` (each needs `CELL=clkcmp` in a generic runner).
- The brief's CI form (tt_27, ss_m40, ff_125 with 32 draws: 42 s here) is not a corner set of the
  specification; the cell's section says `corners: ci` (five corners: 18 s more without the
  Monte Carlo).
- The extracted view's Monte Carlo (R+C netlist, 8 copies a deck) runs past the 900 s hang guard
  per deck: a release-only run with a longer guard, or a C-only view for it, is the flow's choice.
- `.gitignore` ignores `/.venv/` (a folder); the worktrees' `.venv` is a link, so `git status`
  shows it and `covast.paths.git_commit()` records "uncommitted": the figures above were made in a
  clean clone.
