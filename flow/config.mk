# ORFS configuration of the March C- engine
export DESIGN_NAME = cuatracksram_bist
export DESIGN_NICKNAME = cuatracksram_bist
export PLATFORM = ihp-sg13g2

# Sources
# FLOW_ROOT is the project's root, which scripts/flow.py passes to make.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_ROOT)/rtl/cuatracksram_bist.sv
export SDC_FILE = $(FLOW_ROOT)/flow/constraint.sdc

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_ROOT)/flow/fastroute.tcl

# Timing at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Clock tree
# Liberty's fanout limit of 8 binds the tree as well, so the leaves are kept to eight sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree
# The ports count from the tree's mean arrival, so the SDC is read again once the tree exists.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_ROOT)/flow/post_cts.tcl
export BIST_SDC = $(FLOW_ROOT)/flow/constraint.sdc

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
