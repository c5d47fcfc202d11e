*
* ---- Synthetic switch-resistor inverter (the method's own check): input a linear
* ---- {{cin}} F capacitor; an ideal switch (a steep tanh of the input, no load on it)
* ---- sets node sw to 0 or {{vdd}} V; a linear {{r}} ohm resistor from sw to y; a linear
* ---- {{cself}} F self-load on y. Its output edge is an exact RC exponential.
.subckt res_switch a y
Cin a 0 {{cin}}
Bsw sw 0 V = {{vdd}} * 0.5 * (1 - tanh({{gain}} * (v(a) - {{vmid}})))
Rsw sw y {{r}}
Cself y 0 {{cself}}
.ends res_switch
