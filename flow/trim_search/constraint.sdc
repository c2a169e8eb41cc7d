current_design trim_search

set period 500.0
set io_fraction 0.2

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

set synchronous_inputs {}
foreach port [all_inputs -no_clocks] {
    if {[get_name $port] ni {hit rst_n cfg_in}} {
        lappend synchronous_inputs $port
    }
}
if {[llength $synchronous_inputs] > 0} {
    set_input_delay -clock clk -max [expr {$period * $io_fraction}] $synchronous_inputs
    set_input_delay -clock clk -min 0.0 $synchronous_inputs
}
set_output_delay -clock clk -max [expr {$period * $io_fraction}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# configuration chain
# cfg_in comes from the previous channel's falling-edge cfg_out flop, and cfg_out goes to the
# next channel's rising-edge register. The clocks of neighbouring channels may differ by up to
# chain_skew either way, so each hop is checked with the neighbour's edge moved by that much.
set chain_skew 25.0
set_input_delay -clock clk -clock_fall -max [expr {$period * $io_fraction + $chain_skew}] [get_ports cfg_in]
set_input_delay -clock clk -clock_fall -min [expr {-$chain_skew}] [get_ports cfg_in]
set_output_delay -clock clk -max [expr {$period * $io_fraction + $chain_skew}] [get_ports cfg_out]
set_output_delay -clock clk -min [expr {-$chain_skew}] [get_ports cfg_out]

# rst_n must be released on clk by a reset synchroniser outside the block, so its
# recovery and removal are timed as for any other input
set_input_delay -clock clk -max [expr {$period * $io_fraction}] [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# hit comes from the continuous-time discriminator, asynchronous to clk, and feeds only
# the first synchroniser stage. Its wire is bounded, and it has no hold check.
set_max_delay -ignore_clock_latency [expr {$period * $io_fraction}] -from [get_ports hit]
set_false_path -hold -from [get_ports hit]
