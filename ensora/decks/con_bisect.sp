*
* ---- Point {{id}}: {{what}}
* ---- Bisection of the swept time b_x (s) between the pass side {{hi}} and the fail side
* ---- {{lo}}: the first transient must pass at {{hi}}, the second fail at {{lo}}; then halve
* ---- until the bracket is narrower than {{xtol}} s. Pass = the step's own criterion (b_c)
* ---- and, where a metric b_m is measured, b_m <= {{ratio}} x its value at the pass side.
* ---- State lives in the const plot (each transient makes a new plot, destroyed after).
echo ENSORA_BEGIN {{id}}
setplot const
let b_lo = {{lo}}
let b_hi = {{hi}}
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
{{stimulus}}
*   -- sentinels: a failed meas leaves these visible
  let b_c = 0
  let b_m = -1
  tran {{tstep}} {{tstop}} 0 {{tmax}}
*   -- the step's measurements: set b_c (criterion met, 0/1) and b_m (metric, s)
{{measure}}
  set s_c = "$&b_c"
  set s_m = "$&b_m"
  setplot const
  destroy all
  let b_c = $s_c
  let b_m = $s_m
  if b_n = 0
    let b_ref = b_m
  end
  let b_p = b_c & (b_m ge 0) & (b_m le {{ratio}} * b_ref)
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
  if b_done = 0 & b_n ge 2 & abs(b_hi - b_lo) le {{xtol}}
    let b_ok = 1
    let b_done = 1
  end
  if b_done = 0 & b_n ge {{max_iter}}
    echo bisection failed: bracket $&b_lo to $&b_hi s after $&b_n transients
    let b_done = 1
  end
end
if b_ok = 1
  echo constraint = $&b_hi
  echo iterations = $&b_n
  echo reference = $&b_ref
end
echo ENSORA_END {{id}}
