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
are on the same net as n, so each net's capacitance to ground and to every other net is kept exactly.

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

MEASUREMENTS
