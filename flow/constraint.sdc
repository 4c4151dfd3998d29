current_design fromb_ctrl

# clk at 50 MHz, 25 times the filter clock, for margin
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# fc_load is the write strobe of the microcontroller, asynchronous to clk
create_clock -name fc_load -period 100.0 [get_ports fc_load]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# fc_sel is valid from 10 ns before to 10 ns after the rising edge of fc_load
set_input_delay -clock fc_load -max 90.0 [get_ports {fc_sel[*]}]
set_input_delay -clock fc_load -min 10.0 [get_ports {fc_sel[*]}]

# bank lines and ready go to the level shifters
set_output_delay -clock clk -max [expr 0.2 * $clk_period] [get_ports {bank_join[*] bank_park[*] ready}]
set_output_delay -clock clk -min 0.0 [get_ports {bank_join[*] bank_park[*] ready}]

# rst_n asserts asynchronously and is released through the two-flop synchroniser, so its paths
# get a bounded delay and no hold check
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# From fc_load, the pending flag's asynchronous set is synchronised by two flip-flops and the
# holding register is sampled by three, and a load waits for the synchronised flag and two equal
# samples, so the crossing gets a bounded delay and no hold check. The same bound covers ready,
# which falls through the flag as fc_load rises.
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks fc_load] -to [get_clocks clk]
set_false_path -hold -from [get_clocks fc_load] -to [get_clocks clk]
