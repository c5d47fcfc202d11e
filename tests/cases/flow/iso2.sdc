# Constraints of iso2.v (ns, pF). As ensora/data/paths/kapwr2.sdc does, clk is timed as data
# from a virtual clock, so that the keep-alive clock cells are stages of the paths reported
# and written: a real clock on clk propagates through g1, the isolation cell and o1 to xo,
# and OpenSTA 3.1.0 then reports those paths as "clock network delay" with no stage.
create_clock -name vclk -period 20
set_input_delay 0 -clock vclk [get_ports {clk a b iso en}]
set_output_delay 0 -clock vclk [get_ports {xo yo cko}]
set_input_transition 0.08 [get_ports {clk a b iso en}]
set_load 0.004 [get_ports {xo yo cko}]
