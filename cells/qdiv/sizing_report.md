# Sizing of qdiv

Written by `python -m covast.sizing.qdiv`; the model is in covast/sizing/qdiv.py.

- thresholds from provisional (cells/quant2b/statemap.json not yet written): 1.660, 2.300, 2.500, 2.880 V
- derived ratio budget |mean| + 3 sigma <= 0.45% (design margin 15%)
- unit sky130_fd_pr__res_xhigh_po_5p73 W = 5.73 um, L = 9.4 um: 3.342 kohm, sigma 0.627%
- tap string N = 288, taps n = [137, 99, 91, 79] (T1..T4), 2 dummies at each end; 962.5 kohm
- reference string M = 38, VREF 25 units above RB: rho = 0.65789, VREF = 0.7895 V at VDD 1.2 V

| threshold | target (V) | ideal counts (V) | realized, switches (V) | distance | sigma (Pelgrom) | |mean|+3 sigma |
|---|---|---|---|---|---|---|
| T1 (n = 137) | 1.6600 | 1.6596 | 1.6615 | +0.089% | 0.083% | 0.367% |
| T2 (n = 99) | 2.3000 | 2.2967 | 2.2984 | -0.069% | 0.089% | 0.366% |
| T3 (n = 91) | 2.5000 | 2.4986 | 2.5004 | +0.014% | 0.091% | 0.317% |
| T4 (n = 79) | 2.8800 | 2.8781 | 2.8800 | -0.001% | 0.095% | 0.314% |

- largest tap Thevenin resistance 240.1 kohm; VREF's 28.6 kohm
- input switch MP pfet_g5v0d10v5 2 x 10.0 um / 0.5 um: R_on 3412 ohm at VIN 1.3 V, fs_m40 (0.35% of the string); nominal 1.3 V: 1591, 1.66 V: 828, 2.3 V: 494, 2.5 V: 447, 2.88 V: 385, 3 V: 385 ohm
- gate pull-up 4 x sky130_fd_pr__res_xhigh_po_0p35 L = 65.3 um: 1926 kohm; gate off time constant 53.1 ns
- pull-down MN nfet_g5v0d10v5 1 x 5.0 um / 0.5 um: GP at most 9.0 mV with EN = 1.1 V, VIN 3.0 V, slowest corner
- reference switch MR nfet_01v8 5 x 5.0 um / 0.15 um: 62 ohm nominal
- corner shift of the thresholds through the switches: at most 0.029%
- settling: string tau 182.50 ns, VREF tau 6.48 ns, gate 0.48 ns: 1882 ns to 0.1 mV -> t_clk = 2.65 us (1.4 x), t_en = 2.75 us, t_q = 10 us
- average VIN current 1563 nA at 3.0 V, 1250 nA at 2.4 V (on: 4.67 uA at 3.0 V); VDD 2599 nA
- largest tap at VIN 3.0 V: 1.427 V (the brief's bound rho x 1.3 x 3.0 / Vin_1 = 1.546 V) under 1.8 V / 1.1

Device figures per corner:

| corner | rho_p at 1.3 V (kohm um) | rho_n hv (kohm um) | rho_n 1.8 V (kohm um) | R unit (kohm) |
|---|---|---|---|---|
| ff_125 | 25.5 | 10.84 | 1.79 | 3.333 |
| ff_27 | 26.6 | 9.62 | 1.26 | 3.342 |
| ff_m40 | 29.0 | 8.89 | 0.93 | 3.341 |
| fs_125 | 36.3 | 9.81 | 1.70 | 3.333 |
| fs_27 | 45.4 | 8.40 | 1.42 | 3.342 |
| fs_m40 | 68.2 | 7.41 | 1.14 | 3.341 |
| sf_125 | 24.4 | 18.16 | 2.03 | 3.333 |
| sf_27 | 24.5 | 20.69 | 1.73 | 3.342 |
| sf_m40 | 25.4 | 28.83 | 1.41 | 3.341 |
| ss_125 | 33.5 | 15.20 | 2.12 | 3.333 |
| ss_27 | 38.9 | 15.31 | 1.81 | 3.342 |
| ss_m40 | 51.0 | 16.96 | 1.57 | 3.341 |
| tt_125 | 29.1 | 12.73 | 1.85 | 3.333 |
| tt_27 | 31.8 | 11.92 | 1.56 | 3.342 |
| tt_m40 | 37.4 | 11.81 | 1.26 | 3.341 |
