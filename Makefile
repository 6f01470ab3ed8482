# COVAST sign-off spine. Every target deletes its old output, runs the tool, and
# exits non-zero unless the output exists, parses and passes (the Python steps check).
# CELL chooses the block (default: the 2:1 ladder). CORNERS chooses the corner set (default:
# the cell's own set in the specification). Nothing here names a cell but the default: every
# cell's inputs are found by its name (covast/sizing/<cell>*.py, covast/layout/<cell>.py,
# cells/<cell>/, the bench the specification names).

CELL    ?= ladder21
JOBS    ?= 2
PY      ?= $(CURDIR)/.venv/bin/python
BUILD   ?= $(CURDIR)/build
export COVAST_BUILD := $(BUILD)
# one thread for the numerical libraries: the sizing's optimisation gives the committed sizing
# with one thread and, measured on this machine with 8 threads, does not converge (deterministic
# runs, and the 2 cores the project may use)
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1
export MKL_NUM_THREADS := 1

# the cell's corner set and its bench's code, read from the specification once (a specification
# that does not load leaves them empty, and every target that needs them fails with the reason)
ifeq ($(origin CORNERS), undefined)
CORNERS := $(shell $(PY) -m covast.spec --cell $(CELL) --corner-set 2>/dev/null)
endif
ifeq ($(origin BENCH_CODE), undefined)
BENCH_CODE := $(shell $(PY) -m covast.spec --cell $(CELL) --bench-code 2>/dev/null)
endif
# (not exported: a make started by a recipe, e.g. the tests' `make signoff CELL=<another cell>`,
# reads its own cell's values)
# fails, with the specification's own message, when the values above could not be read
SPEC_READ = test -n "$(CORNERS)" -a -n "$(BENCH_CODE)" || $(PY) -m covast.spec --cell $(CELL) --corner-set --bench-code

SCH_NET  = $(BUILD)/$(CELL)/netlist/$(CELL).spice
# the parasitic netlist at the nominal RC corner (the device check maps nodes through it;
# the bench takes, for each corner, the netlist of the RC corner the specification pairs)
PEX_NET  = $(BUILD)/$(CELL)/pex/$(CELL)_pex_nominal.spice
GDS      = $(BUILD)/$(CELL)/layout/$(CELL).gds

VENV_PY ?= python3

# every input of each made file (a change to any of them remakes it)
COMMON_CODE = covast/paths.py
# the cell's own sizing and layout code (covast/sizing/<cell>*.py, covast/layout/<cell>.py) and
# the code they share; a cell may build on another's (a quantizer on its divider's sizing and
# its comparator's layout), so every sizing and layout module counts as an input of every cell
SIZING_CODE = $(wildcard covast/sizing/$(CELL)*.py) $(wildcard covast/sizing/*.py)
LAYOUT_CODE = $(wildcard covast/layout/$(CELL).py) $(wildcard covast/layout/*.py)
# the cell's drawing: its schematics and symbols (hierarchy included), the sizing file and any
# parameter file the sizing code writes for the drawing
# (every cell's drawing: a hierarchical cell such as the quantizer reads its blocks' schematics,
# symbols and sizing files, so a change to any of them remakes it)
CELL_DRAWING = $(wildcard cells/*/*.sch cells/*/*.sym cells/*/*.spice cells/*/*.param cells/*/sizing.json) \
               cells/$(CELL)/sizing.json cells/xschemrc
NETLIST_CODE = covast/sim/netlist.py covast/signoff/devices.py

.PHONY: all venv sizing sizing-check netlist layout sim drc lvs pex ring devices devices-sch signoff pictures datasheet publish test unmet clean independent

all: signoff

# a recipe that fails leaves no half-made target behind (the next make remakes it)
.DELETE_ON_ERROR:

# the venv with the Python packages the project imports (requirements.txt)
venv: .venv/.installed
.venv/.installed: requirements.txt
	test -x .venv/bin/python || $(VENV_PY) -m venv .venv
	.venv/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

sizing:
	$(PY) -m covast.sizing.$(CELL)

# the committed sizing is what the sizing code computes, and the schematic follows it
sizing-check:
	$(PY) -m covast.sizing.$(CELL) --check
	$(PY) -m covast.sim.netlist --cell $(CELL) --against-sizing

# The schematic netlist and the GDS are made once and remade only when an input is newer
# (each tool deletes its old output before it writes); every gate below reads them.
netlist: $(SCH_NET)
$(SCH_NET): $(CELL_DRAWING) $(NETLIST_CODE) $(SIZING_CODE) $(COMMON_CODE)
	$(PY) -m covast.sim.netlist --cell $(CELL)

