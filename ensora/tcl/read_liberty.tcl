# read_liberty.tcl: reads each Liberty named in $env(ENSORA_LIBS) (space separated) and
# reports its cells, so that a caller can assert on the log (no Warning, no Error).
#
# Synopsis: ENSORA_LIBS="a.lib b.lib" sta -no_init -no_splash -exit read_liberty.tcl

proc ensora_read_libs { libs } {
  foreach lib $libs {
    read_liberty $lib
    puts "ensora: read $lib"
  }
  puts "ensora: cells [llength [get_lib_cells */*]]"
}

ensora_read_libs $env(ENSORA_LIBS)
