# Working brief for everyone who works on this repository

Read this whole file before you start.

## Project
COVAST designs, on SKY130 (kit at $PDK_ROOT/$PDK = /opt/pdk/sky130A), a stacked-domain
switched-capacitor supply. The client's statement of work and two reference papers are in
/work/shared/reference/ (INDEX.md lists them). Tool facts measured on this machine are in
/work/shared/notes/ (signoff-toolchain.md, simulation.md, style.md): READ THEM, they save hours.
The current issue builds the sign-off spine on the first cell, the 2:1 ladder `ladder21`
(docs/ladder21.md describes its circuit and ports).

## Repository layout (/work/main, git, branch main)
- covast/            Python package (run with the venv: /work/main/.venv/bin/python)
- covast/paths.py    REPO, build_dir() (env COVAST_BUILD overrides), pdk_root()
- spec/              the specification file and the record of met rows
- cells/ladder21/    schematic (.sch/.sym), sizing.json (written by covast/sizing/ladder21.py)
- benches/ladder21/  ngspice control scripts
- tests/             pytest; tests/cases/ = inputs we write; tests/fixtures/ = files taken from elsewhere;
                     tests/faults/ = planted-fault patches
- build/             all output (never committed; .gitignore hides it)

## Rules of the field (binding)
- Draw our own circuits: no kit macro, standard cell or bit cell copied. Only processes under $PDK_ROOT.
  No ideal element (plain R/C/L, controlled or behavioural source, switch model) in a signed-off cell;
  benches may use them.
- Write as the field does: xschem or SPICE, ngspice control scripts, Magic Tcl or KLayout Python, Makefiles, Python.
- Commit sources, small views, short reports; never GDS, waveforms or extraction output.
- A limit never changes; no rule is waived.
- Name no process or kit that is not on this machine, in tests either: a test of a wrong kit name uses
  the made-up name `nokit`.
- Files speak in the project's terms: a limit is "the specification's". Cite a document by title and
  section, never by file name or number. No file says that a person did what was done here
  (write "labelled by reading each record", not "a person labelled").
- A check that cannot run FAILS: a missing tool, file or report section, an unparsed line, a crash,
  a time-out or an undecided result is never a pass, a zero or a silent skip. Magic, Netgen, KLayout
  and ngspice exit 0 on failures: always parse their output, print sentinels, check outputs exist.
- Every gate has a test that removes or garbles its input and must fail; a case just past its limit on
  each side that must fail; for checks over several corners/ports/layers, a case where a single item
  fails while the rest pass. Every min/max/worst reduction has a test on unequal inputs, in both orders.
- Determinism: one run folder per worker, `set num_threads=1` in every ngspice run, fixed seeds,
  limits by count (steps, iterations), never by seconds.
- Never compile with -march=native. Do not run `git commit` unless the person who gave you this brief
  told you to; leave your files in the work tree and report which files are yours.
- Stay inside the files your task names. If you find a problem in a file that is not yours, do not edit
  it: report it (it goes on the list of finds).

## Package registries
- Ask a registry only for packages that the project imports, never for another project's source or
  test data.
- What was refused is not asked for again by another name, route or site.
The venv /work/main/.venv already has numpy, scipy, PyYAML, pytest, klayout (the klayout.db module).
Ask before needing anything else.

## Machine
8 cores here now, but CI may have 2: keep runs lean. Other people run simulations and DRC at the same
time: use at most 3 cores for your own parallel runs. Commands over 10 minutes go to the background.
