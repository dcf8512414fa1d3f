# Routed sequencer timing at one corner

# Load the routed design
read_db $::env(SEQ_ODB)
read_liberty $::env(SEQ_LIB)
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)
read_spef $::env(SEQ_SPEF)

# Apply the tree and the derate
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1

# Report the paths
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded

# Print the worst slacks
puts "endpoints [llength [sta::endpoints]]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
