here := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = trim_search
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(here)/../../rtl/trim_search.sv)
export SDC_FILE = $(here)/constraint.sdc
# the built-in Verilog reader stops on the functions' return statements
export SYNTH_HDL_FRONTEND = slang

# corners, with the platform's SLOW_LIB_FILES and FAST_LIB_FILES
export CORNERS = slow fast

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(here)/make_tracks.tcl

# clock tree
# The cells' fanout limit of 8 holds on the tree too, so leaf clusters stay at 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair
# The ports' delays count from the mean clock arrival, which exists only once the tree is built, so the
# repair after the tree runs in post_cts.tcl with the SDC read again. SDC_FILE is unset in that stage.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(here)/post_cts.tcl
export TRIM_SDC_FILE = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1

# routing
export FASTROUTE_TCL = $(here)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(here)/fill.tcl

# reports
export POST_FINAL_REPORT_TCL = $(here)/corners.tcl
