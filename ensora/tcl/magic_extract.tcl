# magic_extract.tcl: extracts one standard cell from the kit's layout in Magic's batch mode.
#
# Synopsis: ENSORA_MAG=<layout without .mag> ENSORA_RESISTANCE=0|1 \
#           magic -dnull -noconsole -rcfile <kit magicrc> magic_extract.tcl
#
# Writes into the working folder:
#   lvs.spice  devices only (no parasitics), for Netgen against the kit's schematic;
#   sim.spice  devices with their source/drain areas and perimeters (ad as pd ps) and every
#              ground and coupling capacitance (cthresh 0);
#   res.spice  with ENSORA_RESISTANCE=1 only: the same after extresist, with the wiring
#              resistance networks (its capacitances are not used: ensora/kit/extract.py).
# Errors are numbered (9301-9303) and end Magic with a non-zero status.

proc ensora_extract_cell { mag resistance } {
  if { [catch { load $mag -dereference } msg] } {
    puts "ensora 9301: cannot load $mag: $msg"
    exit 1
  }
  extract do local
  if { $resistance } {
    extract do resistance
  }
  extract all
  # Devices only, for LVS.
  ext2spice lvs
  ext2spice -o lvs.spice
  # Devices with parasitics, for simulation.
  ext2spice cthresh 0
  ext2spice -o sim.spice
  if { $resistance } {
    ext2sim labels on
    ext2sim
    extresist tolerance 1
    extresist all
    ext2spice extresist on
    ext2spice -o res.spice
    if { ![file exists res.spice] } {
      puts "ensora 9303: extresist wrote no netlist for $mag"
      exit 1
    }
  }
  if { ![file exists sim.spice] || ![file exists lvs.spice] } {
    puts "ensora 9302: ext2spice wrote no netlist for $mag"
    exit 1
  }
}

ensora_extract_cell $env(ENSORA_MAG) $env(ENSORA_RESISTANCE)
quit -noprompt
