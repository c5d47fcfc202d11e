*
* ---- Point {{id}}: one transient; the crossing times of every normalized level by the recorded
* ---- node {{node}} on its first rising and first falling edge (levels of the swing travelled),
* ---- and the 20-80 % transitions of the stage before it ({{prev}}), to show the chain has settled
echo ENSORA_BEGIN {{id}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
{{measures}}
echo ENSORA_END {{id}}
