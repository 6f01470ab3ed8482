# Sizing of qdiv

Written by `python -m covast.sizing.qdiv`; the model is in covast/sizing/qdiv.py.

- thresholds from cells/quant2b/statemap.json (four_threshold_map.thresholds): 1.698, 1.904, 2.110, 2.934 V
- derived ratio budget |mean| + 3 sigma <= 0.45% (design margin 15%)
- strips sky130_fd_pr__res_xhigh_po_5p73 W = 5.73 um; tap string 2131.8 um of length in all (752.1 kohm), reference 295.8 um; device lengths within 1.297 x of each other

| segment | nets | devices | L (um) |
|---|---|---|---|
| RS0 | VSS-T4 | 6 | 100.210 |
| RS1 | T4-T3 | 2 | 117.610 |
| RS2 | T3-T2 | 1 | 90.655 |
| RS3 | T2-T1 | 1 | 112.745 |
| RS4 | T1-TOP | 11 | 99.265 |
| RR0 | RB-VREF | 2 | 101.970 |
| RR1 | VREF-VDD | 1 | 91.860 |
| RI1 | VREF-R1 | 1 | 279.935 |
| RI2 | VREF-R2 | 1 | 179.535 |
| RI3 | VREF-R3 | 1 | 236.280 |
| RI4 | VREF-R4 | 1 | 197.225 |

- VREF / VDD = 0.689652 (target 0.689655)

| threshold | target (V) | realized, tt_27 (V) | distance (mV) | sigma (Pelgrom) | |dist|+shift+3 sigma |
|---|---|---|---|---|---|
| T1 | 1.6980 | 1.69801 | +0.009 | 0.087% | 0.294% |
| T2 | 1.9040 | 1.90401 | +0.009 | 0.089% | 0.301% |
| T3 | 2.1100 | 2.11001 | +0.012 | 0.092% | 0.309% |
| T4 | 2.9340 | 2.93402 | +0.021 | 0.101% | 0.336% |

- isolation devices RI1..RI4 (VREF to R1..R4, no DC current): the two string devices' lengths beside each tap plus 2.08 um, plus [70.0, 10.0, -15.0, 35.0] um (kick balance) and [-4.155, -35.945, 40.935, -57.675] um (extracted wiring)
- MIM: 3 units of 10.0 x 10.0 um on each tap and each of R1..R4 (0.993 pF with the comparator input and wiring), 12 on VREF (2.528 pF)
- largest tap Thevenin resistance 188.0 kohm; VREF's 22.4 kohm
- input switch MP pfet_g5v0d10v5 2 x 10.0 um / 0.5 um: R_on 3412 ohm at VIN 1.3 V, fs_m40
- gate pull-up 4 x sky130_fd_pr__res_xhigh_po_0p35 L = 51.0 um: 1504 kohm; gate off time constant 41.5 ns
- pull-down MN nfet_g5v0d10v5 1 x 5.0 um / 0.5 um: GP at most 11.5 mV
- reference switch MR nfet_01v8 6 x 5.0 um / 0.15 um: 52 ohm nominal
- corner shift of the thresholds: at most 0.033%
- settling at ss_27: taps 6.723 us (slowest tau 705 ns), VREF 1.901 us (tau 221 ns), gate 0.5 ns -> t_clk = 8.75 us (1.3 x), t_en = 8.85 us (at most 9 us), t_q = 10 us
- average VIN current 6020 nA at 3.0 V, 4815 nA at 2.4 V; VDD 10171 nA
- largest tap at VIN 3.0 V: 1.463 V (the brief's bound 1.584 V)

Device figures per corner:

| corner | rho_p at 1.3 V (kohm um) | rho_n hv (kohm um) | rho_n 1.8 V (kohm um) | r_slope (ohm/um) | MIM (fF/um2) |
|---|---|---|---|---|---|
| ff_125 | 25.5 | 10.84 | 1.79 | 352.49 | 2.000 |
| ff_27 | 26.6 | 9.62 | 1.26 | 352.49 | 2.000 |
| ff_m40 | 29.0 | 8.89 | 0.93 | 352.49 | 2.000 |
| fs_125 | 36.3 | 9.81 | 1.70 | 352.49 | 2.000 |
| fs_27 | 45.4 | 8.40 | 1.42 | 352.49 | 2.000 |
| fs_m40 | 68.2 | 7.41 | 1.14 | 352.49 | 2.000 |
| sf_125 | 24.4 | 18.16 | 2.03 | 352.49 | 2.000 |
| sf_27 | 24.5 | 20.69 | 1.73 | 352.49 | 2.000 |
| sf_m40 | 25.4 | 28.83 | 1.41 | 352.49 | 2.000 |
| ss_125 | 33.5 | 15.20 | 2.12 | 352.49 | 2.000 |
| ss_27 | 38.9 | 15.31 | 1.81 | 352.49 | 2.000 |
| ss_m40 | 51.0 | 16.96 | 1.57 | 352.49 | 2.000 |
| tt_125 | 29.1 | 12.73 | 1.85 | 352.49 | 2.000 |
| tt_27 | 31.8 | 11.92 | 1.56 | 352.49 | 2.000 |
| tt_m40 | 37.4 | 11.81 | 1.26 | 352.49 | 2.000 |
