SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/warpquad.toml
CONFIGS := signoff/detector_core.toml $(CONFIG)
CELL_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(CELL_LIBRARY)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(CELL_LIBRARY)/spice/sky130_fd_sc_hd.spice

.PHONY: all build frame test pytest signoff gmid layout crossings clean flow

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
frame: build layout
	$(SIGNOFF) sim $(CONFIG) demo --corner tt

# TESTS AND SIGN-OFF
test: pytest signoff

pytest: build
	$(PYTHON) -m pytest -q tests

# Every configuration runs, and the target fails afterwards if any of them failed.
signoff: build layout
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# DETECTOR CORE LAYOUT
layout:
	$(PYTHON) layout/detector_core.py build/layout/detector_core.gds
	klayout -zz -r layout/render.py -rd gds=build/layout/detector_core.gds -rd png=doc/detector_core.png

# GM/ID TABLES
gmid:
	$(PYTHON) design/gmid/sweep.py

# CROSSINGS, OUTSIDE CI
# The report is written whatever the verdict, so a miss is recorded before make fails.
crossings: build
	-$(SIGNOFF) run crossings/warpquad_crossings.toml -j 6
	$(PYTHON) crossings/report.py

clean:
	rm -rf build

# SEQUENCER THROUGH THE STOCK FLOW
flow:
	bash flow/openroad.sh
