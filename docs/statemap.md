# State map and quantizer thresholds

`covast/sizing/quant2b_statemap.py` works out which converter state runs at each input voltage
while the storage capacitor falls from 3.0 to 1.3 V, which detector carries each change of
state, and the storage energy. Four of the changes are carried by the 2-bit quantizer; their
input voltages are its thresholds T1 < T2 < T3 < T4. Run
`python -m covast.sizing.quant2b_statemap` to write `cells/quant2b/statemap.json`, which the
quantizer's sizing and the FSM read through `load_statemap`, and `cells/quant2b/statemap.md`,
the report with every figure in this note. `--check` recomputes both files and exits 1 when
either differs from the committed one, or when either is missing or does not parse.
`tests/test_quant2b_statemap.py` holds the code to the cases listed at the end.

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
| row 2's VIN | 2.4 V | binding row 2 conditions (loads stacked, directly connected) |
| design margin | 25 mV | design choice of this sizing (see "Threshold placement") |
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

The unconstrained best map still uses a regulated direct state in two stretches. In each, some
ratio serves but none does better:

| VIN (V) | state used | tied gearbox state |
|---|---|---|
| 2.884 .. 2.480 | `series.direct_reg` (2.4 / VIN) | `parallel.gb_vss_vdom_down_1_2`, same efficiency |
| 1.648 .. 1.300 | `parallel.direct_reg` | `series.gb_vss_vtop_up_1_2`, same efficiency |

The used map below has the same two regulated direct states, at 3.000 .. 2.522 V and
1.698 .. 1.300 V.

## Unconstrained best map and tie-break (not used, for reference)

At each VIN the map takes the most efficient serving state. When two states tie (relative
difference 1e-9 or less), the rules apply in this order:

1. less power processed by the flying-capacitor converters, per unit of load power (their real
   losses grow with it);
2. the lower highest node voltage;
3. the earlier state in the candidate order.

Ties are common because many states share an efficiency of the form k / VIN. Every rule has a
test with the two options in both orders.

The unconstrained best map has 7 changes and an energy-weighted average efficiency of **91.17 %**. The weight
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

## The map the quantizer serves (used)

**Detectors.** Each change of state is carried by exactly one detector, written in the JSON as
`detected_by` on each change:

- `quantizer`: VIN against a fixed fraction of the lower domain's supply (VREF = rho x VMID).
  Its thresholds sit at their designed VIN only while VMID is held at its target, so it carries
  a change only when the state the discharge comes from (the state above) is regulated. It must
  also see the comparator fall at the threshold in the state above and stay low in the state
  below.
- `controller_stack_lower_bound`: the pulse-skipping controller's lower bound for the stack, an
  absolute level. It carries the exit from an unregulated direct state along the falling
  discharge, as in "Boosting Wide-Range Conversion Efficiency With Dynamic Voltage-Domain
  Stacking", section II-B: "once V_in dropped below the lower limit of V_stack, the input switch
  connects V_in to the input converter". Its level is the direct state's lower serving edge
  (each domain at the direct band's low end, 1.16 V), so the exit sits there.

The quantizer cannot carry the direct state's exit: in `series.direct`, VMID = VIN / 2, and each
comparator compares (n/N) VIN with rho VIN / 2. Its reading is then the same over the whole
discharge: 1 for a threshold under 2.4 V, 0 for one over. While the direct state runs, the
comparators must read what VIN does there, so a threshold above the direct segment must lie
over 2.4 V and one below it under 2.4 V. The search holds both.

**Constraints.** The map is the best energy-weighted map with:

- at most four changes carried by the quantizer (its four thresholds T1 < T2 < T3 < T4);
- any number carried by the controller's lower bound (in practice the one exit from the direct
  state);
- `series.direct` kept at binding row 2's VIN, 2.4 V (row 2 measures efficiency with the loads
  stacked and directly connected there);
- each quantizer threshold placed as below.

**Threshold placement.** A quantizer threshold must not sit on a serving edge. It lies inside the
stretch where both neighbouring states serve, at least **50 mV** from the edge where the state
above stops serving (the threshold is crossed going down). The 50 mV is row 5's 25 mV plus a
**design margin of 25 mV**, a design choice of this sizing and not a specification limit. The
margin covers what row 5 does not count: comparator noise, VIN falling during one quantizer
period, and the regulated states' real drop beyond the 3 % headroom.

The search applies the same 50 mV from the edge where the state below stops serving (going up),
because the threshold error has either sign. This side is an addition to the brief's rule; it
only binds at T3, below the direct state's upper edge.

**Sensitivity.** These figures come from one-off runs of `detected_map` with the rule changed.
They are not written in the file.

