* ============================================================================
* Ensora deck: sky130_fd_sc_hd__lpflow_clkinvkapwr_2 combinational arcs to Y at ss_n40C_1v28
* ============================================================================
*
* ---- Models: the kit's combined library, section ss (the corner's process letters),
* ---- trimmed to the devices the cells use (ensora/kit/models.py) unless asked in full
<models>
.temp -40
.option method=gear reltol=1e-4
*
* ---- Cells: subckts as read from the kit netlist (or the --netlist override)
.subckt sky130_fd_sc_hd__lpflow_clkinvkapwr_2 A KAPWR VGND VNB VPB VPWR Y
X0 Y A KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 KAPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y A KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

*
* ---- Supplies: every pg pin at its voltage_map value (KAPWR included)
VKAPWR KAPWR 0 1.28
VVGND VGND 0 0
VVNB VNB 0 0
VVPB VPB 0 1.28
VVPWR VPWR 0 1.28
*
* ---- Inputs: one trapezoid source per input pin. Each point alters the related pin's
* ---- ramps (20-80 % time = index slew, so the 0-100 % ramp is slew / 0.6) and holds the
* ---- side inputs at non-controlling values, so every arc of the cell shares this circuit.
VA A 0 pulse(0 0 0 1e-10 1e-10 1 2)
*
* ---- Cell under test, ports in subckt order
XDUT A KAPWR VGND VNB VPB VPWR Y sky130_fd_sc_hd__lpflow_clkinvkapwr_2
*
* ---- Output load; altered per point
Cload Y 0 1e-15
*
* ---- Control: points run one after another in this one process; only sources and
* ---- capacitors are altered between them (no reset, the netlist is read once).
.control
set noaskquit
*
* ---- Point A:s0l0: input slew 1e-11 s (20-80 %), load 5e-16 F
echo ENSORA_BEGIN A:s0l0
alter Cload = 5e-16
* side inputs held at non-controlling values
* (none)
alter @VA[pulse] = [ 0 1.28 2e-10 1.666667e-11 1.666667e-11 3.153333e-09 1 ]
tran 8.333333e-13 6.54e-09 0 1.666667e-12
* first input edge (rise) and the output edge it causes (fall)
meas tran delay1 trig v(A) val=0.64 rise=1 targ v(Y) val=0.64 fall=1
meas tran slew1 trig v(Y) val=1.024 fall=1 targ v(Y) val=0.256 fall=1
* second input edge (fall) and the output edge it causes (rise)
meas tran delay2 trig v(A) val=0.64 fall=1 targ v(Y) val=0.64 rise=1
meas tran slew2 trig v(Y) val=0.256 rise=1 targ v(Y) val=1.024 rise=1
* supply charge per edge window (internal power): each window runs from its input edge's
* start to the next edge's start; the output's value at each window's end checks it settled
meas tran q_kapwr_1 integ i(VKAPWR) from=2e-10 to=3.37e-09
meas tran q_vpb_1 integ i(VVPB) from=2e-10 to=3.37e-09
meas tran q_vpwr_1 integ i(VVPWR) from=2e-10 to=3.37e-09
meas tran q_kapwr_2 integ i(VKAPWR) from=3.37e-09 to=6.54e-09
meas tran q_vpb_2 integ i(VVPB) from=3.37e-09 to=6.54e-09
meas tran q_vpwr_2 integ i(VVPWR) from=3.37e-09 to=6.54e-09
meas tran vend1 find v(Y) at=3.36683e-09
meas tran vend2 find v(Y) at=6.53683e-09

echo ENSORA_END A:s0l0

*
* ---- Point A:s0l3: input slew 1e-11 s (20-80 %), load 1.1066e-14 F
echo ENSORA_BEGIN A:s0l3
alter Cload = 1.1066e-14
* side inputs held at non-controlling values
* (none)
alter @VA[pulse] = [ 0 1.28 2e-10 1.666667e-11 1.666667e-11 5.689173e-09 1 ]
tran 8.333333e-13 1.161168e-08 0 1.666667e-12
* first input edge (rise) and the output edge it causes (fall)
meas tran delay1 trig v(A) val=0.64 rise=1 targ v(Y) val=0.64 fall=1
meas tran slew1 trig v(Y) val=1.024 fall=1 targ v(Y) val=0.256 fall=1
* second input edge (fall) and the output edge it causes (rise)
meas tran delay2 trig v(A) val=0.64 fall=1 targ v(Y) val=0.64 rise=1
meas tran slew2 trig v(Y) val=0.256 rise=1 targ v(Y) val=1.024 rise=1
* supply charge per edge window (internal power): each window runs from its input edge's
* start to the next edge's start; the output's value at each window's end checks it settled
meas tran q_kapwr_1 integ i(VKAPWR) from=2e-10 to=5.90584e-09
meas tran q_vpb_1 integ i(VVPB) from=2e-10 to=5.90584e-09
meas tran q_vpwr_1 integ i(VVPWR) from=2e-10 to=5.90584e-09
meas tran q_kapwr_2 integ i(VKAPWR) from=5.90584e-09 to=1.161168e-08
meas tran q_vpb_2 integ i(VVPB) from=5.90584e-09 to=1.161168e-08
meas tran q_vpwr_2 integ i(VVPWR) from=5.90584e-09 to=1.161168e-08
meas tran vend1 find v(Y) at=5.900134e-09
meas tran vend2 find v(Y) at=1.160597e-08