layout: $(GDS)
$(GDS): $(wildcard cells/*/sizing.json) $(LAYOUT_CODE) $(SIZING_CODE) $(COMMON_CODE)
	$(PY) -m covast.layout.$(CELL)

# the bench on the schematic netlist at the corner set, judged against the specification,
# then every figure against the cell's independent model. sim, pex and devices-sch are re-run
# whenever asked: the runner re-netlists the xschem testbench (benches/<cell>/) and reads the
# specification each time.
# BENCH_CODE: the bench's code (the generic runner, or the cell's own bench module for a script
# bench, covast/benches/<cell>.py): a missing bench module stops make here.
sim: netlist $(BENCH_CODE)
	@$(SPEC_READ)
	$(PY) -m covast.sim.run --cell $(CELL) --view sch --corners $(CORNERS) --jobs $(JOBS) --netlist $(SCH_NET)
	$(PY) -m covast.check --cell $(CELL) --views sch --corners $(CORNERS)
	$(PY) -m covast.independent --cell $(CELL) --view sch --corners $(CORNERS)

# the cell's independent model against the bench's last results on one view (VIEW=sch|pex):
# every figure within its tolerance (the specification's), else it fails; sim and pex run it
VIEW ?= sch
independent:
	@$(SPEC_READ)
	$(PY) -m covast.independent --cell $(CELL) --view $(VIEW) --corners $(CORNERS)

drc: layout
	$(PY) -m covast.signoff.drc --cell $(CELL)

ring: layout
	$(PY) -m covast.signoff.ring --cell $(CELL)

lvs: layout netlist
	$(PY) -m covast.signoff.lvs --cell $(CELL)

# extraction with parasitics, the same bench re-run on it, every figure judged again
# and held against the independent model
pex: layout netlist $(BENCH_CODE)
	@$(SPEC_READ)
	$(PY) -m covast.signoff.pex --cell $(CELL) --corners $(CORNERS)
	$(PY) -m covast.sim.run --cell $(CELL) --view pex --corners $(CORNERS) --jobs $(JOBS)
	$(PY) -m covast.check --cell $(CELL) --views pex --corners $(CORNERS)
	$(PY) -m covast.independent --cell $(CELL) --view pex --corners $(CORNERS)

# only kit devices in the signed-off netlists; no device over its kit rating in any bench run
devices:
	$(PY) -m covast.signoff.devices --cell $(CELL) --view sch --netlist $(SCH_NET) --out $(BUILD)/$(CELL)/signoff/devices_sch.json
	$(PY) -m covast.signoff.devices --cell $(CELL) --view pex --netlist $(PEX_NET) --allow-parasitics --out $(BUILD)/$(CELL)/signoff/devices_pex.json

# the device check of the schematic alone, with its own bench runs (CORNERS)
devices-sch: netlist $(BENCH_CODE)
	@$(SPEC_READ)
	$(PY) -m covast.sim.run --cell $(CELL) --view sch --corners $(CORNERS) --jobs $(JOBS) --netlist $(SCH_NET)
	$(PY) -m covast.signoff.devices --cell $(CELL) --view sch --netlist $(SCH_NET) --out $(BUILD)/$(CELL)/signoff/devices_sch.json

# the datasheet's pictures of the schematic and the layout (batch; a missing picture fails)
pictures: layout
	$(PY) -m covast.pictures --cell $(CELL) --gds $(GDS)

# The datasheet and the figures file go to the build folder ($(BUILD)/<cell>/), where the unmet
# list reads them (it judges the sign-off it reads, never the committed copy); FIGURES= puts
# the figures file elsewhere. `make publish` copies the datasheet, its pictures and the figures
# into cells/<cell>/ for committing (the datasheet links its pictures by relative path).
FIGURES ?= $(BUILD)/$(CELL)/figures.json
datasheet: pictures
	$(PY) -m covast.datasheet --cell $(CELL) --figures $(FIGURES)

publish:
	test -f $(BUILD)/$(CELL)/datasheet.md && test -f $(FIGURES)
	cp $(BUILD)/$(CELL)/datasheet.md cells/$(CELL)/datasheet.md
	cp $(FIGURES) cells/$(CELL)/figures.json
	mkdir -p cells/$(CELL)/pictures
	cp $(wildcard $(BUILD)/$(CELL)/pictures/*.svg $(BUILD)/$(CELL)/pictures/*.png) cells/$(CELL)/pictures/

# all sign-off steps in order, then the datasheet
signoff: venv
	$(MAKE) sizing-check
	$(MAKE) sim
	$(MAKE) drc
	$(MAKE) ring
	$(MAKE) lvs
	$(MAKE) pex
	$(MAKE) devices
	$(MAKE) datasheet

test: venv
	$(PY) -m pytest -q -p no:cacheprovider tests

unmet: venv
	$(PY) -m covast.unmet --results-root $(BUILD)

clean:
	rm -rf $(BUILD)
