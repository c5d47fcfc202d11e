# ensora::read_libraries in openroad (the technology and cell LEFs first, as openroad's
# link_design wants): look-up and delays from Ensora's cell, as in OpenSTA. openroad's
# report_dcalc "Library:" line names the LEF library (its database's), not a Liberty one.
read_lef $env(TECH_LEF)
read_lef $env(CELL_LEF)
source $env(ENSORA_TCL)
ensora::read_libraries -base $env(KIT_LIB) -over $env(ENSORA_LIB)
read_verilog $env(CASES)/one_inv.v
link_design one_inv
set_input_transition 0.0793701 [get_ports a]
set_load 0.0110660 [get_ports y]
puts "look-up library: [get_name [get_property [get_property [get_cells u1] liberty_cell] library]]"
report_dcalc -from u1/A -to u1/Y -digits 7
ensora::check_libraries
