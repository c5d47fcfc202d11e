* Hand-built leakage deck for tests/test_power.py: lpflow_clkinvkapwr_2 with A high, every
* supply written out by hand, one operating point, each supply's current printed.
* The test fills the three lines marked with @ (the corner's models, temperature, the kit cell).
@MODELS@
.temp @TEMP@
.option method=gear reltol=1e-4 gmin=1e-20
@SUBCKT@
VKAPWR KAPWR 0 1.28
VVPWR VPWR 0 1.28
VVPB VPB 0 1.28
VVGND VGND 0 0
VVNB VNB 0 0
VA A 0 1.28
XDUT A KAPWR VGND VNB VPB VPWR Y sky130_fd_sc_hd__lpflow_clkinvkapwr_2
.control
op
print i(VKAPWR) i(VVPWR) i(VVPB) v(Y)
quit
.endc
.end
