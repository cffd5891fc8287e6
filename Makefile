# coral-lift: double-height level shifters for IHP SG13G2.
#   make            set up, build the cells and the views (the library)
#   make test       every sign-off step as tests (what .ci/run calls)
# One step on one cell:  make drc CELL=<cell>  (also lvs, nwb1, qa, originality, extract,
# sim CORNER=slow, ranges, clamp).  Without CELL a step runs on every cell of the cell table it applies to
# (coral/cells/table.py; `python -m coral.cells` lists them), goes on past a failing cell and
# fails at the end.  A CELL the step does not take (unknown, or e.g. `sim` of a cell that is
# not characterised) stops with the list of the cells it does take.
SHELL   := /bin/bash
PY      := .venv/bin/python
CELL    ?=
CORNER  ?= typ

.PHONY: all setup cells drc lvs nwb1 qa originality extract sim ranges clamp lib lef verilog library views pictures \
        block unmet test clean

all: setup cells views pictures

setup:
	bash scripts/setup.sh

cells: setup
	$(PY) -m coral.build

# --- sign-off steps, per cell ------------------------------------------------------------
# $(call each,FILTER,COMMAND): COMMAND (the cell in $$c) for CELL, or for every cell of the
# table that passes FILTER (options of `python -m coral.cells`); exit 1 if any cell failed.
each = @cells=$$($(PY) -m coral.cells $(1) $(CELL)) || exit 2; rc=0; \
	for c in $$cells; do echo "[$@] $$c"; $(2) || rc=1; done; exit $$rc
EXTRACT = $(PY) -m coral.signoff.extract build/gds/$$c.gds $$c --cdl cdl/$$c.cdl --run-dir build/extract/$$c

drc:
	$(call each,,$(PY) -m coral.signoff.drc $$c --context --run-dir build/run/$$c/drc)
lvs:
	$(call each,,$(PY) -m coral.signoff.lvs $$c --run-dir build/run/$$c/lvs)
nwb1:
	$(call each,,$(PY) -m coral.signoff.nwb1 $$c --run-dir build/run/$$c/nwb1)
qa:
	$(call each,,$(PY) -m coral.signoff.template_qa $$c)
originality:
	$(call each,,$(PY) -m coral.signoff.originality $$c)
extract:
	$(call each,--devices,$(EXTRACT))
sim:
	$(call each,--characterised,$(EXTRACT) && $(PY) -m coral.sim.bench $$c build/extract/$$c/$$c.spice \
	    --corner $(CORNER) --run-dir build/run/$$c/sim_$(CORNER) --verilog views/coral_sg13g2.v)
# the Liberty voltage ranges of each shifter, every process section at -40 and 125 C
ranges:
	$(call each,--kind LH --kind HL --characterised,$(EXTRACT) && $(PY) -m coral.sim.ranges $$c \
	    build/extract/$$c/$$c.spice --run-dir build/run/$$c/ranges)
# each isolation cell with its enable on: the data input swept over its whole swing
clamp:
	$(call each,--kind isolation --characterised,$(EXTRACT) && $(PY) -m coral.sim.bench $$c \
	    build/extract/$$c/$$c.spice --corner $(CORNER) --run-dir build/run/$$c/clamp_$(CORNER) --clamp)

# --- views ------------------------------------------------------------------------------
# Liberty: one library per corner of the table, every characterised cell extracted first
lib:
	@cells=$$($(PY) -m coral.cells --characterised) || exit 2; \
	for c in $$cells; do $(EXTRACT) || exit 1; done; \
	corners=$$($(PY) -m coral.cells --corners) || exit 2; \
	for k in $$corners; do \
	    at=$$($(PY) -m coral.cells --corner $$k) || exit 2; \
	    $(PY) -m coral.views.liberty --corner $$k --run-dir build/run/char_$$k \
	        $$(for c in $$at; do echo --netlist $$c=build/extract/$$c/$$c.spice; done) || exit 1; \
	done
lef:
	$(PY) -m coral.views.lef
verilog:
	$(PY) -m coral.views.verilog
# the library CDL and the cell table for the flow's Tcl (flow/): coral.views.library
library:
	$(PY) -m coral.views.library
views: lef lib verilog library

pictures:
	@mkdir -p build/pictures
	@cells=$$($(PY) -m coral.cells) || exit 2; \
	for c in $$cells; do $(PY) -m coral.views.picture build/gds/$$c.gds build/pictures/$$c.png || exit 1; done; \
	cells=$$($(PY) -m coral.cells --tapless) || exit 2; \
	for c in $$cells; do $(PY) -m coral.views.picture --abutment $$c build/pictures/abutment_$$c.png || exit 1; done

# --- the sign-off block through OpenROAD-flow-scripts (block/config.mk includes flow/coral.mk)
block: cells
	$(PY) -m block.run

# the "Not built yet" part of UNMET.md, from ../shared/spec/library.yaml and the project
unmet:
	$(PY) -m coral.unmet

test: setup cells
	bash scripts/test.sh

clean:
	rm -rf build
