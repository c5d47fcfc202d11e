* Written for tests/test_extract.py: a subckt with a port (a well tap) that the schematic lacks.
.subckt sky130_fd_sc_hd__lpflow_inputiso1p_1 A SLEEP VGND VNB VPB VPWR X TAP
X0 VGND SLEEP a_68_297# VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
