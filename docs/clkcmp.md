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
- **A strong NAND pull-down, a small NAND pull-up** (NANDN 8 um, NANDP 0.42 um). While the
  StrongARM outputs sit at mid-level during a slow decision, the NAND whose other input is high
  acts as an inverter and its Miller feedback slows the falling output: the comparator keeps its
  last decision. Measured hysteresis (half the difference of the thresholds after OUTP low and
  after OUTP high) at ss_m40, 1.1 V: 1.7 mV with 1 um / 1 um NAND devices, 2.9 mV with
  0.42 / 0.42 um, 0.6 mV with 4 / 0.42 um, 0.3 mV with 8 / 0.42 um; at tt_27 it is 5-13 uV.
  The price is a slow SR latch (the 0.42 um pFET charges OUTP and the big stack node NM): most of
  the decision time below is the SR latch's.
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
   by bisection (14 steps over +-30 mV, both SR-latch states, tt_27, 1.2 V, 0.8 V): G_n = 0.0835,
   G_p < 0.0001 at the chosen size. Input-referred: 0.61 mV (latch nFETs), under 0.001 mV (pFETs).
3. **Pair size.** The smallest finger width (0.25 um grid, 8 fingers per side at 1 um) with
   3 sqrt(sigma_pair^2 + (G_n s_n)^2 + (G_p s_p)^2) <= 4 mV / 1.35 = 2.96 mV (design margin 35 %: it
   also covers a 32-draw estimate): 4.75 um, W = 38 um per side, W L = 38 um2; predicted sigma
   0.985 mV (pair 0.775, latch nFETs 0.608), 3 sigma 2.955 mV.
4. **Decision time** at ss_m40, 1.1 V, 0.8 V, 1 mV (OUTP rising): 7.18 ns, within 20 ns / 1.5.
5. **Kickback** (each input behind 100 kOhm): estimated channel charge Cox W L (Vcm - Vth) = 111 fC
   on about 316 fF of gate; recovery R C_in = 32 ns, to 1 % of the offset budget in 0.3 us, within
   half the quantizer period (5 us).
6. **Energy** at tt_27, 1.2 V: 273 fJ per decision (the sizing's own transient; the bench's
   figure below also counts its output loads and both signs).

| class | model | L (um) | finger W (um) | nf | total W (um) |
|---|---|---|---|---|---|
| TAIL | nfet_01v8 | 0.5 | 2 | 2 | 4 |
| PAIR | nfet_01v8 | 1 | 4.75 | 8 | 38 |
| DUM | nfet_01v8 | 1 | 4.75 | 2 | 9.5 |
| LATN | nfet_01v8 | 0.15 | 3 | 2 | 6 |
| LATP | pfet_01v8 | 0.15 | 2 | 2 | 4 |
| RSTO | pfet_01v8 | 0.15 | 1 | 1 | 1 |
| RSTI | pfet_01v8 | 0.15 | 1 | 1 | 1 |
| NANDN | nfet_01v8 | 0.15 | 4 | 2 | 8 |
| NANDP | pfet_01v8 | 0.15 | 0.42 | 1 | 0.42 |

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

FIGURES_PLACEHOLDER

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

Agreement and what the tolerances catch: see the figures table above and the `why` of each
tolerance in `spec/cells/clkcmp.yaml`. The model falls short of the bench by 4-35 %; with
rel = 0.40 a doubled figure fails everywhere, a halved one only where the shortfall is under
20 % (energy, offset sigma, decision times at 100 mV, kickback at tt_27 and ss_m40). The
decision time at 1 mV and 10 mV halved is not caught: the regeneration's time constant at the
operating point (about 0.11 ns at tt_27) is shorter than the transient's (about 0.4 ns).

## Planted faults (`tests/faults/clkcmp_*.patch`, `tests/test_clkcmp_faults.py`)

| fault | gate | caught by |
|---|---|---|
| latch nFET XLNP drawn at half width | lvs | netgen property error |
| XLNP's W 1.005 % off (5.94 um vs 6) | lvs | netgen property error |
| INP and INN swapped in the .subckt line (symbol's pin order) | lvs | the port-order check |
| met3 bar shorting the XP and XN tracks | lvs | netgen: netlists do not match |
| XRXP's drain cut off from XP | lvs | netgen: netlists do not match |
| met3 tracks 0.29 um apart | drc | KLayout m3.2 |