- **Down side only.** With the 50 mV required on the down side only, the search puts T3 at
  2.472 V. That is 8 mV under the direct state's upper edge, which is a breakpoint, and the map
  reaches 86.41 % (+0.75 points). Above, the direct state's band already sets aside the
  quantizer's share of 25 mV per domain (50 mV of VIN). The up-side rule therefore counts that
  share twice next to the direct state. Next to a step-up state's top rail, though, nothing is
  set aside.
- **Design margin 0 mV:** 87.06 %.
- **Design margin 10 mV:** 86.50 %.
- **Design margin 25 mV, as used:** 85.66 %.

Each change reports its margin on each side (`placement.down`, `placement.up`, and what is left
beyond 50 mV). A side where the state has no edge reads "none".

**How the search works.** This is an exhaustive dynamic programme over the stretches between
breakpoints, from the top of the discharge down. Its state is (the state running, quantizer
changes used, direct state passed), and it keeps the best partial map for each. The breakpoints
are the serving edges, the curve crossings, and a point 50 mV inside every serving edge (the
least placement). Between two breakpoints no ranking changes and no detector's condition
changes, so a change sits on a breakpoint without loss.

Maps are ordered by:

1. the larger energy-weighted integral;
2. fewer changes;
3. the lower change points;
4. stretch by stretch from the top: less processed power, then the lower highest node, then the
   earlier state.

`better_map` has a both-order test for each rule.

**Independent check.** A test runs a dynamic programme on a 5 mV grid, with the detectors' rules
written out again in the test. It comes out 0.07 points below the search (it loses its cells at
the change points) and never above it.

**Result: average 85.66 %, 5.51 points below the unconstrained map.**

| code | VIN (V) | state | its exit detected by | efficiency |
|---|---|---|---|---|
| 3 | 3.000 .. 2.522 | `series.direct_reg` | quantizer (T4) | 0.800 .. 0.952 |
| 2 | 2.522 .. 2.430 | `parallel.gb_vss_vdom_down_2_3` | quantizer (T3) | 0.714 .. 0.741 |
| 1 | 2.430 .. 2.320 | `series.direct` | controller's lower bound | 1 |
| 1 | 2.320 .. 2.110 | `series.gb_vmid_vtop_up_2_3` | quantizer (T2) | 0.862 .. 0.948 |
| 0 | 2.110 .. 1.698 | `parallel.gb_vss_vdom_down_3_4` | quantizer (T1) | 0.758 .. 0.942 |
| UNDER | 1.698 .. 1.300 | `parallel.direct_reg` | (end of the discharge) | 0.707 .. 0.923 |

Code 1 covers two states. The FSM runs the direct state on entering code 1 from above, and
moves to `series.gb_vmid_vtop_up_2_3` when the controller's lower bound trips. The quantizer's
code does not change there.

| threshold | VIN (V) | state above / below | down (mV) | up (mV) | left down / up (mV) | window margin, down / up (mV) |
|---|---|---|---|---|---|---|
| T1 | 1.698 | parallel step-down 3/4 / parallel regulated direct | 50.0 | none | 0.0 / none | 183.3 / 1302 |
| T2 | 2.110 | series step-up 2/3 on VMID..VTOP / parallel step-down 3/4 | 50.0 | none | 0.0 / none | 216.7 / 890 |
| T3 | 2.430 | parallel step-down 2/3 / series direct | 576.0 | 50.0 | 526.0 / 0.0 | 726.0 / 170.0 |
| T4 | 2.522 | series regulated direct / parallel step-down 2/3 | 50.0 | none | 0.0 / none | 250.0 / 478.0 |
| (controller) | 2.320 | series direct / series step-up 2/3 on VMID..VTOP | 0 (its level) | 80.0 | - | 120.0 / 80.0 |

