# Clock gate delays for the logic bench

read_liberty $::env(STA_LIBERTY)
read_verilog $::env(GATE_NETLIST)
link_design clock_gate

# Load the gate as the macro does
# sar_clk drives the logic's clock tree root and the d_cosim bridge, and the
# inputs arrive from kit cells with the flow's input transition.
set_input_transition 0.1 [all_inputs]
set_load 0.005 [get_ports sar_clk]

write_sdf -divider . -include_typ -no_timestamp $::env(SDF_OUT)
report_checks -unconstrained -through [get_pins gate/Y] -format full -digits 3