echo ENSORA_END A:s0l3

*
* ---- Point A:s0l6: input slew 1e-11 s (20-80 %), load 2.44914e-13 F
echo ENSORA_BEGIN A:s0l6
alter Cload = 2.44914e-13
* side inputs held at non-controlling values
* (none)
alter @VA[pulse] = [ 0 1.28 2e-10 1.666667e-11 1.666667e-11 6.181269e-08 1 ]
tran 8.333333e-13 1.238587e-07 0 1.666667e-12
* first input edge (rise) and the output edge it causes (fall)
meas tran delay1 trig v(A) val=0.64 rise=1 targ v(Y) val=0.64 fall=1
meas tran slew1 trig v(Y) val=1.024 fall=1 targ v(Y) val=0.256 fall=1
* second input edge (fall) and the output edge it causes (rise)
meas tran delay2 trig v(A) val=0.64 fall=1 targ v(Y) val=0.64 rise=1
meas tran slew2 trig v(Y) val=0.256 rise=1 targ v(Y) val=1.024 rise=1
* supply charge per edge window (internal power): each window runs from its input edge's
* start to the next edge's start; the output's value at each window's end checks it settled
meas tran q_kapwr_1 integ i(VKAPWR) from=2e-10 to=6.202936e-08
meas tran q_vpb_1 integ i(VVPB) from=2e-10 to=6.202936e-08
meas tran q_vpwr_1 integ i(VVPWR) from=2e-10 to=6.202936e-08
meas tran q_kapwr_2 integ i(VKAPWR) from=6.202936e-08 to=1.238587e-07
meas tran q_vpb_2 integ i(VVPB) from=6.202936e-08 to=1.238587e-07
meas tran q_vpwr_2 integ i(VVPWR) from=6.202936e-08 to=1.238587e-07
meas tran vend1 find v(Y) at=6.196753e-08
meas tran vend2 find v(Y) at=1.237969e-07

echo ENSORA_END A:s0l6

*
* ---- Point A:s3l0: input slew 2.23607e-10 s (20-80 %), load 5e-16 F
echo ENSORA_BEGIN A:s3l0
alter Cload = 5e-16
* side inputs held at non-controlling values
* (none)
alter @VA[pulse] = [ 0 1.28 2e-10 3.726783e-10 3.726783e-10 3.865357e-09 1 ]
tran 1e-11 8.67607e-09 0 4.15e-12
* first input edge (rise) and the output edge it causes (fall)
meas tran delay1 trig v(A) val=0.64 rise=1 targ v(Y) val=0.64 fall=1
meas tran slew1 trig v(Y) val=1.024 fall=1 targ v(Y) val=0.256 fall=1
* second input edge (fall) and the output edge it causes (rise)
meas tran delay2 trig v(A) val=0.64 fall=1 targ v(Y) val=0.64 rise=1
meas tran slew2 trig v(Y) val=0.256 rise=1 targ v(Y) val=1.024 rise=1
* supply charge per edge window (internal power): each window runs from its input edge's
* start to the next edge's start; the output's value at each window's end checks it settled
meas tran q_kapwr_1 integ i(VKAPWR) from=2e-10 to=4.438035e-09
meas tran q_vpb_1 integ i(VVPB) from=2e-10 to=4.438035e-09
meas tran q_vpwr_1 integ i(VVPWR) from=2e-10 to=4.438035e-09
meas tran q_kapwr_2 integ i(VKAPWR) from=4.438035e-09 to=8.67607e-09
meas tran q_vpb_2 integ i(VVPB) from=4.438035e-09 to=8.67607e-09
meas tran q_vpwr_2 integ i(VVPWR) from=4.438035e-09 to=8.67607e-09
meas tran vend1 find v(Y) at=4.433797e-09
meas tran vend2 find v(Y) at=8.671832e-09

echo ENSORA_END A:s3l0

