*
* ---- Point {{id}}: enable slew {{slew}} s (20-80 %), load {{load}} F
echo ENSORA_BEGIN {{id}}
alter Cload = {{load}}
* enable: high, falls (fixed {{tfix}} s linear ramp), stays low {{low}} s, rises with the stimulus
* {{stimulus}} scaled to the index slew, stays high {{high}} s; twice ({{period}} s each)
alter @V{{en}}[pwl] = [ {{pwl}} ]
* data: changes in the middle of each closed phase, one period high, one low
alter @V{{d}}[pulse] = [ {{v0}} {{v1_d}} {{td_d}} {{tfix}} {{tfix}} {{period}} {{period2}} ]
tran {{tstep}} {{tstop}} 0 {{tmax}}
* first reopening edge: {{out}} rises
meas tran delay1 trig v({{en}}) val={{vmid_in}} rise=1 targ v({{out}}) val={{vmid_out}} rise=1
meas tran slew1 trig v({{out}}) val={{vlo}} rise=1 targ v({{out}}) val={{vhi}} rise=1
* second reopening edge: {{out}} falls
meas tran delay2 trig v({{en}}) val={{vmid_in}} rise=2 targ v({{out}}) val={{vmid_out}} fall=1
meas tran slew2 trig v({{out}}) val={{vhi}} fall=1 targ v({{out}}) val={{vlo}} fall=1
* supply charge per reopening window (internal power): from the reopening edge's start to
* the next closing edge's start; the output's value at each window's end checks it settled
{{energy}}
echo ENSORA_END {{id}}
