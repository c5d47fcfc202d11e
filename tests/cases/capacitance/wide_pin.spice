* Written for tests/test_capacitance.py: a stand-in for an extracted lpflow_clkinvkapwr_16, whose
* gates sit on resistors' ends of the pin (A.t0, A.t1) as Magic's extresist writes them;
* two devices of 15.36 um each, 30.72 um on A in all (the kit cell's total).
.subckt sky130_fd_sc_hd__lpflow_clkinvkapwr_16 A KAPWR VGND VNB VPB VPWR Y
X0 Y.t0 A.t0 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=15.36 l=0.15
X1 Y.t1 A.t1 KAPWR.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=1 pd=1 as=1 ps=1 w=15.36 l=0.15
R0 A A.t0 10
R1 A A.t1 10
R2 Y Y.t0 10
R3 Y Y.t1 10
R4 VGND VGND.t0 1
R5 KAPWR KAPWR.t0 1
R6 VNB VNB.t0 1
R7 VPB VPB.t0 1
.ends
