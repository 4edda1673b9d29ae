FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = sar_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sar_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# timing at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.15

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# The tree builder otherwise picks buf_16 leaves, which drew more than a third of the logic power.
export CTS_BUF_LIST = sg13g2_buf_1 sg13g2_buf_2 sg13g2_buf_4

# The tree builder delays the plain register leaves to match the clock gates' insertion delay, with
# ten buffers that toggle every cycle. -no_insertion_delay leaves them out (-delay_buffer_derate 0
# does not), and hold repair covers the skew instead.
# CTS_ARGS replaces the flow's own argument list, so it repeats the settings above.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
    -sink_clustering_size $(CTS_CLUSTER_SIZE) -buf_list {$(CTS_BUF_LIST)} -no_insertion_delay

# routing grid on the cells' own pitch
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# decap cells break M1.b, so fill with filler cells only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1

# Register groups that hold still are clock-gated in the RTL. OPENROAD_CLKGATE maps each gate to
# sg13g2_lgcp_1, which the platform keeps off the synthesis cell list but which is timed like any
# other cell, its enable against the rising clock through the Liberty's setup and hold arcs.
export VERILOG_DEFINES = -D OPENROAD_CLKGATE
