# design_power.tcl: OpenSTA's report_power of one design with a stated activity, for
# `ensora validate`'s design-level power check (ensora/flows/design_power.py). Lines that
# start with "ensora:" are for the caller to parse; power in W.
#
# Synopsis: ENSORA_LIB=.. ENSORA_VERILOG=.. ENSORA_TOP=.. ENSORA_SDC=.. ENSORA_SPEF=..
#           ENSORA_TOGGLE="in ..." ENSORA_ACTIVITY=2 ENSORA_HELD="sleep 0 en 1 ..."
#           sta -no_init -no_splash -exit design_power.tcl

# ensora_power_load -liberty file -verilog file -top name -sdc file -spef file
proc ensora_power_load { args } {
  sta::parse_key_args "ensora_power_load" args keys {-liberty -verilog -top -sdc -spef} flags {}
  foreach key {-liberty -verilog -top -sdc -spef} {
    if { ![info exists keys($key)] } {
      sta::sta_error 9201 "ensora_power_load: $key is required."
    }
  }
  read_liberty $keys(-liberty)
  read_verilog $keys(-verilog)
  link_design $keys(-top)
  read_spef $keys(-spef)
  read_sdc $keys(-sdc)
  puts "ensora: loaded $keys(-top)"
}

# ensora_power_report -ports {ports} -activity transitions_per_clock_period -held {port value ...}
proc ensora_power_report { args } {
  sta::parse_key_args "ensora_power_report" args keys {-ports -activity -held} flags {}
  foreach key {-ports -activity -held} {
    if { ![info exists keys($key)] } {
      sta::sta_error 9202 "ensora_power_report: $key is required."
    }
  }
  set_power_activity -input_ports [get_ports $keys(-ports)] -activity $keys(-activity) -duty 0.5
  # The ports that set_case_analysis holds: OpenSTA's power ignores case analysis and gives
  # such a port the default input activity (0.1 per period, duty 0.5); state it instead.
  foreach {port value} $keys(-held) {
    set_power_activity -input_ports [get_ports $port] -activity 0 -duty $value
  }
  puts "ensora: report_power"
  report_power -digits 8
  puts "ensora: report_power instances"
  report_power -instances [get_cells *] -digits 8
}

ensora_power_load -liberty $env(ENSORA_LIB) -verilog $env(ENSORA_VERILOG) -top $env(ENSORA_TOP) \
  -sdc $env(ENSORA_SDC) -spef $env(ENSORA_SPEF)
ensora_power_report -ports $env(ENSORA_TOGGLE) -activity $env(ENSORA_ACTIVITY) -held $env(ENSORA_HELD)
