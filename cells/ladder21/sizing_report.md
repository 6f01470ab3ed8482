# Sizing of ladder21

Written by `python -m covast.sizing.ladder21`; the model is in covast/sizing/ladder21.py.

- ladder static deviation share (derived budget): 20.0 mV; design margin 15%
- largest imbalance current: 60.0 uA; bottom-plate load 12.28 uA, offset -2.58 mV -> R_out target 246.8 ohm at fs_m40
- bottom-plate fraction alpha_bp = 0.0124 (kit's Magic met3 area capacitance, doubled)
- bottom-plate offset fraction alpha_off = 0.00860 (high-C met3 area capacitance over each unit's share of the array): middle node -2.58 mV on the extracted view (-alpha_off V / 4, at every corner)

| f_sw (MHz) | C_tot (pF) | W_p (um) | W_n (um) | loss at tt, 10 % (uW) | MIM area (um2) |
|---|---|---|---|---|---|
| 5 | 224.8 | 90.9 | 21.0 | 24.75 | 118656 |
| 10 | 118.7 | 77.3 | 17.8 | 29.10 | 62635 |
| 20 | 64.2 | 68.3 | 15.8 | 36.88 | 33901 |

Chosen: f_sw = 10 MHz (lowest loss within the ladder's area share of 100000 um2).
Rounded: 2 x 47 units of 25 x 25 um (C_tot 118.9 pF), pFET switches 80 um, nFET switches 20 um, CD 2 x 4 units.
Predicted R_out: 243.1 ohm at fs_m40 (SSL 210.2, FSL 122.1); deviation at 30% imbalance 14.59 mV worst, 13.58 mV nominal without the bottom-plate offset; with it, on the side where it adds, 17.17 mV worst, 16.16 mV nominal.

Device figures per corner (|Vgs| = 1.2 V, L = 0.15 um):

| corner | rho_n (ohm um) | rho_p (ohm um) | cg_n (fF/um) | cg_p (fF/um) |
|---|---|---|---|---|
| ff_125 | 1595 | 5491 | 1.203 | 1.080 |
| ff_27 | 1103 | 6345 | 1.182 | 0.956 |
| ff_m40 | 811 | 7953 | 1.167 | 0.869 |
| fs_125 | 1532 | 6932 | 1.202 | 0.984 |
| fs_27 | 1256 | 9181 | 1.178 | 0.868 |
| fs_m40 | 998 | 14763 | 1.161 | 0.790 |
| sf_125 | 1783 | 5640 | 1.162 | 1.072 |
| sf_27 | 1480 | 6369 | 1.137 | 0.956 |
| sf_m40 | 1182 | 7527 | 1.119 | 0.874 |
| ss_125 | 1870 | 7054 | 1.160 | 0.979 |
| ss_27 | 1561 | 8815 | 1.132 | 0.869 |
| ss_m40 | 1330 | 12245 | 1.113 | 0.795 |
| tt_125 | 1648 | 6185 | 1.182 | 1.028 |
| tt_27 | 1357 | 7452 | 1.157 | 0.911 |
| tt_m40 | 1080 | 9839 | 1.140 | 0.830 |
