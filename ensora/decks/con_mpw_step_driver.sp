*   min_pulse_width: {{en}} closes at {{t_c0}} s (fixed ramp), data {{d}} rises while closed,
*   then a high pulse of width b_x opens the latch once. The pulse is the lower of two edges
*   of the stimulus {{stimulus}}, each scaled to a 20-80 % time of {{slew}} s: the rising edge
*   from {{t_open}} s (its 50 % point at {{t_r50}} s) and the falling edge whose 50 % point is
*   b_x later. Its width at 50 % is b_x for every b_x > 0; where the edges overlap (b_x shorter
*   than the rising edge's 50-100 % plus the falling edge's 0-50 % time) it is a runt whose
*   peak is where the two edges cross, below full swing.
  alter @V{{en}}_r[pwl] = [ {{rise_pwl}} ]
  let t_f0 = {{t_r50}} + b_x - {{pre_f}}
{{fall_lets}}
  alter @V{{en}}_f[pwl] = [ 0 {{v1}} {{fall_pwl}} ]
  alter @V{{d}}[pwl] = [ 0 {{v0}} {{t_d0}} {{v0}} {{t_d1}} {{v1_d}} ]
