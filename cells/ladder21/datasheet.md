# ladder21: datasheet

Cell `ladder21` (2:1 ladder, small form (not reconfigurable), cell ladder21). Written by `python -m covast.datasheet --cell ladder21` from the specification and the records under the build folder; every figure below is the worst over the records named and can be recomputed from them.

Sign-off verdict: **PASSED**

## Pins

| # | pin | domain | role |
|---|-----|--------|------|
| 1 | VTOP | stack | top of the stack (2.4 V with direct connection) |
| 2 | VMID | stack | middle node: ground of the upper domain, supply of the lower |
| 3 | VSS | stack | bottom of the stack, substrate |
| 4 | P1U | upper | phase 1 of the upper domain, active high |
| 5 | P2U | upper | phase 2 of the upper domain, active high |
| 6 | P1L | lower | phase 1 of the lower domain, active high |
| 7 | P2L | lower | phase 2 of the lower domain, active high |

## Conditions

- VTOP 2.4 V, held by the bench (bench `ladder21` in benches/ladder21).
- Two loads, nominal 200 uA: imb_0 (upper 200 uA, lower 200 uA); imb_p10 (upper 200 uA, lower 180 uA); imb_m10 (upper 180 uA, lower 200 uA); imb_p30 (upper 200 uA, lower 140 uA); imb_m30 (upper 140 uA, lower 200 uA). x% imbalance means one load at 200 uA and the other at (1-x)*200 uA, each way round. +x: the UPPER load is 200 uA and the lower (1-x)*200 uA; -x: the LOWER load is 200 uA and the upper (1-x)*200 uA.
- Switching frequency: as written in cells/ladder21/sizing.json.
- Corners (set ci): tt_27, ss_m40, ss_125, ff_m40, ff_125.
- Views: sch, pex.

## Figures

| figure | term | worst | unit | corner | case | view | side | limit | limit is | margin | verdict | run |
|--------|------|-------|------|--------|------|------|------|-------|----------|--------|---------|-----|
| domain_window.upper.min | v_upper_min | 1.184026 | V | ss_m40 | imb_p30 | sch | min | 1.1 | the specification's row 1 | 0.084026 | PASS | `python -m covast.sim.run --cell ladder21 --view sch --corners ci --jobs 3` at 7f0ef0fd589a40c37691d47f3ffc9db31527d378 |
| domain_window.upper.max | v_upper_max | 1.218406 | V | ss_m40 | imb_m30 | pex | max | 1.3 | the specification's row 1 | 0.081594 | PASS | `python -m covast.sim.run --cell ladder21 --view pex --corners ci --jobs 3` at 7f0ef0fd589a40c37691d47f3ffc9db31527d378 |
| domain_window.lower.min | v_lower_min | 1.181594 | V | ss_m40 | imb_m30 | pex | min | 1.1 | the specification's row 1 | 0.081594 | PASS | `python -m covast.sim.run --cell ladder21 --view pex --corners ci --jobs 3` at 7f0ef0fd589a40c37691d47f3ffc9db31527d378 |
| domain_window.lower.max | v_lower_max | 1.215974 | V | ss_m40 | imb_p30 | sch | max | 1.3 | the specification's row 1 | 0.084026 | PASS | `python -m covast.sim.run --cell ladder21 --view sch --corners ci --jobs 3` at 7f0ef0fd589a40c37691d47f3ffc9db31527d378 |
| ladder_share | dev_mid | -0.017892 | V | ss_m40 | imb_m30 | pex | abs_max | 0.02 | derived budget: window share ladder_static_deviation (not a specification limit) | 0.002108 | PASS | `python -m covast.sim.run --cell ladder21 --view pex --corners ci --jobs 3` at 7f0ef0fd589a40c37691d47f3ffc9db31527d378 |
| eff_ladder_imb10.eff_ladder | eff_ladder | 0.935484019 | 1 | ss_125 | imb_m10 | pex | report | - | none (reported, gates nothing) | - | reported | `python -m covast.sim.run --cell ladder21 --view pex --corners ci --jobs 3` at 7f0ef0fd589a40c37691d47f3ffc9db31527d378 |
| eff_ladder_imb30.eff_ladder | eff_ladder | 0.926648606 | 1 | ss_125 | imb_m30 | pex | report | - | none (reported, gates nothing) | - | reported | `python -m covast.sim.run --cell ladder21 --view pex --corners ci --jobs 3` at 7f0ef0fd589a40c37691d47f3ffc9db31527d378 |
| ripple_hpp.ripple_upper_hpp | ripple_upper_hpp | 0.000441 | V | ff_m40 | imb_m30 | pex | report | 0.015 | derived budget: window share ripple_half_pp (gates nothing) | 0.014559 | reported | `python -m covast.sim.run --cell ladder21 --view pex --corners ci --jobs 3` at 7f0ef0fd589a40c37691d47f3ffc9db31527d378 |
| ripple_hpp.ripple_lower_hpp | ripple_lower_hpp | 0.000441 | V | ff_m40 | imb_m30 | pex | report | 0.015 | derived budget: window share ripple_half_pp (gates nothing) | 0.014559 | reported | `python -m covast.sim.run --cell ladder21 --view pex --corners ci --jobs 3` at 7f0ef0fd589a40c37691d47f3ffc9db31527d378 |

