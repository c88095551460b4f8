here := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = tcam_encoder
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(here)/../rtl/tcam_encoder.sv
export SDC_FILE = $(here)/tcam_encoder.sdc

# both corners repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.6

# clock tree within the cells' fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS = $(here)/make_tracks.tcl
export FASTROUTE_TCL = $(here)/fastroute.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
