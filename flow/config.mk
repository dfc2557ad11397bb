# Test logic on the stock flow, IHP SG13G2
export DESIGN_NAME = dobex_test
export DESIGN_NICKNAME = dobex_test
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DOBEX_ROOT)/rtl/dobex_test.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DOBEX_ROOT)/flow/constraint.sdc

# slow and fast libraries, both repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# The library's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS = $(DOBEX_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(DOBEX_ROOT)/flow/fastroute.tcl

# decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
