# libraries.tcl: read Ensora's Liberty over the shipped one in OpenSTA or OpenROAD without
# a silent split, and check a design's libraries. Source it, then:
#
#   ensora::read_libraries -base shipped.lib -over ensora.lib [-corner name]
#   ensora::check_libraries
#
# Why (measured with OpenSTA 3.1.0, docs/flow.md): when two libraries define the same cell,
# name look-ups (link_design, get_lib_cells, report_lib_cell, report_dcalc's "Library:"
# line) take the first library read, while the delay calculation takes the last one read.
# read_libraries therefore reads the -over file first, the -base file second, and last a
# copy of the -over file under the library name <name>_delays (written to a temporary
# folder; the shipped file is neither copied nor edited): look-up and delay calculation
# both use the cells that the -over file defines. check_libraries reports every instance
# whose cell more than one library defines, which library its look-up and its delays
# come from, and whether those libraries' corners agree.
#
# Errors: 9201 a required key is missing, 9202 a file cannot be read, 9203 a file's
# library group cannot be found, 9204 the libraries split look-up and delays or disagree
# on the corner (check_libraries, after printing every instance).

namespace eval ensora {
  # over library name -> the name of its _delays copy, for every read_libraries call
  variable delay_copies
  array set delay_copies {}
}

# OpenSTA's define_cmd_args records a command's synopsis for `help` and exports it from the
# sta namespace, which refuses a qualified name: record the synopsis only.
proc ensora::define_cmd_args { cmd arglist } {
  set ::sta::cmd_args($cmd) $arglist
}

# The names of the libraries read so far, in read order.
proc ensora::library_names {} {
  set names {}
  foreach lib [get_libs *] {
    lappend names [get_name $lib]
  }
  return $names
}

# The library group's name of a Liberty file (its first `library (NAME)`).
proc ensora::file_library_name { path } {
  set fh [open $path r]
  set head [read $fh 20000]
  close $fh
  if { ![regexp {library\s*\(\s*"?([^")\s]+)"?\s*\)} $head -> name] } {
    sta::sta_error 9203 "ensora: $path has no library group."
  }
  return $name
}

# The corner a Liberty file states in its header: nom_process, nom_voltage, nom_temperature.
proc ensora::file_corner { path } {
  set fh [open $path r]
  set head [read $fh 200000]
  close $fh
  set corner {}
  foreach key {nom_process nom_voltage nom_temperature} {
    if { [regexp "\\m$key\\s*:\\s*(\[-+0-9.eE\]+)" $head -> value] } {
      lappend corner $key [expr { double($value) }]
    } else {
      lappend corner $key ?
    }
  }
  return $corner
}

ensora::define_cmd_args "ensora::read_libraries" {-base liberty_file -over liberty_file [-corner corner]}

proc ensora::read_libraries { args } {
  variable delay_copies
  sta::parse_key_args "ensora::read_libraries" args keys {-base -over -corner} flags {}
  sta::check_argc_eq0 "ensora::read_libraries" $args
  foreach key {-base -over} {
    if { ![info exists keys($key)] } {
      sta::sta_error 9201 "ensora::read_libraries: $key is required."
    }
    if { ![file readable $keys($key)] } {
      sta::sta_error 9202 "ensora::read_libraries: cannot read $key $keys($key)."
    }
  }
  set corner_args {}
  if { [info exists keys(-corner)] } {
    set corner_args [list -corner $keys(-corner)]
  }
  set over_name [ensora::file_library_name $keys(-over)]
  set copy_name "${over_name}_delays"
  set fh [open $keys(-over) r]
  set text [read $fh]
  close $fh
  regsub {library\s*\(\s*"?[^")\s]+"?\s*\)} $text "library (\"$copy_name\")" text
  set dir [file join [expr { [info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp" }] "ensora-libs-[pid]"]
  file mkdir $dir
  set copy [file join $dir "$copy_name.lib"]
  set fh [open $copy w]
  puts -nonewline $fh $text
  close $fh
  # look-ups take the first library read, delays the last one
  read_liberty {*}$corner_args $keys(-over)
  read_liberty {*}$corner_args $keys(-base)
  read_liberty {*}$corner_args $copy
  set delay_copies($over_name) $copy_name
  set base_name [ensora::file_library_name $keys(-base)]
  set n 0
  foreach cell [get_lib_cells $over_name/*] {
    set cell_name [get_name $cell]
    if { [llength [get_lib_cells -quiet $base_name/$cell_name]] } {
      puts "ensora: $cell_name from $over_name over $base_name (look-up and delays)"
      incr n
    }
  }
  puts "ensora: $n cells of $base_name overridden by $over_name"
  return $n
}

ensora::define_cmd_args "ensora::check_libraries" {}

proc ensora::check_libraries { args } {
  variable delay_copies
  sta::check_argc_eq0 "ensora::check_libraries" $args
  set libs [ensora::library_names]
  set bad 0
  set checked 0
  foreach inst [get_cells -hierarchical *] {
    set lib_cell [get_property $inst liberty_cell]
    if { $lib_cell == "" } {
      continue
    }
    set cell_name [get_name $lib_cell]
    set defining {}
    foreach lib $libs {
      if { [llength [get_lib_cells -quiet $lib/$cell_name]] } {
        lappend defining $lib
      }
    }
    if { [llength $defining] < 2 } {
      continue
    }
    incr checked
    set lookup [lindex $defining 0]
    set delays [lindex $defining end]
    set paired [expr { [info exists delay_copies($lookup)] && $delay_copies($lookup) == $delays }]
    set corners {}
    foreach lib $defining {
      set path [get_property [lindex [get_libs $lib] 0] filename]
      lappend corners [ensora::file_corner $path]
    }
    set same_corner [expr { [llength [lsort -unique $corners]] == 1 }]
    set what "look-up $lookup, delays $delays"
    if { !$paired && $lookup != $delays } {
      append what " (SPLIT: the cell reported is not the cell timed)"
      incr bad
    }
    if { !$same_corner } {
      append what " (CORNERS DIFFER: [join $corners {; }])"
      incr bad
    }
    puts "ensora: [get_full_name $inst] ($cell_name) defined in [join $defining {, }]: $what"
  }
  puts "ensora: $checked instances with a cell in more than one library, $bad problems"
  if { $bad } {
    sta::sta_error 9204 "ensora::check_libraries: $bad problems (split look-up and delays, or corners that differ)."
  }
  return $checked
}
