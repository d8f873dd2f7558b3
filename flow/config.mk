# midlife_ctrl on ihp-sg13g2
PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = midlife_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/midlife_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/midlife_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Time both ends of the range with the kit's own Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(SLOW_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.1

# Repair beyond the 1.0 ns of the array-facing outputs, since the co-simulation
# gives the logic less to a buffer input
export SETUP_SLACK_MARGIN = 0.3

# Floorplan and placement, dense for short clock and output wires
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.75

# Clock tree, within the Liberty fanout limit of 8
# The clock gate of acc is a sink of the same tree as the flops. Without
# -no_insertion_delay it gets a tree of its own, and the flops an extra level.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
    -distance_between_buffers 100 -buf_list sg13g2_buf_16 -no_insertion_delay

# Buffer the inputs only. Every output drives a kit buffer of the macro at the
# port, and a second buffer would only add its delay.
export BUFFER_PORTS_ARGS = -inputs

# Routing tracks on the cells' grid
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# One thread and a fixed seed
export NUM_CORES = 1
export OR_SEED = 20417
