# validate_paths.tcl: OpenSTA side of `ensora validate` for one design. Loads the design
# with its SPEF and SDC, reports every path to every output (rise and fall), the table
# look-up (report_dcalc) of every stage of those paths, writes a SPICE deck per path
# (write_path_spice) and an SDF that it reads back. Lines that start with "ensora:"
# are for the caller (ensora/validation.py) to parse; times in ns, capacitances in pF.
#
# OpenSTA 3.1.0's write_path_spice crashes (segmentation fault) on a path through a
# latch whose output function names the internal state ("IQ"); the caller therefore runs
# this script twice: ENSORA_MODE=report on the Liberty under test (paths, report_dcalc,
# SDF) and ENSORA_MODE=spice on a copy whose latch outputs have no function attribute
# (tables unchanged), which writes the decks and reports the same paths again.
#
# Synopsis: ENSORA_MODE=report|spice ENSORA_LIB=.. ENSORA_VERILOG=.. ENSORA_TOP=..
#           ENSORA_SDC=.. ENSORA_SPEF=.. ENSORA_OUT=dir ENSORA_SUBCKT=cells.subckt
#           ENSORA_MODEL=models.sp ENSORA_POWER=VPWR ENSORA_GROUND=VGND
#           sta -no_init -no_splash -exit validate_paths.tcl

# ensora_load -liberty file -verilog file -top name -sdc file [-spef file]
proc ensora_load { args } {
  sta::parse_key_args "ensora_load" args keys {-liberty -verilog -top -sdc -spef} flags {}
  foreach key {-liberty -verilog -top -sdc} {
    if { ![info exists keys($key)] } {
      sta::sta_error 9101 "ensora_load: $key is required."
    }
  }
  read_liberty $keys(-liberty)
  read_verilog $keys(-verilog)
  link_design $keys(-top)
  if { [info exists keys(-spef)] } {
    read_spef $keys(-spef)
    puts "ensora: spef $keys(-spef)"
  }
  read_sdc $keys(-sdc)
  puts "ensora: loaded $keys(-top)"
}

source [file join [file dirname [info script]] write_paths.tcl]

# ensora_sdf_roundtrip -file file
proc ensora_sdf_roundtrip { args } {
  sta::parse_key_args "ensora_sdf_roundtrip" args keys {-file} flags {}
  if { ![info exists keys(-file)] } {
    sta::sta_error 9105 "ensora_sdf_roundtrip: -file is required."
  }
  write_sdf -no_timestamp -no_version -digits 6 $keys(-file)
  puts "ensora: wrote sdf $keys(-file)"
  read_sdf $keys(-file)
  puts "ensora: read sdf $keys(-file)"
  report_annotated_delay
}

ensora_load -liberty $env(ENSORA_LIB) -verilog $env(ENSORA_VERILOG) -top $env(ENSORA_TOP) \
  -sdc $env(ENSORA_SDC) -spef $env(ENSORA_SPEF)
if { $env(ENSORA_MODE) == "spice" } {
  ensora_write_paths -dir $env(ENSORA_OUT) -spice -subckt $env(ENSORA_SUBCKT) -model $env(ENSORA_MODEL) \
    -power $env(ENSORA_POWER) -ground $env(ENSORA_GROUND)
} elseif { $env(ENSORA_MODE) == "report" } {
  ensora_write_paths -dir $env(ENSORA_OUT)
  ensora_sdf_roundtrip -file [file join $env(ENSORA_OUT) $env(ENSORA_TOP).sdf]
} else {
  sta::sta_error 9106 "ENSORA_MODE must be report or spice, not $env(ENSORA_MODE)."
}
