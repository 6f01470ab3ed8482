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

## Candidate states (26)

- **Load configuration.** In series, the two domains are stacked (VSS / VMID / VTOP, target
  VTOP = 2.4 V) and an ideal 2:1 ladder ties VMID to half the stack. In parallel, one domain
  (VDOM, 1.2 V) carries both loads.
- **Gearbox.** It sits on rails VSS..VMID, VSS..VTOP or VMID..VTOP (VMID..VTOP only in series);
  in parallel its rails are VSS..VDOM. Each ratio r is used two ways:
  - step-down: output = r x input, both measured from the bottom rail;
  - step-up: input = r x output, with the input between the gearbox's rails, like the movable
    input stage in "Boosting Wide-Range Conversion Efficiency With Dynamic Voltage-Domain
    Stacking", sections II-B and III-A. A step-up state also needs VIN at or below its top rail.
- **Switch state** (`series.switch`, `parallel.switch`): the input switch under the controller's
  stack lower bound. It is ONE state per load configuration with two parts. The controller
  closes the input switch whenever the stack is below its lower bound:
  - while VIN is high it pulse-skips (the regulated part, `*.direct_reg` in the code): the stack
    is held at its regulated level and the efficiency is stack / VIN;
  - once VIN falls into the **direct window** the switch simply stays closed (the direct part,
    `*.direct`): the stack equals VIN, unregulated, efficiency 1.

  No detector carries the passage from one part to the other: it is continuous. The efficiency
  is the better of the two parts where both apply (the direct part inside the window, the
  regulated part above it). The state serves from the top of its range down to the direct
  window's lower edge. The two parts are kept as states of their own only for the regulated-only
  reference map.

State names look like `series.gb_vmid_vtop_up_2_3`: configuration, gearbox rails (bottom, top),
direction, then the ratio.

## Charge-flow solver

Each ideal element (gearbox, ladder, input switch) is a ratio constraint on its terminals. Its
charge vector `a` is the one vector orthogonal to (1, ..., 1), because charge is conserved, and
to the terminals' ideal voltages, because there is no loss at the ideal ratio. The same vector
gives the element's voltage constraint, a . V = 0.

- **No-load voltages:** the constraints of all elements, solved together.
- **Operating voltages:** a regulated state's nodes sit at their targets; a switch state inside
  its direct window has its nodes at their no-load voltages (stack = VIN).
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
| switch state, above its direct window | stack / VIN | the regulated part |
| switch state, inside its direct window | 1 | the direct part |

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
- **Direct window:** with the switch closed every domain must stay within 1.16 .. 1.24 V. This
  is the row-1 window narrowed on each side by the ladder, ripple and quantizer shares (60 mV).
  The series direct window is therefore 2.32 .. 2.48 V; the parallel one, 1.16 .. 1.24 V, lies
  below the discharge.
- **Switch states:** the regulated part serves where VIN reaches the stack target x 1.03 (series
  2.472 V, parallel 1.236 V); it touches the direct window, so `series.switch` serves from
  3.0 V down to 2.32 V and `parallel.switch` over the whole discharge.
- **Coupled no-load voltages:** with the VMID-referenced gearbox, the ladder and gearbox fix the
  no-load voltages together. For example, step-down 3/4 on VMID..VTOP gives VMID = r VIN / (1 + r),
  so the state serves from 2.8 x 1.03 = 2.884 V.

**Where no ratio serves:** nowhere in the discharge. Every step-down ratio serves from its start
up to 3.0 V, and step-up 1/2 on VSS..VTOP serves from the bottom of the discharge up to 2.4 V.

If the ratios are used step-down only, no ratio serves from 1.300 to 1.648 V. There the state is
`parallel.switch` (efficiency 1.2 / VIN: 92.3 % at 1.3 V, 72.8 % at 1.648 V).

The unconstrained best map still uses a switch state while it pulse-skips in two stretches. In
each, some ratio serves but none does better:

| VIN (V) | state used | tied gearbox state |
|---|---|---|
| 2.884 .. 2.480 | `series.switch`, pulse-skipping (2.4 / VIN) | `parallel.gb_vss_vdom_down_1_2`, same efficiency |
| 1.648 .. 1.300 | `parallel.switch`, pulse-skipping | `series.gb_vss_vtop_up_1_2`, same efficiency |

