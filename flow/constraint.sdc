# Calibration logic constraints

set period 8.0
set input_max [expr {$period * 0.2}]
set input_min 0.4
set output_max [expr {$period * 0.2}]
set gate_delay 0.3

create_clock -name clk -period $period [get_ports clk]

# Time every input against the logic clock
# rst_n and pd are asynchronous, and are timed from an edge anyway so that the
# recovery and removal checks at the clear pins are reported. The earliest
# arrival is a kit cell after the edge (cmp leaves the comparator's latch after
# the strobe that this block launches).
set inputs [list [get_ports rst_n] [get_ports pd] [get_ports cmp]]
set_input_delay -max $input_max -clock clk $inputs
set_input_delay -min $input_min -clock clk $inputs
set_input_transition 0.1 [all_inputs]

# Load the outputs with kit buffers and wire
set_output_delay -max $output_max -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# Settle cal_done within the clock-high phase that launches it
# cal_done closes the calibrator's clock gate (NOR2 into the NAND2 and inverter
# ahead of this pin), so it must have stopped the gate while clk is still high.
# It then only ends that last pulse early, and the whole low phase is left as
# margin before the next rising edge, which a later enable would cut into a
# runt. The output delay is half a period plus the gate's three cells at slow
# (0.26 ns from OpenSTA on rtl/clock_gate.v).
set_output_delay -max [expr {$period / 2.0 + $gate_delay}] -clock clk [get_ports cal_done]
