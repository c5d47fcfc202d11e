# Constraints of kapwr2.v (ns, pF): virtual clock, latch enable held transparent.
create_clock -name vclk -period 20
set_input_delay 0 -clock vclk [get_ports {clk en}]
set_output_delay 0 -clock vclk [get_ports {q y}]
set_input_transition 0.08 [get_ports {clk en}]
set_load 0.004 [get_ports {q y}]
set_case_analysis 1 [get_ports en]