## Unconstrained best map and tie-break (not used, for reference)

At each VIN the map takes the most efficient serving state. When two states tie (relative
difference 1e-9 or less), the rules apply in this order:

1. less power processed by the flying-capacitor converters, per unit of load power (their real
   losses grow with it);
2. the lower highest node voltage;
3. the earlier state in the candidate order.

Ties are common because many states share an efficiency of the form k / VIN. Every rule has a
test with the two options in both orders.

The unconstrained best map has 6 changes and an energy-weighted average efficiency of **91.17 %**. The weight
is dE = C V dV over 3.0 -> 1.3 V.

| VIN (V) | state | efficiency |
|---|---|---|
| 3.000 .. 2.884 | series, step-down 3/4 on VMID..VTOP | 0.933 .. 0.971 |
| 2.884 .. 2.320 | series switch state: pulse-skipping to 2.480, then its direct window | 0.832 .. 0.968, then 1 |
| 2.320 .. 2.163 | series, step-up 3/4 on VMID..VTOP | 0.905 .. 0.971 |
| 2.163 .. 2.060 | series, step-up 2/3 on VMID..VTOP | 0.925 .. 0.971 |
| 2.060 .. 1.854 | series, step-up 1/2 on VMID..VTOP | 0.874 .. 0.971 |
| 1.854 .. 1.648 | parallel, step-down 3/4 | 0.863 .. 0.971 |
| 1.648 .. 1.300 | parallel switch state, pulse-skipping | 0.728 .. 0.923 |

## The map the quantizer serves (used)

**Detectors.** Each change of state is carried by exactly one detector, written in the JSON as
`detected_by` on each change:

- `quantizer`: VIN against a fixed fraction of the lower domain's supply (VREF = rho x VMID).
  Its thresholds sit at their designed VIN only while VMID is held at its target, so it carries
  a change only where the state the discharge comes from (the state above) is regulated: a
  gearbox state, or a switch state while it pulse-skips (above its direct window). It must also
  see the comparator fall at the threshold in the state above and stay low in the state below.
- `controller_stack_lower_bound`: the pulse-skipping controller's lower bound for the stack, an
  absolute level. The controller closes the input switch whenever the stack is below this
  bound, so a switch state runs from pulse-skipping into its direct window with no detector at
  all. The bound carries the switch state's exit at its direct window's lower edge (each domain
  at the direct band's low end, 1.16 V; 2.32 V in series), where the stack falls below the bound
  with the switch closed, as in "Boosting Wide-Range Conversion Efficiency With Dynamic
  Voltage-Domain Stacking", section II-B: "once V_in dropped below the lower limit of V_stack,
  the input switch connects V_in to the input converter".

**What the quantizer reads in a direct window.** Inside a switch state's direct window VMID
follows VIN (VIN / VMID = 2 in series, 1 in parallel), and each comparator compares (n/N) VIN
with rho VMID. Its reading is then a constant: 1 when (VIN / VMID) x 1.2 V is above its
threshold. In the series window the quantizer reads as if VIN were 2.4 V (1 for a threshold
under 2.4 V, 0 over); in the parallel window, as if VIN were 1.2 V (0 for every threshold). The
JSON records, for each threshold, what it reads in each direct window
(`reads_in_direct_window`), so the FSM knows the code it sees there. The map must not need a
quantizer change that is crossed while a switch state is inside its direct window: no change
of the map lies inside the window stretch, and there the comparators must read what VIN does
(`direct_windows`, checked in `compute`; a map that fails it raises).

**Constraints.** The map is the best energy-weighted map with:

- at most four changes carried by the quantizer (its four thresholds T1 < T2 < T3 < T4);
- any number carried by the controller's lower bound (in practice the one exit from the series
  switch state);
- `series.switch` running in its direct window at binding row 2's VIN, 2.4 V (row 2 measures
  efficiency with the loads stacked and directly connected there); the search refuses a row 2
  VIN outside the window;
- each quantizer threshold placed as below.

