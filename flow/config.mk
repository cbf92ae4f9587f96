# ----------------------------------------------------------------------------
# config.mk    ORFS design configuration of trim_sar
# ----------------------------------------------------------------------------

export DESIGN_NAME     = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(PROJECT_ROOT)/rtl/trim_sar.sv
export SDC_FILE        = $(PROJECT_ROOT)/flow/trim_sar.sdc

# Floorplan and placement
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60

# Timing is repaired at both corners in one session
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# The Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# Tracks on the cell grid, 30 % of each layer held back in global routing
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Worst slack of each corner after extraction
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl
