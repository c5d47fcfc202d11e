* ============================================================================
* Ensora deck: sky130_fd_sc_hd__lpflow_inputisolatch_1 D setup_falling fall_constraint at ss_n40C_1v28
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
* ---- Stimulus: enable SLEEP_B and data D as piecewise-linear sources; the bisection
* ---- rewrites them with `alter` at every step
VSLEEP_B SLEEP_B 0 pwl(0 1.28 1 1.28)
VD D 0 pwl(0 0 1 0)
*
* ---- Cell under test, ports in subckt order
XDUT D SLEEP_B VGND VNB VPB VPWR Q sky130_fd_sc_hd__lpflow_inputisolatch_1
*
* ---- Output load: fixed (5e-15 F); constraints do not index the load
Cload Q 0 5e-15
*
* ---- Control: points run one after another in this one process; only sources and
* ---- capacitors are altered between them (no reset, the netlist is read once).
.control
set noaskquit
*
* ---- Point s0d0: D setup_falling fall_constraint, enable slew 1e-11 s, data slew 1e-11 s
* ---- Bisection of the swept time b_x (s) between the pass side 4.033333e-09 and the fail side
* ---- -5.166667e-10: the first transient must pass at 4.033333e-09, the second fail at -5.166667e-10; then halve
* ---- until the bracket is narrower than 2e-12 s. Pass = the step's own criterion (b_c)
* ---- and, where a metric b_m is measured, b_m <= 1.1 x its value at the pass side.
* ---- State lives in the const plot (each transient makes a new plot, destroyed after).
echo ENSORA_BEGIN s0d0
setplot const
let b_lo = -5.166667e-10
let b_hi = 4.033333e-09
let b_x = b_hi
let b_n = 0
let b_ref = 0
let b_done = 0
let b_ok = 0
while b_done = 0
  if b_n = 0
    let b_x = b_hi
  else
    if b_n = 1
      let b_x = b_lo
    else
      let b_x = (b_lo + b_hi) / 2
    end
  end
*   -- stimulus for this step
*   enable SLEEP_B closes (falls) with its 50 % point at 4.541667e-09 s, ramp 1.666667e-11 s
  alter @VSLEEP_B[pwl] = [ 0 1.28 4.533333e-09 1.28 4.55e-09 0 ]
*   data D moves 1.28 -> 0 V with its 50 % point at t_c - b_x, ramp 1.666667e-11 s
  let t_d0 = 4.541667e-09 - b_x - 1.666667e-11 / 2
  let t_d1 = t_d0 + 1.666667e-11
  alter @VD[pwl] = [ 0 1.28 $&t_d0 1.28 $&t_d1 0 ]
*   -- sentinels: a failed meas leaves these visible
  let b_c = 0
  let b_m = -1
  tran 1e-11 1.265833e-08 0 1.666667e-12
*   -- the step's measurements: set b_c (criterion met, 0/1) and b_m (metric, s)
*   setup: the new data value is held after the latch closed (criterion), and the data to
*   Q delay (metric) is measured 50 % to 50 %
  meas tran q_end find v(Q) at=1.255833e-08
  meas tran dq trig v(D) val=0.64 fall=1 targ v(Q) val=0.64 fall=1
  let b_c = q_end lt 0.128
  let b_m = dq
  set s_c = "$&b_c"
  set s_m = "$&b_m"
  setplot const
  destroy all
  let b_c = $s_c
  let b_m = $s_m
  if b_n = 0
    let b_ref = b_m
  end
  let b_p = b_c & (b_m ge 0) & (b_m le 1.1 * b_ref)
  if b_n = 0 & b_p = 0
    echo bisection failed: the pass side $&b_x s fails its criterion
    let b_done = 1
  end
  if b_n = 1 & b_p = 1
    echo bisection failed: the fail side $&b_x s passes its criterion
    let b_done = 1
  end
  if b_n ge 2
    if b_p = 1
      let b_hi = b_x
    else
      let b_lo = b_x
    end
  end
  let b_n = b_n + 1
  if b_done = 0 & b_n ge 2 & abs(b_hi - b_lo) le 2e-12
    let b_ok = 1
    let b_done = 1
  end
  if b_done = 0 & b_n ge 40
    echo bisection failed: bracket $&b_lo to $&b_hi s after $&b_n transients
    let b_done = 1
  end
end
if b_ok = 1
  echo constraint = $&b_hi
  echo iterations = $&b_n
  echo reference = $&b_ref
end
echo ENSORA_END s0d0

*
* ---- Point s0d7: D setup_falling fall_constraint, enable slew 1e-11 s, data slew 5e-09 s
* ---- Bisection of the swept time b_x (s) between the pass side 1.235e-08 and the fail side
* ---- -4.675e-09: the first transient must pass at 1.235e-08, the second fail at -4.675e-09; then halve
* ---- until the bracket is narrower than 2e-12 s. Pass = the step's own criterion (b_c)
* ---- and, where a metric b_m is measured, b_m <= 1.1 x its value at the pass side.
* ---- State lives in the const plot (each transient makes a new plot, destroyed after).
echo ENSORA_BEGIN s0d7
setplot const
let b_lo = -4.675e-09
let b_hi = 1.235e-08
let b_x = b_hi
let b_n = 0
let b_ref = 0
let b_done = 0
let b_ok = 0
while b_done = 0
  if b_n = 0
    let b_x = b_hi
  else
    if b_n = 1
      let b_x = b_lo
    else
      let b_x = (b_lo + b_hi) / 2
    end
  end
