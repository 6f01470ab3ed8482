# The sign-off flow for any cell

Every cell goes through the same `make signoff CELL=<cell>` (sizing-check, sim, drc, ring,
lvs, pex, devices, datasheet) and into the one unmet list. No generic module names a cell
or a figure (tests/test_generic.py holds that); each cell brings its own sizing
(`covast/sizing/<cell>*.py`), layout (`covast/layout/<cell>.py`), drawing (`cells/<cell>/`),
bench (`benches/<cell>/`, and for a script bench `covast/benches/<cell>.py`) and its section
of the specification.

## The cell's section of the specification

`spec/covast.yaml` holds `cells:`; each further cell may keep its section in its own file
`spec/cells/<cell>.yaml`, one mapping `<cell>: {...}` named as the file. The loader
(`covast/spec.py`) merges them and refuses a cell given twice, a file named otherwise, a second
mapping, a duplicate key and any other file in that folder. Keys of a cell:

| key | what |
|---|---|
| item | an item of the specification with status by_signoff and cell: this cell |
| ports | `[{name, domain, role}]`, domain one of stack, upper, lower, input (the storage capacitor, up to 3.0 V) |
| bench | `kind: periodic` (the ladder's switched-capacitor bench, run by covast/sim) or `kind: script` (below) |
| conditions | periodic: vtop, loads, f_switch[, dead_time, load_decoupling]; script: named conditions, each `{value, unit, held_by[, note]}` or `{from, key, unit[, note]}` (`from`: a file inside the repository) |
| budgets | optional: `{name: {value, unit, derived: true, what}}`, the cell's derived design budgets (derived must be true: never a specification limit) |
| corners | a corner set: ci, ci_short (tt_27, ss_m40, ff_125: a new cell's short CI form) or release |
| monte_carlo | optional, script benches only: an entry of corners.monte_carlo (e.g. mc_tt_27) that a case runs |
| views | [sch, pex] |
| checks | see below |
| gates | drc, lvs, pex, ring, devices_sch, devices_pex, as the ladder's |
| independent | `{module, note, tolerances: {figure: {abs, rel, why[, from \| center]}}}` |
| faults | as the ladder's |

A script bench: `{kind: script, name, folder, testbenches: [<file>.sch, ...] (in the folder),
module: covast.benches.<cell>, dut_instance, results: "build/<cell>/{view}/results.json",
cases: [{name, corners: all | [tokens] | monte_carlo, what}], figures: [{name, unit, what}],
run_table: [{figure, heading, scale, format}]}`. Units of figures, conditions and budgets:
V, A, s, Hz, F, ohm, W, J, C, 1, code, mm2. `n_draws` is not a figure to declare: every
Monte Carlo record carries it.

Checks (`cases`: all or a list of the bench's cases, script, or load cases, periodic):

| kind | judges | limit_from |
|---|---|---|
| window | each term's least and greatest figure | a binding row with both sides |
| abs_max | the figure of greatest magnitude, sign kept | budget (a window share) or cell_budget |
| max | the greatest figure | row (a row with a max side), budget or cell_budget |
| min | the least figure | row (a row with a min side), budget or cell_budget |
| report | least or greatest (worst:), gates nothing | none |

`full_row: true` on a max or min check from a row says the check measures the row at the
row's own conditions: its figure in the figures file is then a full figure (partial: false),
which `spec/met.yaml` can record and `--check-met` accepts. For a script bench's check, the
figure's unit must be the limit's.

## Records a bench owes

Each case at its corners: rule all, every corner of the corner set asked for (the cell's set
by default); a list, those tokens; monte_carlo, one record whose corner is the entry's name
(e.g. mc_tt_27), its figures statistics over the draws plus n_draws (a whole number, at least
the entry's CI count). A record owed and missing, repeated, not ok, or without the figure a
check needs fails the check; the pex gate and the independent comparison ask for the same
records.

## Running a script bench

`python -m covast.sim.run --cell C --view V --corners X --jobs N [--netlist P] [--mc ci|release|none]`
runs `python -m <bench.module>` with the same arguments and `--mc ci` (with `--corners release`:
`--mc release`) when the cell names a Monte Carlo entry, after deleting the view's old
results.json and run folders, and passes the module's exit status through; a module that
exits 0 without a results.json of the cell and view fails. The Makefile reads the cell's
corner set (`CORNERS`, unless given) and the bench's code (`BENCH_CODE`, a prerequisite of sim,
pex and devices-sch: a missing bench module stops make) with `python -m covast.spec --cell C
--corner-set --bench-code`.

## Device ratings

`make devices` reads every run folder under `build/<cell>/<view>/runs/` (each folder directly
in it, and each deeper folder holding a deck, run.json or nodes.npz; each must hold nodes.npz)
and holds every pin pair of each device to its class's rating from the kit's xschem device
list (`libs.tech/xschem/sky130_fd_pr/README.md`, "DEVICE LIST"): *_01v8 1.8 V on every pair;
*_g5v0d10v5 5.0 V on gate-drain, gate-source, gate-bulk and 10.5 V on drain-source,
drain-bulk, source-bulk. Resistors (res_*) and MIM capacitors: the kit documents no limit, so
none is checked; they are listed as not rated. A device of any other class fails.

## Planted faults and cells signed off in CI

Faults are listed in `tests/faults/faults.yaml` and in `tests/faults/<cell>_faults.yaml`; each
fault's cell is the one whose section lists it, and its gate runs with `CELL=<cell>`. The cells
CI signs off in full are `SIGNOFF_CELLS` in `tests/covast_test_cases.py`; a listed cell that the
specification or `cells/` does not hold fails.
