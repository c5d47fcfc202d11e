*
* ---- Point {{id}}: {{periods}} periods of {{period}} s after {{warm}} to settle; each supply's
* ---- charge over the measured periods
echo ENSORA_BEGIN {{id}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
{{energy}}
echo ENSORA_END {{id}}