*   -- stimulus for this step
*   enable SLEEP_B closes (falls) with its 50 % point at 1.701667e-08 s, ramp 1.666667e-11 s
  alter @VSLEEP_B[pwl] = [ 0 1.28 1.700833e-08 1.28 1.7025e-08 0 ]
*   data D moves 1.28 -> 0 V with its 50 % point at t_c - b_x, ramp 8.333333e-09 s
  let t_d0 = 1.701667e-08 - b_x - 8.333333e-09 / 2
  let t_d1 = t_d0 + 8.333333e-09
  alter @VD[pwl] = [ 0 1.28 $&t_d0 1.28 $&t_d1 0 ]
*   -- sentinels: a failed meas leaves these visible
  let b_c = 0
  let b_m = -1
  tran 1e-11 2.513333e-08 0 1.666667e-12
*   -- the step's measurements: set b_c (criterion met, 0/1) and b_m (metric, s)
*   setup: the new data value is held after the latch closed (criterion), and the data to
*   Q delay (metric) is measured 50 % to 50 %
  meas tran q_end find v(Q) at=2.503333e-08
  meas tran dq trig v(D) val=0.64 fall=1 targ v(Q) val=0.64 fall=1
  let b_c = q_end lt 0.128
  let b_m = dq
  set s_c = "$&b_c"
  set s_m = "$&b_m"
  setplot const
  destroy all
  let b_c = $s_c
  let b_m = $s_m
  if b_n = 0
    let b_ref = b_m
  end
  let b_p = b_c & (b_m ge 0) & (b_m le 1.1 * b_ref)
  if b_n = 0 & b_p = 0
    echo bisection failed: the pass side $&b_x s fails its criterion
    let b_done = 1
  end
  if b_n = 1 & b_p = 1
    echo bisection failed: the fail side $&b_x s passes its criterion
    let b_done = 1
  end
  if b_n ge 2
    if b_p = 1
      let b_hi = b_x
    else
      let b_lo = b_x
    end
  end
  let b_n = b_n + 1
  if b_done = 0 & b_n ge 2 & abs(b_hi - b_lo) le 2e-12
    let b_ok = 1
    let b_done = 1
  end
  if b_done = 0 & b_n ge 40
    echo bisection failed: bracket $&b_lo to $&b_hi s after $&b_n transients
    let b_done = 1
  end
end
if b_ok = 1
  echo constraint = $&b_hi
  echo iterations = $&b_n
  echo reference = $&b_ref
end
echo ENSORA_END s0d7

*
* ---- Point s7d0: D setup_falling fall_constraint, enable slew 5e-09 s, data slew 1e-11 s
* ---- Bisection of the swept time b_x (s) between the pass side 1.235e-08 and the fail side
* ---- -4.675e-09: the first transient must pass at 1.235e-08, the second fail at -4.675e-09; then halve
* ---- until the bracket is narrower than 2e-12 s. Pass = the step's own criterion (b_c)
* ---- and, where a metric b_m is measured, b_m <= 1.1 x its value at the pass side.
* ---- State lives in the const plot (each transient makes a new plot, destroyed after).
echo ENSORA_BEGIN s7d0
setplot const
let b_lo = -4.675e-09
let b_hi = 1.235e-08
let b_x = b_hi
let b_n = 0
let b_ref = 0
let b_done = 0
let b_ok = 0
while b_done = 0
  if b_n = 0
    let b_x = b_hi
  else
    if b_n = 1
      let b_x = b_lo
    else
      let b_x = (b_lo + b_hi) / 2
    end
  end
*   -- stimulus for this step
*   enable SLEEP_B closes (falls) with its 50 % point at 1.285833e-08 s, ramp 8.333333e-09 s
  alter @VSLEEP_B[pwl] = [ 0 1.28 8.691667e-09 1.28 1.7025e-08 0 ]
*   data D moves 1.28 -> 0 V with its 50 % point at t_c - b_x, ramp 1.666667e-11 s
  let t_d0 = 1.285833e-08 - b_x - 1.666667e-11 / 2
  let t_d1 = t_d0 + 1.666667e-11
  alter @VD[pwl] = [ 0 1.28 $&t_d0 1.28 $&t_d1 0 ]
*   -- sentinels: a failed meas leaves these visible
  let b_c = 0
  let b_m = -1
  tran 1e-11 2.929167e-08 0 1.666667e-12
