PYTHON_VERSION ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
BLOCKS := input_stage gain_stage

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup rtl layout rules test signoff check plots clean

setup: $(VENV)/ready rtl layout

$(VENV)/ready: requirements.txt
	$(PYTHON_VERSION) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

rtl: build/rtl/sequencer.vvp build/rtl/sequencer.spice

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -s sequencer -o $@ rtl/sequencer.sv $(CELL_MODELS)/sg13g2_stdcell.v $(CELL_MODELS)/sg13g2_udp.v

layout: $(BLOCKS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/kit.py
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/$*.py $@

build/rtl/sequencer.spice: rtl/sequencer.sv flow/sequencer_netlist.py
	mkdir -p build/rtl
	$(PYTHON) flow/sequencer_netlist.py

# the project's own measure of LU.b and the wide-line spacing rules on the drawn blocks
rules: layout
	for block in $(BLOCKS); do $(PYTHON) layout/rules.py build/gds/$$block.gds || exit 1; done

test: setup rules
	$(PYTHON) -m pytest -q tests

signoff: setup
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

check: test signoff

# datasheet curves, from the run folder of the last sign-off
plots: setup
	$(PYTHON) doc/plots.py build/signoff/algshuntvga/spec
	$(PYTHON) doc/layout_plots.py --width 600 $(foreach block,$(BLOCKS),build/gds/$(block).gds:doc/layout_$(block).png)

clean:
	rm -rf build
