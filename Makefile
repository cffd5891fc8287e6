# coral-lift: double-height level shifters for IHP SG13G2.
#   make            set up, build the cells and the views (the library)
#   make test       every sign-off step as tests (what .ci/run calls)
# One step on one cell:  make drc CELL=coral_ls_up_xc_x1   (also lvs, nwb1, qa, extract, sim, pic)
SHELL   := /bin/bash
PY      := .venv/bin/python
CELL    ?= coral_ls_up_xc_x1
CORNER  ?= typ
RUN     := build/run/$(CELL)
NPROC   := $(shell nproc)
CELLS   := coral_tap_dh coral_ls_up_xc_x1
EXTRACTED := build/extract/coral_ls_up_xc_x1/coral_ls_up_xc_x1.spice
LIBS    := views/coral_sg13g2_typ_1p20V_3p30V_27C.lib views/coral_sg13g2_slow_1p08V_3p00V_125C.lib

.PHONY: all setup cells drc lvs nwb1 qa originality extract sim lib lef verilog views pictures \
        block test clean

all: setup cells views pictures

setup:
	bash scripts/setup.sh

cells: setup
	$(PY) -m coral.build

# --- sign-off steps on one cell ---------------------------------------------------------
drc:
	$(PY) -m coral.signoff.drc $(CELL) --context --run-dir $(RUN)/drc
lvs:
	$(PY) -m coral.signoff.lvs $(CELL) --run-dir $(RUN)/lvs
nwb1:
	$(PY) -m coral.signoff.nwb1 $(CELL) --run-dir $(RUN)/nwb1
qa:
	$(PY) -m coral.signoff.template_qa $(CELL)
originality:
	$(PY) -m coral.signoff.originality $(CELL)
extract:
	$(PY) -m coral.signoff.extract build/gds/$(CELL).gds $(CELL) --cdl cdl/$(CELL).cdl --run-dir build/extract/$(CELL)
sim: extract
	$(PY) -m coral.sim.bench $(CELL) build/extract/$(CELL)/$(CELL).spice --corner $(CORNER) \
	    --run-dir $(RUN)/sim_$(CORNER) --verilog views/coral_sg13g2.v

# --- views ------------------------------------------------------------------------------
$(EXTRACTED): build/gds/coral_ls_up_xc_x1.gds cdl/coral_ls_up_xc_x1.cdl
	$(MAKE) extract CELL=coral_ls_up_xc_x1

lib: $(EXTRACTED)
	$(PY) -m coral.views.liberty --corner typ  --netlist $(EXTRACTED) --run-dir build/run/char_typ
	$(PY) -m coral.views.liberty --corner slow --netlist $(EXTRACTED) --run-dir build/run/char_slow
lef:
	$(PY) -m coral.views.lef
verilog:
	$(PY) -m coral.views.verilog
views: lef lib verilog

pictures:
	@mkdir -p build/pictures
	for c in $(CELLS); do $(PY) -m coral.views.picture build/gds/$$c.gds build/pictures/$$c.png; done

# --- the routed block -------------------------------------------------------------------
block:
	$(PY) -m block.run

test: setup cells
	bash scripts/test.sh

clean:
	rm -rf build
