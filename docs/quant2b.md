# The 2-bit quantizer (`quant2b`)

The quantizer of Milestone 1 ("a 2-bit quantizer made of four clocked comparators on a
duty-cycled divider"): one divider (cell `qdiv`) and four clocked comparators (cell `clkcmp`) in
the lower domain (VDD = VMID, VSS). Row 5 of the binding table is its figure: "Quantizer
threshold error is at most 25 mV (3 sigma, Monte Carlo, divider and comparator together)".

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
transient by a successive-approximation loop in the stimulus: period 0 is a warm-up; period
p = 1 + 4 m + i applies threshold i's m-th test value x_m. After the decision the stimulus holds
Di on a bit node (sample-and-hold on a capacitor while EN is low) and the next value is
x_{m+1} = x_m - H / 2^(m+1) if Di = 1, + H / 2^(m+1) if Di = 0.

- bracket: the designed threshold (the divider sizing's realized threshold at VDD 1.2 V) +- H,
  H = 40 mV; 10 steps; the found value is the middle of the last bracket, within
  H / 2^10 = 0.039 mV of the comparator's switching point (bracket width 0.078 mV).
- the decisions are read back by the bench module from the waveforms (VIN at each CLK rising
  edge, each Di in the sampling window); the bisection is replayed in Python and must agree with
  the value ngspice reports (within 1 uV) and with the VIN applied at every test. A threshold
  whose ten decisions are alike lies outside the bracket: the run fails. A D that is not within
  10 % of a rail when read fails the run.
- error = found - designed; the designed thresholds are 1.6981, 2.1081, 2.4280, 2.5238 V
  (qdiv's sizing at the commit of this note).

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

A different method: a rising VIN staircase of 0.25 mV per period over the designed threshold
+- 4 mV, one decision per period, one transient per threshold; thr_i_ramp = the first VIN where
Di is 1, minus half a step (Di must be 0 before and 1 from there on). It approaches each
threshold from below, where the bisection comes from both sides: a comparator hysteresis
shows as a difference.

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

The divider's 294 res_xhigh_po instances dominate: the kit's model evaluates each body
resistance as an expression of its voltages (voltage and substrate coefficients). Measured on
the divider alone for three periods: 7.1 s, of which 5.2 s loading those expressions
(1,422 Newton iterations); the same netlist with plain resistors in their place (a measurement
only) took 0.06 s. One bisection transient (41 periods) of the quantizer takes about 260 s of
one core; see "Figures" for what each run cost.

## Independent checks (`covast/sizing/quant2b_model.py`)

- thresholds: the divider sizing's realized threshold times (1 + its predicted shift at the
  corner), plus the comparator's mean offset times thr / VREF;
- Monte Carlo sigma of each threshold: sqrt((divider ratio sigma x thr)^2 + (comparator offset
  sigma x thr / VREF)^2), both from the blocks' Pelgrom estimates (qdiv `threshold_sigma_rel`,
  clkcmp `offset_sigma_v`);
- ramp against the bench's bisection at the same corner (resolution of the ramp plus a little);
- no wrong code.

Tolerances and why each catches a factor of 2 are in the specification's section.

## Findings

See "Figures" below.
