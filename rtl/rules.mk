STD_CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: rtl

rtl: build/rtl/sequencer.vvp build/rtl/sequencer_cells.v build/rtl/sequencer_cells.spice

# compiled for the d_cosim view
build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $< || { rm -f $@; exit 1; }

build/rtl/sequencer_cells.v build/rtl/sequencer_cells.json &: rtl/sequencer.sv rtl/synth.tcl
	@mkdir -p build/rtl
	SEQUENCER_OUT=build/rtl/sequencer_cells yosys -q -l build/rtl/synth.log -c rtl/synth.tcl \
	    || { tail -n 20 build/rtl/synth.log; rm -f build/rtl/sequencer_cells.v build/rtl/sequencer_cells.json; exit 1; }

build/rtl/sequencer_cells.spice: build/rtl/sequencer_cells.json rtl/cells2spice.tcl
	tclsh rtl/cells2spice.tcl $< $(STD_CELL_SPICE) $@ || { rm -f $@; exit 1; }

.PHONY: flow sequencer-check

# the stock OpenROAD flow and the slack at both corners, into build/flow
flow:
	bash rtl/flow.sh

sequencer-check: rtl
	bash rtl/sequencer_check.sh
