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

- VTOP 2.4 V, held by the bench (the xschem testbench `benches/ladder21/ladder21_tb.sch`, netlisted in batch; each view's DUT netlist is included in place of the cell's subcircuit).
- Two loads, nominal 200 uA: imb_0 (upper 200 uA, lower 200 uA); imb_p10 (upper 200 uA, lower 180 uA); imb_m10 (upper 180 uA, lower 200 uA); imb_p30 (upper 200 uA, lower 140 uA); imb_m30 (upper 140 uA, lower 200 uA). x% imbalance means one load at 200 uA and the other at (1-x)*200 uA, each way round. +x: the UPPER load is 200 uA and the lower (1-x)*200 uA; -x: the LOWER load is 200 uA and the upper (1-x)*200 uA.
- Each load domain's decoupling: 1e-09 F. Load power is the domain voltage times the current measured through each load's 0 V sense source.
- Switching frequency: as written in cells/ladder21/sizing.json (f_sw_hz); dead time: as written in cells/ladder21/sizing.json (t_dead_s).
- Corners (set ci): tt_27, ss_m40, ss_125, ff_m40, ff_125.
- Views: sch, pex.
- Extracted view: R+C, reduced by exact: internal network nodes (neither a device terminal nor a port) eliminated by the star-mesh transform (series, parallel, star-delta), their capacitance moved to the neighbouring nodes in proportion to conductance, nodes chosen by resistor count only; resistors per RC corner hrhc 3120, lrlc 3134, nominal 3120 (unreduced hrhc 15874, lrlc 15874, nominal 15874; limit 4000).

## Pictures

![schematic of ladder21](pictures/schematic.svg)

![layout of ladder21](pictures/layout.png)

## Figures

| figure | term | worst | independent | indep. check | unit | corner | case | view | side | limit | limit is | margin | verdict | run |
|--------|------|-------|-------------|--------------|------|--------|------|------|------|-------|----------|--------|---------|-----|
| domain_window.upper.min | v_upper_min | 1.18623 | 1.18624139 | agrees | V | ss_m40 | imb_p30 | sch | min | 1.1 | the specification's row 1 | 0.08623 | PASS | `python -m covast.sim.run --cell ladder21 --view sch --corners ci --jobs 6 --netlist $BUILD/ladder21/netlist/ladder21.spice` at b2998b50fda53b91ac4d57c6a1a0b63dcd0e1e23 |
| domain_window.upper.max | v_upper_max | 1.217001 | 1.21727687 | agrees | V | ss_m40 | imb_m30 | pex | max | 1.3 | the specification's row 1 | 0.082999 | PASS | `python -m covast.sim.run --cell ladder21 --view pex --corners ci --jobs 6` at b2998b50fda53b91ac4d57c6a1a0b63dcd0e1e23 |
| domain_window.lower.min | v_lower_min | 1.182999 | 1.18272313 | agrees | V | ss_m40 | imb_m30 | pex | min | 1.1 | the specification's row 1 | 0.082999 | PASS | `python -m covast.sim.run --cell ladder21 --view pex --corners ci --jobs 6` at b2998b50fda53b91ac4d57c6a1a0b63dcd0e1e23 |
| domain_window.lower.max | v_lower_max | 1.21377 | 1.21375861 | agrees | V | ss_m40 | imb_p30 | sch | max | 1.3 | the specification's row 1 | 0.08623 | PASS | `python -m covast.sim.run --cell ladder21 --view sch --corners ci --jobs 6 --netlist $BUILD/ladder21/netlist/ladder21.spice` at b2998b50fda53b91ac4d57c6a1a0b63dcd0e1e23 |
| ladder_share | dev_mid | -0.016536 | -0.0168030889 | agrees | V | ss_m40 | imb_m30 | pex | abs_max | 0.02 | derived budget: window share ladder_static_deviation (not a specification limit) | 0.003464 | PASS | `python -m covast.sim.run --cell ladder21 --view pex --corners ci --jobs 6` at b2998b50fda53b91ac4d57c6a1a0b63dcd0e1e23 |
| eff_ladder_imb10.eff_ladder | eff_ladder | 0.928308599 | 0.932649826 | agrees | 1 | ss_125 | imb_m10 | pex | report | - | none (reported, gates nothing) | - | reported | `python -m covast.sim.run --cell ladder21 --view pex --corners ci --jobs 6` at b2998b50fda53b91ac4d57c6a1a0b63dcd0e1e23 |
| eff_ladder_imb30.eff_ladder | eff_ladder | 0.918922879 | 0.923643269 | agrees | 1 | ss_125 | imb_m30 | pex | report | - | none (reported, gates nothing) | - | reported | `python -m covast.sim.run --cell ladder21 --view pex --corners ci --jobs 6` at b2998b50fda53b91ac4d57c6a1a0b63dcd0e1e23 |
| ripple_hpp.ripple_upper_hpp | ripple_upper_hpp | 0.000395 | 0.000391106772 | agrees | V | ff_m40 | imb_m30 | pex | report | 0.015 | derived budget: window share ripple_half_pp (gates nothing) | 0.014605 | reported | `python -m covast.sim.run --cell ladder21 --view pex --corners ci --jobs 6` at b2998b50fda53b91ac4d57c6a1a0b63dcd0e1e23 |
| ripple_hpp.ripple_lower_hpp | ripple_lower_hpp | 0.000395 | 0.000391106772 | agrees | V | ff_m40 | imb_m30 | pex | report | 0.015 | derived budget: window share ripple_half_pp (gates nothing) | 0.014605 | reported | `python -m covast.sim.run --cell ladder21 --view pex --corners ci --jobs 6` at b2998b50fda53b91ac4d57c6a1a0b63dcd0e1e23 |

