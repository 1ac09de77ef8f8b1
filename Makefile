PYTHON_VERSION ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
BLOCKS := input_stage gain_stage
FLOW_NETLIST := build/flow/results/ihp-sg13g2/sequencer/base/6_final.v

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup flow rtl layout rules test signoff check plots clean

setup: $(VENV)/ready flow rtl layout

$(VENV)/ready: requirements.txt
	$(PYTHON_VERSION) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# sequencer through the kit's OpenROAD flow
flow: $(FLOW_NETLIST)

$(FLOW_NETLIST): rtl/sequencer.sv flow/run_flow.py flow/config.mk flow/sequencer.sdc flow/tracks.tcl flow/fastroute.tcl
	$(PYTHON) flow/run_flow.py --work build/flow || { rm -f $@; exit 1; }

rtl: build/rtl/sequencer.vvp build/rtl/sequencer.spice

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -s sequencer -o $@ rtl/sequencer.sv $(CELL_MODELS)/sg13g2_stdcell.v $(CELL_MODELS)/sg13g2_udp.v

layout: $(BLOCKS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/kit.py
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/$*.py $@

build/rtl/sequencer.spice: rtl/sequencer.sv flow/sequencer_netlist.py $(FLOW_NETLIST)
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
RUN = signoff run signoff/algshuntvga.toml on $(shell git rev-parse --short HEAD)

plots: setup
	$(PYTHON) doc/plots.py build/signoff/algshuntvga/spec --run "$(RUN)"
	$(PYTHON) doc/results.py build/signoff/algshuntvga/spec --run "$(RUN)"
	$(PYTHON) doc/layout_plots.py --width 600 $(foreach block,$(BLOCKS),build/gds/$(block).gds:doc/layout_$(block).png)

clean:
	rm -rf build

# long records on the model, kept in doc/
MODEL_PARAMS ?= model/tt.params
MODEL_SOURCES := model/algshuntvga_model.sv rtl/sequencer.sv
CELL_SOURCES := $(CELL_MODELS)/sg13g2_stdcell.v $(CELL_MODELS)/sg13g2_udp.v
EYE_RECORDS := $(foreach code,0 1 2 3,build/eyes/code$(code).txt)

.PHONY: eyes sweep FORCE

eyes: $(VENV)/ready $(EYE_RECORDS)
	$(PYTHON) measure/eyes.py --params $(MODEL_PARAMS) --table doc/eyes.md --plot doc/eyes.png $(EYE_RECORDS)

build/eyes/eye_tb.vvp: model/eye_tb.sv $(MODEL_SOURCES)
	mkdir -p build/eyes
	iverilog -g2012 -s eye_tb -o $@ $^ $(CELL_SOURCES) 2> build/eyes/iverilog.log || { cat build/eyes/iverilog.log; exit 1; }

# every run of make eyes records again, with its own noise seed per code
build/eyes/code%.txt: build/eyes/eye_tb.vvp FORCE
	test -f $(MODEL_PARAMS) || { echo "no model parameters at $(MODEL_PARAMS)"; exit 1; }
	vvp -n $< +params=$(MODEL_PARAMS) +code=$* +seed=$$(($* + 1)) +record=$@.part > build/eyes/code$*.log
	mv $@.part $@

FORCE:

sweep: $(VENV)/ready build/sweep/tone.vvp
	$(PYTHON) model/sweep.py --compiled build/sweep/tone.vvp --params $(MODEL_PARAMS) --table doc/sweep.md --plot doc/sweep.png

build/sweep/tone.vvp: model/tone_tb.sv $(MODEL_SOURCES)
	mkdir -p build/sweep
	iverilog -g2012 -s tone_tb -o $@ $^ $(CELL_SOURCES) 2> build/sweep/iverilog.log || { cat build/sweep/iverilog.log; exit 1; }
