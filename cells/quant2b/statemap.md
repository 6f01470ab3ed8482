# State map and quantizer thresholds

Written by `python -m covast.sizing.quant2b_statemap` from the specification (design note "State map and
quantizer thresholds"). Ideal switches and capacitors, balanced loads; efficiencies are intrinsic
(charge flow), not measured.

Inputs: target 1.2 V, window 1.1..1.3 V (row 1), discharge 3.0 -> 1.3 V, ratios 1/2, 2/3, 3/4, headroom 3.0 % (design choice), direct states kept in 1.160..1.240 V (window minus the ladder, ripple and quantizer shares), the direct series state kept at row 2's VIN 2.4 V, a quantizer threshold at least 50 mV inside both neighbours' serving edges (row 5's 25 mV plus a design margin of 25 mV, a design choice).

## Detectors

- `quantizer`: the quantizer: VIN against a fixed fraction of the lower domain (ratiometric); it carries a change only where the state the discharge comes from (the state above) is regulated, so that VMID sits at its target: a gearbox state, or a switch state while it pulse-skips (above its direct window, by at least the placement distance)
- `controller_stack_lower_bound`: the pulse-skipping controller's lower bound for the stack (an absolute level): it closes the input switch whenever the stack is below that bound, so a switch state runs on from pulse-skipping into its direct window with no detector; it carries the switch state's exit, at the direct window's lower edge, where the stack falls below the bound with the switch closed ("once V_in dropped below the lower limit of V_stack, the input switch connects V_in to the input converter", "Boosting Wide-Range Conversion Efficiency With Dynamic Voltage-Domain Stacking", section II-B)

## The map the quantizer serves (used; average 89.09 %, costs 2.07 points against the unconstrained map)

the map the quantizer serves: the best energy-weighted map whose every change is carried by one detector, at most four by the quantizer (T1 < T2 < T3 < T4), any number by the controller's lower bound, series.switch kept at row 2's VIN; each quantizer threshold at least row 5's limit plus the design margin inside both neighbouring states' serving edges and above a neighbouring switch state's direct window.

| code | VIN from (V) | to (V) | state | its exit detected by | efficiency at top | at bottom | least over the imbalance cases (top, bottom) |
|---|---|---|---|---|---|---|---|
| 3 | 3.0000 | 2.9340 | series.gb_vmid_vtop_down_3_4 | quantizer | 0.9333 | 0.9543 | 0.9333, 0.9543 |
| 2 | 2.9340 | 2.3200 | series.switch | controller_stack_lower_bound | 0.8180 | 1.0000 | 0.8180, 1.0000 |
| 2 | 2.3200 | 2.1100 | series.gb_vmid_vtop_up_2_3 | quantizer | 0.8621 | 0.9479 | 0.8621, 0.9479 |
| 1 | 2.1100 | 1.9040 | series.gb_vmid_vtop_up_1_2 | quantizer | 0.8531 | 0.9454 | 0.8531, 0.9454 |
| 0 | 1.9040 | 1.6980 | parallel.gb_vss_vdom_down_3_4 | quantizer | 0.8403 | 0.9423 | 0.8403, 0.9423 |
| UNDER | 1.6980 | 1.3000 | parallel.switch | end of the discharge | 0.7067 | 0.9231 | 0.7067, 0.9231 |

Changes along the discharge (margins in mV; down: to the edge where the state above stops serving, up: to the edge where the state below stops serving, above window: the height above a neighbouring switch state's direct window; none: no edge on that side):

| VIN (V) | state above | state below | detected by | threshold | need | down | up | above window | left down | left up | left above window | window margin (down, up) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 2.9340 | series.gb_vmid_vtop_down_3_4 | series.switch | quantizer | T4 | 50.0 | 50.0 | none | 454.0 | 0.0 | none | 404.0 | 283.3, 66.0 |
| 2.3200 | series.switch | series.gb_vmid_vtop_up_2_3 | controller_stack_lower_bound | - | none | 0.0 | 80.0 | none | none | none | none | 120.0, 80.0 |
| 2.1100 | series.gb_vmid_vtop_up_2_3 | series.gb_vmid_vtop_up_1_2 | quantizer | T3 | 50.0 | 50.0 | 290.0 | none | 0.0 | 240.0 | none | 216.7, 290.0 |
| 1.9040 | series.gb_vmid_vtop_up_1_2 | parallel.gb_vss_vdom_down_3_4 | quantizer | T2 | 50.0 | 50.0 | none | none | 0.0 | none | none | 200.0, 1096.0 |
| 1.6980 | parallel.gb_vss_vdom_down_3_4 | parallel.switch | quantizer | T1 | 50.0 | 50.0 | none | 458.0 | 0.0 | none | 408.0 | 183.3, 1302.0 |

Quantizer thresholds: T1 = 1.6980 V, T2 = 1.9040 V, T3 = 2.1100 V, T4 = 2.9340 V.

The quantizer carries each of its changes (state above regulated: the comparator falls at its threshold; in the state below it stays low). Every change has one detector: yes.

### What the quantizer reads in a direct window

Inside a switch state's direct window the input switch stays closed, VMID follows VIN (VIN / VMID = 2 in series, 1 in parallel) and each comparator reads a constant: 1 when VIN / VMID x target is above its threshold. No change of the map is crossed there.

| threshold | VIN (V) | reads in series.switch (VIN/VMID = 2) | reads in parallel.switch (VIN/VMID = 1) |
|---|---|---|---|
| T1 | 1.6980 | 1 | 0 |
| T2 | 1.9040 | 1 | 0 |
| T3 | 2.1100 | 1 | 0 |
| T4 | 2.9340 | 0 | 0 |

- the map runs series.switch in its direct window over 2.4800 .. 2.3200 V: the comparators read D1..D4 = [1, 1, 1, 0] (code 2), as VIN does there: yes

### Ratiometric placement

VREF = rho x VMID and a regulated state's serving edges both scale with the lower domain, so a threshold between two regulated states keeps its place against their edges at any VMID; a switch state's quantizer changes lie in its regulated part (above its direct window), so they scale too. A direct window's edges are absolute levels in this model: a threshold next to one (or next to any other edge that does not scale) is checked at each VMID below (margins in mV as above; placement edges scale: whether the two edges its placement is measured from both scale).

| threshold | VMID (V) | threshold at (V) | down | up | above window | inside both | holds | placement edges scale |
|---|---|---|---|---|---|---|---|---|
| T1 | 1.1 | 1.5565 | 45.8 | none | 316.5 | yes | yes | yes |
| T1 | 1.2 | 1.6980 | 50.0 | none | 458.0 | yes | yes | yes |
| T1 | 1.3 | 1.8395 | 54.2 | none | 599.5 | yes | yes | yes |
| T2 | any | scales | ratiometric | ratiometric | none | yes | yes | yes |
| T3 | any | scales | ratiometric | ratiometric | none | yes | yes | yes |
| T4 | 1.1 | 2.6895 | 45.8 | none | 209.5 | yes | yes | yes |
| T4 | 1.2 | 2.9340 | 50.0 | none | 454.0 | yes | yes | yes |
| T4 | 1.3 | 3.1785 | 54.2 | none | 698.5 | yes | yes | yes |

T1 holds for VMID 0.9117 .. inf V.

T4 holds for VMID 1.0348 .. inf V.

## Candidate states

| state | what | serves VIN (V) | direct window (V) |
|---|---|---|---|
| series.switch | series, input switch under the controller's stack lower bound: pulse-skipped above its direct window (stack held at target), closed inside it (stack = VIN) | 2.3200 .. 3.0000 | 2.3200 .. 2.4800 |
| series.gb_vss_vmid_down_1_2 | series, gearbox 1/2 step-down on rails VSS..VMID, ladder balancing VMID | 2.4720 .. 3.0000 | - |
| series.gb_vss_vmid_down_2_3 | series, gearbox 2/3 step-down on rails VSS..VMID, ladder balancing VMID | 1.8540 .. 3.0000 | - |
| series.gb_vss_vmid_down_3_4 | series, gearbox 3/4 step-down on rails VSS..VMID, ladder balancing VMID | 1.6480 .. 3.0000 | - |
| series.gb_vss_vmid_up_1_2 | series, gearbox 1/2 step-up on rails VSS..VMID, ladder balancing VMID | none | - |
| series.gb_vss_vmid_up_2_3 | series, gearbox 2/3 step-up on rails VSS..VMID, ladder balancing VMID | none | - |
| series.gb_vss_vmid_up_3_4 | series, gearbox 3/4 step-up on rails VSS..VMID, ladder balancing VMID | none | - |
| series.gb_vss_vtop_down_1_2 | series, gearbox 1/2 step-down on rails VSS..VTOP, ladder balancing VMID | none | - |
| series.gb_vss_vtop_down_2_3 | series, gearbox 2/3 step-down on rails VSS..VTOP, ladder balancing VMID | none | - |
| series.gb_vss_vtop_down_3_4 | series, gearbox 3/4 step-down on rails VSS..VTOP, ladder balancing VMID | none | - |
| series.gb_vss_vtop_up_1_2 | series, gearbox 1/2 step-up on rails VSS..VTOP, ladder balancing VMID | 1.3000 .. 2.4000 | - |
| series.gb_vss_vtop_up_2_3 | series, gearbox 2/3 step-up on rails VSS..VTOP, ladder balancing VMID | 1.6480 .. 2.4000 | - |
| series.gb_vss_vtop_up_3_4 | series, gearbox 3/4 step-up on rails VSS..VTOP, ladder balancing VMID | 1.8540 .. 2.4000 | - |
| series.gb_vmid_vtop_down_1_2 | series, gearbox 1/2 step-down on rails VMID..VTOP, ladder balancing VMID | none | - |
| series.gb_vmid_vtop_down_2_3 | series, gearbox 2/3 step-down on rails VMID..VTOP, ladder balancing VMID | none | - |
| series.gb_vmid_vtop_down_3_4 | series, gearbox 3/4 step-down on rails VMID..VTOP, ladder balancing VMID | 2.8840 .. 3.0000 | - |
| series.gb_vmid_vtop_up_1_2 | series, gearbox 1/2 step-up on rails VMID..VTOP, ladder balancing VMID | 1.8540 .. 2.4000 | - |
| series.gb_vmid_vtop_up_2_3 | series, gearbox 2/3 step-up on rails VMID..VTOP, ladder balancing VMID | 2.0600 .. 2.4000 | - |
| series.gb_vmid_vtop_up_3_4 | series, gearbox 3/4 step-up on rails VMID..VTOP, ladder balancing VMID | 2.1630 .. 2.4000 | - |
| parallel.switch | parallel, input switch under the controller's stack lower bound: pulse-skipped above its direct window (stack held at target), closed inside it (stack = VIN) | 1.3000 .. 3.0000 | 1.1600 .. 1.2400 |
| parallel.gb_vss_vdom_down_1_2 | parallel, gearbox 1/2 step-down on rails VSS..VDOM | 2.4720 .. 3.0000 | - |
| parallel.gb_vss_vdom_down_2_3 | parallel, gearbox 2/3 step-down on rails VSS..VDOM | 1.8540 .. 3.0000 | - |
| parallel.gb_vss_vdom_down_3_4 | parallel, gearbox 3/4 step-down on rails VSS..VDOM | 1.6480 .. 3.0000 | - |
| parallel.gb_vss_vdom_up_1_2 | parallel, gearbox 1/2 step-up on rails VSS..VDOM | none | - |
| parallel.gb_vss_vdom_up_2_3 | parallel, gearbox 2/3 step-up on rails VSS..VDOM | none | - |
| parallel.gb_vss_vdom_up_3_4 | parallel, gearbox 3/4 step-up on rails VSS..VDOM | none | - |

## Where no ratio serves

- none: at every VIN of the discharge some gearbox state serves (see the table above)

With the ratios used step-down only:

- 1.3000 .. 1.6480 V: no ratio serves; served by parallel.switch

Where the unconstrained map uses a switch state while it pulse-skips (a ratio serves there, none does better):

- 2.8840 .. 2.4800 V: series.switch (0.8322 .. 0.9677); best gearbox state there: parallel.gb_vss_vdom_down_1_2 (0.8322 .. 0.9677)
- 1.6480 .. 1.3000 V: parallel.switch (0.7282 .. 0.9231); best gearbox state there: series.gb_vss_vtop_up_1_2 (0.7282 .. 0.9231)

## Unconstrained best map (NOT USED, for reference: 6 changes, average 91.17 %)

more changes than the quantizer has thresholds, and its changes sit on serving edges (no placement distance); for reference only.

| VIN from (V) | to (V) | state | efficiency at top | at bottom |
|---|---|---|---|---|
| 3.0000 | 2.8840 | series.gb_vmid_vtop_down_3_4 | 0.9333 | 0.9709 |
| 2.8840 | 2.3200 | series.switch | 0.8322 | 1.0000 |
| 2.3200 | 2.1630 | series.gb_vmid_vtop_up_3_4 | 0.9052 | 0.9709 |
| 2.1630 | 2.0600 | series.gb_vmid_vtop_up_2_3 | 0.9246 | 0.9709 |
| 2.0600 | 1.8540 | series.gb_vmid_vtop_up_1_2 | 0.8738 | 0.9709 |
| 1.8540 | 1.6480 | parallel.gb_vss_vdom_down_3_4 | 0.8630 | 0.9709 |
| 1.6480 | 1.3000 | parallel.switch | 0.7282 | 0.9231 |

## Four-change map of the regulated states only (NOT USED, for reference: average 86.82 %)

it runs each switch state only while it pulse-skips (its direct window left out), so it leaves out the direct series connection that row 2 measures, and its thresholds sit on serving edges (no placement distance); for reference only.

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
- delivered at the used map's mean efficiency 89.09 %: 3.2564 J per farad, so C_store = 0.3071 F per joule delivered
- at the unconstrained map's mean efficiency (not used): 3.3321 J per farad
