set period 31.25
set port_share 0.2

# CLOCK
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ENVIRONMENT
set data_inputs [get_ports {start rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 16 [current_design]

# SYNCHRONOUS PORTS
# rst_n asserts at any time but is released by a reset synchronizer on clk outside the counter,
# so it gets input delays like start and the timer checks recovery and removal on every flop.
set_input_delay -max [expr {$port_share * $period}] -clock clk $data_inputs
set_input_delay -min [expr {0.05 * $period}] -clock clk $data_inputs
set_output_delay -max [expr {$port_share * $period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# ASYNCHRONOUS OSC
# OSC has no clock, and its input delay of zero only gives the bound below a start. Its wire to the
# synchronizer's first stage is held to a sixth of the period, with no hold check, and the second
# stage resolves whatever the first one catches.
set first_stage [get_pins osc_meta*/D]
if {[llength $first_stage] != 1} { error "no single first stage of the OSC synchronizer" }
set_input_delay 0 -clock clk [get_ports osc]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports osc] -to $first_stage
set_false_path -hold -from [get_ports osc] -to $first_stage
