export DESIGN_NAME = ctrl
export PLATFORM = ihp-sg13g2

flow_dir := $(abspath $(dir $(DESIGN_CONFIG)))
kit_lib := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export VERILOG_FILES = $(abspath $(flow_dir)/../rtl/ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/ctrl.sdc

# The flow unsets SDC_FILE before the clock tree step, so post_cts.tcl
# finds the constraints under this name.
export CTRL_SDC = $(SDC_FILE)

# library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kit_lib)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(kit_lib)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(kit_lib)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(flow_dir)/tracks.tcl

# Pins stay off the left and right edges, where every Metal1 rail reaches
# the ring through a via stack. A pin beside one left a Metal3 spacing
# violation that took the detailed router 15 iterations and 50 s to clear.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# clock tree
# Liberty's fanout limit of 8 binds the tree's leaves as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl

# routing, and fill without decap cells
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl
export PRE_GLOBAL_ROUTE_TCL = $(flow_dir)/grt_clock.tcl
export POST_GLOBAL_ROUTE_TCL = $(flow_dir)/grt_clock.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