**Threshold placement.** A quantizer threshold must not sit on a serving edge. It lies inside the
stretch where both neighbouring states serve, at least **50 mV** from the edge where the state
above stops serving (the threshold is crossed going down) and from the edge where the state
below stops serving (going up, since the threshold error has either sign). Next to a switch
state it also lies at least 50 mV above that state's direct window, whichever side the switch
state is on: the crossing, with its error, then always falls where the switch state
pulse-skips and VMID sits at its target. The 50 mV is row 5's 25 mV plus a **design margin of
25 mV**, a design choice of this sizing and not a specification limit. The margin covers what
row 5 does not count: comparator noise, VIN falling during one quantizer period, and the
regulated states' real drop beyond the 3 % headroom.

**Sensitivity.** These figures come from one-off runs of `detected_map` with the rule changed.
They are not written in the file.

- **Design margin 0 mV:** 89.92 % (thresholds 1.673, 1.879, 2.085, 2.909 V).
- **Design margin 10 mV:** 89.59 %.
- **Design margin 25 mV, as used:** 89.09 %. The design margin therefore costs 0.82 points.
- **Down side only** (no up-side distance), and **no distance above the direct window:** each
  gives the same map and 89.09 %. With the merged switch state neither the up-side rule nor the
  window distance binds: they cost nothing here. (In round 2 the up-side rule bound at T3, next
  to the separate direct state, and cost 0.75 points.)

Each change reports its margin on each side (`placement.down`, `placement.up`,
`placement.window`, and what is left beyond 50 mV). A side where the state has no edge reads
"none".

