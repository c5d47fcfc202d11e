* ============================================================================
* Ensora deck: sky130_fd_sc_hd__lpflow_inputisolatch_1 SLEEP_B->Q (rising_edge, non_unate) at ss_n40C_1v28
* ============================================================================
*
* ---- Models: the kit's combined library, section ss (the corner's process letters),
* ---- trimmed to the devices the cells use (ensora/kit/models.py) unless asked in full
<models>
.temp -40
.option method=gear reltol=1e-4
*
* ---- Cells: subckts as read from the kit netlist (or the --netlist override)
.subckt sky130_fd_sc_hd__lpflow_inputisolatch_1 D SLEEP_B VGND VNB VPB VPWR Q
X0 a_560_413# a_629_21# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 VPWR a_476_47# Q VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 a_575_47# a_629_21# VGND VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
X3 a_476_47# a_193_47# a_560_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X4 a_476_47# a_27_47# a_575_47# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
X5 a_381_47# a_193_47# a_476_47# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
X6 VGND a_476_47# Q VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X7 VPWR D a_381_369# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X8 a_27_47# SLEEP_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=550000u l=150000u
X9 VPWR a_27_47# a_193_47# VPB sky130_fd_pr__pfet_01v8_hvt w=550000u l=150000u
X10 a_629_21# a_476_47# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X11 VGND a_27_47# a_193_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X12 a_27_47# SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X13 VGND D a_381_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X14 a_629_21# a_476_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X15 a_381_369# a_27_47# a_476_47# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends

*
* ---- Supplies: every pg pin at its voltage_map value
VVGND VGND 0 0
VVNB VNB 0 0
VVPB VPB 0 1.28
VVPWR VPWR 0 1.28
*
* ---- Stimulus: the enable SLEEP_B starts high (transparent) and closes and reopens twice;
* ---- data D changes while the latch is closed, so each reopening edge moves Q:
* ---- the 1st rising edge of SLEEP_B raises Q, the 2nd lowers it. Altered per point.
VSLEEP_B SLEEP_B 0 pulse(1.28 0 1e-10 1e-10 1e-10 1e-9 4e-9)
VD D 0 pulse(0 1.28 1e-10 1e-10 1e-10 4e-9 8e-9)
*
* ---- Cell under test, ports in subckt order
XDUT D SLEEP_B VGND VNB VPB VPWR Q sky130_fd_sc_hd__lpflow_inputisolatch_1
*
* ---- Output load; altered per point
Cload Q 0 1e-15
*
* ---- Control: points run one after another in this one process; only sources and
* ---- capacitors are altered between them (no reset, the netlist is read once).
.control
set noaskquit
*
* ---- Point SLEEP_B:s0l0: enable slew 1e-11 s (20-80 %), load 5e-16 F
echo ENSORA_BEGIN SLEEP_B:s0l0
alter Cload = 5e-16
* enable: high, falls (fixed 1e-10 s ramp), stays low 3e-09 s, rises with the index slew
alter @VSLEEP_B[pulse] = [ 1.28 0 2e-10 1e-10 1.666667e-11 3e-09 6.27e-09 ]
* data: changes in the middle of each closed phase, one period high, one low
alter @VD[pulse] = [ 0 1.28 1.3e-09 1e-10 1e-10 6.27e-09 1.254e-08 ]
tran 8.333333e-13 1.274e-08 0 1.666667e-12
* first reopening edge: Q rises
meas tran delay1 trig v(SLEEP_B) val=0.64 rise=1 targ v(Q) val=0.64 rise=1
meas tran slew1 trig v(Q) val=0.256 rise=1 targ v(Q) val=1.024 rise=1
* second reopening edge: Q falls
meas tran delay2 trig v(SLEEP_B) val=0.64 rise=2 targ v(Q) val=0.64 fall=1
meas tran slew2 trig v(Q) val=1.024 fall=1 targ v(Q) val=0.256 fall=1
* supply charge per reopening window (internal power): from the reopening edge's start to
* the next closing edge's start; the output's value at each window's end checks it settled
meas tran q_vpb_1 integ i(VVPB) from=3.3e-09 to=6.47e-09
meas tran q_vpwr_1 integ i(VVPWR) from=3.3e-09 to=6.47e-09
meas tran q_vpb_2 integ i(VVPB) from=9.57e-09 to=1.274e-08
meas tran q_vpwr_2 integ i(VVPWR) from=9.57e-09 to=1.274e-08
meas tran vend1 find v(Q) at=6.46683e-09
meas tran vend2 find v(Q) at=1.273683e-08
echo ENSORA_END SLEEP_B:s0l0

