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

echo ENSORA_END A:s6l6

quit
.endc
.end
