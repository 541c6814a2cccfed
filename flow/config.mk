# Traga decoder flow settings

export DESIGN_NAME = traga_decoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/traga_decoder.sv
export SDC_FILE = $(DESIGN_DIR)/traga_decoder.sdc
export SYNTH_HDL_FRONTEND = slang

# time both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# clock tree
# Liberty allows a fanout of 8, which binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired after the tree from the SDC sourced again, so the
# port delays count from the registers' mean clock arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export TRAGA_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# routing
# The platform's tracks miss the cells' grid, which slows detailed routing.
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl
export OR_SEED = 1

# fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# report slack per corner
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