*
* ---- Point A:s3l3: input slew 2.23607e-10 s (20-80 %), load 1.1066e-14 F
echo ENSORA_BEGIN A:s3l3
alter Cload = 1.1066e-14
* side inputs held at non-controlling values
* (none)
alter @VA[pulse] = [ 0 1.28 2e-10 3.726783e-10 3.726783e-10 6.401197e-09 1 ]
tran 1e-11 1.374775e-08 0 7.3198e-12
* first input edge (rise) and the output edge it causes (fall)
meas tran delay1 trig v(A) val=0.64 rise=1 targ v(Y) val=0.64 fall=1
meas tran slew1 trig v(Y) val=1.024 fall=1 targ v(Y) val=0.256 fall=1
* second input edge (fall) and the output edge it causes (rise)
meas tran delay2 trig v(A) val=0.64 fall=1 targ v(Y) val=0.64 rise=1
meas tran slew2 trig v(Y) val=0.256 rise=1 targ v(Y) val=1.024 rise=1
* supply charge per edge window (internal power): each window runs from its input edge's
* start to the next edge's start; the output's value at each window's end checks it settled
meas tran q_kapwr_1 integ i(VKAPWR) from=2e-10 to=6.973875e-09
meas tran q_vpb_1 integ i(VVPB) from=2e-10 to=6.973875e-09
meas tran q_vpwr_1 integ i(VVPWR) from=2e-10 to=6.973875e-09
meas tran q_kapwr_2 integ i(VKAPWR) from=6.973875e-09 to=1.374775e-08
meas tran q_vpb_2 integ i(VVPB) from=6.973875e-09 to=1.374775e-08
meas tran q_vpwr_2 integ i(VVPWR) from=6.973875e-09 to=1.374775e-08
meas tran vend1 find v(Y) at=6.967101e-09
meas tran vend2 find v(Y) at=1.374098e-08

echo ENSORA_END A:s3l3

*
* ---- Point A:s3l6: input slew 2.23607e-10 s (20-80 %), load 2.44914e-13 F
echo ENSORA_BEGIN A:s3l6
alter Cload = 2.44914e-13
* side inputs held at non-controlling values
* (none)
alter @VA[pulse] = [ 0 1.28 2e-10 3.726783e-10 3.726783e-10 6.252472e-08 1 ]
tran 1e-11 1.259948e-07 0 2e-11
* first input edge (rise) and the output edge it causes (fall)
meas tran delay1 trig v(A) val=0.64 rise=1 targ v(Y) val=0.64 fall=1
meas tran slew1 trig v(Y) val=1.024 fall=1 targ v(Y) val=0.256 fall=1
* second input edge (fall) and the output edge it causes (rise)
meas tran delay2 trig v(A) val=0.64 fall=1 targ v(Y) val=0.64 rise=1
meas tran slew2 trig v(Y) val=0.256 rise=1 targ v(Y) val=1.024 rise=1
* supply charge per edge window (internal power): each window runs from its input edge's
* start to the next edge's start; the output's value at each window's end checks it settled
meas tran q_kapwr_1 integ i(VKAPWR) from=2e-10 to=6.30974e-08
meas tran q_vpb_1 integ i(VVPB) from=2e-10 to=6.30974e-08
meas tran q_vpwr_1 integ i(VVPWR) from=2e-10 to=6.30974e-08
meas tran q_kapwr_2 integ i(VKAPWR) from=6.30974e-08 to=1.259948e-07
meas tran q_vpb_2 integ i(VVPB) from=6.30974e-08 to=1.259948e-07
meas tran q_vpwr_2 integ i(VVPWR) from=6.30974e-08 to=1.259948e-07
meas tran vend1 find v(Y) at=6.30345e-08
meas tran vend2 find v(Y) at=1.259319e-07

echo ENSORA_END A:s3l6

*
* ---- Point A:s6l0: input slew 5e-09 s (20-80 %), load 5e-16 F
echo ENSORA_BEGIN A:s6l0
alter Cload = 5e-16
* side inputs held at non-controlling values
* (none)
alter @VA[pulse] = [ 0 1.28 2e-10 8.333333e-09 8.333333e-09 1.978667e-08 1 ]
tran 1e-11 5.644e-08 0 4.15e-12
* first input edge (rise) and the output edge it causes (fall)
meas tran delay1 trig v(A) val=0.64 rise=1 targ v(Y) val=0.64 fall=1
meas tran slew1 trig v(Y) val=1.024 fall=1 targ v(Y) val=0.256 fall=1
* second input edge (fall) and the output edge it causes (rise)
meas tran delay2 trig v(A) val=0.64 fall=1 targ v(Y) val=0.64 rise=1
meas tran slew2 trig v(Y) val=0.256 rise=1 targ v(Y) val=1.024 rise=1
* supply charge per edge window (internal power): each window runs from its input edge's
* start to the next edge's start; the output's value at each window's end checks it settled
meas tran q_kapwr_1 integ i(VKAPWR) from=2e-10 to=2.832e-08
meas tran q_vpb_1 integ i(VVPB) from=2e-10 to=2.832e-08
meas tran q_vpwr_1 integ i(VVPWR) from=2e-10 to=2.832e-08
meas tran q_kapwr_2 integ i(VKAPWR) from=2.832e-08 to=5.644e-08
meas tran q_vpb_2 integ i(VVPB) from=2.832e-08 to=5.644e-08
meas tran q_vpwr_2 integ i(VVPWR) from=2.832e-08 to=5.644e-08
meas tran vend1 find v(Y) at=2.829188e-08
meas tran vend2 find v(Y) at=5.641188e-08

