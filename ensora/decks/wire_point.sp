*
* ---- Point {{id}}: one transient; 50 % delays from the driver input and 10-90 % transitions
echo ENSORA_BEGIN {{id}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
{{measures}}
echo ENSORA_END {{id}}
