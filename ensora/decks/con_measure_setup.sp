*   setup: the new data value is held after the latch closed (criterion), and the data to
*   {{out}} delay (metric) is measured 50 % to 50 %
  meas tran q_end find v({{out}}) at={{t_end}}
  meas tran dq trig v({{d}}) val={{vmid_d}} {{d_edge}}=1 targ v({{out}}) val={{vmid_q}} {{q_edge}}=1
  let b_c = {{held_expr}}
  let b_m = dq
