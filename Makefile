SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/warpquad.toml
CELL_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(CELL_LIBRARY)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(CELL_LIBRARY)/spice/sky130_fd_sc_hd.spice

.PHONY: all build frame test pytest signoff gmid clean

all: frame

# BUILD
build: build/sequencer.vvp build/sequencer_cells.spice

build/sequencer.vvp: rtl/sequencer_cosim.sv rtl/sequencer.sv
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ $^

build/sequencer_netlist.v: rtl/sequencer.sv flow/synth.tcl
	@mkdir -p build
	LIBERTY=$(LIBERTY) TMPDIR=/tmp yosys -q -l build/synth.log -c flow/synth.tcl

build/sequencer_cells.spice: build/sequencer_netlist.v flow/verilog_to_spice.py
	$(PYTHON) flow/verilog_to_spice.py $< $(CELL_SPICE) $@

# ONE FRAME AT TYPICAL
frame: build
	$(SIGNOFF) sim $(CONFIG) demo --corner tt

# TESTS AND SIGN-OFF
test: pytest signoff

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG)

# GM/ID TABLES
gmid:
	$(PYTHON) design/gmid/sweep.py

clean:
	rm -rf build
