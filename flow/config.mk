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
# The tree runs from the free clock in power-down up to the run gate, so it is
# built from the smallest buffer and without delay buffers for the gates'
# latency, which at 3 MHz only cost DVDD current.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
	-distance_between_buffers 100 -buf_list sg13g2_buf_1 -root_buf sg13g2_buf_1 -no_insertion_delay
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_FLOW_DIR)/post_cts.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
