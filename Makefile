SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/warpquad.toml
CONFIGS := signoff/detector_core.toml signoff/cds_clamp.toml signoff/output_buffer.toml signoff/bias.toml $(CONFIG)
CELL_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(CELL_LIBRARY)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(CELL_LIBRARY)/spice/sky130_fd_sc_hd.spice

.PHONY: all setup setup-signoff build frame test pytest signoff gmid layout crossings datasheet flow clean

all: frame

# SET-UP
# Python packages are installed here. A missing tool or kit stops make with one line.
TOOLS := ngspice iverilog vvp yosys klayout signoff
SIGNOFF_TOOLS := magic netgen openroad
setup:
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || \
	  { echo "make: $$tool is not installed (see the README's list of tools)" >&2; exit 1; }; done
	@[ -d "$(PDK_ROOT)/sky130A" ] || \
	  { echo "make: sky130A is not under PDK_ROOT ('$(PDK_ROOT)'); set PDK_ROOT to the kit's folder" >&2; exit 1; }
	@$(PYTHON) -c "import numpy, pytest, gdstk, matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt

setup-signoff: setup
	@for tool in $(SIGNOFF_TOOLS); do command -v $$tool >/dev/null || \
	  { echo "make: $$tool is not installed (see the README's list of tools)" >&2; exit 1; }; done
	@[ -f "$(FLOW_HOME)/Makefile" ] || \
	  { echo "make: OpenROAD-flow-scripts is not at FLOW_HOME ('$(FLOW_HOME)'); set FLOW_HOME to its flow folder" >&2; exit 1; }

# BUILD
build: setup build/sequencer.vvp build/sequencer_cells.spice

build/sequencer.vvp: rtl/sequencer_cosim.sv rtl/sequencer.sv
	@mkdir -p build
	@iverilog -g2012 -Wall -o $@ $^

build/sequencer_netlist.v: rtl/sequencer.sv flow/synth.tcl
	@mkdir -p build
	@LIBERTY=$(LIBERTY) NETLIST=$@ TMPDIR=/tmp yosys -q -l build/synth.log -c flow/synth.tcl

build/sequencer_cells.spice: build/sequencer_netlist.v flow/verilog_to_spice.py
	@$(PYTHON) flow/verilog_to_spice.py $< $(CELL_SPICE) $@

# ONE FRAME AT TYPICAL
# signoff prints figures only, so the pin levels are shown from the post script's log.
DEMO_RUN := build/signoff/warpquad.sim.demo/spec/demo/tt
frame: setup build layout
	@$(SIGNOFF) sim $(CONFIG) demo --corner tt > build/demo.log 2>&1 || { cat build/demo.log; exit 1; }
	@cat $(DEMO_RUN)/post.log

# TESTS AND SIGN-OFF
test: pytest signoff

pytest: setup build
	$(PYTHON) -m pytest -q tests

# Every configuration runs, and the target fails afterwards if any of them failed.
signoff: setup-signoff build layout
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# LAYOUT
# Each drawn block has its own script, and layout-NAME draws that block alone.
LAYOUTS := detector_core cds_clamp output_buffer bias
layout: $(addprefix layout-,$(LAYOUTS))

layout-%: setup
	@mkdir -p build/layout
	@$(PYTHON) layout/$*.py build/layout/$*.gds > build/layout/$*.log
	@klayout -zz -r layout/render.py -rd gds=build/layout/$*.gds -rd png=doc/$*.png

# GM/ID TABLES
gmid: setup
	$(PYTHON) design/gmid/sweep.py

# CROSSINGS, OUTSIDE CI
# The report is written whatever the verdict, so a miss is recorded before make fails.
crossings: setup build
	-$(SIGNOFF) run crossings/warpquad_crossings.toml -j 6
	$(PYTHON) crossings/report.py

# DATASHEET CURVES
# The PNGs in doc/figures/ are committed. They are drawn from signoff sim runs of this checkout:
# transfer at every corner, the others at tt.
datasheet: setup build layout
	@mkdir -p build/datasheet
	@$(SIGNOFF) sim $(CONFIG) transfer > build/datasheet/transfer.log 2>&1 || { cat build/datasheet/transfer.log; exit 1; }
	@for bench in settle loop noise; do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt > build/datasheet/$$bench.log 2>&1 || \
	  { cat build/datasheet/$$bench.log; exit 1; }; done
	$(PYTHON) doc/plots.py build/signoff doc/figures

clean:
	rm -rf build

# SEQUENCER THROUGH THE STOCK FLOW
# The flow draws its own picture of the routed block. A copy at half size in 64 colours is committed.
FLOW_PICTURE := build/orfs/reports/sky130hd/sequencer/base/final_all.webp.png
flow: setup-signoff
	bash flow/openroad.sh
	$(PYTHON) -c "import sys; from PIL import Image; picture = Image.open(sys.argv[1]); \
	  picture.convert('RGB').resize((picture.width // 2, picture.height // 2)).quantize(64).save(sys.argv[2], optimize=True)" \
	  $(FLOW_PICTURE) doc/sequencer_layout.png
