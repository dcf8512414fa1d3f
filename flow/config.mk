# Wake-up sequencer on IHP SG13G2

export DESIGN_NAME = wake_seq
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(SEQ_FLOW_DIR)/../rtl/wake_seq.sv
export SDC_FILE      = $(SEQ_FLOW_DIR)/wake_seq.sdc
export SEQ_SDC       = $(SEQ_FLOW_DIR)/wake_seq.sdc

# Repair at both corners
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.2

# Size the die
# The stock grid's TopMetal straps need a core about 80 um wide.
export DIE_AREA  = 0 0 130 130
export CORE_AREA = 25 25 105 105
export PLACE_DENSITY = 0.35

# Put the tracks on the cell grid
export MAKE_TRACKS   = $(SEQ_FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(SEQ_FLOW_DIR)/fastroute.tcl

# Build the clock tree
# Liberty's fanout limit of 8 binds the tree, so leaves take at most 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_FLOW_DIR)/post_cts.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
