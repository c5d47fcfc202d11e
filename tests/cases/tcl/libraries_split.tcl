# The shipped library read last without ensora::read_libraries: the cell reported is
# Ensora's, the cell timed the shipped one; check_libraries catches it (error 9204).
source $env(ENSORA_TCL)
read_liberty $env(ENSORA_LIB)
read_liberty $env(KIT_LIB)
read_verilog $env(CASES)/one_inv.v
link_design one_inv
if { [catch { ensora::check_libraries } msg] } {
  puts "caught: $msg"
}
