*
* ---- Point {{id}}: one transient; per chain h the stage under test's output edges,
* ---- 10-90 % (the document's switching time) and 20-80 % (the Liberty thresholds),
* ---- its input's 20-80 % edges, and the edge start/end times (settling check).
echo ENSORA_BEGIN {{id}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
{{measures}}
echo ENSORA_END {{id}}
