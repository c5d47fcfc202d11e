*
* ---- Point {{id}}: input slew {{slew}} s (20-80 %), load {{load}} F
* ---- input {{inp}}: the stimulus {{stimulus}}, rising edge from {{td}} s, falling edge {{pw}} s after
* ---- the rising edge ends, each scaled to the index slew
echo ENSORA_BEGIN {{id}}
alter Cload = {{load}}
* side inputs held at non-controlling values
{{holds}}
alter @V{{inp}}[pwl] = [ {{pwl}} ]
tran {{tstep}} {{tstop}} 0 {{tmax}}
* first input edge ({{in_edge1}}) and the output edge it causes ({{out_edge1}})
meas tran delay1 trig v({{inp}}) val={{vmid_in}} {{in_edge1}}=1 targ v({{out}}) val={{vmid_out}} {{out_edge1}}=1
meas tran slew1 trig v({{out}}) val={{from1}} {{out_edge1}}=1 targ v({{out}}) val={{to1}} {{out_edge1}}=1
* second input edge ({{in_edge2}}) and the output edge it causes ({{out_edge2}})
meas tran delay2 trig v({{inp}}) val={{vmid_in}} {{in_edge2}}=1 targ v({{out}}) val={{vmid_out}} {{out_edge2}}=1
meas tran slew2 trig v({{out}}) val={{from2}} {{out_edge2}}=1 targ v({{out}}) val={{to2}} {{out_edge2}}=1
* supply charge per edge window (internal power): each window runs from its input edge's
* start to the next edge's start; the output's value at each window's end checks it settled
{{energy}}
{{save}}
echo ENSORA_END {{id}}
