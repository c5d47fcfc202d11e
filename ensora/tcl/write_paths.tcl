# write_paths.tcl: the paths of a loaded design written for Ensora's comparisons with
# ngspice, shared by validate_paths.tcl (sta) and upf_paths.tcl (openroad). Source it, then
#
#   ensora_write_paths -dir dir [-from ports] [-to ports] [-first n]
#                      [-spice -subckt file -model file -power net -ground net]
#
# reports the worst rise and the worst fall path to every output port (or to each of -to's,
# from -from's when given, skipping outputs that they do not reach; paths numbered from
# -first, default 1; returns the last number) ("ensora: path N
# PORT EDGE" and report_checks with slew, cap and input pins), and without -spice the table
# look-up of every stage (report_dcalc between "ensora: dcalc N FROM TO" and "ensora: end
# dcalc"); with -spice it writes each path's deck with write_path_spice (dir/path_N_1.sp).
# Errors: 9102 a required key missing, 9103 not exactly one path for an edge, 9104 no output.

# ensora_write_paths -dir dir [-from ports] [-to ports] [-first n]
#                    [-spice -subckt file -model file -power net -ground net]
proc ensora_write_paths { args } {
  sta::parse_key_args "ensora_write_paths" args keys {-dir -from -to -first -subckt -model -power -ground} \
    flags {-spice}
  set spice [info exists flags(-spice)]
  set required {-dir}
  if { $spice } {
    set required {-dir -subckt -model -power -ground}
  }
  foreach key $required {
    if { ![info exists keys($key)] } {
      sta::sta_error 9102 "ensora_write_paths: $key is required."
    }
  }
  set first [expr { [info exists keys(-first)] ? $keys(-first) : 1 }]
  set n [expr { $first - 1 }]
  set from_args {}
  if { [info exists keys(-from)] } {
    set from_args [list -from $keys(-from)]
  }
  if { [info exists keys(-to)] } {
    set outputs [get_ports $keys(-to)]
  } else {
    set outputs [get_ports -filter "direction == output" *]
  }
  foreach port $outputs {
    set name [get_full_name $port]
    foreach edge {rise fall} {
      set path_args [concat $from_args [list -${edge}_to $name -path_delay max]]
      set ends [eval [concat find_timing_paths $path_args]]
      if { [llength $ends] == 0 && $from_args != {} } {
        # an output that -from's ports do not reach
        continue
      }
      if { [llength $ends] != 1 } {
        sta::sta_error 9103 "ensora_write_paths: [llength $ends] paths for $path_args, 1 expected."
      }
      incr n
      set path [[lindex $ends 0] path]
      # the pins before report_checks, whose search may reuse the path's memory (seen with -from:
      # the pins of the path to another output)
      set pins [lreverse [$path pins]]
      puts "ensora: path $n $name $edge"
      report_checks {*}$path_args -fields {slew cap input_pin} -digits 6 -no_line_splits
      # stages: consecutive load (input) -> driver (output) pins of one instance
      for {set i 0} {$i + 1 < [llength $pins]} {incr i} {
        set from [lindex $pins $i]
        set to [lindex $pins [expr $i + 1]]
        if { !$spice && [$from is_load] && [$to is_driver] && ![$to is_top_level_port] } {
          puts "ensora: dcalc $n [get_full_name $from] [get_full_name $to]"
          report_dcalc -from [get_full_name $from] -to [get_full_name $to] -max -digits 6
          puts "ensora: end dcalc"
        }
      }
      if { !$spice } {
        continue
      }
      write_path_spice -path_args $path_args -spice_file [file join $keys(-dir) path_$n] \
        -lib_subckt_file $keys(-subckt) -model_file $keys(-model) \
        -power $keys(-power) -ground $keys(-ground) -simulator ngspice
      puts "ensora: spice $n [file join $keys(-dir) path_${n}_1.sp]"
    }
  }
  if { $n < $first } {
    sta::sta_error 9104 "ensora_write_paths: the design has no output port."
  }
  return $n
}
