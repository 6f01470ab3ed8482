# Parasitic extraction

How the extracted view that the sign-off simulates is made, for any cell: Magic's R+C
extraction, reduced exactly, with the capacitances of Magic's C-only extraction. The
code is `covast/signoff/pex.py` (the step, `make pex`) and `covast/signoff/rcnet.py`
(the reduction); their docstrings hold the details.

## The view

The signed-off parasitic view is **R+C, reduced**, at every RC corner the cell's corner
set pairs with (the specification's `corners.rc_pairs`: ss with hrhc, ff with lrlc, the
others nominal). Per RC corner the step

1. extracts C only (Magic `extract all`, `ext2spice cthresh 0 rthresh 0`): every ground
   and coupling capacitance per net;
2. extracts R+C (`extract do resistance`, `extresist tolerance 10`, `extresist all`,
   `ext2spice extresist on`): the wires as resistor networks;
3. puts the C-only capacitances on the network (Magic's own R+C capacitors are wrong in
   two ways; the module docstring of the step says how) and checks that every net pair
   then carries exactly the C-only capacitance;
4. reduces the network (next section);
5. removes the MIM plate overlap, writes the netlist with the schematic's port order,
   reads it back and checks it (kit devices only, device counts equal to the
   schematic's, bare micrometre units);
6. holds the written reduced netlist against the written unreduced one (next but one
   section).

A failed or unparsed R+C extraction, a reduced network over the limit, or a reduced
network that does not keep the resistances and capacitances FAILS the step for that RC
corner, and the summary `build/<cell>/signoff/pex.json` fails when any RC corner fails.
Nothing falls back to C only. `--mode c` still runs the C-only extraction alone, for
comparisons; it writes `<cell>_pex_<rc>_c_only.spice` and `pex_<rc>_c_only.json`, both
saying that they are not the signed-off view, and never `pex.json` nor the netlist the
bench reads.

The summary names the view for the datasheet:
`"view": {"extraction": "R+C", "reduction": "<one sentence>", "resistors_unreduced": {rc: n},
"resistors": {rc: n}, "limit": N}`.

## The reduction

Kept nodes: every device terminal node, every port, the substrate node. Every other
node of the network is internal and may be eliminated.

Eliminating an internal node n with resistors to neighbours k (conductances g_k, sum G)
is the star-mesh transform: n goes, and a conductance g_i g_j / G is added between every
pair of its neighbours (in parallel with any resistor already there). This is one step
of Gaussian elimination of the conductance matrix (Kron reduction), so the DC resistance
between any two remaining nodes is exactly what it was. Degree 1 is a dangling resistor,
degree 2 a series merge, degree 3 the star-delta transform; parallel resistors are merged
on reading.

The capacitors of n go to its neighbours, a share g_k / G to neighbour k. The neighbours
are on the same net as n, so each net's capacitance to ground and to every other net is
kept exactly.

Which nodes go is decided by counts only:

1. every elimination that adds no more resistors among the neighbours than it removes,
   visiting nodes by (resistor count, rank), repeated until none is left;
2. then, per net, the elimination order that raises the resistor count least at each
   step (ties: fewer resistors, then rank), cut at the step where the net has the fewest
   resistors. Going all the way would leave a complete network among the kept nodes
   (a net with 95 terminals would have 4,465 resistors), so the cut is where the count is
   lowest.

The rank is the node's net, position, node type and capacitance from Magic's `.res.ext`
file. Magic 8.3.629 numbers its network nodes differently from run to run (the same
resistor values, other names); ranking by position keeps the reduction's choices
independent of that numbering.

## The checks against the unreduced network

Every run of the step (every RC corner) compares the written reduced netlist with the
written unreduced one (`<cell>_pex_<rc>_unreduced.spice`, kept beside it and never
simulated by the sign-off):

- the DC resistance between every pair of device terminals and ports of each net,
  from each netlist's own conductance matrix: within 1e-6 relative (the reduction is
  exact; the bound is for rounding, the netlists carry 12 significant digits);
- the capacitance per net pair: within 1e-9 relative.

`tests/test_pex.py` does the same on the cell at the nominal RC corner with its own
nodal analysis: every pair of device terminals on the power nets (VTOP, VMID, VSS and the
flying-capacitor plates TA, TB, BA, BB) within 1 %, the total capacitance per net and per
net pair exact.

## The limit

`MAX_RC_RESISTORS` in the step (a count, never a time) bounds the reduced network of
each RC corner; more FAILS. See "Measurements" for the runs it is chosen from.

## Measurements

All on the first cell (the 2:1 ladder), this machine kind (magic 8.3.629, ngspice 45),
made with the commands named; "two at a time" means two ngspice runs in parallel, as
`JOBS=2` runs them.

### Extraction and reduction (`make pex BUILD=... JOBS=2`, corner set ci)

| RC corner | resistors as extracted | after step 1 | reduced (signed off) | network nodes left |
|---|---|---|---|---|
| nominal | 14,170 | 4,932 | 2,597 | 743 |
| hrhc | 14,170 | 4,932 | 2,597 | 744 |
| lrlc | 14,170 | 4,905 | 2,618 | 782 |

("Network nodes left" counts the kept nodes and the 272-311 internal nodes whose
elimination would add resistors.) The three extractions took 36.7 s in all: per RC corner
Magic C only 1.2-1.5 s, Magic R+C 5.7-7.1 s, the reduction 0.9-1.1 s, the check against
the unreduced netlist 0.9-1.2 s (11,908 terminal pairs over 19 nets, 97-99 net pairs),
the rest writing and reading back both netlists. The check found at most 1.0e-9 relative
difference in DC resistance and 2.1e-10 fF in capacitance per net pair. The capacitors
went from 5,858 to 1,507 (nominal).

