# lna_ctrl on sky130hd through OpenROAD-flow-scripts

CTRL_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
CTRL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = lna_ctrl
export PLATFORM = sky130hd

# Sources
export VERILOG_FILES = $(CTRL_FLOW_DIR)/../rtl/lna_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CTRL_FLOW_DIR)/lna_ctrl.sdc

# The flow hands the SDC's period in ns to abc as picoseconds, so it is scaled here.
export ABC_CLOCK_PERIOD_IN_PS := $(shell awk '$$1 == "set" && $$2 == "clk_period" { print $$3 * 1000 }' $(SDC_FILE))

# Timing corners
# Each is the nearest view outside our 1.71-1.89 V at -40 C. At these supplies the
# cold views time worse than the 100 C ones (less setup slack at ss 1.60 V, less
# hold slack at ff 1.95 V on the routed block), so they bound -40..85 C as well.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair margins
# The flow repairs on estimated wires, so it keeps 100 ps in hand for the
# report's extracted ones.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Repair after the clock tree
# Port budgets count from the tree's mean arrival, which exists only once the
# tree is built, so the stock repair is replaced by one after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CTRL_FLOW_DIR)/post_cts.tcl
export CTRL_SDC_FILE = $(SDC_FILE)

# Floorplan
# About half of the core is taken by cells, which leaves the router room
# beside the power straps.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.06 5.44 44.62 43.52
export PLACE_DENSITY = 0.6
