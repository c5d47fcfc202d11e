*   enable {{en}} closes (falls) with its 50 % point at {{t_c}} s, ramp {{tramp_c}} s
  alter @V{{en}}[pwl] = [ 0 {{v1}} {{t_c0}} {{v1}} {{t_c1}} 0 ]
*   data {{d}} moves {{d0}} -> {{d1}} V with its 50 % point at t_c {{sign}} b_x, ramp {{tramp_d}} s
  let t_d0 = {{t_c}} {{sign}} b_x - {{tramp_d}} / 2
  let t_d1 = t_d0 + {{tramp_d}}
  alter @V{{d}}[pwl] = [ 0 {{d0}} $&t_d0 {{d0}} $&t_d1 {{d1}} ]
