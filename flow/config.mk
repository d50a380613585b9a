# ==============================================================================
#  config.mk   ORFS settings for troq_count on ihp-sg13g2
# ==============================================================================

export DESIGN_NAME     = troq_count
export DESIGN_NICKNAME = troq_count
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(TROQ_ROOT)/rtl/troq_count.sv
export SDC_FILE           = $(TROQ_ROOT)/flow/troq_count.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# Timing repair sees both corners at once, each from the platform's own Liberty.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Clock tree
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100

# Routing
# The platform's tracks miss the cells' grid, so the project's own tracks are used.
export MAKE_TRACKS   = $(TROQ_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(TROQ_ROOT)/flow/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2

# Synthesis aims at the DIV4 period, which the SDC gives through a variable.
export ABC_CLOCK_PERIOD_IN_PS = 1429
