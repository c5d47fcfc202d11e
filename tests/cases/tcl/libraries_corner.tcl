# Ensora's library over a shipped library of another corner: check_libraries says the
# corners differ (error 9204).
source $env(ENSORA_TCL)
ensora::read_libraries -base $env(KIT_OTHER_LIB) -over $env(ENSORA_LIB)
read_verilog $env(CASES)/one_inv.v
link_design one_inv
if { [catch { ensora::check_libraries } msg] } {
  puts "caught: $msg"
}