**How the search works.** This is an exhaustive dynamic programme over the stretches between
breakpoints, from the top of the discharge down. Its state is (the state running, quantizer
changes used, row 2's VIN passed), and it keeps the best partial map for each. The breakpoints
are the serving edges, the direct windows' edges, the curve crossings, a point 50 mV inside
every serving edge and 50 mV above every direct window (the least placements). Between two
breakpoints no ranking changes and no detector's condition changes, so a change sits on a
breakpoint without loss. A switch state's efficiency jumps at its direct window's upper edge;
averages are integrated stretch by stretch between breakpoints, so no integration crosses it.

Maps are ordered by:

1. the larger energy-weighted integral;
2. fewer changes;
3. the lower change points;
4. stretch by stretch from the top: less processed power, then the lower highest node, then the
   earlier state.

`better_map` has a both-order test for each rule.

**Independent check.** A test runs a dynamic programme on a 5 mV grid, with the detectors' rules
and the switch state's efficiency (1 in the window, stack / VIN above) written out again in the
test. It comes out 0.04 points below the search (89.056 % against 89.094 %: it loses its cells
at the change points) and never above it.

**Result: average 89.09 %, 2.07 points below the unconstrained map** (round 2, with the two
direct connections as separate states: 85.66 %).

| code | VIN (V) | state | its exit detected by | efficiency |
|---|---|---|---|---|
| 3 | 3.000 .. 2.934 | `series.gb_vmid_vtop_down_3_4` | quantizer (T4) | 0.933 .. 0.954 |
| 2 | 2.934 .. 2.320 | `series.switch`: pulse-skipping to 2.480, then its direct window | controller's lower bound | 0.818 .. 0.968, then 1 |
| 2 | 2.320 .. 2.110 | `series.gb_vmid_vtop_up_2_3` | quantizer (T3) | 0.862 .. 0.948 |
| 1 | 2.110 .. 1.904 | `series.gb_vmid_vtop_up_1_2` | quantizer (T2) | 0.853 .. 0.945 |
| 0 | 1.904 .. 1.698 | `parallel.gb_vss_vdom_down_3_4` | quantizer (T1) | 0.840 .. 0.942 |
| UNDER | 1.698 .. 1.300 | `parallel.switch`, pulse-skipping | (end of the discharge) | 0.707 .. 0.923 |

Code 2 covers two states. The FSM runs the series switch state on entering code 2 from above
(T4 falls), and moves to `series.gb_vmid_vtop_up_2_3` when the controller's lower bound trips at
2.32 V. The quantizer's code does not change there: inside the direct window (2.48 .. 2.32 V)
the comparators read D1..D4 = 1, 1, 1, 0, which is code 2, the code the map has there.

| threshold | VIN (V) | state above / below | down (mV) | up (mV) | above window (mV) | left down / up / window (mV) | window margin, down / up (mV) |
|---|---|---|---|---|---|---|---|
| T1 | 1.698 | parallel step-down 3/4 / parallel switch | 50.0 | none | 458.0 | 0.0 / none / 408.0 | 183.3 / 1302 |
| T2 | 1.904 | series step-up 1/2 on VMID..VTOP / parallel step-down 3/4 | 50.0 | none | none | 0.0 / none / none | 200.0 / 1096 |
| T3 | 2.110 | series step-up 2/3 on VMID..VTOP / series step-up 1/2 on VMID..VTOP | 50.0 | 290.0 | none | 0.0 / 240.0 / none | 216.7 / 290.0 |
| T4 | 2.934 | series step-down 3/4 on VMID..VTOP / series switch | 50.0 | none | 454.0 | 0.0 / none / 404.0 | 283.3 / 66.0 |
| (controller) | 2.320 | series switch / series step-up 2/3 on VMID..VTOP | 0 (its level) | 80.0 | - | - | 120.0 / 80.0 |

| threshold | reads in the series direct window (VIN / VMID = 2) | in the parallel one (VIN / VMID = 1) |
|---|---|---|
| T1, T2, T3 | 1 | 0 |
| T4 | 0 | 0 |

Each threshold sits at exactly the least placement on its binding side (the state above's lower
edge). Placement costs energy, so the optimum takes the least distance. The window margins (how
far VIN can move before the state on the wrong side leaves row 1's window) are all above row 5's
25 mV.

**What changed against round 2.** With the two direct connections as separate states, the
quantizer had to carry the entry into the direct state (T3 at 2.430 V), placed against the
direct state's absolute upper edge, and the 8 mV overlap between the regulated and the direct
connection forced a 2/3 parallel stage before it; the map flipped series -> parallel -> series.
Merged, the switch state runs from its entry (T4, 2.934 V, in its regulated part) straight into
its direct window, and the map goes series -> parallel once, at T2.

### Ratiometric placement

VREF = rho x VMID. A regulated state's serving edges also scale with the domain voltage: a
gearbox serves where its no-load output reaches VMID x 1.03, and a switch state pulse-skips
where VIN reaches its stack target x 1.03. So a threshold between two regulated states keeps its
place against their edges at any VMID (T2, T3), and so does a threshold next to a switch state
on its regulated part (T1, T4): every threshold's two placement edges scale (a test holds
this). The threshold, the edge and their distance all scale by VMID / 1.2 V, so at VMID 1.1 V a
50 mV placement becomes 45.8 mV (still above row 5's 25 mV; the design margin shrinks from 25 to
20.8 mV).

The one absolute level next to a threshold is a switch state's direct window (the direct band).
T1 and T4 are therefore checked at VMID = 1.1, 1.2 and 1.3 V against it (and against their
placement edges, the placement distance scaled where the edge scales):

| threshold | VMID (V) | at (V) | down (mV) | above window (mV) | holds |
|---|---|---|---|---|---|
| T1 | 1.1 | 1.5565 | 45.8 | 316.5 | yes |
| T1 | 1.2 | 1.6980 | 50.0 | 458.0 | yes |
| T1 | 1.3 | 1.8395 | 54.2 | 599.5 | yes |
| T4 | 1.1 | 2.6895 | 45.8 | 209.5 | yes |
| T4 | 1.2 | 2.9340 | 50.0 | 454.0 | yes |
| T4 | 1.3 | 3.1785 | 54.2 | 698.5 | yes |

T1 holds for VMID from 0.912 V up, T4 from 1.035 V up. **No threshold is placed against an edge
that does not scale, and every threshold holds over VMID 1.1 .. 1.3 V.** Round 2's finding (T3
against the direct state's upper edge held only for VMID 1.146 .. 1.200 V) is gone with the
merged state; a test keeps that case, on the split states, as one that must fail.

The controller's exit at 2.32 V is an absolute level by design (the stack's lower bound): it
does not move with VMID, and the state below it (`series.gb_vmid_vtop_up_2_3`) serves up to
2.4 V x VMID / 1.2 V, so 80 mV above the exit at VMID 1.2 V and 0 mV at VMID 1.16 V. This is the
controller's own placement, not the quantizer's, and is not budgeted here.

