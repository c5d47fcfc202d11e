# netgen_lvs.tcl: compares one extracted cell with the kit's schematic subckt in Netgen.
#
# Synopsis: ENSORA_LAYOUT=<lvs.spice> ENSORA_SCHEMATIC=<schematic.spice> ENSORA_CELL=<name> \
#           ENSORA_SETUP=<kit sky130A_setup.tcl> netgen -batch source netgen_lvs.tcl
#
# Writes comp.out (Netgen's report) in the working folder and prints one line
# "ensora: lvs <Netgen's final result>" that the caller parses.

proc ensora_lvs { layout schematic cell setup } {
  file delete -force comp.out
  lvs "$layout $cell" "$schematic $cell" $setup comp.out
  set result "no final result"
  set f [open comp.out r]
  while { [gets $f line] >= 0 } {
    if { [string match "Final result:*" $line] } {
      set result [string trim [string range $line 13 end]]
    }
  }
  close $f
  puts "ensora: lvs $result"
}

ensora_lvs $env(ENSORA_LAYOUT) $env(ENSORA_SCHEMATIC) $env(ENSORA_CELL) $env(ENSORA_SETUP)
