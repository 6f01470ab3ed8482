# State map and quantizer thresholds

Written by `python -m covast.sizing.quant2b_statemap` from the specification (design note "State map and
quantizer thresholds"). Ideal switches and capacitors, balanced loads; efficiencies are intrinsic
(charge flow), not measured.

Inputs: target 1.2 V, window 1.1..1.3 V (row 1), discharge 3.0 -> 1.3 V, ratios 1/2, 2/3, 3/4, headroom 3.0 % (design choice), direct states kept in 1.160..1.240 V (window minus the ladder, ripple and quantizer shares), the direct series state kept at row 2's VIN 2.4 V, a quantizer threshold at least 50 mV inside both neighbours' serving edges (row 5's 25 mV plus a design margin of 25 mV, a design choice).

## Detectors

- `quantizer`: the quantizer: VIN against a fixed fraction of the lower domain (ratiometric); it carries a change only when the state the discharge comes from (the state above) is regulated, so that VMID sits at its target
- `controller_stack_lower_bound`: the pulse-skipping controller's lower bound for the stack (an absolute level): it carries the exit from an unregulated direct state, where the stack is VIN ("once V_in dropped below the lower limit of V_stack, the input switch connects V_in to the input converter", "Boosting Wide-Range Conversion Efficiency With Dynamic Voltage-Domain Stacking", section II-B)

## The map the quantizer serves (used; average 85.66 %, costs 5.51 points against the unconstrained map)

the map the quantizer serves: the best energy-weighted map whose every change is carried by one detector, at most four by the quantizer (T1 < T2 < T3 < T4), any number by the controller's lower bound, series.direct kept at row 2's VIN; each quantizer threshold at least row 5's limit plus the design margin inside both neighbouring states' serving edges.

| code | VIN from (V) | to (V) | state | its exit detected by | efficiency at top | at bottom | least over the imbalance cases (top, bottom) |
|---|---|---|---|---|---|---|---|
| 3 | 3.0000 | 2.5220 | series.direct_reg | quantizer | 0.8000 | 0.9516 | 0.8000, 0.9516 |
| 2 | 2.5220 | 2.4300 | parallel.gb_vss_vdom_down_2_3 | quantizer | 0.7137 | 0.7407 | 0.7137, 0.7407 |
| 1 | 2.4300 | 2.3200 | series.direct | controller_stack_lower_bound | 1.0000 | 1.0000 | 1.0000, 1.0000 |
| 1 | 2.3200 | 2.1100 | series.gb_vmid_vtop_up_2_3 | quantizer | 0.8621 | 0.9479 | 0.8621, 0.9479 |
| 0 | 2.1100 | 1.6980 | parallel.gb_vss_vdom_down_3_4 | quantizer | 0.7583 | 0.9423 | 0.7583, 0.9423 |
| UNDER | 1.6980 | 1.3000 | parallel.direct_reg | end of the discharge | 0.7067 | 0.9231 | 0.7067, 0.9231 |

Changes along the discharge (margins in mV; down: to the edge where the state above stops serving, up: to the edge where the state below stops serving; none: no edge on that side):

| VIN (V) | state above | state below | detected by | threshold | need | down | up | left down | left up | window margin (down, up) |
|---|---|---|---|---|---|---|---|---|---|---|
| 2.5220 | series.direct_reg | parallel.gb_vss_vdom_down_2_3 | quantizer | T4 | 50.0 | 50.0 | none | 0.0 | none | 250.0, 478.0 |
| 2.4300 | parallel.gb_vss_vdom_down_2_3 | series.direct | quantizer | T3 | 50.0 | 576.0 | 50.0 | 526.0 | 0.0 | 726.0, 170.0 |
| 2.3200 | series.direct | series.gb_vmid_vtop_up_2_3 | controller_stack_lower_bound | - | none | 0.0 | 80.0 | none | none | 120.0, 80.0 |
| 2.1100 | series.gb_vmid_vtop_up_2_3 | parallel.gb_vss_vdom_down_3_4 | quantizer | T2 | 50.0 | 50.0 | none | 0.0 | none | 216.7, 890.0 |
| 1.6980 | parallel.gb_vss_vdom_down_3_4 | parallel.direct_reg | quantizer | T1 | 50.0 | 50.0 | none | 0.0 | none | 183.3, 1302.0 |

Quantizer thresholds: T1 = 1.6980 V, T2 = 2.1100 V, T3 = 2.4300 V, T4 = 2.5220 V.

The quantizer carries each of its changes (state above regulated: the comparator falls at its threshold; in the state below it stays low). Every change has one detector: yes.

### Ratiometric placement

VREF = rho x VMID and a regulated state's serving edges both scale with the lower domain, so a threshold between two regulated states keeps its place against their edges at any VMID. A direct state's edges are absolute levels: a threshold next to one is checked at each VMID below (margins in mV as above).

| threshold | VMID (V) | threshold at (V) | down | up | inside both | holds |
|---|---|---|---|---|---|---|
| T1 | any | scales | ratiometric | ratiometric | yes | yes |
| T2 | any | scales | ratiometric | ratiometric | yes | yes |
| T3 | 1.1 | 2.2275 | 528.0 | 252.5 | NO | NO |
| T3 | 1.2 | 2.4300 | 576.0 | 50.0 | yes | yes |
| T3 | 1.3 | 2.6325 | 624.0 | -152.5 | NO | NO |
| T4 | any | scales | ratiometric | ratiometric | yes | yes |

T3 holds for VMID 1.1457 .. 1.2000 V only.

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

Where the unconstrained map uses a regulated direct state (a ratio serves there, none does better):

- 2.8840 .. 2.4800 V: series.direct_reg (0.8322 .. 0.9677); best gearbox state there: parallel.gb_vss_vdom_down_1_2 (0.8322 .. 0.9677)
- 1.6480 .. 1.3000 V: parallel.direct_reg (0.7282 .. 0.9231); best gearbox state there: series.gb_vss_vtop_up_1_2 (0.7282 .. 0.9231)

## Unconstrained best map (NOT USED, for reference: 7 changes, average 91.17 %)

more changes than the quantizer has thresholds, changes on serving edges, and exits from the direct state that the quantizer cannot see; for reference only.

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

## Four-change map of the regulated states only (NOT USED, for reference: average 86.82 %)

it leaves out the direct series state, which row 2 measures, and its thresholds sit on serving edges (no placement distance); for reference only.

| code | VIN from (V) | to (V) | state |
|---|---|---|---|
| 3 | 3.0000 | 2.8840 | series.gb_vmid_vtop_down_3_4 |
| 2 | 2.8840 | 2.4720 | series.direct_reg |
| 1 | 2.4720 | 1.8540 | parallel.gb_vss_vdom_down_2_3 |
| 0 | 1.8540 | 1.6480 | parallel.gb_vss_vdom_down_3_4 |
| UNDER | 1.6480 | 1.3000 | parallel.direct_reg |

| threshold | VIN (V) | state above | state below | window margin (mV) | down, up to the serving edges (mV) | quantizer carries it |
|---|---|---|---|---|---|---|
| T1 | 1.6480 | parallel.gb_vss_vdom_down_3_4 | parallel.direct_reg | 133.3 | 0.0, none | yes |
| T2 | 1.8540 | parallel.gb_vss_vdom_down_2_3 | parallel.gb_vss_vdom_down_3_4 | 150.0 | 0.0, none | yes |
| T3 | 2.4720 | series.direct_reg | parallel.gb_vss_vdom_down_2_3 | 200.0 | 0.0, none | yes |
| T4 | 2.8840 | series.gb_vmid_vtop_down_3_4 | series.direct_reg | 116.0 | 0.0, none | yes |

## Storage energy (equation (1))

- stored between 3.0 and 1.3 V: 3.6550 J per farad
- delivered at the used map's mean efficiency 85.66 %: 3.1309 J per farad, so C_store = 0.3194 F per joule delivered
- at the unconstrained map's mean efficiency (not used): 3.3321 J per farad