Margins are signed: positive inside the limit. Figures of kind `report` gate nothing; eff_ladder_imb10: Ladder efficiency at 10% imbalance: a partial figure for row 2 (the row asks for the whole converter); it gates nothing and row 2 stays unmet.; eff_ladder_imb30: Ladder efficiency at 30% imbalance (stretch row, no limit stated): the ladder's own part of the figure only; it gates nothing.; ripple_hpp: Ripple, half peak-to-peak (stretch row; no limit stated). Shown beside the derived ripple share of the window budget; gates nothing.

Cell area: 0.0762023856 mm2 (this cell alone: a partial figure for row 6, which counts the whole converter, flying capacitors included).

## Sign-off gates

| gate | verdict | report | what | reason |
|------|---------|--------|------|--------|
| drc | PASSED | signoff/drc.json | Magic full deck (drc style drc(full)) error count == 0 and KLayout sky130A_mr deck (feol, beol, offgrid) error count == 0 | - |
| lvs | PASSED | signoff/lvs.json | netgen: circuits match uniquely, no property, port or pin errors; the project's own port-order check equal to ports above | - |
| pex | PASSED | pex/results.json | the extracted netlist simulated by the same bench at every CI corner and imbalance case (every record status ok) | extracted netlist simulated at 5 corners x 5 cases |
| ring | PASSED | signoff/ring.json | guard-ring presence check of the layout | - |
| devices_sch | PASSED | signoff/devices_sch.json | device check of the schematic netlist: only kit devices in the cell, no ideal element (plain R/C/L, controlled or behavioural source, switch model), no 1.8 V device over-stressed in any bench run | - |
| devices_pex | PASSED | signoff/devices_pex.json | device check of the extracted netlist: only kit devices (plus the extraction's parasitic R and C), no 1.8 V device over-stressed in any bench run | - |

## Verdict

Every gate and every gating check passed.

## Not run

- Corner set release: 10 corners not run for this cell (tt_m40, tt_125, ss_27, ff_27, sf_m40, sf_27, sf_125, fs_m40, fs_27, fs_125).
- Monte Carlo: not run for this cell (none of its checks is a matching figure).
- Row 1: only its limits are applied here, at this cell's bench conditions; the row's own conditions were not run.
- Row 2: only a partial figure from this cell; the row itself was not measured.
- Row 3: not measured by this cell.
- Row 4: not measured by this cell.
- Row 5: not measured by this cell.
- Row 6: only a partial figure from this cell; the row itself was not measured.

## Every run

Each domain's least and greatest voltage after settling (V), dev_mid and ripple (half peak-to-peak) in mV, ladder efficiency; one row per view, corner and case, in the specification's order of corners and cases.

| view | corner | RC | case | status | v_upper_min | v_upper_max | v_lower_min | v_lower_max | dev_mid | ripple_upper_hpp | ripple_lower_hpp | eff_ladder |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sch | tt_27 | schematic | imb_0 | ok | 1.2000 | 1.2000 | 1.2000 | 1.2000 | +0.00 | 0.00 | 0.00 | 0.9824 |
| sch | tt_27 | schematic | imb_p10 | ok | 1.1949 | 1.1952 | 1.2048 | 1.2051 | +4.93 | 0.12 | 0.12 | 0.9812 |
| sch | tt_27 | schematic | imb_m10 | ok | 1.2048 | 1.2051 | 1.1949 | 1.1952 | -4.93 | 0.12 | 0.12 | 0.9812 |
| sch | tt_27 | schematic | imb_p30 | ok | 1.1847 | 1.1855 | 1.2145 | 1.2153 | +14.82 | 0.36 | 0.36 | 0.9772 |
| sch | tt_27 | schematic | imb_m30 | ok | 1.2145 | 1.2153 | 1.1847 | 1.1855 | -14.82 | 0.36 | 0.36 | 0.9772 |
| sch | ss_m40 | schematic | imb_0 | ok | 1.2000 | 1.2000 | 1.2000 | 1.2000 | +0.00 | 0.00 | 0.00 | 0.9832 |
| sch | ss_m40 | schematic | imb_p10 | ok | 1.1947 | 1.1949 | 1.2051 | 1.2053 | +5.18 | 0.11 | 0.11 | 0.9822 |
| sch | ss_m40 | schematic | imb_m10 | ok | 1.2051 | 1.2053 | 1.1947 | 1.1949 | -5.18 | 0.11 | 0.11 | 0.9822 |
| sch | ss_m40 | schematic | imb_p30 | ok | 1.1840 | 1.1847 | 1.2153 | 1.2160 | +15.59 | 0.32 | 0.32 | 0.9782 |
| sch | ss_m40 | schematic | imb_m30 | ok | 1.2153 | 1.2160 | 1.1840 | 1.1847 | -15.59 | 0.32 | 0.32 | 0.9783 |
| sch | ss_125 | schematic | imb_0 | ok | 1.2000 | 1.2000 | 1.2000 | 1.2000 | +0.00 | 0.00 | 0.00 | 0.9813 |
| sch | ss_125 | schematic | imb_p10 | ok | 1.1949 | 1.1951 | 1.2049 | 1.2051 | +4.99 | 0.11 | 0.11 | 0.9801 |
| sch | ss_125 | schematic | imb_m10 | ok | 1.2049 | 1.2051 | 1.1949 | 1.1951 | -4.99 | 0.11 | 0.11 | 0.9801 |
| sch | ss_125 | schematic | imb_p30 | ok | 1.1846 | 1.1853 | 1.2147 | 1.2154 | +14.97 | 0.34 | 0.34 | 0.9759 |
| sch | ss_125 | schematic | imb_m30 | ok | 1.2147 | 1.2154 | 1.1846 | 1.1853 | -14.97 | 0.34 | 0.34 | 0.9759 |
| sch | ff_m40 | schematic | imb_0 | ok | 1.2000 | 1.2000 | 1.2000 | 1.2000 | +0.00 | 0.00 | 0.00 | 0.9828 |
| sch | ff_m40 | schematic | imb_p10 | ok | 1.1949 | 1.1952 | 1.2048 | 1.2051 | +4.91 | 0.13 | 0.13 | 0.9818 |
| sch | ff_m40 | schematic | imb_m10 | ok | 1.2048 | 1.2051 | 1.1949 | 1.1952 | -4.91 | 0.13 | 0.13 | 0.9818 |
| sch | ff_m40 | schematic | imb_p30 | ok | 1.1848 | 1.1855 | 1.2145 | 1.2152 | +14.76 | 0.38 | 0.38 | 0.9780 |
| sch | ff_m40 | schematic | imb_m30 | ok | 1.2145 | 1.2152 | 1.1848 | 1.1855 | -14.76 | 0.38 | 0.38 | 0.9780 |
| sch | ff_125 | schematic | imb_0 | ok | 1.2000 | 1.2000 | 1.2000 | 1.2000 | +0.00 | 0.00 | 0.00 | 0.9710 |
| sch | ff_125 | schematic | imb_p10 | ok | 1.1949 | 1.1952 | 1.2048 | 1.2051 | +4.91 | 0.12 | 0.12 | 0.9693 |
| sch | ff_125 | schematic | imb_m10 | ok | 1.2048 | 1.2051 | 1.1949 | 1.1952 | -4.91 | 0.12 | 0.12 | 0.9693 |
| sch | ff_125 | schematic | imb_p30 | ok | 1.1848 | 1.1855 | 1.2145 | 1.2152 | +14.74 | 0.37 | 0.37 | 0.9640 |
| sch | ff_125 | schematic | imb_m30 | ok | 1.2145 | 1.2152 | 1.1848 | 1.1855 | -14.74 | 0.37 | 0.37 | 0.9640 |
| pex | tt_27 | nominal | imb_0 | ok | 1.2020 | 1.2021 | 1.1979 | 1.1980 | -2.01 | 0.08 | 0.08 | 0.9491 |
| pex | tt_27 | nominal | imb_p10 | ok | 1.1970 | 1.1972 | 1.2028 | 1.2030 | +2.87 | 0.12 | 0.12 | 0.9463 |
| pex | tt_27 | nominal | imb_m10 | ok | 1.2068 | 1.2072 | 1.1928 | 1.1932 | -6.89 | 0.19 | 0.19 | 0.9464 |
| pex | tt_27 | nominal | imb_p30 | ok | 1.1869 | 1.1877 | 1.2123 | 1.2131 | +12.64 | 0.38 | 0.38 | 0.9386 |
| pex | tt_27 | nominal | imb_m30 | ok | 1.2164 | 1.2172 | 1.1828 | 1.1836 | -16.66 | 0.43 | 0.43 | 0.9386 |
| pex | ss_m40 | hrhc | imb_0 | ok | 1.2025 | 1.2028 | 1.1972 | 1.1975 | -2.61 | 0.12 | 0.12 | 0.9408 |
| pex | ss_m40 | hrhc | imb_p10 | ok | 1.1974 | 1.1976 | 1.2024 | 1.2026 | +2.47 | 0.11 | 0.11 | 0.9377 |
| pex | ss_m40 | hrhc | imb_m10 | ok | 1.2076 | 1.2080 | 1.1920 | 1.1924 | -7.70 | 0.19 | 0.19 | 0.9377 |
| pex | ss_m40 | hrhc | imb_p30 | ok | 1.1869 | 1.1876 | 1.2124 | 1.2131 | +12.64 | 0.33 | 0.33 | 0.9291 |
| pex | ss_m40 | hrhc | imb_m30 | ok | 1.2176 | 1.2184 | 1.1816 | 1.1824 | -17.89 | 0.39 | 0.39 | 0.9292 |
| pex | ss_125 | hrhc | imb_0 | ok | 1.2026 | 1.2028 | 1.1972 | 1.1974 | -2.65 | 0.11 | 0.11 | 0.9387 |
| pex | ss_125 | hrhc | imb_p10 | ok | 1.1976 | 1.1978 | 1.2022 | 1.2024 | +2.25 | 0.11 | 0.11 | 0.9355 |
| pex | ss_125 | hrhc | imb_m10 | ok | 1.2074 | 1.2078 | 1.1922 | 1.1926 | -7.55 | 0.19 | 0.19 | 0.9355 |
| pex | ss_125 | hrhc | imb_p30 | ok | 1.1875 | 1.1882 | 1.2118 | 1.2125 | +12.04 | 0.35 | 0.34 | 0.9267 |
| pex | ss_125 | hrhc | imb_m30 | ok | 1.2171 | 1.2179 | 1.1821 | 1.1829 | -17.35 | 0.42 | 0.42 | 0.9266 |
| pex | ff_m40 | lrlc | imb_0 | ok | 1.2016 | 1.2018 | 1.1982 | 1.1984 | -1.67 | 0.06 | 0.06 | 0.9555 |
| pex | ff_m40 | lrlc | imb_p10 | ok | 1.1966 | 1.1969 | 1.2031 | 1.2034 | +3.21 | 0.13 | 0.13 | 0.9531 |
| pex | ff_m40 | lrlc | imb_m10 | ok | 1.2064 | 1.2068 | 1.1932 | 1.1936 | -6.54 | 0.18 | 0.18 | 0.9531 |
| pex | ff_m40 | lrlc | imb_p30 | ok | 1.1865 | 1.1874 | 1.2126 | 1.2135 | +12.96 | 0.40 | 0.40 | 0.9460 |
| pex | ff_m40 | lrlc | imb_m30 | ok | 1.2160 | 1.2169 | 1.1831 | 1.1840 | -16.29 | 0.44 | 0.44 | 0.9460 |
| pex | ff_125 | lrlc | imb_0 | ok | 1.2016 | 1.2018 | 1.1982 | 1.1984 | -1.67 | 0.06 | 0.06 | 0.9437 |
| pex | ff_125 | lrlc | imb_p10 | ok | 1.1966 | 1.1969 | 1.2031 | 1.2033 | +3.20 | 0.13 | 0.12 | 0.9407 |
| pex | ff_125 | lrlc | imb_m10 | ok | 1.2064 | 1.2068 | 1.1932 | 1.1936 | -6.53 | 0.18 | 0.18 | 0.9407 |
| pex | ff_125 | lrlc | imb_p30 | ok | 1.1866 | 1.1874 | 1.2126 | 1.2134 | +12.92 | 0.38 | 0.38 | 0.9324 |
| pex | ff_125 | lrlc | imb_m30 | ok | 1.2160 | 1.2168 | 1.1832 | 1.1840 | -16.25 | 0.43 | 0.43 | 0.9324 |
