# Constraints of {{top}} (ns, pF), written by ensora wires: the input's 20-80 % time is
# that of the decks' 0-100 % ramp of {{tr_ns}} ns.
create_clock -name vclk -period 50
set_input_delay 0 -clock vclk [get_ports in]
set_output_delay 0 -clock vclk [get_ports {{{outs}}}]
set_input_transition {{slew_ns}} [get_ports in]
set_load 0 [get_ports {{{outs}}}]