Each worst figure stands beside the independent simulation's prediction for the same view, corner and case (independent.json of the view); indep. check says whether the two agree within the independent check's tolerance. Margins are signed: positive inside the limit. Figures of kind `report` gate nothing; eff_ladder_imb10: Ladder efficiency at 10% imbalance: a partial figure for row 2 (the row asks for the whole converter); it gates nothing and row 2 stays unmet.; eff_ladder_imb30: Ladder efficiency at 30% imbalance (stretch row, no limit stated): the ladder's own part of the figure only; it gates nothing.; ripple_hpp: Ripple, half peak-to-peak (stretch row; no limit stated). Shown beside the derived ripple share of the window budget; gates nothing.

Cell area: 0.0872462096 mm2 (this cell alone: a partial figure for row 6, which counts the whole converter, flying capacitors included).

## Sign-off gates

| gate | verdict | report | what | reason |
|------|---------|--------|------|--------|
| drc | PASSED | signoff/drc.json | Magic full deck (drc style drc(full)) error count == 0, KLayout sky130A_mr deck (feol, beol, offgrid) error count == 0 and the project's front-end rules (npc over poly contacts, nsdm/psdm enclosure of diff and tap) error count == 0 | - |
| lvs | PASSED | signoff/lvs.json | netgen: circuits match uniquely, no property, port or pin errors; the project's own port-order check equal to ports above | - |
| pex | PASSED | signoff/pex.json | the extraction passed with an R+C view (reduced exactly; signoff/pex.json, its view.extraction) and the extracted netlist simulated by the same bench at every CI corner and imbalance case (pex/results.json, every record status ok) | extracted netlist simulated at 5 corners x 5 cases |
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

Each run's figures as the bench's records hold them, in the columns the specification names; in parentheses the independent simulation's prediction for the same view, corner and case (- where none was given). One row per view, corner and case, in the specification's order of corners and cases.

