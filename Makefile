# Build and check cavsd2. Benches run through signoff, whose decks need ngspice
# and the sky130A kit under $(PDK_ROOT).

VENV := build/venv
PY := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1

CONFIG := signoff/cavsd2.toml

.PHONY: all setup tools conversion test pytest layout extracted layout-png signoff pending switch-ron window-check fsm flow spectrum clean

all: conversion

# TOOLS
# The stamp names the packages, so a venv made with another list is made again.
PACKAGES := numpy pytest matplotlib
STAMP := $(VENV)/.done-$(subst $() ,-,$(PACKAGES))

setup: $(STAMP)

$(STAMP):
	rm -rf $(VENV)
	/usr/bin/python3 -m venv $(VENV)
	$(PY) -m pip install -q $(PACKAGES)
	touch $@

tools:
	@for tool in ngspice signoff patch magic klayout iverilog vvp verilator yosys openroad; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -d "$(PDK_ROOT)/sky130A" || { echo "missing kit: PDK_ROOT=$(PDK_ROOT) has no sky130A"; exit 1; }
	@test -f "$(FLOW_HOME)/Makefile" || { echo "missing flow: FLOW_HOME=$(FLOW_HOME) has no Makefile"; exit 1; }

# MAIN JOB
conversion: setup tools extracted
	bash scripts/conversion.sh

# TESTS
test: pytest layout signoff pending

pytest: setup tools
	$(PY) -m pytest -q tests

# LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Magic's generator diagnostics go to a log; a failed run prints its last lines.
LAYOUT_LOG := build/layout/magic.log

layout:
	@mkdir -p build/layout
	@rm -f build/layout/cavsd2_int1core.gds
	@echo "layout: Magic's output in $(LAYOUT_LOG)"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/cavsd2_int1core.tcl </dev/null >$(LAYOUT_LOG) 2>&1 \
	  && test -s build/layout/cavsd2_int1core.gds \
	  || { echo "layout: Magic failed, last lines of $(LAYOUT_LOG):"; tail -n 20 $(LAYOUT_LOG); exit 1; }

# The modulator's configuration simulates this netlist: signoff's extraction of
# the core with each multi-finger device merged into one instance.
extracted: layout
	signoff extract signoff/cavsd2_int1.toml cavsd2_int1core
	python3 layout/merge.py build/extracted/cavsd2_int1core.spice build/extracted/cavsd2_int1core_merged.spice

layout-png: layout
	klayout -zz -r layout/png.py

# both configurations at once, the drawn core's beside the modulator's
signoff: setup tools extracted
	bash scripts/signoff.sh

pending:
	@echo "--- signoff/pending"
	@cat signoff/pending

# RECORDED SWEEPS
switch-ron: setup tools
	signoff sim $(CONFIG) switch_ron --corner ss_cold

window-check: setup
	$(PY) scripts/calibration_window.py

# DATASHEET
.PHONY: datasheet
datasheet: setup
	$(PY) scripts/plots.py build/signoff/cavsd2 doc/plots

# CALIBRATION LOGIC
fsm: setup
	signoff sim $(CONFIG) fsm

flow: setup
	signoff sim $(CONFIG) flow

# MODEL SPECTRUM
# The model bench at tt alone, then the plot of its tone record.
spectrum: setup tools extracted
	signoff sim $(CONFIG) model --corner tt --out build/spectrum
	$(PY) scripts/plots.py spectrum build/spectrum/spec/model/tt doc/plots/spectrum_tt.png

clean:
	rm -rf build
