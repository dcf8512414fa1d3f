# Wake-up sequencer constraints

current_design wake_seq

# Clock at 3.072 MHz
set clk_period 325.5
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Leave the asynchronous clear untimed
# PD and bias-good clear the flip-flops, and the synchroniser takes their
# release. PD also feeds the run latch of the clock gate, which is timed
# against the low phase of clk like any latch input.
set_input_delay 0 -clock clk [get_ports {pd bias_good}]
set_false_path -from [get_ports bias_good]
set_false_path -from [get_ports pd] -to [all_registers -edge_triggered]

# Drive the release switches
set_output_delay [expr {$clk_period * 0.2}] -clock clk [get_ports {rls ready}]
set_load 0.05 [get_ports {rls ready}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {clk pd bias_good}]

# Derate by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
