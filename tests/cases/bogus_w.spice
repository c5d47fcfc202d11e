* Written for Ensora's tests: an isobufsrc_4 stand-in whose one transistor has w=bogus,
* which must be an error naming this file, the line and the value (not a traceback).
.subckt sky130_fd_sc_hd__lpflow_isobufsrc_4 A SLEEP VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_sc_hd__nfet_01v8 w=bogus l=150000u
.ends