Magic numbers its network nodes differently from run to run. While the reduction broke
ties by node name, two runs on one GDS gave 2,618 to 2,622 resistors at the three RC
corners; with the rank by position, three runs (`python -m covast.signoff.pex --rc
nominal,hrhc,lrlc` into three build folders) gave the same counts and the same resistor
values.

### Bench run time per view (tt_27, imb_0, ngspice alone, two at a time)

| view | resistors | circuit equations | time per run |
|---|---|---|---|
| C only (`--mode c`, not signed off) | 0 | 470 | 9 s |
| R+C reduced (signed off) | 2,620 | 1,248 | 95-106 s (55 s when the machine was quieter) |
| R+C after step 1 only | 5,572 | | 157 s |
| R+C unreduced | 14,170 | | 535 s |

Both runs took about the same number of time points (11,700 against 12,900); the
reduced view spends its time in the matrix: factorisation 34.5 s against 1.1 s (11,931
fill-in entries against 124) and matrix load 29.9 s against 6.1 s.
`make pex BUILD=... JOBS=2` at the ci corner set (3 extractions, 25 bench runs, the
check) took 17 min 5 s on the final reduction (2,597-2,618 resistors; about 79 s per
bench run) and 23 min 11 s on the same day with the earlier tie-break (2,620-2,622
resistors; about 108 s per run), the difference being the machine's load. On C only the
25 runs took about 14 s each before this change, about 3 min. So `make signoff`, and with
it CI, grows by about 14-20 min; `.ci/run` took 9 min before.

### The bench on the reduced against the unreduced network (recorded, not in CI)

One bench run on the unreduced network takes about 9-13 min, so this comparison is a
recorded run, not a CI test. CI holds, cheaply:

- exactly, at every RC corner of every run: the DC resistance between every pair of
  device terminals of each net and the capacitance per net pair (the step's own check),
  and the same on the nominal RC corner in `tests/test_pex.py` with its own nodal
  analysis;
- the dynamics, in a short transient (`tests/test_pex.py`, its own small bench: tt_27,
  +30 % imbalance, 4 periods of 100 ns, both networks of the nominal RC corner; about
  40 s with the extraction): over the last period, every kept device terminal on a power
  net (360 nodes) has the same mean voltage within 0.5 mV and the same least and greatest
  voltage within 5 mV, and the charge drawn from the stack agrees within 1e-4. Measured:
  0.116 mV (mean, a TB terminal), 2.33 mV (least, a VMID terminal; the edges' local peaks
  are where moving capacitance between nodes of a net shows), charge 5.5e-6.

Stated tolerance for the figures: every voltage figure (each domain's least, greatest and
mean voltage, dev_mid, ripple) within 10 uV, the ladder efficiency within 2e-4.

Recorded run: the nominal RC corner's netlists of one `make pex` (work tree of commit
55eb87c; 14,170 resistors unreduced, 2,597 reduced), the bench at tt_27 with no
imbalance and with +30 % (`python -m covast.sim.run --cell ladder21 --view pex --corners
tt_27 --cases imb_0,imb_p30 --netlist <unreduced netlist>`; the reduced figures from
`make pex`). The unreduced runs took 618 s and 601 s, two at a time. Voltages in mV;
ngspice prints them to 1 uV.

| case | figure | unreduced | reduced | reduced - unreduced |
|---|---|---|---|---|
| imb_0 | v_upper_min / max | 1201.969 / 1202.124 | 1201.969 / 1202.124 | 0 / 0 |
| imb_0 | v_lower_min / max | 1197.876 / 1198.031 | 1197.876 / 1198.031 | 0 / 0 |
| imb_0 | dev_mid | -2.003 | -2.003 | 0 |
| imb_0 | ripple upper / lower (half peak-to-peak) | 0.0775 / 0.0775 | 0.0775 / 0.0775 | 0 / 0 |
| imb_0 | eff_ladder | 0.948957 | 0.948987 | +0.000029 |
| imb_p30 | v_upper_min / max | 1186.583 / 1187.235 | 1186.584 / 1187.236 | +0.001 / +0.001 |
| imb_p30 | v_lower_min / max | 1212.765 / 1213.417 | 1212.764 / 1213.416 | -0.001 / -0.001 |
| imb_p30 | dev_mid | 13.007 | 13.006 | -0.001 |
| imb_p30 | ripple upper / lower | 0.326 / 0.326 | 0.326 / 0.326 | 0 / 0 |
| imb_p30 | eff_ladder | 0.938395 | 0.938449 | +0.000054 |

Every figure is inside the stated tolerance: voltages within 1 uV (the print's
resolution), efficiency within 5.4e-5. An earlier pair of runs on the same day (the
reduction with the tie-break by name, 2,622 resistors, against an unreduced netlist
written with 6 significant digits; unreduced runs 537 s and 533 s, reduced 55 s and
52 s) gave the same differences.

### Sign-off figures on the R+C view (ci corners)

`make pex BUILD=... JOBS=2` (work tree of commit 55eb87c): all 25 runs ok, the
specification gate passed. Worst |dev_mid| 18.66 mV at ss_m40 (hrhc), -30 % imbalance
(inside the ladder's 20 mV share by 1.34 mV), against 17.89 mV on the C-only view at
7f0ef0f; domains 1.1809-1.2191 V; ladder efficiency at 10 % imbalance 0.9355 at worst
(ss_125), at 30 % 0.9266 (ss_125). At tt_27 with no imbalance the middle node sits
2.0 mV low (dev_mid -2.003 mV).