Each threshold sits at exactly the least placement on its binding side. Placement costs energy,
so the optimum takes the least distance. The window margins (how far VIN can move before the
state on the wrong side leaves row 1's window) are all above row 5's 25 mV.

**Why a 2/3 stage before the direct state.** `series.direct_reg` stops serving at 2.472 V and the
direct state starts at 2.48 V. The stretch where both serve is 8 mV wide, narrower than the
50 mV placement, so the quantizer cannot carry that change. The map therefore runs
`parallel.gb_vss_vdom_down_2_3` (about 0.73) from 2.522 to 2.430 V. This stage, with the four
placements, is most of the cost against the unconstrained map.

### Ratiometric placement

VREF = rho x VMID. A regulated state's serving edges also scale with the domain voltage: a
gearbox serves where its no-load output reaches VMID x 1.03, and the regulated direct state where
VIN reaches 2 VMID x 1.03. So a threshold between two regulated states keeps its place against
their edges at any VMID (T1, T2 and T4).

A direct state's edges are absolute levels (the direct band), so the check runs at VMID = 1.1,
1.2 and 1.3 V only for T3, the one threshold next to a direct state:

| VMID (V) | T3 at (V) | down (mV) | up (mV) | inside both | holds |
|---|---|---|---|---|---|
| 1.1 | 2.2275 | 528.0 | 252.5 | no: below the direct state's 2.32 V | NO |
| 1.2 | 2.4300 | 576.0 | 50.0 | yes | yes |
| 1.3 | 2.6325 | 624.0 | -152.5 | no: above its 2.48 V | NO |

**Finding: T3 holds only for VMID 1.146 .. 1.200 V.**

- At VMID = 1.3 V the quantizer enters the direct state at VIN 2.63 V, which puts each domain at
  1.316 V, outside row 1's window.
- At 1.1 V it enters at 2.23 V, below the controller's bound. The direct state is then skipped.

The direct state is 160 mV wide, while T3 moves by 8.3 % (about 200 mV) for +-0.1 V of VMID. No
placement of a ratiometric threshold holds over 1.1 .. 1.3 V. The entry into the direct state
needs either VMID held within that range, or an absolute detector (for example an upper bound of
the controller for the stack). This is left to the integrator.

## Reference maps in the JSON (not used)

- `unconstrained_map` (`used: false`): the best map above, 91.17 %. It has seven changes, its
  changes sit on serving edges, and the quantizer cannot see its exit from the direct state.
- `regulated_only_map` (`used: false`): the best four-change map of the regulated states only,
  86.82 %. It leaves out row 2's direct state, and its thresholds (1.648, 1.854, 2.472 and
  2.884 V) sit on serving edges, with no placement distance.

The used map is `four_threshold_map` (`used: true`); `load_statemap` reads its thresholds.

## Storage energy (equation (1), section I of the same paper)

E_load = C_store (V_high^2 - V_low^2) / 2 x mean efficiency, with V_high = 3.0 V and
V_low = 1.3 V.

- **Stored:** 3.655 J per farad.
- **At the used map's 85.66 %:** 3.131 J per farad delivered, so C_store =
  **0.319 F per joule** delivered.
- **At the unconstrained map's 91.17 % (not used):** 3.332 J per farad.
- **At the regulated-only map's 86.82 % (not used):** 3.173 J per farad (from its average; this
  figure is not written in the file).

These figures close the sizing item "storage energy" at the intrinsic level. The real mean
efficiency will be lower once the converters' losses are known.

## What the tests hold and what was not done

**The tests** (`tests/test_quant2b_statemap.py`, about 15 s) hold:

- the closed forms, and energy and charge conservation for every state at several VINs and
  imbalances;
- each serving edge, and a point 1 uV past it on each side;
- a map with no hole, and a hole that fails;
- the unconstrained map pointwise best;
- the plain four-change search (used by the regulated-only map) against a 2 mV grid search;
- the used map against an independent 5 mV grid search with the detectors' rules;
- the averages against a separate trapezoid integration;
- every change with one detector, four of them the quantizer's;
- the quantizer never carrying a change whose state above is unregulated, at any breakpoint and
  towards any state;
- the controller exiting the direct state only at its bound;
- the direct state kept at row 2's VIN, and no map when row 2's VIN is moved outside the direct
  state;
- each threshold's placement: at least 50 mV on both sides, inside both serving ranges;
- the placement at its limit, 1 uV inside and 1 uV past it, on the down side and on the up side;
- `placement_ok` taking the smaller side, in both orders;
- the comparators' constant reading in the direct state, both ways;
- `better_map` rules in both orders;
- the ratiometric check against its own VMID range, on a sweep of VMID;
- the code changing at the quantizer's changes and only there;
- the window margins as the smaller side in both orders, and the margin against row 5 at the
  limit and 1 nV either side;
- the tie-break rules in both orders;
- the code table (5 valid patterns, 11 invalid);
- the storage energy;
- the committed files against a fresh computation, and a missing, garbled or edited file or
  specification that fails.

**Not done:**

- No state was simulated.
- No converter loss is included.
- The lower domain's regulation error shifts each threshold by T x dVMID / VMID. Between two
  regulated states the serving edges move with it, so the placement holds (ratiometric). Next to
  the direct state it does not: T3 holds only for VMID 1.146 .. 1.200 V (see the finding above).
- The controller's own level error at the direct state's exit is not budgeted here. Its margin
  is 0 mV on the direct side (the direct band already takes the quantizer share) and 80 mV to
  where the state below stops serving.
- Rising VIN, and hysteresis between states, are not analysed. The FSM's handling of code 1
  (direct state, then the controller's exit) is described, not built.
