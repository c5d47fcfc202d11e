*   hold: the old value stays on {{out}} after the enable closed: its excursion from
*   {{t_from}} s on stays within {{glitch}} V of the old level (criterion); no metric
  meas tran q_ext {{ext}} v({{out}}) from={{t_from}} to={{t_end}}
  let b_c = {{kept_expr}}
  let b_m = 0
