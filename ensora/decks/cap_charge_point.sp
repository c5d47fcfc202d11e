*
* ---- Point {{id}}: one transient with every measured pin ramped up and down by its source;
* ---- each window's charge is the integral of the source's branch current (positive into its
* ---- + terminal, so charge into the pin is minus the integral); C = charge / dV in Python.
echo ENSORA_BEGIN {{id}}
{{set_dc}}
setplot const
tran {{tstep}} {{tstop}} 0 {{tmax}}
{{meas}}
echo ENSORA_END {{id}}
