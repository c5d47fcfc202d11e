*
* ---- Point {{id}}: the enable pulse of {{what}}, at b_x = {{b_x}} s (no bisection): where
* ---- {{en}} crosses {{vmid}} V rising and falling back, and its peak after {{t_open}} s
echo ENSORA_BEGIN {{id}}
let b_x = {{b_x}}
{{stimulus}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
meas tran t_up when v({{en}})={{vmid}} rise=1
meas tran t_down when v({{en}})={{vmid}} fall=2
meas tran peak max v({{en}}) from={{t_open}} to={{tstop}}
echo ENSORA_END {{id}}
