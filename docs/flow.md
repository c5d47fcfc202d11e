# Ensora's library beside the shipped one (OpenSTA, OpenROAD)

A designer reads Ensora's Liberty for the characterized cells and the kit's library for
the other 400-odd. Measured with OpenSTA 3.1.0 (`tests/cases/tcl/`, `python -m pytest
tests/test_tcl.py`): when two libraries define the same cell, name look-ups
(`link_design`, `get_lib_cells`, `report_lib_cell`, report_dcalc's `Library:` line) take
the first library read, and the delay calculation the last one read. Reading Ensora's
file first and the shipped one second reports Ensora's cell and times it with the
shipped tables (clkinvkapwr_2 A rise -> Y fall at 0.0794 ns, 11.07 fF: 0.1794 ns from the
shipped table under a `Library: ensora_ss_n40C_1v28` line, where Ensora's table says
0.1500 ns).

`ensora/tcl/libraries.tcl`, sourced in sta (or openroad), reads them so that both use
Ensora's cells:

```tcl
source ensora/tcl/libraries.tcl
ensora::read_libraries -base $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib \
                       -over build/ensora_ss_n40C_1v28.lib
# ... read_verilog, link_design, read_sdc ...
ensora::check_libraries
```

- `read_libraries` reads the `-over` file first, the `-base` file second and, last, a copy
  of the `-over` file under the library name `<name>_delays` (in a temporary folder; the
  shipped file is neither copied nor edited), and prints one line per overridden cell.
  With it, report_dcalc of the example above prints `Library: ensora_ss_n40C_1v28` and
  `Delay = 0.1499817`, Ensora's table value.
- `check_libraries` prints every instance whose cell more than one library defines, the
  library its look-up and its delays come from, and fails with error 9204 (after printing
  all of them) when the two differ other than by `read_libraries`'s copy, or when the
  libraries' corners (nom_process, nom_voltage, nom_temperature) differ.

Errors: 9201 a required key missing, 9202 a file unreadable, 9203 no library group,
9204 a split or a corner mismatch.

In openroad 26Q2 the same holds once the technology and cell LEFs are read (openroad's
link_design wants them first: ORD-2010): the instance's Liberty cell is Ensora's and
report_dcalc's delay is Ensora's table value (tests/cases/tcl/openroad/); openroad's
report_dcalc prints the LEF library's name on its `Library:` line. Not measured yet:
read_upf isolation on a two-domain design, its isolated paths in ngspice, and the ORFS
recipe.
