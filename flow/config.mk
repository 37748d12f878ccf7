flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = natsym_wake
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(flow_dir)/../rtl/natsym_wake.sv
export SDC_FILE = $(flow_dir)/natsym_wake.sdc
export SYNTH_HDL_FRONTEND = slang

# both corners repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The stock power grid needs a core over 54 um wide for its TopMetal1 straps,
# so the core is far larger than the cells need.
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(flow_dir)/make_tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# clock tree
# Timing repair runs in POST_CTS_TCL, after the SDC is read again with the
# clock propagated. The flow unsets SDC_FILE before that step, so the path
# travels under a name of its own.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
export NATSYM_WAKE_SDC = $(flow_dir)/natsym_wake.sdc

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
