*
* ---- Point {{id}}: {{what}}
* ---- Scan of the swept time b_x (s) over {{n}} values, the pass side first (the
* ---- reference of the metric): one transient each, printing `scan b_x b_c b_m` (criterion
* ---- met 0/1, metric s, -1 where it was not measured). The bisection's steps, without the
* ---- bisection (con_bisect.sp): for studying where the criterion passes.
echo ENSORA_BEGIN {{id}}
setplot const
compose b_xs values {{values}}
let b_k = 0
while b_k < {{n}}
  let b_x = b_xs[b_k]
*   -- stimulus for this step
{{stimulus}}
*   -- sentinels: a failed meas leaves these visible
  let b_c = 0
  let b_m = -1
  tran {{tstep}} {{tstop}} 0 {{tmax}}
*   -- the step's measurements: set b_c (criterion met, 0/1) and b_m (metric, s)
{{measure}}
  echo scan $&b_x $&b_c $&b_m
  setplot const
  destroy all
  let b_k = b_k + 1
end
echo ENSORA_END {{id}}
