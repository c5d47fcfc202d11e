# Constraints of chain6.v (ns, pF): a virtual clock, inputs and outputs against it,
# the isolation controls and the latch enable held at their passing values.
create_clock -name vclk -period 20
set_input_delay 0 -clock vclk [get_ports {in sleep sleep_b en}]
set_output_delay 0 -clock vclk [get_ports {q y1 y2}]
set_input_transition 0.08 [get_ports {in sleep sleep_b en}]
set_load 0.004 [get_ports {q y1 y2}]
set_case_analysis 0 [get_ports sleep]
set_case_analysis 1 [get_ports sleep_b]
set_case_analysis 1 [get_ports en]
