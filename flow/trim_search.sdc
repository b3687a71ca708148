current_design trim_search

set clk_period 31.25
set io_fraction 0.3

create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set synchronous_inputs [list [get_ports rst] [get_ports start] \
  [get_ports cp_trim*] [get_ports cc_trim*] [get_ports cr_trim] \
  [get_ports dir*] [get_ports target*]]
set_input_delay {*}$outside -max [expr {$clk_period * $io_fraction}] $synchronous_inputs
set_input_delay {*}$outside -min 0.0 $synchronous_inputs
set_output_delay {*}$outside -max [expr {$clk_period * $io_fraction}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# osc is asynchronous to clk and only reaches the first synchroniser stage. Its path keeps a
# bound against the tree so that the stage sees a sharp edge, and has no hold check.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports osc]
set_false_path -hold -from [get_ports osc]
