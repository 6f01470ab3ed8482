# State map and quantizer thresholds

`covast/sizing/statemap.py` works out which converter state should run at each input voltage
while the storage capacitor falls from 3.0 to 1.3 V. It also gives the four input voltages where
the state changes, which are the 2-bit quantizer's thresholds, and the storage energy. Run
`python -m covast.sizing.statemap` to write `cells/quant2b/statemap.json`, which the quantizer's
sizing and the FSM read through `load_statemap`, and `cells/quant2b/statemap.md`, the report
with every figure in this note. `--check` recomputes both files and exits 1 when either differs
from the committed one, or when either is missing or does not parse. `tests/test_statemap.py`
holds the code to the cases listed at the end.

Every figure is intrinsic: switches and capacitors are ideal and the loads balanced, so no
figure is measured. The real states lose more than this. The converter's own losses (charge
multipliers against switch resistance) belong to the sizing of each converter.

## Inputs and where they come from

Everything is read from the specification through `covast.spec`; no number is retyped.

| input | value | from |
|---|---|---|
| domain target | 1.2 V | window budget, center |
| domain window | 1.1 .. 1.3 V | the specification's binding row 1 limit |
| discharge | 3.0 -> 1.3 V | binding row 1 conditions (vin_ramp) |
| gearbox ratios | 1/2, 2/3, 3/4 | item m1.gearbox (the statement's words) |
| ladder, ripple, quantizer shares | 20, 15, 25 mV | window budget shares (derived budgets, not limits) |
| row 5 limit | 25 mV | the specification's binding row 5 limit |
| imbalance cases | 0, +-10 %, +-30 % | imbalance cases (reported only) |

**Headroom, 3 %: a design choice of this sizing, not a limit of the specification.** A
regulated state serves only where its ideal no-load output is at least target x 1.03. The 3 %
leaves room for the converter's own voltage drop at full load. Raising the headroom moves every
regulated state's start upward (a test holds this).

## Candidate states (28)

- **Load configuration.** In series, the two domains are stacked (VSS / VMID / VTOP, target
  VTOP = 2.4 V) and an ideal 2:1 ladder ties VMID to half the stack. In parallel, one domain
  (VDOM, 1.2 V) carries both loads.
- **Gearbox.** It sits on rails VSS..VMID, VSS..VTOP or VMID..VTOP (VMID..VTOP only in series);
  in parallel its rails are VSS..VDOM. Each ratio r is used two ways:
  - step-down: output = r x input, both measured from the bottom rail;
  - step-up: input = r x output, with the input between the gearbox's rails, like the movable
    input stage in "Boosting Wide-Range Conversion Efficiency With Dynamic Voltage-Domain
    Stacking", sections II-B and III-A. A step-up state also needs VIN at or below its top rail.
- **Direct connection** (`*.direct`). The input switch is closed and the stack equals VIN. The
  state is not regulated.
- **Regulated direct connection** (`*.direct_reg`). The input switch is pulse-skipped, so the
  stack is held at its target and the efficiency is stack / VIN.

State names look like `series.gb_vmid_vtop_up_2_3`: configuration, gearbox rails (bottom, top),
direction, then the ratio.

## Charge-flow solver

Each ideal element (gearbox, ladder, input switch) is a ratio constraint on its terminals. Its
charge vector `a` is the one vector orthogonal to (1, ..., 1), because charge is conserved, and
to the terminals' ideal voltages, because there is no loss at the ideal ratio. The same vector
gives the element's voltage constraint, a . V = 0.

- **No-load voltages:** the constraints of all elements, solved together.
- **Operating voltages:** a regulated state's nodes sit at their targets; a direct state's nodes
  are at their no-load voltages.
- **Currents:** KCL at each internal node gives every element's throughput, and from that the
  current drawn from VIN.
- **Efficiency** = load power / (VIN x I_VIN). Each element's loss is J a . V.

Closed forms the tests hold (r the ratio, I the load current):

| state | efficiency | note |
|---|---|---|
| series, step-down on VMID..VTOP | 2.4 (1 + r) / (2 r VIN) | ladder current (1 - r)/(1 + r) I; 1.0 at 2.8 V for r = 3/4 |
| series, step-down on VSS..VMID | 2.4 / (2 r VIN) | |
| series, step-up on VMID..VTOP | 1.2 (1 + r) / VIN | |
| series, step-up on VSS..VTOP | 2.4 r / VIN | |
| parallel, step-down | 1.2 / (r VIN) | |
| regulated direct | stack / VIN | |
| direct | 1 | |

The tests also check:

- power in = power to the loads + the sum of element losses;
- KCL at every node, recomputed on its own;
- no element produces power in a serving state;
- at the VIN where a gearbox's no-load output equals the target, the efficiency is exactly 1.

With ideal elements, imbalance does not change any intrinsic efficiency: the ladder is lossless
and the gearbox output power equals the load power. The JSON carries the figures at every
imbalance case anyway. Imbalance costs only what the ladder's output resistance costs, which is
the ladder's own sizing.

## Serving rule

- **Regulated states:** every domain's no-load voltage must be at least target x (1 + headroom).
- **Direct states:** every domain must stay within 1.16 .. 1.24 V. This is the row-1 window
  narrowed on each side by the ladder, ripple and quantizer shares (60 mV).
  `series.direct` therefore serves from 2.32 to 2.48 V; `parallel.direct` serves nowhere in the
  discharge.
- **Coupled no-load voltages:** with the VMID-referenced gearbox, the ladder and gearbox fix the
  no-load voltages together. For example, step-down 3/4 on VMID..VTOP gives VMID = r VIN / (1 + r),
  so the state serves from 2.8 x 1.03 = 2.884 V.

**Where no ratio serves:** nowhere in the discharge. Every step-down ratio serves from its start
up to 3.0 V, and step-up 1/2 on VSS..VTOP serves from the bottom of the discharge up to 2.4 V.

If the ratios are used step-down only, no ratio serves from 1.300 to 1.648 V. There the state is
`parallel.direct_reg` (efficiency 1.2 / VIN: 92.3 % at 1.3 V, 72.8 % at 1.648 V).

The best map still uses a regulated direct state in two stretches. In each, some ratio serves
but none does better:

| VIN (V) | state used | tied gearbox state |
|---|---|---|
| 2.884 .. 2.480 | `series.direct_reg` (2.4 / VIN) | `parallel.gb_vss_vdom_down_1_2`, same efficiency |
| 1.648 .. 1.300 | `parallel.direct_reg` | `series.gb_vss_vtop_up_1_2`, same efficiency |

## Best map and tie-break

At each VIN the map takes the most efficient serving state. When two states tie (relative
difference 1e-9 or less), the rules apply in this order:

1. less power processed by the flying-capacitor converters, per unit of load power (their real
   losses grow with it);
2. the lower highest node voltage;
3. the earlier state in the candidate order.

Ties are common because many states share an efficiency of the form k / VIN. Every rule has a
test with the two options in both orders.

The best map has 7 changes and an energy-weighted average efficiency of **91.17 %**. The weight
is dE = C V dV over 3.0 -> 1.3 V.

| VIN (V) | state | efficiency |
|---|---|---|
| 3.000 .. 2.884 | series, step-down 3/4 on VMID..VTOP | 0.933 .. 0.971 |
| 2.884 .. 2.480 | series, regulated direct | 0.832 .. 0.968 |
| 2.480 .. 2.320 | series, direct | 1 |
| 2.320 .. 2.163 | series, step-up 3/4 on VMID..VTOP | 0.905 .. 0.971 |
| 2.163 .. 2.060 | series, step-up 2/3 on VMID..VTOP | 0.925 .. 0.971 |
| 2.060 .. 1.854 | series, step-up 1/2 on VMID..VTOP | 0.874 .. 0.971 |
| 1.854 .. 1.648 | parallel, step-down 3/4 | 0.863 .. 0.971 |
| 1.648 .. 1.300 | parallel, regulated direct | 0.728 .. 0.923 |

## Four thresholds

The quantizer has four comparators, so the map may change state at most four times: five
segments, coded UNDER, 0, 1, 2, 3 from the bottom.

**How the search works.** Every efficiency here is either 1 or k / VIN, so between two
breakpoints the ranking of the states does not change. A breakpoint is a serving edge or a
point where two curves cross; a test plants a crossing, because the present states have none.
A change point inside such a stretch can move to one of its ends without loss. The search
therefore tries every choice of up to four change points among the breakpoints, gives each
segment its best state, and keeps the best total. If totals tie, it keeps fewer changes, then
the lower points.

**Independent check.** A test runs a dynamic programme on a 2 mV grid. It matches the search
within the grid's loss and never exceeds it.

**Result.** The average efficiency is **88.34 %**, so the restriction to four changes costs
**2.83 points** against the best map.

| code | VIN (V) | state |
|---|---|---|
| 3 | 3.000 .. 2.480 | `series.direct_reg` |
| 2 | 2.480 .. 2.320 | `series.direct` |
| 1 | 2.320 .. 2.060 | `series.gb_vmid_vtop_up_2_3` |
| 0 | 2.060 .. 1.648 | `parallel.gb_vss_vdom_down_3_4` |
| UNDER | 1.648 .. 1.300 | `parallel.direct_reg` |

**Margin columns.** The window margin is how far VIN can move past a threshold before the state
on the wrong side leaves the row-1 window. In that model, a regulated state's output is
min(target, no-load - headroom x target), and a step-up state also leaves when VIN passes its
top rail. The third margin column uses the window narrowed by the ladder and ripple shares.

| threshold | VIN (V) | state above / below | window margin (mV) | inside ladder+ripple shares (mV) | row 5 limit (mV) |
|---|---|---|---|---|---|
| T1 | 1.648 | parallel step-down 3/4 / parallel regulated direct | 133.3 | 86.7 | 25 |
| T2 | 2.060 | series step-up 2/3 on VMID..VTOP / parallel step-down 3/4 | 166.7 | 108.3 | 25 |
| T3 | 2.320 | series direct / series step-up 2/3 on VMID..VTOP | 80.0 | 50.0 | 25 |
| T4 | 2.480 | series regulated direct / series direct | 120.0 | 50.0 | 25 |

Every margin is above row 5's 25 mV, in both columns.

**Every threshold sits on a serving edge.** The optimum always puts the change at the point
where one of the two states starts or stops serving. So the margin before that state stops
serving is 0 on one side. The JSON gives, for each threshold, the stretch where both states
serve (`both_serve`). The quantizer's sizing should round its realized thresholds into that
stretch.

## Finding: the quantizer is blind next to the direct state

The divider decided for the quantizer (issue 6) takes its reference as a fixed fraction of the quantizer's supply, VMID. In
`series.direct`, VMID = VIN / 2. Each comparator then compares (n/N) VIN with rho VIN / 2, so
its reading is the same over the whole discharge:

- T3 (2.32 V) reads 1 the whole time in `series.direct`. Along the discharge the quantizer
  never signals the exit from the direct state. The domains would fall out of the window at
  VIN = 2.2 V.
- T4 reads 0 the whole time in `series.direct`. The entry into direct from above still works,
  because in `series.direct_reg` VMID sits at 1.2 V.

`four_threshold_map.quantizer_follows` is therefore false. Each threshold carries the details
under `quantizer` (`exit_seen`, `entry_holds`).

**Alternative in the JSON.** `four_threshold_map_regulated_states` is the best four-change map
without the direct states, and the quantizer carries every change of it:

| code | VIN (V) | state |
|---|---|---|
| 3 | 3.000 .. 2.884 | `series.gb_vmid_vtop_down_3_4` |
| 2 | 2.884 .. 2.472 | `series.direct_reg` |
| 1 | 2.472 .. 1.854 | `parallel.gb_vss_vdom_down_2_3` |
| 0 | 1.854 .. 1.648 | `parallel.gb_vss_vdom_down_3_4` |
| UNDER | 1.648 .. 1.300 | `parallel.direct_reg` |

Its thresholds are 1.648, 1.854, 2.472 and 2.884 V, with window margins of 133, 150, 200 and
116 mV. The average efficiency is 86.82 %, 1.52 points below the four-threshold map.

**Decision left to the integrator.** One option is to keep the direct state and take its exit
from another signal, such as the controller's lower bound for the lower domain. The other is to
use the alternative map. Row 2 is measured with the state forced, so the map does not decide
row 2.

## Storage energy (equation (1), section I of the same paper)

E_load = C_store (V_high^2 - V_low^2) / 2 x mean efficiency, with V_high = 3.0 V and
V_low = 1.3 V.

- **Stored:** 3.655 J per farad.
- **At the four-threshold map's 88.34 %:** 3.229 J per farad delivered, so C_store =
  **0.310 F per joule** delivered.
- **At the best map's 91.17 %:** 3.332 J per farad.
- **At the alternative map's 86.82 %:** 3.173 J per farad, or 0.315 F per joule (from its
  average; this figure is not written in the file).

These figures close the sizing item "storage energy" at the intrinsic level. The real mean
efficiency will be lower once the converters' losses are known.

## What the tests hold and what was not done

**The tests** (`tests/test_statemap.py`, about 6 s) hold:

- the closed forms, and energy and charge conservation for every state at several VINs and
  imbalances;
- each serving edge, and a point 1 uV past it on each side;
- a map with no hole, and a hole that fails;
- the best map pointwise best;
- the four-change search against the grid search, and the averages against a separate
  trapezoid integration;
- each threshold inside both of its states' serving ranges;
- margins taken as the smaller side, in both orders;
- the margin against row 5 at the limit and 1 nV either side;
- the tie-break rules in both orders;
- the code table (5 valid patterns, 11 invalid);
- the storage energy;
- the committed files against a fresh computation, and a missing, garbled or edited file or
  specification that fails.

**Not done:**

- No state was simulated.
- No converter loss is included.
- Thresholds are not shifted by the lower domain's regulation error. The reference follows VDD,
  so a threshold moves by T x dVDD / VDD, about 83 mV at T4 for the 40 mV regulation share. This
  shift is not in the margins above; the quantizer's sizing must treat it.
- Rising VIN, and hysteresis between states, are not analysed.