*
* ---- Point SLEEP_B:s0l3: enable slew 1e-11 s (20-80 %), load 6.82234e-15 F
echo ENSORA_BEGIN SLEEP_B:s0l3
alter Cload = 6.82234e-15
* enable: high, falls (fixed 1e-10 s ramp), stays low 3e-09 s, rises with the index slew
alter @VSLEEP_B[pulse] = [ 1.28 0 2e-10 1e-10 1.666667e-11 3e-09 7.787362e-09 ]
* data: changes in the middle of each closed phase, one period high, one low
alter @VD[pulse] = [ 0 1.28 1.3e-09 1e-10 1e-10 7.787362e-09 1.557472e-08 ]
tran 8.333333e-13 1.577472e-08 0 1.666667e-12
* first reopening edge: Q rises
meas tran delay1 trig v(SLEEP_B) val=0.64 rise=1 targ v(Q) val=0.64 rise=1
meas tran slew1 trig v(Q) val=0.256 rise=1 targ v(Q) val=1.024 rise=1
* second reopening edge: Q falls
meas tran delay2 trig v(SLEEP_B) val=0.64 rise=2 targ v(Q) val=0.64 fall=1
meas tran slew2 trig v(Q) val=1.024 fall=1 targ v(Q) val=0.256 fall=1
* supply charge per reopening window (internal power): from the reopening edge's start to
* the next closing edge's start; the output's value at each window's end checks it settled
meas tran q_vpb_1 integ i(VVPB) from=3.3e-09 to=7.987362e-09
meas tran q_vpwr_1 integ i(VVPWR) from=3.3e-09 to=7.987362e-09
meas tran q_vpb_2 integ i(VVPB) from=1.108736e-08 to=1.577472e-08
meas tran q_vpwr_2 integ i(VVPWR) from=1.108736e-08 to=1.577472e-08
meas tran vend1 find v(Q) at=7.982674e-09
meas tran vend2 find v(Q) at=1.577004e-08
echo ENSORA_END SLEEP_B:s0l3

*
* ---- Point SLEEP_B:s0l6: enable slew 1e-11 s (20-80 %), load 9.30886e-14 F
echo ENSORA_BEGIN SLEEP_B:s0l6
alter Cload = 9.30886e-14
* enable: high, falls (fixed 1e-10 s ramp), stays low 3e-09 s, rises with the index slew
alter @VSLEEP_B[pulse] = [ 1.28 0 2e-10 1e-10 1.666667e-11 3e-09 2.849126e-08 ]
* data: changes in the middle of each closed phase, one period high, one low
alter @VD[pulse] = [ 0 1.28 1.3e-09 1e-10 1e-10 2.849126e-08 5.698253e-08 ]
tran 8.333333e-13 5.718253e-08 0 1.666667e-12
* first reopening edge: Q rises
meas tran delay1 trig v(SLEEP_B) val=0.64 rise=1 targ v(Q) val=0.64 rise=1
meas tran slew1 trig v(Q) val=0.256 rise=1 targ v(Q) val=1.024 rise=1
* second reopening edge: Q falls
meas tran delay2 trig v(SLEEP_B) val=0.64 rise=2 targ v(Q) val=0.64 fall=1
meas tran slew2 trig v(Q) val=1.024 fall=1 targ v(Q) val=0.256 fall=1
* supply charge per reopening window (internal power): from the reopening edge's start to
* the next closing edge's start; the output's value at each window's end checks it settled
meas tran q_vpb_1 integ i(VVPB) from=3.3e-09 to=2.869126e-08
meas tran q_vpwr_1 integ i(VVPWR) from=3.3e-09 to=2.869126e-08
meas tran q_vpb_2 integ i(VVPB) from=3.179126e-08 to=5.718253e-08
meas tran q_vpwr_2 integ i(VVPWR) from=3.179126e-08 to=5.718253e-08
meas tran vend1 find v(Q) at=2.866587e-08
meas tran vend2 find v(Q) at=5.715714e-08
echo ENSORA_END SLEEP_B:s0l6

