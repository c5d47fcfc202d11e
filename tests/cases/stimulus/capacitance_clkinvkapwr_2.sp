* ============================================================================
* Ensora deck: sky130_fd_sc_hd__lpflow_clkinvkapwr_2 A rise capacitance at ss_n40C_1v28
* ============================================================================
*
* ---- Models: the kit's combined library, section ss (the corner's process letters),
* ---- trimmed to the devices the cells use (ensora/kit/models.py) unless asked in full
<models>
.temp -40
.option method=gear reltol=1e-4
*
* ---- Cells: subckts as read from the kit netlist (or the --netlist override)
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__lpflow_clkinvkapwr_2 A KAPWR VGND VNB VPB VPWR Y
X0 Y A KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 KAPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y A KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

*
* ---- Twin-branch delay matching: sky130_fd_sc_hd__lpflow_clkinvkapwr_2 A rise capacitance
* ---- Supply of the kit cells of both branches (stimulus shaping, drivers, loads)
Vdvdd dvdd 0 1.28
*
* ---- Stimulus: one step at node in (fall); the pulse never returns within the run
Vin in 0 pulse(1.28 0 5e-11 5e-11 5e-11 1 2)
*
* ---- Shaping: two kit inverters, so that node c has a real cell edge (fall)
Xshape1 in 0 0 dvdd dvdd s1 sky130_fd_sc_hd__inv_1
Xshape2 s1 0 0 dvdd dvdd c sky130_fd_sc_hd__inv_1
*
* ---- Twin drivers, the same cell, both driven by c
* ---- driver 1 -> node pin (the device under test), driver 2 -> node m (Cmatch)
Xdrv1 c 0 0 dvdd dvdd pin sky130_fd_sc_hd__inv_2
Xdrv2 c 0 0 dvdd dvdd m sky130_fd_sc_hd__inv_2
*
* ---- Matching capacitor; its value is altered by the bisection
Cmatch m 0 1e-15
*
* ---- Device under test on node pin
* ---- DUT: pin A of sky130_fd_sc_hd__lpflow_clkinvkapwr_2
* ---- Supplies: every pg pin at its voltage_map value (KAPWR included)
VKAPWR KAPWR 0 1.28
VVGND VGND 0 0
VVNB VNB 0 0
VVPB VPB 0 1.28
VVPWR VPWR 0 1.28
*
* ---- Other inputs at fixed values (non-controlling for Y = (!A))
* (none)
*
* ---- Cell under test, ports in subckt order (the measured pin is node pin)
XDUT pin KAPWR VGND VNB VPB VPWR Y sky130_fd_sc_hd__lpflow_clkinvkapwr_2
*
* ---- Output load: the input of one sky130_fd_sc_hd__inv_1
Xload Y 0 0 dvdd dvdd load_y sky130_fd_sc_hd__inv_1


*
* ---- Control: points run one after another in this one process; only sources and
* ---- capacitors are altered between them (no reset, the netlist is read once).
.control
set noaskquit
*
* ---- Point match: bisection of Cmatch until delay(c -> pin) = delay(c -> m), pin rise
* ---- Stops when |delay difference| <= 0.001 * delay or the bracket is < 1e-18 F;
* ---- at most 23 transients. State lives in the const plot: each transient
* ---- makes a new plot, so its measurements are passed back as strings, then destroyed.
echo ENSORA_BEGIN match
setplot const
let b_lo = 0
let b_hi = 1e-14
let b_cm = b_hi
let b_n = 0
let b_grow = 1
let b_done = 0
let b_ok = 0
let b_bydelay = 0
while b_done = 0
*   -- the candidate: the upper end while growing the bracket, else the middle
  if b_grow = 1
    let b_cm = b_hi
  else
    let b_cm = (b_lo + b_hi) / 2
  end
  alter Cmatch = $&b_cm
*   -- sentinels: a failed meas leaves these (negative) values visible; the test uses lt,
*   -- since in a let the control language takes < as input redirection (a let with < fails
*   -- and leaves no b_bad: a failed measurement then passed as -1, measured on ngspice 45)
  let d1 = -1
  let d2 = -1
  let t1 = -1
  let t2 = -1
  tran 1e-11 2.5e-09 0 1e-12
  meas tran d1 trig v(c) val=0.64 fall=1 targ v(pin) val=0.64 rise=1
  meas tran d2 trig v(c) val=0.64 fall=1 targ v(m) val=0.64 rise=1
  meas tran t1 trig v(pin) val=0.256 rise=1 targ v(pin) val=1.024 rise=1
  meas tran t2 trig v(m) val=0.256 rise=1 targ v(m) val=1.024 rise=1
  let b_bad = (d1 lt 0) | (d2 lt 0) | (t1 lt 0) | (t2 lt 0)
  set s_bad = "$&b_bad"
  set s_d1 = "$&d1"
  set s_d2 = "$&d2"
  set s_t1 = "$&t1"
  set s_t2 = "$&t2"
  setplot const
  destroy all
  let b_n = b_n + 1
  if $s_bad
    echo bisection failed: a delay or transition measurement failed at Cmatch = $&b_cm
    let b_done = 1
  else
    let b_d1 = $s_d1
    let b_d2 = $s_d2
    let b_t1 = $s_t1
    let b_t2 = $s_t2
*     -- pin slower than m: the pin is the heavier load, so Cmatch goes up
    let b_diff = b_d1 - b_d2
    if b_grow = 1
      if b_diff > 0
        let b_lo = b_hi
        let b_hi = 2 * b_hi
      else
        let b_grow = 0
      end
    else
      if b_diff > 0
        let b_lo = b_cm
      else
        let b_hi = b_cm
      end
    end
    if abs(b_diff) <= 0.001 * b_d2
      let b_ok = 1
      let b_bydelay = 1
      let b_done = 1
    end
    if b_grow = 0 & (b_hi - b_lo) <= 1e-18
      let b_ok = 1
      let b_done = 1
    end
  end
  if b_done = 0 & b_n >= 23
    echo bisection failed: no match after $&b_n transients, bracket $&b_lo to $&b_hi F
    let b_done = 1
  end
end
if b_ok = 1
  echo cap = $&b_cm
  echo iterations = $&b_n
  echo delay_dut = $&b_d1
  echo delay_match = $&b_d2
  echo transition_dut = $&b_t1
  echo transition_match = $&b_t2
  echo bracket_lo = $&b_lo
  echo bracket_hi = $&b_hi
  echo stopped_on_delay = $&b_bydelay
end
echo ENSORA_END match

quit
.endc
.end
