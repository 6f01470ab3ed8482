# State map and quantizer thresholds

Written by `python -m covast.sizing.statemap` from the specification (design note "State map and
quantizer thresholds"). Ideal switches and capacitors, balanced loads; efficiencies are intrinsic
(charge flow), not measured.

Inputs: target 1.2 V, window 1.1..1.3 V (row 1), discharge 3.0 -> 1.3 V, ratios 1/2, 2/3, 3/4, headroom 3.0 % (design choice), direct states kept in 1.160..1.240 V (window minus the ladder, ripple and quantizer shares).

## Candidate states

| state | what | serves VIN (V) |
|---|---|---|
| series.direct | series, input switch closed (stack = VIN, unregulated) | 2.3200 .. 2.4800 |
| series.direct_reg | series, input switch pulse-skipped (stack held at target) | 2.4720 .. 3.0000 |
| series.gb_vss_vmid_down_1_2 | series, gearbox 1/2 step-down on rails VSS..VMID, ladder balancing VMID | 2.4720 .. 3.0000 |
| series.gb_vss_vmid_down_2_3 | series, gearbox 2/3 step-down on rails VSS..VMID, ladder balancing VMID | 1.8540 .. 3.0000 |
| series.gb_vss_vmid_down_3_4 | series, gearbox 3/4 step-down on rails VSS..VMID, ladder balancing VMID | 1.6480 .. 3.0000 |
| series.gb_vss_vmid_up_1_2 | series, gearbox 1/2 step-up on rails VSS..VMID, ladder balancing VMID | none |
| series.gb_vss_vmid_up_2_3 | series, gearbox 2/3 step-up on rails VSS..VMID, ladder balancing VMID | none |
| series.gb_vss_vmid_up_3_4 | series, gearbox 3/4 step-up on rails VSS..VMID, ladder balancing VMID | none |
| series.gb_vss_vtop_down_1_2 | series, gearbox 1/2 step-down on rails VSS..VTOP, ladder balancing VMID | none |
| series.gb_vss_vtop_down_2_3 | series, gearbox 2/3 step-down on rails VSS..VTOP, ladder balancing VMID | none |
| series.gb_vss_vtop_down_3_4 | series, gearbox 3/4 step-down on rails VSS..VTOP, ladder balancing VMID | none |
| series.gb_vss_vtop_up_1_2 | series, gearbox 1/2 step-up on rails VSS..VTOP, ladder balancing VMID | 1.3000 .. 2.4000 |
| series.gb_vss_vtop_up_2_3 | series, gearbox 2/3 step-up on rails VSS..VTOP, ladder balancing VMID | 1.6480 .. 2.4000 |
| series.gb_vss_vtop_up_3_4 | series, gearbox 3/4 step-up on rails VSS..VTOP, ladder balancing VMID | 1.8540 .. 2.4000 |
| series.gb_vmid_vtop_down_1_2 | series, gearbox 1/2 step-down on rails VMID..VTOP, ladder balancing VMID | none |
| series.gb_vmid_vtop_down_2_3 | series, gearbox 2/3 step-down on rails VMID..VTOP, ladder balancing VMID | none |
| series.gb_vmid_vtop_down_3_4 | series, gearbox 3/4 step-down on rails VMID..VTOP, ladder balancing VMID | 2.8840 .. 3.0000 |
| series.gb_vmid_vtop_up_1_2 | series, gearbox 1/2 step-up on rails VMID..VTOP, ladder balancing VMID | 1.8540 .. 2.4000 |
| series.gb_vmid_vtop_up_2_3 | series, gearbox 2/3 step-up on rails VMID..VTOP, ladder balancing VMID | 2.0600 .. 2.4000 |
| series.gb_vmid_vtop_up_3_4 | series, gearbox 3/4 step-up on rails VMID..VTOP, ladder balancing VMID | 2.1630 .. 2.4000 |
| parallel.direct | parallel, input switch closed (stack = VIN, unregulated) | none |
| parallel.direct_reg | parallel, input switch pulse-skipped (stack held at target) | 1.3000 .. 3.0000 |
| parallel.gb_vss_vdom_down_1_2 | parallel, gearbox 1/2 step-down on rails VSS..VDOM | 2.4720 .. 3.0000 |
| parallel.gb_vss_vdom_down_2_3 | parallel, gearbox 2/3 step-down on rails VSS..VDOM | 1.8540 .. 3.0000 |
| parallel.gb_vss_vdom_down_3_4 | parallel, gearbox 3/4 step-down on rails VSS..VDOM | 1.6480 .. 3.0000 |
| parallel.gb_vss_vdom_up_1_2 | parallel, gearbox 1/2 step-up on rails VSS..VDOM | none |
| parallel.gb_vss_vdom_up_2_3 | parallel, gearbox 2/3 step-up on rails VSS..VDOM | none |
| parallel.gb_vss_vdom_up_3_4 | parallel, gearbox 3/4 step-up on rails VSS..VDOM | none |

## Where no ratio serves

- none: at every VIN of the discharge some gearbox state serves (see the table above)

With the ratios used step-down only:

- 1.3000 .. 1.6480 V: no ratio serves; served by parallel.direct_reg

Where the best map still uses a regulated direct state (a ratio serves there, none does better):

- 2.8840 .. 2.4800 V: series.direct_reg (0.8322 .. 0.9677); best gearbox state there: parallel.gb_vss_vdom_down_1_2 (0.8322 .. 0.9677)
- 1.6480 .. 1.3000 V: parallel.direct_reg (0.7282 .. 0.9231); best gearbox state there: series.gb_vss_vtop_up_1_2 (0.7282 .. 0.9231)

## Best map (7 changes, energy-weighted average efficiency 91.17 %)

| VIN from (V) | to (V) | state | efficiency at top | at bottom |
|---|---|---|---|---|
| 3.0000 | 2.8840 | series.gb_vmid_vtop_down_3_4 | 0.9333 | 0.9709 |
| 2.8840 | 2.4800 | series.direct_reg | 0.8322 | 0.9677 |
| 2.4800 | 2.3200 | series.direct | 1.0000 | 1.0000 |
| 2.3200 | 2.1630 | series.gb_vmid_vtop_up_3_4 | 0.9052 | 0.9709 |
| 2.1630 | 2.0600 | series.gb_vmid_vtop_up_2_3 | 0.9246 | 0.9709 |
| 2.0600 | 1.8540 | series.gb_vmid_vtop_up_1_2 | 0.8738 | 0.9709 |
| 1.8540 | 1.6480 | parallel.gb_vss_vdom_down_3_4 | 0.8630 | 0.9709 |
| 1.6480 | 1.3000 | parallel.direct_reg | 0.7282 | 0.9231 |

## Four-threshold map (average 88.34 %, costs 2.83 points against the best map)

| code | VIN from (V) | to (V) | state | efficiency at top | at bottom | least over the imbalance cases (top, bottom) |
|---|---|---|---|---|---|---|
| 3 | 3.0000 | 2.4800 | series.direct_reg | 0.8000 | 0.9677 | 0.8000, 0.9677 |
| 2 | 2.4800 | 2.3200 | series.direct | 1.0000 | 1.0000 | 1.0000, 1.0000 |
| 1 | 2.3200 | 2.0600 | series.gb_vmid_vtop_up_2_3 | 0.8621 | 0.9709 | 0.8621, 0.9709 |
| 0 | 2.0600 | 1.6480 | parallel.gb_vss_vdom_down_3_4 | 0.7767 | 0.9709 | 0.7767, 0.9709 |
| UNDER | 1.6480 | 1.3000 | parallel.direct_reg | 0.7282 | 0.9231 | 0.7282, 0.9231 |

| threshold | VIN (V) | state above | state below | margin to window (mV) | margin inside ladder+ripple shares (mV) | margin before a state stops serving (mV) | row 5 limit (mV) | both states serve (V) |
|---|---|---|---|---|---|---|---|---|
| T1 | 1.6480 | parallel.gb_vss_vdom_down_3_4 | parallel.direct_reg | 133.3 | 86.7 | 0.0 | 25.0 | 1.6480 .. 3.0000 |
| T2 | 2.0600 | series.gb_vmid_vtop_up_2_3 | parallel.gb_vss_vdom_down_3_4 | 166.7 | 108.3 | 0.0 | 25.0 | 2.0600 .. 2.4000 |
| T3 | 2.3200 | series.direct | series.gb_vmid_vtop_up_2_3 | 80.0 | 50.0 | 0.0 | 25.0 | 2.3200 .. 2.4000 |
| T4 | 2.4800 | series.direct_reg | series.direct | 120.0 | 50.0 | 0.0 | 25.0 | 2.4720 .. 2.4800 |

### What the quantizer sees

Its reference is a fixed fraction of its supply (the lower domain), so a threshold is at its designed VIN only while the lower domain sits at its target (regulated states).

| threshold | in the state above: trips at (V) | in the state below | exit seen | entry holds |
|---|---|---|---|---|
| T1 | 1.6480 | 1.6480 | yes | yes |
| T2 | 2.0600 | 2.0600 | yes | yes |
| T3 | never (reads 1) | 2.3200 | NO | yes |
| T4 | 2.4800 | never (reads 0) | yes | yes |

The quantizer alone does NOT carry every change of this map along the discharge.

## Four-threshold map of the regulated states only (average 86.82 %, costs 4.35 points against the best map)

the quantizer's reference is a fraction of its own supply (the lower domain); in a direct state that supply follows VIN, so a threshold next to a direct state may not be seen. This alternative leaves the direct states out.

| code | VIN from (V) | to (V) | state |
|---|---|---|---|
| 3 | 3.0000 | 2.8840 | series.gb_vmid_vtop_down_3_4 |
| 2 | 2.8840 | 2.4720 | series.direct_reg |
| 1 | 2.4720 | 1.8540 | parallel.gb_vss_vdom_down_2_3 |
| 0 | 1.8540 | 1.6480 | parallel.gb_vss_vdom_down_3_4 |
| UNDER | 1.6480 | 1.3000 | parallel.direct_reg |

| threshold | VIN (V) | state above | state below | margin to window (mV) | quantizer carries it |
|---|---|---|---|---|---|
| T1 | 1.6480 | parallel.gb_vss_vdom_down_3_4 | parallel.direct_reg | 133.3 | yes |
| T2 | 1.8540 | parallel.gb_vss_vdom_down_2_3 | parallel.gb_vss_vdom_down_3_4 | 150.0 | yes |
| T3 | 2.4720 | series.direct_reg | parallel.gb_vss_vdom_down_2_3 | 200.0 | yes |
| T4 | 2.8840 | series.gb_vmid_vtop_down_3_4 | series.direct_reg | 116.0 | yes |

## Storage energy (equation (1))

- stored between 3.0 and 1.3 V: 3.6550 J per farad
- delivered at the four-threshold map's mean efficiency 88.34 %: 3.2288 J per farad, so C_store = 0.3097 F per joule delivered
- at the unconstrained map's mean efficiency: 3.3321 J per farad
