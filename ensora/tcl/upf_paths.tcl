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
# Errors: 9301 a required key missing, 9302 an input file unreadable (both name the input);
# 9305 read_upf failed (names the UPF and its message); isolation.tcl's 9303 (an inserted
# cell not from Ensora's library) and 9304 (none inserted).

source [file join [file dirname [info script]] libraries.tcl]
source [file join [file dirname [info script]] write_paths.tcl]
source [file join [file dirname [info script]] isolation.tcl]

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
  if { [catch { read_upf -file $keys(-upf) } msg] } {
    sta::sta_error 9305 "ensora_load_upf: read_upf $keys(-upf): $msg"
  }
  puts "ensora: loaded $keys(-top) with $keys(-upf)"
}

ensora_load_upf -tech_lef $env(ENSORA_TECH_LEF) -cell_lef $env(ENSORA_CELL_LEF) \
  -base $env(ENSORA_BASE_LIB) -over $env(ENSORA_LIB) -verilog $env(ENSORA_VERILOG) \
  -top $env(ENSORA_TOP) -sdc $env(ENSORA_SDC) -upf $env(ENSORA_UPF)
ensora_record_instances
initialize_floorplan -die_area $env(ENSORA_DIE) -core_area $env(ENSORA_CORE) -site $env(ENSORA_SITE)
ensora_report_inserted -library [ensora::file_library_name $env(ENSORA_LIB)] -upf $env(ENSORA_UPF)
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
