# Sizing of qdiv

Written by `python -m covast.sizing.qdiv`; the model is in covast/sizing/qdiv.py.

- thresholds from cells/quant2b/statemap.json (four_threshold_map.thresholds): 1.698, 1.904, 2.110, 2.934 V
- derived ratio budget |mean| + 3 sigma <= 0.45% (design margin 15%)
- unit sky130_fd_pr__res_xhigh_po_5p73 W = 5.73 um, L = 10.2 um: 3.624 kohm, sigma 0.603%
- tap string N = 209, taps n = [102, 91, 82, 59] (T1..T4); layout rows of 24 units, 10 rows, 22 dummies (one at each end of every row, the last row filled up); 757.4 kohm
- reference string M = 29, VREF 20 units above RB: rho = 0.68966, VREF = 0.8276 V at VDD 1.2 V

| threshold | target (V) | ideal counts (V) | realized, switches (V) | distance | sigma (Pelgrom) | |mean|+3 sigma |
|---|---|---|---|---|---|---|
| T1 (n = 102) | 1.6980 | 1.6957 | 1.6979 | -0.006% | 0.086% | 0.298% |
| T2 (n = 91) | 1.9040 | 1.9007 | 1.9028 | -0.065% | 0.089% | 0.364% |
| T3 (n = 82) | 2.1100 | 2.1093 | 2.1113 | +0.064% | 0.091% | 0.370% |
| T4 (n = 59) | 2.9340 | 2.9316 | 2.9337 | -0.009% | 0.100% | 0.342% |

- largest tap Thevenin resistance 189.3 kohm; VREF's 22.5 kohm
- input switch MP pfet_g5v0d10v5 2 x 10.0 um / 0.5 um: R_on 3412 ohm at VIN 1.3 V, fs_m40 (0.45% of the string); nominal 1.3 V: 1591, 1.698 V: 792, 1.904 V: 647, 2.11 V: 554, 2.934 V: 378, 3 V: 378 ohm
- gate pull-up 4 x sky130_fd_pr__res_xhigh_po_0p35 L = 51.4 um: 1516 kohm; gate off time constant 41.8 ns
- pull-down MN nfet_g5v0d10v5 1 x 5.0 um / 0.5 um: GP at most 11.4 mV with EN = 1.1 V, VIN 3.0 V, slowest corner
- reference switch MR nfet_01v8 6 x 5.0 um / 0.15 um: 52 ohm nominal
- corner shift of the thresholds through the switches: at most 0.033%
- settling: string tau 212.93 ns, VREF tau 7.73 ns, gate 0.48 ns: 2196 ns to 0.1 mV -> t_clk = 2.90 us (1.3 x), t_en = 3.00 us, t_q = 10 us
- average VIN current 2207 nA at 3.0 V, 1765 nA at 2.4 V (on: 5.94 uA at 3.0 V); VDD 3425 nA
- largest tap at VIN 3.0 V: 1.463 V (the brief's bound rho x 1.3 x 3.0 / Vin_1 = 1.584 V) under 1.8 V / 1.1

Device figures per corner:

| corner | rho_p at 1.3 V (kohm um) | rho_n hv (kohm um) | rho_n 1.8 V (kohm um) | R unit (kohm) |
|---|---|---|---|---|
| ff_125 | 25.5 | 10.84 | 1.79 | 3.615 |
| ff_27 | 26.6 | 9.62 | 1.26 | 3.624 |
| ff_m40 | 29.0 | 8.89 | 0.93 | 3.623 |
| fs_125 | 36.3 | 9.81 | 1.70 | 3.615 |
| fs_27 | 45.4 | 8.40 | 1.42 | 3.624 |
| fs_m40 | 68.2 | 7.41 | 1.14 | 3.623 |
| sf_125 | 24.4 | 18.16 | 2.03 | 3.615 |
| sf_27 | 24.5 | 20.69 | 1.73 | 3.624 |
| sf_m40 | 25.4 | 28.83 | 1.41 | 3.623 |
| ss_125 | 33.5 | 15.20 | 2.12 | 3.615 |
| ss_27 | 38.9 | 15.31 | 1.81 | 3.624 |
| ss_m40 | 51.0 | 16.96 | 1.57 | 3.623 |
| tt_125 | 29.1 | 12.73 | 1.85 | 3.615 |
| tt_27 | 31.8 | 11.92 | 1.56 | 3.624 |
| tt_m40 | 37.4 | 11.81 | 1.26 | 3.623 |
