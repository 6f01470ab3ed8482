# Sizing of qdiv

Written by `python -m covast.sizing.qdiv`; the model is in covast/sizing/qdiv.py.

- thresholds from cells/quant2b/statemap.json (four_threshold_map.thresholds): 1.698, 2.110, 2.430, 2.522 V
- derived ratio budget |mean| + 3 sigma <= 0.45% (design margin 15%)
- unit sky130_fd_pr__res_xhigh_po_5p73 W = 5.73 um, L = 10.2 um: 3.624 kohm, sigma 0.603%
- tap string N = 230, taps n = [113, 91, 79, 76] (T1..T4); layout rows of 27 units, 10 rows, 24 dummies (one at each end of every row, the last row filled up); 833.5 kohm
- reference string M = 36, VREF 25 units above RB: rho = 0.69444, VREF = 0.8333 V at VDD 1.2 V

| threshold | target (V) | ideal counts (V) | realized, switches (V) | distance | sigma (Pelgrom) | |mean|+3 sigma |
|---|---|---|---|---|---|---|
| T1 (n = 113) | 1.6980 | 1.6962 | 1.6981 | +0.008% | 0.078% | 0.272% |
| T2 (n = 91) | 2.1100 | 2.1062 | 2.1081 | -0.091% | 0.083% | 0.370% |
| T3 (n = 79) | 2.4300 | 2.4262 | 2.4280 | -0.082% | 0.086% | 0.371% |
| T4 (n = 76) | 2.5220 | 2.5219 | 2.5238 | +0.071% | 0.087% | 0.364% |

- largest tap Thevenin resistance 208.4 kohm; VREF's 27.7 kohm
- input switch MP pfet_g5v0d10v5 2 x 10.0 um / 0.5 um: R_on 3412 ohm at VIN 1.3 V, fs_m40 (0.41% of the string); nominal 1.3 V: 1591, 1.698 V: 792, 2.11 V: 554, 2.43 V: 462, 2.522 V: 443, 3 V: 443 ohm
- gate pull-up 4 x sky130_fd_pr__res_xhigh_po_0p35 L = 56.6 um: 1669 kohm; gate off time constant 46.0 ns
- pull-down MN nfet_g5v0d10v5 1 x 5.0 um / 0.5 um: GP at most 10.3 mV with EN = 1.1 V, VIN 3.0 V, slowest corner
- reference switch MR nfet_01v8 5 x 5.0 um / 0.15 um: 62 ohm nominal
- corner shift of the thresholds through the switches: at most 0.030%
- settling: string tau 256.10 ns, VREF tau 10.69 ns, gate 0.48 ns: 2641 ns to 0.1 mV -> t_clk = 3.45 us (1.3 x), t_en = 3.55 us, t_q = 10 us
- average VIN current 2379 nA at 3.0 V, 1903 nA at 2.4 V (on: 5.40 uA at 3.0 V); VDD 3265 nA
- largest tap at VIN 3.0 V: 1.473 V (the brief's bound rho x 1.3 x 3.0 / Vin_1 = 1.595 V) under 1.8 V / 1.1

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
