# March C- engine constraints
source /opt/signoff/sdc.tcl

set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Derate cells and nets by 5 %
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Port drive and load
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat [get_ports clk] $inputs]
set_load 0.010 $outputs

set outside [at_mean_arrival clk]

# Macro read data
# Q settles within the access time (5 ns at most at the slow corner) after the edge that captures a
# read, and the engine compares it at the next edge. It is held until the next read, which
# starts at that next edge.
set_input_delay {*}$outside -max 5.0 [get_ports {mem_q[*]}]
set_input_delay {*}$outside -min 0.5 [get_ports {mem_q[*]}]

# System inputs
set system_inputs [get_ports {rst_n start checkerboard}]
set_input_delay {*}$outside -max 2.0 $system_inputs
set_input_delay {*}$outside -min 0.1 $system_inputs

# Macro pins
# The macro latches A, D, WE and EN while CLK is low and closes them at the rising edge. Its
# set-up is 0.11 ns and its hold 0 ns at worst over the slow and fast corners (datasheet,
# Timing). The 2 ns budget covers the set-up. A hold below zero is taken as zero, since a
# register cannot move its output before the edge that clocks it.
set macro_setup 0.11
set macro_hold 0.0
set macro_pins [get_ports {mem_en mem_we mem_address[*] mem_data[*]}]
set_output_delay {*}$outside -max [expr {max(2.0, $macro_setup)}] $macro_pins
set_output_delay {*}$outside -min [expr {-max(0.0, $macro_hold)}] $macro_pins

# Results
set results [get_ports {busy done pass fail fail_address[*] fail_element[*]}]
set_output_delay {*}$outside -max 2.0 $results
set_output_delay {*}$outside -min 0.0 $results
