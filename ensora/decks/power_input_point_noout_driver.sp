*
* ---- Point {{id}}: {{inp}} slew {{slew}} s (20-80 %); the cell has no output
echo ENSORA_BEGIN {{id}}
* {{inp}} rises (sets the state), falls, rises again: the stimulus {{stimulus}}'s edges, each
* scaled to the index slew and followed by {{pw}} s flat; the 2nd and 3rd edges are
* measured, each from its start to the start of the next edge
alter @V{{inp}}[pwl] = [ {{pwl}} ]
tran {{tstep}} {{tstop}} 0 {{tmax}}
* supply charge in the falling edge's window (..._f) and the rising edge's (..._r)
{{energy}}
* static current of the high state (..._hi, the last half of the flat top before the
* falling edge) and of the low state (..._lo, the last half of the flat bottom before the
* second rising edge): the state's DC current, which leakage_power already carries
{{static}}
echo ENSORA_END {{id}}
