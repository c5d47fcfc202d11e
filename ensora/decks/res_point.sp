*
* ---- Point {{id}}: one transient; per chain h the stage under test's output edges,
* ---- 10-90 % (the document's switching time) and 20-80 % (the Liberty thresholds),
* ---- its input's 20-80 % edges, and the edge start/end times of its output and input
* ---- (settling check).
echo ENSORA_BEGIN {{id}}
* the input pulse: rise at td, fall at td + pw (pw widened on a retry when an edge did not settle)
alter @Vin[pulse] = [ {{v0}} {{v1}} {{td}} {{tramp}} {{tramp}} {{pw}} 1 ]
tran {{tstep}} {{tstop}} 0 {{tmax}}
{{measures}}
echo ENSORA_END {{id}}
