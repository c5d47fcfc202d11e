* Written for tests/test_extract.py: a subckt that lacks the schematic's port VNB.
.subckt sky130_fd_sc_hd__lpflow_inputiso1p_1 A SLEEP VGND VPB VPWR X
X0 VGND SLEEP a_68_297# VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
