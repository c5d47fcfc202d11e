# upf_paths.tcl: OpenROAD side of Ensora's two-domain check (ensora/flows/upf.py). Reads the
# kit's LEFs, Ensora's Liberty over the shipped one (libraries.tcl), the design, its SDC and
# its UPF; initialize_floorplan inserts the UPF's isolation cells (OpenROAD 26Q2 inserts them
# there, not at read_upf); prints every inserted instance with its Liberty cell, the library
# that cell comes from and its power domain; checks the libraries (ensora::check_libraries);
# then reports the worst rise and fall path to every output with report_dcalc for each stage
# and writes each path's SPICE deck (write_paths.tcl). Lines that start with "ensora:" are
# for the caller to parse; times in ns, capacitances in pF.
#
# Synopsis: ENSORA_TECH_LEF=.. ENSORA_CELL_LEF=.. ENSORA_BASE_LIB=shipped.lib
#           ENSORA_LIB=ensora.lib ENSORA_VERILOG=.. ENSORA_TOP=.. ENSORA_SDC=.. ENSORA_UPF=..
#           ENSORA_DIE="x0 y0 x1 y1" ENSORA_CORE="x0 y0 x1 y1" ENSORA_SITE=unithd
#           ENSORA_OUT=dir ENSORA_SUBCKT=cells.subckt ENSORA_MODEL=models.sp
#           ENSORA_POWER=VPWR ENSORA_GROUND=VGND ENSORA_FROM="ports" (may be empty)
#           openroad -no_init -no_splash -exit upf_paths.tcl
#
# Errors: 9301 a required key missing, 9302 an input file unreadable (both name the input),
# 9303 an inserted isolation cell not from Ensora's library, 9304 none inserted (both name the UPF).

source [file join [file dirname [info script]] libraries.tcl]
source [file join [file dirname [info script]] write_paths.tcl]

# ensora_load_upf -tech_lef file -cell_lef file -base liberty -over liberty -verilog file
#                 -top name -sdc file -upf file
proc ensora_load_upf { args } {
  set files {-tech_lef -cell_lef -base -over -verilog -sdc -upf}
  sta::parse_key_args "ensora_load_upf" args keys [concat $files -top] flags {}
  foreach key [concat $files -top] {
    if { ![info exists keys($key)] } {
      sta::sta_error 9301 "ensora_load_upf: $key is required."
    }
  }
  foreach key $files {
    if { ![file readable $keys($key)] } {
      sta::sta_error 9302 "ensora_load_upf: cannot read $key $keys($key)."
    }
  }
  read_lef $keys(-tech_lef)
  read_lef $keys(-cell_lef)
  ensora::read_libraries -base $keys(-base) -over $keys(-over)
  read_verilog $keys(-verilog)
  link_design $keys(-top)
  read_sdc $keys(-sdc)
  read_upf -file $keys(-upf)
  puts "ensora: loaded $keys(-top) with $keys(-upf)"
}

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

# ensora_floorplan_isolation -die {x0 y0 x1 y1} -core {x0 y0 x1 y1} -site site -library name -upf file
# initialize_floorplan, then one line per instance it inserted:
# "ensora: inserted NAME LIBERTY_CELL LIBRARY DOMAIN". Error 9303 (after every line) when an
# inserted cell's Liberty cell is not from -library (or read_libraries's copy of it), 9304
# when nothing was inserted; both name the UPF.
proc ensora_floorplan_isolation { args } {
  sta::parse_key_args "ensora_floorplan_isolation" args keys {-die -core -site -library -upf} flags {}
  foreach key {-die -core -site -library -upf} {
    if { ![info exists keys($key)] } {
      sta::sta_error 9301 "ensora_floorplan_isolation: $key is required."
    }
  }
  set before {}
  foreach row [ensora_instances] {
    dict set before [lindex $row 0] 1
  }
  initialize_floorplan -die_area $keys(-die) -core_area $keys(-core) -site $keys(-site)
  set n 0
  foreach row [ensora_instances] {
    lassign $row name master domain
    if { [dict exists $before $name] } {
      continue
    }
    set lib_cell [get_property [get_cells $name] liberty_cell]
    set lib [get_name [get_property $lib_cell library]]
    puts "ensora: inserted $name [get_name $lib_cell] $lib $domain"
    if { $lib != $keys(-library) && $lib != "$keys(-library)_delays" } {
      lappend foreign "$name ([get_name $lib_cell] from $lib)"
    }
    incr n
  }
  puts "ensora: $n instances inserted"
  if { $n == 0 } {
    sta::sta_error 9304 "ensora_floorplan_isolation: OpenROAD inserted no isolation cell for $keys(-upf)\
 (it inserts them where an output of a domain with a set_isolation strategy drives an instance of\
 another domain, with use_interface_cell naming the cell)."
  }
  if { [info exists foreign] } {
    sta::sta_error 9303 "ensora_floorplan_isolation: isolation cells not from $keys(-library):\
 [join $foreign {, }]; name its cell in use_interface_cell -lib_cells of $keys(-upf)."
  }
}

# One line per instance: "ensora: instance NAME LIBERTY_CELL LIBRARY DOMAIN".
proc ensora_report_instances {} {
  foreach row [ensora_instances] {
    lassign $row name master domain
    set lib_cell [get_property [get_cells $name] liberty_cell]
    set lib [get_name [get_property $lib_cell library]]
    puts "ensora: instance $name [get_name $lib_cell] $lib $domain"
  }
}

ensora_load_upf -tech_lef $env(ENSORA_TECH_LEF) -cell_lef $env(ENSORA_CELL_LEF) \
  -base $env(ENSORA_BASE_LIB) -over $env(ENSORA_LIB) -verilog $env(ENSORA_VERILOG) \
  -top $env(ENSORA_TOP) -sdc $env(ENSORA_SDC) -upf $env(ENSORA_UPF)
ensora_floorplan_isolation -die $env(ENSORA_DIE) -core $env(ENSORA_CORE) -site $env(ENSORA_SITE) \
  -library [ensora::file_library_name $env(ENSORA_LIB)] -upf $env(ENSORA_UPF)
ensora_report_instances
ensora::check_libraries
# the worst path to every output, then (ENSORA_FROM: the UPF's isolation signals) the worst
# from those ports, through the isolation cells' enable pins
set spice_args [list -spice -subckt $env(ENSORA_SUBCKT) -model $env(ENSORA_MODEL) \
  -power $env(ENSORA_POWER) -ground $env(ENSORA_GROUND)]
foreach mode {report spice} {
  puts "ensora: $mode"
  set extra [expr { $mode == "spice" ? $spice_args : {} }]
  set n [ensora_write_paths -dir $env(ENSORA_OUT) {*}$extra]
  if { $env(ENSORA_FROM) != {} } {
    ensora_write_paths -dir $env(ENSORA_OUT) -from $env(ENSORA_FROM) -first [expr { $n + 1 }] {*}$extra
  }
}
puts "ensora: done"
