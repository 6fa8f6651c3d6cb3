export DESIGN_NAME = puttank_cal
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(DESIGN_CONFIG)))

export VERILOG_FILES      = $(abspath $(FLOW_DIR)../rtl/puttank_cal.sv)
export SDC_FILE           = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_HOME)/$(PLATFORM)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_HOME)/$(PLATFORM)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)tracks.tcl

# TIMING REPAIR
# The SDC is sourced again once the tree is built, so the port delays count from the tree's mean arrival.
# SDC_FILE is unset by then, hence a name of our own.
export CALIBRATION_SDC        = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.05

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# ROUTING
export FASTROUTE_TCL        = $(FLOW_DIR)fastroute.tcl
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)fill.tcl

export NUM_CORES = 2
