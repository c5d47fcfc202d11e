*
* ---- Point {{id}}: {{what}}
* ---- one transient; the nodes' waveforms are written for measurement in Python
echo ENSORA_BEGIN {{id}}
set wr_singlescale
set wr_vecnames
tran {{tstep}} {{tstop}} 0 {{tmax}}
wrdata {{file}} {{nodes}}
echo ENSORA_END {{id}}