## Reference maps in the JSON (not used)

- `unconstrained_map` (`used: false`): the best map above, 91.17 %. It has six changes (more
  than the quantizer has thresholds), and its changes sit on serving edges.
- `regulated_only_map` (`used: false`): the best four-change map of the regulated states only,
  86.82 %. It runs each switch state only while it pulse-skips (its two parts as separate
  states, the direct part left out), so it leaves out row 2's direct connection, and its
  thresholds (1.648, 1.854, 2.472 and 2.884 V) sit on serving edges, with no placement distance.

The used map is `four_threshold_map` (`used: true`); `load_statemap` reads its thresholds.

## Storage energy (equation (1), section I of the same paper)

E_load = C_store (V_high^2 - V_low^2) / 2 x mean efficiency, with V_high = 3.0 V and
V_low = 1.3 V.

- **Stored:** 3.655 J per farad.
- **At the used map's 89.09 %:** 3.256 J per farad delivered, so C_store =
  **0.307 F per joule** delivered.
- **At the unconstrained map's 91.17 % (not used):** 3.332 J per farad.
- **At the regulated-only map's 86.82 % (not used):** 3.173 J per farad (from its average; this
  figure is not written in the file).

These figures close the sizing item "storage energy" at the intrinsic level. The real mean
efficiency will be lower once the converters' losses are known.

## What the tests hold and what was not done

**The tests** (`tests/test_quant2b_statemap.py`, about 35 s) hold:

- the closed forms (the switch state's too: 1 inside its window, stack / VIN above, the better of
  its two parts where both serve), and energy and charge conservation for every state and part
  at several VINs and imbalances;
- each serving edge, and a point 1 uV past it on each side; the switch states' serving ranges
  and direct windows;
- a map with no hole, and a hole that fails;
- the unconstrained map pointwise best, against every state and part;
- the plain four-change search against a 2 mV grid search;
- the used map against an independent 5 mV grid search with the detectors' rules and the switch
  state's efficiency written out in the test;
- the averages against a separate trapezoid integration (split at the direct window's edge);
- every change with one detector, four of them the quantizer's;
- no quantizer change out of or into the series switch state at any breakpoint inside its
  direct window (or less than 50 mV above it), towards and from every state; the unregulated
  direct part (split states) never left by the quantizer;
- the controller exiting the switch state only at its direct window's lower edge (not 1 uV
  above it, nor at 2.472 or 2.48 V), and carrying nothing out of a gearbox state;
- no change between the switch state's two parts;
- the series switch state in its direct window at row 2's VIN, no map when row 2's VIN is moved
  to 2.6 V (pulse-skipping there), 2.1 V, or 1 uV past either window edge, and a map with it on
  either edge;
- each threshold's placement: at least 50 mV on both sides and above a neighbouring direct
  window, inside both serving ranges;
- the placement at its limit, 1 uV inside and 1 uV past it, on the down side, the up side, and
  above the window on leaving and on entering the switch state;
- `placement_ok` taking the smaller side (and the window distance), in both orders;
- the comparators' constant reading in the direct windows (series and parallel), both ways, the
  `direct_windows` record, and `direct_window_codes` on made-up thresholds: one inside the
  window stretch or 1 uV inside its top fails, 1 uV above passes, one with the wrong reading
  fails;
- no threshold placed against an edge that does not scale, each one next to a direct window
  holding at VMID 1.1, 1.2 and 1.3 V, the check against its own VMID range on a sweep, a case
  that fails at 1.1 V, and round 2's direct-state case failing at 1.1 and 1.3 V;
- `better_map` rules in both orders;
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
- The switch state's two parts are joined at the direct window's upper edge (2.48 V); its
  regulated part already serves from 2.472 V. In the 8 mV where both serve the model takes the
  direct part (the better one). Where the real controller stops pulse-skipping depends on its
  bounds, which are the controller's sizing.
- The controller's own level error at the switch state's exit is not budgeted here. Its margin
  is 0 mV on the window side (the direct band already takes the quantizer share) and 80 mV to
  where the state below stops serving at VMID 1.2 V (less at a lower VMID, see above).
- Rising VIN, and hysteresis between states, are not analysed. The FSM's handling of code 2
  (the switch state, then the controller's exit) is described, not built.
