# Sizing of clkcmp

Written by `python -m covast.sizing.clkcmp`; the method is in covast/sizing/clkcmp.py. The
ngspice measurements are cached in sizing_measurements.json (`--check` reads them and never simulates).

## Mismatch (Monte Carlo, section tt_mm, 27 C)

200 pairs of diode-connected devices per geometry in one deck, seed 7, 1 uA per square.

| geometry | W x L (um) | sigma dVth (mV) | A = sigma sqrt(WL) (mV um) |
|---|---|---|---|
| pair2 (n) | 2 x 1 | 4.160 | 5.88 |
| pair4 (n) | 4 x 1 | 2.629 | 5.26 |
| pair8 (n) | 8 x 1 | 1.758 | 4.97 |
| pair16 (n) | 16 x 1 | 1.231 | 4.92 |
| pair32 (n) | 32 x 1 | 0.858 | 4.85 |
| pair64 (n) | 64 x 1 | 0.555 | 4.44 |
| latn (n) | 6 x 0.15 | 7.279 | 6.91 |
| latp (p) | 4 x 0.15 | 8.291 | 6.42 |

Pelgrom fit of the pair at L = 1 um: A = 4.778 mV um.

## Offset

Target: 3 sigma <= 4 mV / (1 + 0.35) = 2.96 mV (sigma 0.988 mV).

| pair finger (um) | G latch n | G latch p | sigma pair (mV) | latch n (mV) | latch p (mV) | sigma total (mV) | 3 sigma (mV) | hysteresis (uV) |
|---|---|---|---|---|---|---|---|---|
| 3 | 0.1146 | 0.0004 | 0.975 | 0.834 | 0.003 | 1.284 | 3.851 | +34.8 |
| 3.25 | 0.1091 | 0.0004 | 0.937 | 0.794 | 0.003 | 1.228 | 3.685 | +31.1 |
| 3.5 | 0.1046 | 0.0002 | 0.903 | 0.761 | 0.002 | 1.181 | 3.543 | +27.5 |
| 3.75 | 0.1002 | 0.0002 | 0.872 | 0.729 | 0.002 | 1.137 | 3.411 | +23.8 |
| 4 | 0.0967 | 0.0002 | 0.845 | 0.704 | 0.002 | 1.099 | 3.298 | +23.8 |
| 4.25 | 0.0932 | 0.0002 | 0.819 | 0.678 | 0.002 | 1.064 | 3.191 | +20.1 |
| 4.5 | 0.0903 | 0.0002 | 0.796 | 0.657 | 0.002 | 1.032 | 3.097 | +20.1 |
| 4.75 | 0.0875 | 0.0002 | 0.775 | 0.637 | 0.002 | 1.003 | 3.010 | +16.5 |
| 5 | 0.0851 | 0.0000 | 0.756 | 0.620 | 0.000 | 0.977 | 2.932 | +16.5 |

Chosen: pair 8 x 5 um / 1 um per side (W L = 40 um2), predicted sigma 0.977 mV, 3 sigma 2.932 mV; the symmetric schematic's own offset -0.0 uV (mean of the thresholds from both states of the SR latch; half their difference, the hysteresis, +16.5 uV; bisection resolution 3.7 uV). G: the input offset shift per volt of gate offset on one latch device.

## Decision time, energy, kickback

- decision time at ss_m40, VDD 1.1 V, Vcm 0.8 V, 1 mV: 4.59 ns (target 13.3 ns = budget 20 ns / (1 + 0.5))
- energy per decision from VDD at tt_27, 1.2 V: 309.5 fJ
- kickback at tt_27 behind 100 kOhm: peak 430.4 mV; estimate: channel charge Cox W L (Vcm - Vth) = 116.5 fC over C_in ~ Cox W L = 333.0 fF; recovery R C_in = 33.3 ns, to 1 % of the offset budget in 309 ns (half the quantizer period 5 us)

## Devices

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
