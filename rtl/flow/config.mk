export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../sequencer.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the sdc is in ns, abc takes ps
export ABC_CLOCK_PERIOD_IN_PS = 5000000
export ABC_AREA = 1

# corners
# slow is ss at 1.60 V and -40 C, not the 100 C view: at this supply the kit's cells are slower cold
# (temperature inversion, the flop's clock to output about 15% slower), and no view reaches 125 C. fast is ff at 1.95 V and -40 C,
# the nearest view to 1.98 V and the fastest of the ff views.
CELL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# the core is large enough to hold one met4 and one met5 strap of the stock grid
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.3

# the resizer's own pick for port buffers is the clkdlybuf4s15_1 delay cell, which put about 1 ns
# into PD to VALID at the slow corner
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

export NUM_CORES = 3

# no metrics reports or IR drop
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
