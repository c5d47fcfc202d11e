# ensora::read_libraries in the documented order: look-up and delay calculation both use
# Ensora's cell. The input slew and the load are breakpoints of Ensora's cell_fall table of
# clkinvkapwr_2 (0.0793701 ns, 0.0110660 pF), where its value is 0.1499817 ns.
source $env(ENSORA_TCL)
ensora::read_libraries -base $env(KIT_LIB) -over $env(ENSORA_LIB)
read_verilog $env(CASES)/one_inv.v
link_design one_inv
set_input_transition 0.0793701 [get_ports a]
set_load 0.0110660 [get_ports y]
puts "look-up library: [get_name [get_property [get_property [get_cells u1] liberty_cell] library]]"
report_dcalc -from u1/A -to u1/Y -digits 7
ensora::check_libraries
