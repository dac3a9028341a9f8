# OpenROAD-flow-scripts configuration of the byte logic, platform ihp-sg13g2
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME     = byte_logic
export DESIGN_NICKNAME = byte_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/byte_logic.sdc

# SDC_FILE is unset by the time the clock tree is built, so the hook reads this name
export FLOW_SDC = $(SDC_FILE)

# corners repaired by the flow
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.55
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl

# timing repair
export HOLD_SLACK_MARGIN  = 0.15
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 10

# clock tree: Liberty's fanout limit of 8 binds the tree as well
export CTS_CLUSTER_SIZE       = 8
export CTS_CLUSTER_DIAMETER   = 50
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/pre_global_route.tcl

# detailed routing steps through flow/detail_route.tcl, which repairs antennas as well
export DETAILED_ROUTE_ARGS          = -single_step_dr -verbose 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL        = $(FLOW_DIR)/detail_route.tcl

# the platform's list holds decap cells, which break detailed routing here
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# the corner sessions of flow/run.sh report the final figures
export SKIP_REPORT_METRICS = 1

# The final report would analyse IR drop on both rails, which no figure of the bench uses.
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
