* ---- Point {{id}}: timing_sense of {{inp}} -> {{out}} as a value. The side inputs sit at
* ---- their non-controlling values; {{inp}} rises once ({{tramp}} s ramp) and falls back;
* ---- the output is read before the rise and once it has settled after it.
echo ENSORA_BEGIN {{id}}
alter Cload = {{load}}
{{holds}}
alter @V{{inp}}[pulse] = [ {{v0}} {{v1}} {{td}} {{tramp}} {{tramp}} {{pw}} 1 ]
tran {{tstep}} {{tstop}} 0 {{tmax}}
meas tran v_before find v({{out}}) at={{t_before}}
meas tran v_after find v({{out}}) at={{t_after}}
echo ENSORA_END {{id}}
