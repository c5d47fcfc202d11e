# Constraints of kapwr3.v (ns, pF), as ensora/data/paths/kapwr2.sdc.
create_clock -name vclk -period 20
set_input_delay 0 -clock vclk [get_ports {clk}]
set_output_delay 0 -clock vclk [get_ports {y z}]
set_input_transition 0.08 [get_ports {clk}]
set_load 0.004 [get_ports {y z}]
