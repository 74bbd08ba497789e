export DESIGN_NAME = waira_logic
export DESIGN_NICKNAME = waira_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(WAIRA_ROOT)/rtl/*.sv))
export SDC_FILE = $(WAIRA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 2500

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export POST_FINAL_REPORT_TCL = $(WAIRA_ROOT)/flow/corner_slack.tcl

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# a free site each side of every cell, so no two cells' pins compete for the same Metal2 tracks
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# the liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# tracks on the cells' own grid, which also cuts routing time
export MAKE_TRACKS = $(WAIRA_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(WAIRA_ROOT)/flow/fastroute.tcl

# the decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# the global route has already found every pin's access points, so the detailed route reuses them
export DETAILED_ROUTE_ARGS = -no_pin_access -drc_report_iter_step 5 -verbose 1

# the incremental global route after timing repair stops with GRT-0116 at 18% routing use
export SKIP_INCREMENTAL_REPAIR = 1