*
* ---- Point SLEEP_B:s3l0: enable slew 2.23607e-10 s (20-80 %), load 5e-16 F
echo ENSORA_BEGIN SLEEP_B:s3l0
alter Cload = 5e-16
* enable: high, falls (fixed 1e-10 s ramp), stays low 3e-09 s, rises with the index slew
alter @VSLEEP_B[pulse] = [ 1.28 0 2e-10 1e-10 3.726783e-10 3e-09 7.338035e-09 ]
* data: changes in the middle of each closed phase, one period high, one low
alter @VD[pulse] = [ 0 1.28 1.3e-09 1e-10 1e-10 7.338035e-09 1.467607e-08 ]
tran 1e-11 1.487607e-08 0 4.15e-12
* first reopening edge: Q rises
meas tran delay1 trig v(SLEEP_B) val=0.64 rise=1 targ v(Q) val=0.64 rise=1
meas tran slew1 trig v(Q) val=0.256 rise=1 targ v(Q) val=1.024 rise=1
* second reopening edge: Q falls
meas tran delay2 trig v(SLEEP_B) val=0.64 rise=2 targ v(Q) val=0.64 fall=1
meas tran slew2 trig v(Q) val=1.024 fall=1 targ v(Q) val=0.256 fall=1
* supply charge per reopening window (internal power): from the reopening edge's start to
* the next closing edge's start; the output's value at each window's end checks it settled
meas tran q_vpb_1 integ i(VVPB) from=3.3e-09 to=7.538035e-09
meas tran q_vpwr_1 integ i(VVPWR) from=3.3e-09 to=7.538035e-09
meas tran q_vpb_2 integ i(VVPB) from=1.063804e-08 to=1.487607e-08
meas tran q_vpwr_2 integ i(VVPWR) from=1.063804e-08 to=1.487607e-08
meas tran vend1 find v(Q) at=7.533797e-09
meas tran vend2 find v(Q) at=1.487183e-08
echo ENSORA_END SLEEP_B:s3l0

*
* ---- Point SLEEP_B:s3l3: enable slew 2.23607e-10 s (20-80 %), load 6.82234e-15 F
echo ENSORA_BEGIN SLEEP_B:s3l3
alter Cload = 6.82234e-15
* enable: high, falls (fixed 1e-10 s ramp), stays low 3e-09 s, rises with the index slew
alter @VSLEEP_B[pulse] = [ 1.28 0 2e-10 1e-10 3.726783e-10 3e-09 8.855397e-09 ]
* data: changes in the middle of each closed phase, one period high, one low
alter @VD[pulse] = [ 0 1.28 1.3e-09 1e-10 1e-10 8.855397e-09 1.771079e-08 ]
tran 1e-11 1.791079e-08 0 6.046702e-12
* first reopening edge: Q rises
meas tran delay1 trig v(SLEEP_B) val=0.64 rise=1 targ v(Q) val=0.64 rise=1
meas tran slew1 trig v(Q) val=0.256 rise=1 targ v(Q) val=1.024 rise=1
* second reopening edge: Q falls
meas tran delay2 trig v(SLEEP_B) val=0.64 rise=2 targ v(Q) val=0.64 fall=1
meas tran slew2 trig v(Q) val=1.024 fall=1 targ v(Q) val=0.256 fall=1
* supply charge per reopening window (internal power): from the reopening edge's start to
* the next closing edge's start; the output's value at each window's end checks it settled
meas tran q_vpb_1 integ i(VVPB) from=3.3e-09 to=9.055397e-09
meas tran q_vpwr_1 integ i(VVPWR) from=3.3e-09 to=9.055397e-09
meas tran q_vpb_2 integ i(VVPB) from=1.21554e-08 to=1.791079e-08
meas tran q_vpwr_2 integ i(VVPWR) from=1.21554e-08 to=1.791079e-08
meas tran vend1 find v(Q) at=9.049641e-09
meas tran vend2 find v(Q) at=1.790504e-08
echo ENSORA_END SLEEP_B:s3l3

