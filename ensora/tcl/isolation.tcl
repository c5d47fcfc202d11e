# isolation.tcl: the instances that OpenROAD's UPF evaluation inserts, and their Liberty
# cells' libraries. Source it in openroad (after libraries.tcl), then
#
#   ensora_record_instances                       (before initialize_floorplan)
#   initialize_floorplan ...                      (inserts the UPF's isolation cells)
#   ensora_report_inserted -library name -upf file
#   ensora_report_instances
#
# Used by upf_paths.tcl and, in ORFS, by the PRE_ and POST_FLOORPLAN_TCL hooks (docs/flow.md).
# Errors: 9303 an inserted cell's Liberty cell not from -library (or read_libraries's
# copy of it), 9304 nothing inserted; both name the UPF.

# The design's instances, as "name master power-domain" (power domain "-" when none).
proc ensora_instances {} {
  set out {}
  foreach inst [[ord::get_db_block] getInsts] {
    set group [$inst getGroup]
    set domain [expr { $group == "NULL" ? "-" : [$group getName] }]
    lappend out [list [$inst getName] [[$inst getMaster] getName] $domain]
  }
  return $out
}

# The instance's Liberty cell and that cell's library, as "cell library".
proc ensora_liberty_of { name } {
  set lib_cell [get_property [get_cells $name] liberty_cell]
  return [list [get_name $lib_cell] [get_name [get_property $lib_cell library]]]
}

# ensora_record_instances: remembers the design's instances (for ensora_report_inserted).
proc ensora_record_instances {} {
  set ::ensora_instances_before {}
  foreach row [ensora_instances] {
    dict set ::ensora_instances_before [lindex $row 0] 1
  }
  puts "ensora: [dict size $::ensora_instances_before] instances before insertion"
}

# ensora_report_inserted -library name -upf file
# One line per instance added since ensora_record_instances:
# "ensora: inserted NAME LIBERTY_CELL LIBRARY DOMAIN".
proc ensora_report_inserted { args } {
  sta::parse_key_args "ensora_report_inserted" args keys {-library -upf} flags {}
  foreach key {-library -upf} {
    if { ![info exists keys($key)] } {
      sta::sta_error 9301 "ensora_report_inserted: $key is required."
    }
  }
  if { ![info exists ::ensora_instances_before] } {
    sta::sta_error 9301 "ensora_report_inserted: call ensora_record_instances before initialize_floorplan."
  }
  set n 0
  set foreign {}
  foreach row [ensora_instances] {
    lassign $row name master domain
    if { [dict exists $::ensora_instances_before $name] } {
      continue
    }
    lassign [ensora_liberty_of $name] cell lib
    puts "ensora: inserted $name $cell $lib $domain"
    if { $lib != $keys(-library) && $lib != "$keys(-library)_delays" } {
      lappend foreign "$name ($cell from $lib)"
    }
    incr n
  }
  puts "ensora: $n instances inserted"
  if { $n == 0 } {
    sta::sta_error 9304 "ensora_report_inserted: OpenROAD inserted no isolation cell for $keys(-upf)\
 (it inserts them where an output of a domain with a set_isolation strategy drives an instance of\
 another domain, with use_interface_cell naming the cell)."
  }
  if { $foreign != {} } {
    sta::sta_error 9303 "ensora_report_inserted: isolation cells not from $keys(-library):\
 [join $foreign {, }]; name its cell in use_interface_cell -lib_cells of $keys(-upf)."
  }
  return $n
}

# ensora_report_instances: one line per instance,
# "ensora: instance NAME LIBERTY_CELL LIBRARY DOMAIN".
proc ensora_report_instances {} {
  foreach row [ensora_instances] {
    lassign $row name master domain
    lassign [ensora_liberty_of $name] cell lib
    puts "ensora: instance $name $cell $lib $domain"
  }
}
