*   enable {{en}} closes (falls) with its 50 % point at {{t_c}} s: the stimulus {{stimulus}} (fall)
*   scaled to a 20-80 % time of {{slew_c}} s
  alter @V{{en}}[pwl] = [ 0 {{v1}} {{en_pwl}} ]
*   data {{d}} moves {{d0}} -> {{d1}} V with its 50 % point at t_c {{sign}} b_x: the stimulus {{stimulus}}
*   ({{edge}}) scaled to a 20-80 % time of {{slew_d}} s, its points at t_d0 + each level's time
  let t_d0 = {{t_c}} {{sign}} b_x - {{pre_d}}
{{data_lets}}
  alter @V{{d}}[pwl] = [ 0 {{d0}} {{data_pwl}} ]
