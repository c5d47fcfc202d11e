*
* ---- Path {{id}}: {{what}}
* ---- write_path_spice's own .tran (0.1 ps step) is replaced: maximum step {{tmax}} s
echo ENSORA_BEGIN {{id}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
{{measures}}
echo ENSORA_END {{id}}
