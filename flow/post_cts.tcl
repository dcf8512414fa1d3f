# Repair after the clock tree

# Time the built tree
# SDC_FILE is unset at this stage, so the constraints come in as SEQ_SDC.
set ::clock_tree_built 1
source $::env(SEQ_SDC)
estimate_parasitics -placement

# Repair setup and hold at both corners
repair_timing_helper
detailed_placement
check_placement -verbose
