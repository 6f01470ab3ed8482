# COVAST

A stacked-domain switched-capacitor supply on SKY130 for sensor-node microcontrollers
that run from an on-chip storage capacitor (two 1.2 V domains fed from a capacitor
discharging 3.0 V to 1.3 V), with its sensor neighbour, handed to chip teams as blocks
they can drop in. The specification is the client's statement of work; its binding
table, stretch rows, corner sets and every block, bench, proof, fault and view it
names live, with their status, in the one specification file `spec/covast.yaml`.

Today one cell goes through the whole sign-off spine: the 2:1 ladder `ladder21`
(small form), see the design note "The 2:1 ladder cell (`ladder21`), small form" in
`docs/`. Everything not yet built stands on the unmet
list (`make unmet`).

## Two commands for a fresh machine

The machine must have magic, netgen, klayout, ngspice 45 and xschem on PATH and the
kit at `$PDK_ROOT/$PDK` (sky130A); `.ci/run` checks this and installs the rest
(Python packages into `.venv`).

1. Main job, sign-off of the default block and its datasheet table:

       make signoff

   It makes the venv if needed, checks that the committed sizing (and the parameter
   file the schematic reads its sizes from) is what the sizing code computes, then runs,
   in order: the xschem testbench on the schematic at the CI corners, judged against the
   specification and held against the cell's independent model; the DRC gate (Magic's
   full deck, the kit's KLayout deck, the project's own front-end rules); the ring check;
   LVS; the R+C extraction, reduced exactly, at each RC corner the corners pair with, and
   the same testbench on it, judged and held against the model again; the device check;
   then the pictures and `build/ladder21/datasheet.md` with `build/ladder21/figures.json`.
   `make publish` copies the datasheet, its pictures and the figures into
   `cells/ladder21/` for committing.

2. Tests:

       make test

   pytest: unit tests, the sign-off flow on the default cell, every planted fault.
   CI runs `bash .ci/run`, which installs what is missing, checks the tools and the
   kit, runs `make test`, prints the unmet list judged on the sign-off the tests just
   ran (with the tests kept as known misses, `tests/known_misses.yaml`), then the time
   each cell's sign-off and faults took and its own duration.

`CELL=` chooses the block, `CORNERS=ci|ci_short|release|tt_27,ss_m40` the corner set
(default: the cell's own set in the specification), `JOBS=` the parallel runs, `BUILD=`
the build folder. How a cell plugs into the flow (its section of the specification, a
script bench, the records it owes, device ratings): the design note "The sign-off flow for
any cell" (`docs/flow.md`).

Single steps: `make sizing-check` (committed sizing equals the sizing code's, the
schematic follows it), `make sim`, `make drc`, `make ring`, `make lvs`, `make pex`
(reduced R+C extraction at each RC corner the corner set pairs with, then the bench on
it; see the design note "Parasitic extraction"), `make independent VIEW=sch|pex`, `make devices`,
`make pictures`, `make datasheet`, `make publish`, `make unmet`. Design notes in `docs/`:
"The 2:1 ladder cell (`ladder21`), small form" (the cell, its sizing, its independent
model and its design record), "Parasitic extraction" (the extracted view), "DRC: the three
sections of the gate, and the layers Magic does not read back".

## Corners

Named tokens `<process>_<temp>` (`tt_27`, `ss_m40`), processes named by what the devices
do, nFET first (the kit's section `sf` holds fast nFETs and slow pFETs, so token `fs`
loads it). CI runs tt 27 C, ss and ff at -40 and 125 C; the release set is tt, ss, ff, sf,
fs at -40, 27 and 125 C. The extracted view pairs each process with an RC corner of
Magic's extraction (ss with high R and C, ff with low, the others nominal). All of it is
in the specification file.

## Folder map

| folder | what |
|---|---|
| `spec/` | `covast.yaml`: the specification (binding table, stretch rows, corners, imbalance definition, error budget, items and their status, cells); `met.yaml`: binding rows once met |
| `covast/` | Python: `spec.py` (strict loader), `verdict.py`, `unmet.py`, `datasheet.py`, `corners.py`, `independent.py` (bench against the cell's model), `pictures.py`, `citime.py`, `sizing/` (per cell: sizing and its independent model), `sim/` (netlisting, bench runner, measures), `layout/` (rules, primitives, cells), `signoff/` (DRC with the project's front-end rules, ring, LVS, PEX with the network reduction, device check). Only a cell's own sizing and layout modules name the cell |
| `cells/<cell>/` | the drawn schematic and its blocks (`.sch`, `.sym`), `sizing.json`, `sizing_report.md` and the `.param` file from the sizing code, the committed datasheet with its pictures and `figures.json` (copies made by `make publish`; the unmet list reads the build's) |
| `benches/<cell>/` | the xschem testbench and its ngspice control file (the same testbench runs on the schematic and the extracted netlist; only the DUT netlist changes) |
| `docs/` | design notes |
| `tests/` | pytest; `cases/` inputs written for this project, `fixtures/` files taken from elsewhere, `faults/` the planted-fault patches and their fixed list |
| `build/` | all output (never committed) |

## Reading the datasheet

`build/<cell>/datasheet.md` (the committed copy in `cells/<cell>/datasheet.md` is the
one `make signoff` wrote at the commit it names) has the pictures of the schematic and
the layout, the pin table, then one row per figure: its worst value, the corner and
imbalance case where it occurred, the limit (the specification's, or a derived design
budget, said which), the signed margin (positive = inside), the independent model's
prediction beside it and the run (command and commit) that made it; then the gates
(DRC, ring, LVS, PEX with the extracted view named, device check) with their verdicts,
a plain list of what was not run, and every run's figures (the specification's columns)
per view, corner and imbalance case.

## Packages

Python packages come from PyPI into `.venv` (`requirements.txt`): numpy, scipy,
PyYAML, pytest and klayout (the `klayout.db` module). The EDA tools and the kit are
the machine's own.