*   -- the step's measurements: set b_c (criterion met, 0/1) and b_m (metric, s)
*   setup: the new data value is held after the latch closed (criterion), and the data to
*   Q delay (metric) is measured 50 % to 50 %
  meas tran q_end find v(Q) at=2.919167e-08
  meas tran dq trig v(D) val=0.64 fall=1 targ v(Q) val=0.64 fall=1
  let b_c = q_end lt 0.128
  let b_m = dq
  set s_c = "$&b_c"
  set s_m = "$&b_m"
  setplot const
  destroy all
  let b_c = $s_c
  let b_m = $s_m
  if b_n = 0
    let b_ref = b_m
  end
  let b_p = b_c & (b_m ge 0) & (b_m le 1.1 * b_ref)
  if b_n = 0 & b_p = 0
    echo bisection failed: the pass side $&b_x s fails its criterion
    let b_done = 1
  end
  if b_n = 1 & b_p = 1
    echo bisection failed: the fail side $&b_x s passes its criterion
    let b_done = 1
  end
  if b_n ge 2
    if b_p = 1
      let b_hi = b_x
    else
      let b_lo = b_x
    end
  end
  let b_n = b_n + 1
  if b_done = 0 & b_n ge 2 & abs(b_hi - b_lo) le 2e-12
    let b_ok = 1
    let b_done = 1
  end
  if b_done = 0 & b_n ge 40
    echo bisection failed: bracket $&b_lo to $&b_hi s after $&b_n transients
    let b_done = 1
  end
end
if b_ok = 1
  echo constraint = $&b_hi
  echo iterations = $&b_n
  echo reference = $&b_ref
end
echo ENSORA_END s7d0

*
* ---- Point s7d7: D setup_falling fall_constraint, enable slew 5e-09 s, data slew 5e-09 s
* ---- Bisection of the swept time b_x (s) between the pass side 2.066667e-08 and the fail side
* ---- -8.833333e-09: the first transient must pass at 2.066667e-08, the second fail at -8.833333e-09; then halve
* ---- until the bracket is narrower than 2e-12 s. Pass = the step's own criterion (b_c)
* ---- and, where a metric b_m is measured, b_m <= 1.1 x its value at the pass side.
* ---- State lives in the const plot (each transient makes a new plot, destroyed after).
echo ENSORA_BEGIN s7d7
setplot const
let b_lo = -8.833333e-09
let b_hi = 2.066667e-08
let b_x = b_hi
let b_n = 0
let b_ref = 0
let b_done = 0
let b_ok = 0
while b_done = 0
  if b_n = 0
    let b_x = b_hi
  else
    if b_n = 1
      let b_x = b_lo
    else
      let b_x = (b_lo + b_hi) / 2
    end
  end
*   -- stimulus for this step
*   enable SLEEP_B closes (falls) with its 50 % point at 2.533333e-08 s, ramp 8.333333e-09 s
  alter @VSLEEP_B[pwl] = [ 0 1.28 2.116667e-08 1.28 2.95e-08 0 ]
*   data D moves 1.28 -> 0 V with its 50 % point at t_c - b_x, ramp 8.333333e-09 s
  let t_d0 = 2.533333e-08 - b_x - 8.333333e-09 / 2
  let t_d1 = t_d0 + 8.333333e-09
  alter @VD[pwl] = [ 0 1.28 $&t_d0 1.28 $&t_d1 0 ]
*   -- sentinels: a failed meas leaves these visible
  let b_c = 0
  let b_m = -1
  tran 1e-11 4.176667e-08 0 2e-11
*   -- the step's measurements: set b_c (criterion met, 0/1) and b_m (metric, s)
*   setup: the new data value is held after the latch closed (criterion), and the data to
*   Q delay (metric) is measured 50 % to 50 %
  meas tran q_end find v(Q) at=4.166667e-08
  meas tran dq trig v(D) val=0.64 fall=1 targ v(Q) val=0.64 fall=1
  let b_c = q_end lt 0.128
  let b_m = dq
  set s_c = "$&b_c"
  set s_m = "$&b_m"
  setplot const
  destroy all
  let b_c = $s_c
  let b_m = $s_m
  if b_n = 0
    let b_ref = b_m
  end
  let b_p = b_c & (b_m ge 0) & (b_m le 1.1 * b_ref)
  if b_n = 0 & b_p = 0
    echo bisection failed: the pass side $&b_x s fails its criterion
    let b_done = 1
  end
  if b_n = 1 & b_p = 1
    echo bisection failed: the fail side $&b_x s passes its criterion
    let b_done = 1
  end
  if b_n ge 2
    if b_p = 1
      let b_hi = b_x
    else
      let b_lo = b_x
    end
  end
  let b_n = b_n + 1
  if b_done = 0 & b_n ge 2 & abs(b_hi - b_lo) le 2e-12
    let b_ok = 1
    let b_done = 1
  end
  if b_done = 0 & b_n ge 40
    echo bisection failed: bracket $&b_lo to $&b_hi s after $&b_n transients
    let b_done = 1
  end
end
if b_ok = 1
  echo constraint = $&b_hi
  echo iterations = $&b_n
  echo reference = $&b_ref
end
echo ENSORA_END s7d7

quit
.endc
.end
