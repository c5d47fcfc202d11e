*   min_pulse_width: {{en}} closes at {{t_c0}} s (fixed ramp), data {{d}} rises while closed,
*   then a high pulse of width b_x (50 % to 50 %, ramps {{tramp}} s) opens the latch once;
*   below one ramp the pulse is a triangle of that width that does not reach full swing
  if b_x >= {{tramp}}
    let p1 = {{t_open}} + {{tramp}}
    let p2 = {{t_open}} + b_x
    let p3 = p2 + {{tramp}}
    let vp = {{v1}}
  else
    let p1 = {{t_open}} + b_x
    let p2 = p1 + 1e-13
    let p3 = p1 + b_x
    let vp = {{v1}} * b_x / {{tramp}}
  end
  alter @V{{en}}[pwl] = [ 0 {{v1}} {{t_c0}} {{v1}} {{t_c1}} 0 {{t_open}} 0 $&p1 $&vp $&p2 $&vp $&p3 0 ]
  alter @V{{d}}[pwl] = [ 0 {{v0}} {{t_d0}} {{v0}} {{t_d1}} {{v1_d}} ]
