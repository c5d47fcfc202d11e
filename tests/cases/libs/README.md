# A Liberty for the tool tests

`ensora_ss_n40C_1v28.lib`: the six cells as `make lib` wrote them with the ramp stimulus
(the file that stood in docs/samples/ before the accuracy gates, kept byte for byte). The
Tcl, UPF and ORFS tests (tests/test_tcl.py, test_upf.py, test_orfs.py) read it to test how
OpenSTA, OpenROAD and the flow take Ensora's cells over the kit's, and the .ok files of
tests/cases/tcl/ hold values of its tables. It is test input, not a library to use: judged by
the kit gate (docs/gates.md: ensora/flows/gates.kit_medians on this file, 2026-12-17), five
of its six cells miss the 10 % timing median (inputiso1p_1 12.2 %, inputiso0n_1 15.6 %,
isobufsrc_4 11.5 %, clkinvkapwr_2 13.8 %, inputisolatch_1 11.2 %; clkbufkapwr_8 8.3 %).
