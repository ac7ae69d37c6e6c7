# Cascade tuned lowpass

SIGNOFF ?= signoff
VENV := .venv
PYTHON := $(VENV)/bin/python

# Let the benches that signoff starts find the environment's python3 first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

.PHONY: all python rtl sim lock-retry test unit signoff pending clean layout layout-reduced layout-check layout-picture crossings temperature-step model-records loop-margin plots

all: rtl

# Build the Python environment from the requirements
python: $(VENV)/requirements.stamp

$(VENV)/requirements.stamp: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

IVERILOG ?= iverilog
RTL_BUILD := build/rtl

# Build the search logic for d_cosim
rtl: $(RTL_BUILD)/cap_search.vvp

$(RTL_BUILD)/cap_search.vvp: rtl/cap_search.sv
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -o $@ $<

# Run the whole circuit at the typical corner
sim: python rtl layout-reduced
	$(SIGNOFF) sim signoff/lpf.toml tuned --corner tt --out build/sim

# Run bench tuned at one corner with up to three largest steps a transient, outside CI
CORNER ?= tt
lock-retry: python rtl layout-reduced
	LPF_ATTEMPTS=3 $(SIGNOFF) sim signoff/lpf.toml tuned --corner $(CORNER) --out build/lock-retry/$(CORNER)

# Run each block's bench at the crossings of the ranges, outside CI
crossings: python rtl layout-reduced
	$(PYTHON) crossings/report.py

# Search the code at one end of the temperature range and trim the master at the other, outside CI.
# LOCK=0 takes each code from the search deck alone and skips the lock deck.
LOCK ?= 1
temperature-step: python rtl layout-reduced
	$(PYTHON) crossings/temperature_step.py $(if $(filter 0,$(LOCK)),--no-lock)

# Fit the model at one corner with bench model, then write its long records into doc/model.md, outside CI
MODEL_RUN = build/model/$(CORNER)
model-records: python rtl layout-reduced
	$(SIGNOFF) sim signoff/lpf.toml model --corner $(CORNER) --out $(MODEL_RUN)
	$(PYTHON) -m model.records $(MODEL_RUN)/spec/model/$(CORNER)

# Run the unit tests of the measurements and the model
unit: python
	$(PYTHON) -m pytest -q tests

# Run the whole IP on 9 jobs and the drawn core on 2 beside it, on 8 cores. signoff gives each of the
# three planted faults a third of the jobs, so with 9 the fault in bench model runs its five corners in
# two rounds rather than three. The core ends in about 10 minutes, and its output is printed when both have ended.
signoff: python rtl layout layout-reduced
	@mkdir -p build
	@echo "signoff run signoff/core.toml, beside signoff/lpf.toml"
	@$(SIGNOFF) run signoff/core.toml -j 2 > build/signoff-core.log 2>&1 & core=$$!; \
	echo "signoff run signoff/lpf.toml"; \
	$(SIGNOFF) run signoff/lpf.toml -j 9; lpf=$$?; \
	wait $$core; status=$$?; \
	echo "signoff run signoff/core.toml"; \
	cat build/signoff-core.log; \
	test $$lpf -eq 0 && test $$status -eq 0

MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_BUILD := build/layout

# Draw the core in Magic from the kit's generators, and gather its schematic for LVS
layout:
	mkdir -p $(LAYOUT_BUILD)
	LAYOUT_OUT=$(LAYOUT_BUILD) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null
	layout/schematic.sh $(LAYOUT_BUILD)/core.sp

# Extract the core with Magic through signoff, then join its fingers, resistor segments and capacitances
# for the benches. The empty core_netlist makes signoff extract with Magic, not read the reduced netlist.
layout-reduced: layout python
	$(SIGNOFF) extract signoff/core.toml core -D core_netlist= --to $(LAYOUT_BUILD)/magic
	$(PYTHON) layout/reduce.py $(LAYOUT_BUILD)/magic/core.spice $(LAYOUT_BUILD)/core_reduced.sp

# Check the integrator and the core in KLayout, then extract the core and compare it in netgen
layout-check: layout
	@for cell in integrator core; do \
		layout/drc.sh $(LAYOUT_BUILD)/$$cell.gds $$cell || exit 1; \
	done
	LAYOUT_CELL=core LAYOUT_OUT=$(LAYOUT_BUILD) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null > $(LAYOUT_BUILD)/extract.log 2>&1
	layout/lvs.sh core

# Draw the picture of the core for the README
PYTHON_EXE ?= python3
layout-picture: layout
	$(PYTHON_EXE) layout/picture.py $(LAYOUT_BUILD)/core.gds doc/core_layout.png 900

# Write the tuning loop's phase margin into doc/model.md from a finished signoff run, outside CI
loop-margin: python
	$(PYTHON) -m model.margin $(RUN) $(PUMP_RUN) "$(SOURCE)"

# Draw the datasheet's plots from a finished signoff run of signoff/lpf.toml and the model it fitted
RUN ?= spec
PUMP_RUN ?= $(RUN)
SOURCE ?= signoff run of signoff/lpf.toml
plots: python
	$(PYTHON) doc/plots.py $(RUN) "$(SOURCE)"

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: rtl unit signoff pending

clean:
	rm -rf build spec
