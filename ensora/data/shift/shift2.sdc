# Constraints of shift2.v (ns, pF): a virtual clock, inputs and outputs against it, the
# isolation control held at its passing value.
create_clock -name vclk -period 20
set_input_delay 0 -clock vclk [get_ports {in_a in_b sleep}]
set_output_delay 0 -clock vclk [get_ports {y1 y2}]
set_input_transition 0.08 [get_ports {in_a in_b sleep}]
set_load 0.004 [get_ports {y1 y2}]
set_case_analysis 0 [get_ports sleep]