*
* ---- Point SLEEP_B:s3l6: enable slew 2.23607e-10 s (20-80 %), load 9.30886e-14 F
echo ENSORA_BEGIN SLEEP_B:s3l6
alter Cload = 9.30886e-14
* enable: high, falls (fixed 1e-10 s ramp), stays low 3e-09 s, rises with the index slew
alter @VSLEEP_B[pulse] = [ 1.28 0 2e-10 1e-10 3.726783e-10 3e-09 2.95593e-08 ]
* data: changes in the middle of each closed phase, one period high, one low
alter @VD[pulse] = [ 0 1.28 1.3e-09 1e-10 1e-10 2.95593e-08 5.91186e-08 ]
tran 1e-11 5.93186e-08 0 2e-11
* first reopening edge: Q rises
meas tran delay1 trig v(SLEEP_B) val=0.64 rise=1 targ v(Q) val=0.64 rise=1
meas tran slew1 trig v(Q) val=0.256 rise=1 targ v(Q) val=1.024 rise=1
* second reopening edge: Q falls
meas tran delay2 trig v(SLEEP_B) val=0.64 rise=2 targ v(Q) val=0.64 fall=1
meas tran slew2 trig v(Q) val=1.024 fall=1 targ v(Q) val=0.256 fall=1
* supply charge per reopening window (internal power): from the reopening edge's start to
* the next closing edge's start; the output's value at each window's end checks it settled
meas tran q_vpb_1 integ i(VVPB) from=3.3e-09 to=2.97593e-08
meas tran q_vpwr_1 integ i(VVPWR) from=3.3e-09 to=2.97593e-08
meas tran q_vpb_2 integ i(VVPB) from=3.28593e-08 to=5.93186e-08
meas tran q_vpwr_2 integ i(VVPWR) from=3.28593e-08 to=5.93186e-08
meas tran vend1 find v(Q) at=2.973284e-08
meas tran vend2 find v(Q) at=5.929214e-08
echo ENSORA_END SLEEP_B:s3l6

*
* ---- Point SLEEP_B:s6l0: enable slew 5e-09 s (20-80 %), load 5e-16 F
echo ENSORA_BEGIN SLEEP_B:s6l0
alter Cload = 5e-16
* enable: high, falls (fixed 1e-10 s ramp), stays low 3e-09 s, rises with the index slew
alter @VSLEEP_B[pulse] = [ 1.28 0 2e-10 1e-10 8.333333e-09 3e-09 3.122e-08 ]
* data: changes in the middle of each closed phase, one period high, one low
alter @VD[pulse] = [ 0 1.28 1.3e-09 1e-10 1e-10 3.122e-08 6.244e-08 ]
tran 1e-11 6.264e-08 0 4.15e-12
* first reopening edge: Q rises
meas tran delay1 trig v(SLEEP_B) val=0.64 rise=1 targ v(Q) val=0.64 rise=1
meas tran slew1 trig v(Q) val=0.256 rise=1 targ v(Q) val=1.024 rise=1
* second reopening edge: Q falls
meas tran delay2 trig v(SLEEP_B) val=0.64 rise=2 targ v(Q) val=0.64 fall=1
meas tran slew2 trig v(Q) val=1.024 fall=1 targ v(Q) val=0.256 fall=1
* supply charge per reopening window (internal power): from the reopening edge's start to
* the next closing edge's start; the output's value at each window's end checks it settled
meas tran q_vpb_1 integ i(VVPB) from=3.3e-09 to=3.142e-08
meas tran q_vpwr_1 integ i(VVPWR) from=3.3e-09 to=3.142e-08
meas tran q_vpb_2 integ i(VVPB) from=3.452e-08 to=6.264e-08
meas tran q_vpwr_2 integ i(VVPWR) from=3.452e-08 to=6.264e-08
meas tran vend1 find v(Q) at=3.139188e-08
meas tran vend2 find v(Q) at=6.261188e-08
echo ENSORA_END SLEEP_B:s6l0

