# Calibration logic constraints

set period 8.0
set io_share 0.2

create_clock -name clk -period $period [get_ports clk]

# Time every input against the logic clock
# rst_n and pd are asynchronous, and are timed from an edge anyway so that the
# recovery and removal checks at the clear pins are reported.
set inputs [list [get_ports rst_n] [get_ports pd] [get_ports cmp]]
set_input_delay [expr {$period * $io_share}] -clock clk $inputs
set_input_transition 0.1 [all_inputs]

# Load the outputs with kit buffers and wire
set_output_delay [expr {$period * $io_share}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]
