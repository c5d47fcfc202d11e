# wires.tcl: OpenSTA side of `ensora wires` for one net design. Loads the design with its
# SPEF and SDC and prints, for each pin named in ENSORA_PINS, the latest rising arrival
# there (report_checks -rise_through PIN), for ensora/wires.py to compare with ngspice.
# Times in ns.
#
# Synopsis: ENSORA_LIB=.. ENSORA_VERILOG=.. ENSORA_TOP=.. ENSORA_SDC=.. ENSORA_SPEF=..
#           ENSORA_PINS="drv/X s1/A" sta -no_init -no_splash -exit wires.tcl

# ensora_wire_arrivals -pins list
proc ensora_wire_arrivals { args } {
  sta::parse_key_args "ensora_wire_arrivals" args keys {-pins} flags {}
  if { ![info exists keys(-pins)] } {
    sta::sta_error 9201 "ensora_wire_arrivals: -pins is required."
  }
  foreach pin $keys(-pins) {
    puts "ensora: through $pin"
    report_checks -rise_through $pin -path_delay max -fields {input_pin slew cap} -digits 6 -no_line_splits
    puts "ensora: end through"
  }
}

read_liberty $env(ENSORA_LIB)
read_verilog $env(ENSORA_VERILOG)
link_design $env(ENSORA_TOP)
read_spef $env(ENSORA_SPEF)
read_sdc $env(ENSORA_SDC)
puts "ensora: loaded $env(ENSORA_TOP)"
ensora_wire_arrivals -pins $env(ENSORA_PINS)
