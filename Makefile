# COVAST sign-off spine. Every target deletes its old output, runs the tool, and
# exits non-zero unless the output exists, parses and passes (the Python steps check).
# CELL chooses the block (default: the 2:1 ladder). CORNERS chooses the corner set.

CELL    ?= ladder21
CORNERS ?= ci
JOBS    ?= 2
PY      ?= $(CURDIR)/.venv/bin/python
BUILD   ?= $(CURDIR)/build
export COVAST_BUILD := $(BUILD)

SCH_NET  = $(BUILD)/$(CELL)/netlist/$(CELL).spice
# the parasitic netlist at the nominal RC corner (the device check maps nodes through it;
# the bench takes, for each corner, the netlist of the RC corner the specification pairs)
PEX_NET  = $(BUILD)/$(CELL)/pex/$(CELL)_pex_nominal.spice
GDS      = $(BUILD)/$(CELL)/layout/$(CELL).gds

VENV_PY ?= python3

# every input of each made file (a change to any of them remakes it)
COMMON_CODE = covast/paths.py
SIZING_CODE = $(wildcard covast/sizing/$(CELL)*.py) covast/sizing/devchar.py
LAYOUT_CODE = $(wildcard covast/layout/*.py)
# the cell's drawing: its schematics and symbols (hierarchy included), the sizing file and any
# parameter file the sizing code writes for the drawing
CELL_DRAWING = $(wildcard cells/$(CELL)/*.sch cells/$(CELL)/*.sym cells/$(CELL)/*.spice cells/$(CELL)/*.param) \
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
$(GDS): cells/$(CELL)/sizing.json $(LAYOUT_CODE) $(SIZING_CODE) $(COMMON_CODE)
	$(PY) -m covast.layout.$(CELL)

# the bench on the schematic netlist at the corner set, judged against the specification,
# then every figure against the cell's independent model. sim, pex and devices-sch are re-run
# whenever asked: the runner re-netlists the xschem testbench (benches/<cell>/) and reads the
# specification each time.
sim: netlist
	$(PY) -m covast.sim.run --cell $(CELL) --view sch --corners $(CORNERS) --jobs $(JOBS) --netlist $(SCH_NET)
	$(PY) -m covast.check --cell $(CELL) --views sch --corners $(CORNERS)
	$(PY) -m covast.independent --cell $(CELL) --view sch --corners $(CORNERS)

# the cell's independent model against the bench's last results on one view (VIEW=sch|pex):
# every figure within its tolerance (the specification's), else it fails; sim and pex run it
VIEW ?= sch
independent:
	$(PY) -m covast.independent --cell $(CELL) --view $(VIEW) --corners $(CORNERS)

drc: layout
	$(PY) -m covast.signoff.drc --cell $(CELL)

ring: layout
	$(PY) -m covast.signoff.ring --cell $(CELL)

lvs: layout netlist
	$(PY) -m covast.signoff.lvs --cell $(CELL)

# extraction with parasitics, the same bench re-run on it, every figure judged again
# and held against the independent model
pex: layout netlist
	$(PY) -m covast.signoff.pex --cell $(CELL) --corners $(CORNERS)
	$(PY) -m covast.sim.run --cell $(CELL) --view pex --corners $(CORNERS) --jobs $(JOBS)
	$(PY) -m covast.check --cell $(CELL) --views pex --corners $(CORNERS)
	$(PY) -m covast.independent --cell $(CELL) --view pex --corners $(CORNERS)

# only kit devices in the signed-off netlists; no 1.8 V device over 1.8 V in any bench run
devices:
	$(PY) -m covast.signoff.devices --cell $(CELL) --view sch --netlist $(SCH_NET) --out $(BUILD)/$(CELL)/signoff/devices_sch.json
	$(PY) -m covast.signoff.devices --cell $(CELL) --view pex --netlist $(PEX_NET) --allow-parasitics --out $(BUILD)/$(CELL)/signoff/devices_pex.json

# the device check of the schematic alone, with its own bench runs (CORNERS)
devices-sch: netlist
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
