*
* ---- Point {{id}}: {{inp}} slew {{slew}} s (20-80 %) while {{out}} does not switch ({{state}})
echo ENSORA_BEGIN {{id}}
alter Cload = {{load}}
* side inputs held where {{out}} does not depend on {{inp}}
{{holds}}
* {{inp}} rises (sets the state), falls, rises again: the stimulus {{stimulus}}'s edges, each
* scaled to the index slew and followed by {{pw}} s flat; the 2nd and 3rd edges are
* measured, each from its start to the start of the next edge
alter @V{{inp}}[pwl] = [ {{pwl}} ]
tran {{tstep}} {{tstop}} 0 {{tmax}}
* supply charge in the falling edge's window (..._f) and the rising edge's (..._r)
{{energy}}
* {{out}} stays put over both windows
meas tran out_max max v({{out}}) from={{t1}} to={{t3}}
meas tran out_min min v({{out}}) from={{t1}} to={{t3}}
echo ENSORA_END {{id}}
