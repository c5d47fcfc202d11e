*
* ---- Point {{id}}: bisection of Cmatch until delay(c -> pin) = delay(c -> m), pin {{pin_edge}}
* ---- Stops when |delay difference| <= {{rtol}} * delay or the bracket is < {{ctol}} F;
* ---- at most {{max_iter}} transients. State lives in the const plot: each transient
* ---- makes a new plot, so its measurements are passed back as strings, then destroyed.
echo ENSORA_BEGIN {{id}}
setplot const
let b_lo = {{c_lo}}
let b_hi = {{c_hi}}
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
  tran {{tstep}} {{tstop}} 0 {{tmax}}
  meas tran d1 trig v(c) val={{vmid}} {{c_edge}}=1 targ v(pin) val={{vmid}} {{pin_edge}}=1
  meas tran d2 trig v(c) val={{vmid}} {{c_edge}}=1 targ v(m) val={{vmid}} {{pin_edge}}=1
  meas tran t1 trig v(pin) val={{v_from}} {{pin_edge}}=1 targ v(pin) val={{v_to}} {{pin_edge}}=1
  meas tran t2 trig v(m) val={{v_from}} {{pin_edge}}=1 targ v(m) val={{v_to}} {{pin_edge}}=1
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
    if abs(b_diff) <= {{rtol}} * b_d2
      let b_ok = 1
      let b_bydelay = 1
      let b_done = 1
    end
    if b_grow = 0 & (b_hi - b_lo) <= {{ctol}}
      let b_ok = 1
      let b_done = 1
    end
  end
  if b_done = 0 & b_n >= {{max_iter}}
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
echo ENSORA_END {{id}}