| view | corner | RC | case | status | v_upper_min (V) | v_upper_max (V) | v_lower_min (V) | v_lower_max (V) | dev_mid (mV) | ripple_upper_hpp (mV) | ripple_lower_hpp (mV) | eff_ladder |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sch | tt_27 | schematic | imb_0 | ok | 1.2000 (1.2000) | 1.2000 (1.2000) | 1.2000 (1.2000) | 1.2000 (1.2000) | +0.00 (+0.00) | 0.00 (0.00) | 0.00 (0.00) | 0.9806 (0.9832) |
| sch | tt_27 | schematic | imb_p10 | ok | 1.1956 (1.1956) | 1.1959 (1.1959) | 1.2041 (1.2041) | 1.2044 (1.2044) | +4.23 (+4.23) | 0.12 (0.12) | 0.12 (0.12) | 0.9795 (0.9822) |
| sch | tt_27 | schematic | imb_m10 | ok | 1.2041 (1.2041) | 1.2044 (1.2044) | 1.1956 (1.1956) | 1.1959 (1.1959) | -4.22 (-4.23) | 0.12 (0.12) | 0.12 (0.12) | 0.9795 (0.9822) |
| sch | tt_27 | schematic | imb_p30 | ok | 1.1869 (1.1869) | 1.1876 (1.1876) | 1.2124 (1.2124) | 1.2131 (1.2131) | +12.68 (+12.69) | 0.34 (0.35) | 0.34 (0.35) | 0.9755 (0.9785) |
| sch | tt_27 | schematic | imb_m30 | ok | 1.2124 (1.2124) | 1.2131 (1.2131) | 1.1869 (1.1869) | 1.1876 (1.1876) | -12.68 (-12.69) | 0.34 (0.35) | 0.34 (0.35) | 0.9755 (0.9785) |
| sch | ss_m40 | schematic | imb_0 | ok | 1.2000 (1.2000) | 1.2000 (1.2000) | 1.2000 (1.2000) | 1.2000 (1.2000) | +0.00 (+0.00) | 0.00 (0.00) | 0.00 (0.00) | 0.9817 (0.9843) |
| sch | ss_m40 | schematic | imb_p10 | ok | 1.1954 (1.1954) | 1.1956 (1.1956) | 1.2044 (1.2044) | 1.2046 (1.2046) | +4.46 (+4.46) | 0.10 (0.10) | 0.10 (0.10) | 0.9805 (0.9833) |
| sch | ss_m40 | schematic | imb_m10 | ok | 1.2044 (1.2044) | 1.2046 (1.2046) | 1.1954 (1.1954) | 1.1956 (1.1956) | -4.46 (-4.46) | 0.10 (0.10) | 0.10 (0.10) | 0.9806 (0.9833) |
| sch | ss_m40 | schematic | imb_p30 | ok | 1.1862 (1.1862) | 1.1868 (1.1868) | 1.2132 (1.2132) | 1.2138 (1.2138) | +13.40 (+13.38) | 0.30 (0.30) | 0.30 (0.30) | 0.9767 (0.9797) |
| sch | ss_m40 | schematic | imb_m30 | ok | 1.2132 (1.2132) | 1.2138 (1.2138) | 1.1862 (1.1862) | 1.1868 (1.1868) | -13.40 (-13.38) | 0.30 (0.30) | 0.30 (0.30) | 0.9768 (0.9797) |
| sch | ss_125 | schematic | imb_0 | ok | 1.2000 (1.2000) | 1.2000 (1.2000) | 1.2000 (1.2000) | 1.2000 (1.2000) | +0.00 (-0.00) | 0.00 (0.00) | 0.00 (0.00) | 0.9794 (0.9818) |
| sch | ss_125 | schematic | imb_p10 | ok | 1.1956 (1.1956) | 1.1958 (1.1958) | 1.2042 (1.2042) | 1.2044 (1.2044) | +4.30 (+4.29) | 0.11 (0.11) | 0.11 (0.11) | 0.9782 (0.9807) |
| sch | ss_125 | schematic | imb_m10 | ok | 1.2042 (1.2042) | 1.2044 (1.2044) | 1.1956 (1.1956) | 1.1958 (1.1958) | -4.30 (-4.29) | 0.11 (0.11) | 0.11 (0.11) | 0.9782 (0.9807) |
| sch | ss_125 | schematic | imb_p30 | ok | 1.1867 (1.1867) | 1.1873 (1.1874) | 1.2127 (1.2126) | 1.2133 (1.2133) | +12.89 (+12.88) | 0.32 (0.32) | 0.32 (0.32) | 0.9741 (0.9768) |
| sch | ss_125 | schematic | imb_m30 | ok | 1.2127 (1.2126) | 1.2133 (1.2133) | 1.1867 (1.1867) | 1.1873 (1.1874) | -12.89 (-12.88) | 0.32 (0.32) | 0.32 (0.32) | 0.9740 (0.9768) |
| sch | ff_m40 | schematic | imb_0 | ok | 1.2000 (1.2000) | 1.2000 (1.2000) | 1.2000 (1.2000) | 1.2000 (1.2000) | +0.00 (-0.00) | 0.00 (0.00) | 0.00 (0.00) | 0.9813 (0.9840) |
| sch | ff_m40 | schematic | imb_p10 | ok | 1.1957 (1.1956) | 1.1959 (1.1959) | 1.2041 (1.2041) | 1.2043 (1.2044) | +4.20 (+4.21) | 0.12 (0.12) | 0.12 (0.12) | 0.9802 (0.9830) |
| sch | ff_m40 | schematic | imb_m10 | ok | 1.2041 (1.2041) | 1.2043 (1.2044) | 1.1957 (1.1956) | 1.1959 (1.1959) | -4.20 (-4.21) | 0.12 (0.12) | 0.12 (0.12) | 0.9802 (0.9830) |
| sch | ff_m40 | schematic | imb_p30 | ok | 1.1869 (1.1869) | 1.1877 (1.1877) | 1.2123 (1.2123) | 1.2131 (1.2131) | +12.61 (+12.63) | 0.37 (0.37) | 0.37 (0.37) | 0.9764 (0.9794) |
| sch | ff_m40 | schematic | imb_m30 | ok | 1.2123 (1.2123) | 1.2131 (1.2131) | 1.1869 (1.1869) | 1.1877 (1.1877) | -12.61 (-12.63) | 0.37 (0.37) | 0.37 (0.37) | 0.9764 (0.9794) |
| sch | ff_125 | schematic | imb_0 | ok | 1.2000 (1.2000) | 1.2000 (1.2000) | 1.2000 (1.2000) | 1.2000 (1.2000) | +0.00 (-0.00) | 0.00 (0.00) | 0.00 (0.00) | 0.9680 (0.9697) |
| sch | ff_125 | schematic | imb_p10 | ok | 1.1956 (1.1956) | 1.1959 (1.1959) | 1.2041 (1.2041) | 1.2044 (1.2044) | +4.23 (+4.23) | 0.11 (0.12) | 0.11 (0.12) | 0.9662 (0.9680) |
| sch | ff_125 | schematic | imb_m10 | ok | 1.2041 (1.2041) | 1.2044 (1.2044) | 1.1956 (1.1956) | 1.1959 (1.1959) | -4.23 (-4.23) | 0.11 (0.12) | 0.11 (0.12) | 0.9662 (0.9680) |
| sch | ff_125 | schematic | imb_p30 | ok | 1.1869 (1.1869) | 1.1876 (1.1876) | 1.2124 (1.2124) | 1.2131 (1.2131) | +12.70 (+12.69) | 0.34 (0.35) | 0.34 (0.35) | 0.9608 (0.9628) |
| sch | ff_125 | schematic | imb_m30 | ok | 1.2124 (1.2124) | 1.2131 (1.2131) | 1.1869 (1.1869) | 1.1876 (1.1876) | -12.70 (-12.69) | 0.34 (0.35) | 0.34 (0.35) | 0.9608 (0.9628) |
| pex | tt_27 | nominal | imb_0 | ok | 1.2020 (1.2020) | 1.2021 (1.2022) | 1.1979 (1.1978) | 1.1980 (1.1980) | -2.00 (-2.02) | 0.09 (0.07) | 0.09 (0.07) | 0.9433 (0.9471) |
| pex | tt_27 | nominal | imb_p10 | ok | 1.1976 (1.1975) | 1.1978 (1.1977) | 1.2022 (1.2023) | 1.2024 (1.2025) | +2.31 (+2.33) | 0.10 (0.10) | 0.10 (0.10) | 0.9403 (0.9443) |
| pex | tt_27 | nominal | imb_m10 | ok | 1.2062 (1.2063) | 1.2066 (1.2066) | 1.1934 (1.1934) | 1.1938 (1.1937) | -6.31 (-6.37) | 0.17 (0.17) | 0.17 (0.17) | 0.9403 (0.9443) |
| pex | tt_27 | nominal | imb_p30 | ok | 1.1887 (1.1886) | 1.1893 (1.1892) | 1.2107 (1.2108) | 1.2113 (1.2114) | +10.94 (+11.04) | 0.30 (0.30) | 0.30 (0.30) | 0.9322 (0.9366) |
| pex | tt_27 | nominal | imb_m30 | ok | 1.2147 (1.2149) | 1.2154 (1.2156) | 1.1846 (1.1844) | 1.1853 (1.1851) | -14.93 (-15.07) | 0.37 (0.37) | 0.37 (0.37) | 0.9321 (0.9365) |
| pex | ss_m40 | hrhc | imb_0 | ok | 1.2025 (1.2026) | 1.2027 (1.2028) | 1.1973 (1.1972) | 1.1975 (1.1974) | -2.56 (-2.66) | 0.13 (0.09) | 0.13 (0.09) | 0.9342 (0.9382) |
| pex | ss_m40 | hrhc | imb_p10 | ok | 1.1978 (1.1978) | 1.1980 (1.1980) | 1.2020 (1.2020) | 1.2022 (1.2022) | +2.08 (+2.05) | 0.09 (0.10) | 0.09 (0.10) | 0.9308 (0.9350) |
| pex | ss_m40 | hrhc | imb_m10 | ok | 1.2071 (1.2073) | 1.2075 (1.2076) | 1.1925 (1.1924) | 1.1929 (1.1927) | -7.20 (-7.37) | 0.18 (0.17) | 0.18 (0.17) | 0.9309 (0.9350) |
| pex | ss_m40 | hrhc | imb_p30 | ok | 1.1883 (1.1882) | 1.1888 (1.1887) | 1.2112 (1.2113) | 1.2117 (1.2118) | +11.37 (+11.47) | 0.26 (0.24) | 0.26 (0.24) | 0.9217 (0.9262) |
| pex | ss_m40 | hrhc | imb_m30 | ok | 1.2163 (1.2166) | 1.2170 (1.2173) | 1.1830 (1.1827) | 1.1837 (1.1834) | -16.54 (-16.80) | 0.33 (0.33) | 0.33 (0.33) | 0.9218 (0.9262) |
| pex | ss_125 | hrhc | imb_0 | ok | 1.2025 (1.2027) | 1.2028 (1.2028) | 1.1972 (1.1972) | 1.1975 (1.1973) | -2.61 (-2.66) | 0.12 (0.09) | 0.12 (0.09) | 0.9318 (0.9360) |
| pex | ss_125 | hrhc | imb_p10 | ok | 1.1980 (1.1980) | 1.1982 (1.1982) | 1.2018 (1.2018) | 1.2020 (1.2020) | +1.88 (+1.89) | 0.09 (0.10) | 0.09 (0.10) | 0.9283 (0.9327) |
| pex | ss_125 | hrhc | imb_m10 | ok | 1.2070 (1.2071) | 1.2074 (1.2075) | 1.1926 (1.1925) | 1.1930 (1.1929) | -7.10 (-7.21) | 0.18 (0.18) | 0.18 (0.18) | 0.9283 (0.9326) |
| pex | ss_125 | hrhc | imb_p30 | ok | 1.1888 (1.1887) | 1.1893 (1.1892) | 1.2107 (1.2108) | 1.2112 (1.2113) | +10.87 (+10.99) | 0.26 (0.26) | 0.26 (0.26) | 0.9190 (0.9237) |
| pex | ss_125 | hrhc | imb_m30 | ok | 1.2159 (1.2161) | 1.2166 (1.2168) | 1.1834 (1.1832) | 1.1841 (1.1839) | -16.10 (-16.32) | 0.35 (0.35) | 0.35 (0.35) | 0.9189 (0.9236) |
| pex | ff_m40 | lrlc | imb_0 | ok | 1.2016 (1.2017) | 1.2018 (1.2018) | 1.1982 (1.1982) | 1.1984 (1.1983) | -1.66 (-1.67) | 0.07 (0.06) | 0.07 (0.06) | 0.9505 (0.9541) |
| pex | ff_m40 | lrlc | imb_p10 | ok | 1.1973 (1.1973) | 1.1975 (1.1975) | 1.2025 (1.2025) | 1.2027 (1.2027) | +2.56 (+2.59) | 0.11 (0.11) | 0.11 (0.11) | 0.9478 (0.9516) |
| pex | ff_m40 | lrlc | imb_m10 | ok | 1.2058 (1.2058) | 1.2061 (1.2062) | 1.1939 (1.1938) | 1.1942 (1.1942) | -5.89 (-5.93) | 0.17 (0.17) | 0.17 (0.17) | 0.9478 (0.9516) |
| pex | ff_m40 | lrlc | imb_p30 | ok | 1.1886 (1.1885) | 1.1892 (1.1891) | 1.2108 (1.2109) | 1.2114 (1.2115) | +11.01 (+11.11) | 0.35 (0.34) | 0.35 (0.34) | 0.9404 (0.9446) |
| pex | ff_m40 | lrlc | imb_m30 | ok | 1.2141 (1.2142) | 1.2149 (1.2150) | 1.1851 (1.1850) | 1.1859 (1.1858) | -14.34 (-14.45) | 0.40 (0.39) | 0.39 (0.39) | 0.9404 (0.9446) |
| pex | ff_125 | lrlc | imb_0 | ok | 1.2016 (1.2017) | 1.2018 (1.2018) | 1.1982 (1.1982) | 1.1984 (1.1983) | -1.66 (-1.67) | 0.07 (0.06) | 0.07 (0.06) | 0.9372 (0.9407) |
| pex | ff_125 | lrlc | imb_p10 | ok | 1.1973 (1.1972) | 1.1975 (1.1974) | 1.2025 (1.2026) | 1.2027 (1.2028) | +2.60 (+2.63) | 0.11 (0.11) | 0.11 (0.11) | 0.9339 (0.9376) |
| pex | ff_125 | lrlc | imb_m10 | ok | 1.2058 (1.2059) | 1.2062 (1.2062) | 1.1938 (1.1938) | 1.1942 (1.1941) | -5.92 (-5.97) | 0.17 (0.17) | 0.17 (0.17) | 0.9339 (0.9376) |
| pex | ff_125 | lrlc | imb_p30 | ok | 1.1885 (1.1884) | 1.1891 (1.1890) | 1.2109 (1.2110) | 1.2115 (1.2116) | +11.12 (+11.23) | 0.32 (0.32) | 0.32 (0.32) | 0.9252 (0.9292) |
| pex | ff_125 | lrlc | imb_m30 | ok | 1.2142 (1.2143) | 1.2150 (1.2151) | 1.1850 (1.1849) | 1.1858 (1.1857) | -14.45 (-14.57) | 0.38 (0.38) | 0.38 (0.38) | 0.9252 (0.9291) |
