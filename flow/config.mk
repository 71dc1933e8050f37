FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cuyver_ctrl
export PLATFORM = sky130hd
export NUM_CORES = 2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/cuyver_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/cuyver_ctrl.sdc
export CUYVER_SDC = $(SDC_FILE)

# at ss a set flop takes about 1.2 ns from clock to a rising output, against 0.76 ns for a reset
# flop, so hit_q and hold are mapped to reset flops with inverters.
export DONT_USE_CELLS = sky130_fd_sc_hd__dfstp_* sky130_fd_sc_hd__dfsbp_* sky130_fd_sc_hd__dfbb*

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# global placement removes every buffer it finds, so the clock cells are added just before the tree.
export PRE_CTS_TCL = $(FLOW_DIR)/clock_cells.tcl

# only refclk gets a tree. The mux drives the six sinks of the ring clock directly, where the stock
# tree put three levels of clkbuf_16 (0.7 ns at ss) that the hit input's hold and every ring path
# paid for.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets refclk

# the ring clocks of the built tree come from the SDC read again after the tree, and the timing
# repair of the stock step runs after that.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# the runner times the routed design itself, one corner at a time
export SKIP_REPORT_METRICS = 1
