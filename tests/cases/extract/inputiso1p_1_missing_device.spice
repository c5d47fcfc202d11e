* Written for tests/test_extract.py: lpflow_inputiso1p_1's devices as a layout extraction
* gives them (devices only, as for LVS), with one device (the NMOS of input A) removed.
* Netgen must report a mismatch against the kit's schematic.
.subckt sky130_fd_sc_hd__lpflow_inputiso1p_1 A SLEEP VGND VNB VPB VPWR X
X0 VGND SLEEP a_68_297# VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 X a_68_297# VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 VPWR SLEEP a_150_297# VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X4 X a_68_297# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X5 a_150_297# A a_68_297# VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
