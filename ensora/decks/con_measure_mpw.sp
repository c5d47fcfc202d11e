*   min_pulse_width: the data value captured by the pulse is held at the end (criterion)
  meas tran q_end find v({{out}}) at={{t_end}}
  let b_c = q_end gt {{vhigh}}
  let b_m = 0
