* Written for tests/test_extract.py: a subckt whose ports are the schematic's in another
* order (X first), as Magic may write them.
.subckt sky130_fd_sc_hd__lpflow_inputiso1p_1 X VPWR
+ A SLEEP VGND VNB VPB
X0 VGND SLEEP a_68_297# VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
