# coral-lift: double-height level shifters for IHP SG13G2.
#   make            set up, build the cells and the views (the library); a second make redoes
#                   only what changed (cells, extraction, Liberty and pictures are file targets)
#   make test       every sign-off step as tests (what .ci/run calls)
# One step on one cell:  make drc CELL=<cell>  (also lvs, nwb1, qa, originality, abutment, extract,
# sim CORNER=slow, ranges, clamp).  Without CELL a step runs on every cell of the cell table it applies to
# (coral/cells/table.py; `python -m coral.cells` lists them), goes on past a failing cell and
# fails at the end.  A CELL the step does not take (unknown, or e.g. `sim` of a cell that is
# not characterised) stops with the list of the cells it does take.
SHELL   := /bin/bash
PY      := .venv/bin/python
CELL    ?=
CORNER  ?= typ

.PHONY: all setup cells drc lvs nwb1 qa originality abutment extract sim ranges clamp lib lef verilog library views pictures \
        block unmet bench datasheet test clean
# a recipe that fails leaves no half-written target behind (make would take it as up to date)
.DELETE_ON_ERROR:

all: setup cells views pictures

setup:
	bash scripts/setup.sh

# --- file targets: `make` redoes only what its sources changed ---------------------------
# The cell table as make variables (CELLS, DEVICE_CELLS, LIB_<corner>, CELLS_<corner>, ...);
# make remakes this file first when the table changes, then reads it again.
build/cells.mk: coral/cells/table.py coral/cells/__main__.py
	@bash scripts/setup.sh >/dev/null
	@mkdir -p build && $(PY) -m coral.cells --make > $@
ifeq ($(filter setup clean,$(MAKECMDGOALS)),)
-include build/cells.mk
endif

# a layout is drawn by its module, the cell helpers, our PCells and tech.py
LAYOUT_SRC  := coral/tech.py coral/build.py $(wildcard coral/primitives/*.py coral/cells/*.py)
EXTRACT_SRC := coral/signoff/extract.py coral/kit.py
# the Liberty: the characteriser, its netlist loader and the writer
CHAR_SRC    := $(wildcard coral/char/*.py) coral/sim/ngspice.py coral/sim/netlist.py coral/views/liberty.py
GDS         := $(CELLS:%=build/gds/%.gds)
SPICE        = build/extract/$(1)/$(1).spice

build/gds/%.gds: $(LAYOUT_SRC)
	$(PY) -m coral.build $*
build/coral_sg13g2.gds: $(GDS)
	$(PY) -m coral.build --library-only
cells: setup build/coral_sg13g2.gds

define extract_rule
$(call SPICE,$(1)): build/gds/$(1).gds cdl/$(1).cdl $(EXTRACT_SRC)
	$$(PY) -m coral.signoff.extract build/gds/$(1).gds $(1) --cdl cdl/$(1).cdl --run-dir build/extract/$(1)
endef
$(foreach c,$(DEVICE_CELLS),$(eval $(call extract_rule,$(c))))

# A library depends on what the netlists are made from (layout sources, CDL, extraction) and
# on the characteriser; the extracted netlists themselves are only made first (order-only):
# a fresh clone's build/ is newer than the committed views, and must not re-characterise them.
define lib_rule
$(LIB_$(1)): $(LAYOUT_SRC) $(EXTRACT_SRC) $(CHAR_SRC) $(foreach c,$(CELLS_$(1)),cdl/$(c).cdl) \
    | $(foreach c,$(CELLS_$(1)),$(call SPICE,$(c)))
	$$(PY) -m coral.views.liberty --corner $(1) --run-dir build/run/char_$(1) \
	    $(foreach c,$(CELLS_$(1)),--netlist $(c)=$(call SPICE,$(c)))
endef
$(foreach k,$(LIB_CORNERS),$(eval $(call lib_rule,$(k))))

# --- sign-off steps, per cell ------------------------------------------------------------
# $(call each,FILTER,COMMAND): COMMAND (the cell in $$c) for CELL, or for every cell of the
# table that passes FILTER (options of `python -m coral.cells`); exit 1 if any cell failed.
each = @cells=$$($(PY) -m coral.cells $(1) $(CELL)) || exit 2; rc=0; \
	for c in $$cells; do echo "[$@] $$c"; $(2) || rc=1; done; exit $$rc
# the cell's extracted netlist, made when it is missing or older than its sources
EXTRACT = $(MAKE) --no-print-directory build/extract/$$c/$$c.spice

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
# CELL (or every cell, in one layout) beside every kit stdcell and every coral cell
abutment: cells
	$(PY) -m coral.signoff.abutment --run-dir build/run/abutment --check \
	    $(if $(CELL),--cell $(CELL) $(foreach c,$(CELLS),--partner $(c)))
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
# Liberty: one library per corner of the table (file targets above)
lib: $(foreach k,$(LIB_CORNERS),$(LIB_$(k)))
lef:
	$(PY) -m coral.views.lef
verilog:
	$(PY) -m coral.views.verilog
# the library CDL and the cell table for the flow's Tcl (flow/): coral.views.library
library:
	$(PY) -m coral.views.library
views: lef lib verilog library

# pictures: each cell, and each tapless cell between its worst kit neighbours
build/pictures/abutment_%.png: build/gds/%.gds coral/views/picture.py coral/signoff/kit_neighbours.py
	@mkdir -p build/pictures
	$(PY) -m coral.views.picture --abutment $* $@
build/pictures/%.png: build/gds/%.gds coral/views/picture.py
	@mkdir -p build/pictures
	$(PY) -m coral.views.picture $< $@
pictures: $(CELLS:%=build/pictures/%.png) $(TAPLESS_CELLS:%=build/pictures/abutment_%.png)

# the datasheet (docs/datasheet): a page per cell and the converter family's page, measured
# after extraction; CELL= redoes one cell's page (the family page when all its cells are measured)
datasheet: cells
	$(PY) -m coral.views.datasheet --run-dir build/run/datasheet $(if $(CELL),--cell $(CELL))

# --- the sign-off block through OpenROAD-flow-scripts (block/config.mk includes flow/coral.mk)
block: cells
	$(PY) -m block.run

# the "Not built yet" part of UNMET.md, from ../shared/spec/library.yaml and the project
unmet:
	$(PY) -m coral.unmet

# core-seconds per step and per cell-corner of the costly sign-off tests, and the projection
# for the brief (coral.cost); nproc workers, as in CI
BENCH_TESTS := tests/test_sim.py tests/test_views.py tests/test_range.py tests/test_abutment.py tests/test_faults.py
bench: setup cells
	rm -rf build/run/bench/cost
	CORAL_COST_DIR=build/run/bench/cost $(PY) -m pytest -n $$(nproc) -p no:cacheprovider -q $(BENCH_TESTS)
	$(PY) -m coral.cost --dir build/run/bench/cost --per-cell

test: setup cells
	bash scripts/test.sh

clean:
	rm -rf build