*
* ---- Point SLEEP_B:s6l3: enable slew 5e-09 s (20-80 %), load 6.82234e-15 F
echo ENSORA_BEGIN SLEEP_B:s6l3
alter Cload = 6.82234e-15
* enable: high, falls (fixed 1e-10 s ramp), stays low 3e-09 s, rises with the index slew
alter @VSLEEP_B[pulse] = [ 1.28 0 2e-10 1e-10 8.333333e-09 3e-09 3.273736e-08 ]
* data: changes in the middle of each closed phase, one period high, one low
alter @VD[pulse] = [ 0 1.28 1.3e-09 1e-10 1e-10 3.273736e-08 6.547472e-08 ]
tran 1e-11 6.567472e-08 0 6.046702e-12
* first reopening edge: Q rises
meas tran delay1 trig v(SLEEP_B) val=0.64 rise=1 targ v(Q) val=0.64 rise=1
meas tran slew1 trig v(Q) val=0.256 rise=1 targ v(Q) val=1.024 rise=1
* second reopening edge: Q falls
meas tran delay2 trig v(SLEEP_B) val=0.64 rise=2 targ v(Q) val=0.64 fall=1
meas tran slew2 trig v(Q) val=1.024 fall=1 targ v(Q) val=0.256 fall=1
* supply charge per reopening window (internal power): from the reopening edge's start to
* the next closing edge's start; the output's value at each window's end checks it settled
meas tran q_vpb_1 integ i(VVPB) from=3.3e-09 to=3.293736e-08
meas tran q_vpwr_1 integ i(VVPWR) from=3.3e-09 to=3.293736e-08
meas tran q_vpb_2 integ i(VVPB) from=3.603736e-08 to=6.567472e-08
meas tran q_vpwr_2 integ i(VVPWR) from=3.603736e-08 to=6.567472e-08
meas tran vend1 find v(Q) at=3.290772e-08
meas tran vend2 find v(Q) at=6.564509e-08
echo ENSORA_END SLEEP_B:s6l3

*
* ---- Point SLEEP_B:s6l6: enable slew 5e-09 s (20-80 %), load 9.30886e-14 F
echo ENSORA_BEGIN SLEEP_B:s6l6
alter Cload = 9.30886e-14
* enable: high, falls (fixed 1e-10 s ramp), stays low 3e-09 s, rises with the index slew
alter @VSLEEP_B[pulse] = [ 1.28 0 2e-10 1e-10 8.333333e-09 3e-09 5.344126e-08 ]
* data: changes in the middle of each closed phase, one period high, one low
alter @VD[pulse] = [ 0 1.28 1.3e-09 1e-10 1e-10 5.344126e-08 1.068825e-07 ]
tran 1e-11 1.070825e-07 0 2e-11
* first reopening edge: Q rises
meas tran delay1 trig v(SLEEP_B) val=0.64 rise=1 targ v(Q) val=0.64 rise=1
meas tran slew1 trig v(Q) val=0.256 rise=1 targ v(Q) val=1.024 rise=1
* second reopening edge: Q falls
meas tran delay2 trig v(SLEEP_B) val=0.64 rise=2 targ v(Q) val=0.64 fall=1
meas tran slew2 trig v(Q) val=1.024 fall=1 targ v(Q) val=0.256 fall=1
* supply charge per reopening window (internal power): from the reopening edge's start to
* the next closing edge's start; the output's value at each window's end checks it settled
meas tran q_vpb_1 integ i(VVPB) from=3.3e-09 to=5.364126e-08
meas tran q_vpwr_1 integ i(VVPWR) from=3.3e-09 to=5.364126e-08
meas tran q_vpb_2 integ i(VVPB) from=5.674126e-08 to=1.070825e-07
meas tran q_vpwr_2 integ i(VVPWR) from=5.674126e-08 to=1.070825e-07
meas tran vend1 find v(Q) at=5.359092e-08
meas tran vend2 find v(Q) at=1.070322e-07
echo ENSORA_END SLEEP_B:s6l6

quit
.endc
.end
