# nt_search through the stock ORFS flow on ihp-sg13g2 (flow/run.sh runs it)
here := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
kit_lib := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = nt_search
export DESIGN_NICKNAME = nt_search
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(here)/../rtl/nt_search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(here)/constraint.sdc

# The stock flow repairs one corner unless it is given both
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kit_lib)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(kit_lib)/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(here)/tracks.tcl
export FASTROUTE_TCL = $(here)/fastroute.tcl

# Timing repair after the tree is left to post_cts.tcl, which reads the SDC again so that the port delays
# count from the built tree. SDC_FILE is unset by then, so the path goes under a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(here)/post_cts.tcl
export NUMBAT_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 40

# Decap cells break rule M1.b, so the rows are filled with fill cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