echo ENSORA_END A:s6l0

*
* ---- Point A:s6l3: input slew 5e-09 s (20-80 %), load 1.1066e-14 F
echo ENSORA_BEGIN A:s6l3
alter Cload = 1.1066e-14
* side inputs held at non-controlling values
* (none)
alter @VA[pulse] = [ 0 1.28 2e-10 8.333333e-09 8.333333e-09 2.232251e-08 1 ]
tran 1e-11 6.151168e-08 0 7.3198e-12
* first input edge (rise) and the output edge it causes (fall)
meas tran delay1 trig v(A) val=0.64 rise=1 targ v(Y) val=0.64 fall=1
meas tran slew1 trig v(Y) val=1.024 fall=1 targ v(Y) val=0.256 fall=1
* second input edge (fall) and the output edge it causes (rise)
meas tran delay2 trig v(A) val=0.64 fall=1 targ v(Y) val=0.64 rise=1
meas tran slew2 trig v(Y) val=0.256 rise=1 targ v(Y) val=1.024 rise=1
* supply charge per edge window (internal power): each window runs from its input edge's
* start to the next edge's start; the output's value at each window's end checks it settled
meas tran q_kapwr_1 integ i(VKAPWR) from=2e-10 to=3.085584e-08
meas tran q_vpb_1 integ i(VVPB) from=2e-10 to=3.085584e-08
meas tran q_vpwr_1 integ i(VVPWR) from=2e-10 to=3.085584e-08
meas tran q_kapwr_2 integ i(VKAPWR) from=3.085584e-08 to=6.151168e-08
meas tran q_vpb_2 integ i(VVPB) from=3.085584e-08 to=6.151168e-08
meas tran q_vpwr_2 integ i(VVPWR) from=3.085584e-08 to=6.151168e-08
meas tran vend1 find v(Y) at=3.082518e-08
meas tran vend2 find v(Y) at=6.148102e-08

echo ENSORA_END A:s6l3

*
* ---- Point A:s6l6: input slew 5e-09 s (20-80 %), load 2.44914e-13 F
echo ENSORA_BEGIN A:s6l6
alter Cload = 2.44914e-13
* side inputs held at non-controlling values
* (none)
alter @VA[pulse] = [ 0 1.28 2e-10 8.333333e-09 8.333333e-09 7.844603e-08 1 ]
tran 1e-11 1.737587e-07 0 2e-11
* first input edge (rise) and the output edge it causes (fall)
meas tran delay1 trig v(A) val=0.64 rise=1 targ v(Y) val=0.64 fall=1
meas tran slew1 trig v(Y) val=1.024 fall=1 targ v(Y) val=0.256 fall=1
* second input edge (fall) and the output edge it causes (rise)
meas tran delay2 trig v(A) val=0.64 fall=1 targ v(Y) val=0.64 rise=1
meas tran slew2 trig v(Y) val=0.256 rise=1 targ v(Y) val=1.024 rise=1
* supply charge per edge window (internal power): each window runs from its input edge's
* start to the next edge's start; the output's value at each window's end checks it settled
meas tran q_kapwr_1 integ i(VKAPWR) from=2e-10 to=8.697936e-08
meas tran q_vpb_1 integ i(VVPB) from=2e-10 to=8.697936e-08
meas tran q_vpwr_1 integ i(VVPWR) from=2e-10 to=8.697936e-08
meas tran q_kapwr_2 integ i(VKAPWR) from=8.697936e-08 to=1.737587e-07
meas tran q_vpb_2 integ i(VVPB) from=8.697936e-08 to=1.737587e-07
meas tran q_vpwr_2 integ i(VVPWR) from=8.697936e-08 to=1.737587e-07
meas tran vend1 find v(Y) at=8.689258e-08
meas tran vend2 find v(Y) at=1.736719e-07

echo ENSORA_END A:s6l6

quit
.endc
.end
