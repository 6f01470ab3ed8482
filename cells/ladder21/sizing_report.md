# Sizing of ladder21

Written by `python -m covast.sizing.ladder21`; the model is in covast/sizing/ladder21.py.

- ladder static deviation share (derived budget): 20.0 mV; design margin 15%
- largest imbalance current: 60.0 uA, bottom-plate load 12.54 uA -> R_out target 239.8 ohm at fs_m40
- bottom-plate fraction alpha_bp = 0.0124 (kit's Magic met3 area capacitance, doubled)
- bottom-plate offset fraction alpha_off = 0.00860 (high-C met3 area capacitance over each unit's share of the array): middle node -2.97 mV at fs_m40, -2.77 mV at tt_27 on the extracted view

| f_sw (MHz) | C_tot (pF) | W_p (um) | W_n (um) | loss at tt, 10 % (uW) | MIM area (um2) |
|---|---|---|---|---|---|
| 5 | 225.7 | 98.2 | 22.7 | 25.19 | 119131 |
| 10 | 119.2 | 84.4 | 19.5 | 29.92 | 62909 |
| 20 | 64.4 | 76.1 | 17.6 | 38.50 | 33977 |

Chosen: f_sw = 10 MHz (lowest loss within the ladder's area share of 100000 um2).
Rounded: 2 x 48 units of 25 x 25 um (C_tot 121.4 pF), pFET switches 85 um, nFET switches 20 um, CD 2 x 4 units.
Predicted R_out: 236.5 ohm at fs_m40 (SSL 205.9, FSL 116.4); deviation at 30% imbalance 14.19 mV worst, 13.27 mV nominal without the bottom-plate offset; with it, on the side where it adds, 17.16 mV worst, 16.05 mV nominal.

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
