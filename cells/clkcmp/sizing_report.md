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
| 3 | 0.1066 | 0.0004 | 0.975 | 0.776 | 0.003 | 1.246 | 3.739 | -1.8 |
| 3.25 | 0.1020 | 0.0002 | 0.937 | 0.742 | 0.002 | 1.196 | 3.587 | -1.8 |
| 3.5 | 0.0978 | 0.0002 | 0.903 | 0.712 | 0.002 | 1.150 | 3.449 | -1.8 |
| 3.75 | 0.0943 | 0.0002 | 0.872 | 0.686 | 0.002 | 1.110 | 3.330 | -1.8 |
| 4 | 0.0912 | 0.0002 | 0.845 | 0.664 | 0.002 | 1.074 | 3.223 | -1.8 |
| 4.25 | 0.0883 | 0.0002 | 0.819 | 0.642 | 0.002 | 1.041 | 3.124 | -1.8 |
| 4.5 | 0.0857 | 0.0000 | 0.796 | 0.624 | 0.000 | 1.012 | 3.035 | -1.8 |
| 4.75 | 0.0835 | 0.0000 | 0.775 | 0.608 | 0.000 | 0.985 | 2.955 | -1.8 |

Chosen: pair 8 x 4.75 um / 1 um per side (W L = 38 um2), predicted sigma 0.985 mV, 3 sigma 2.955 mV; the symmetric schematic's own offset 0.0 uV (mean of the thresholds from both states of the SR latch; half their difference, the hysteresis, -1.8 uV; bisection resolution 3.7 uV). G: the input offset shift per volt of gate offset on one latch device.

## Decision time, energy, kickback

- decision time at ss_m40, VDD 1.1 V, Vcm 0.8 V, 1 mV: 7.18 ns (target 13.3 ns = budget 20 ns / (1 + 0.5))
- energy per decision from VDD at tt_27, 1.2 V: 272.6 fJ
- kickback at tt_27 behind 100 kOhm: peak 453.0 mV; estimate: channel charge Cox W L (Vcm - Vth) = 110.7 fC over C_in ~ Cox W L = 316.3 fF; recovery R C_in = 31.6 ns, to 1 % of the offset budget in 295 ns (half the quantizer period 5 us)

## Devices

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
