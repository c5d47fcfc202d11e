*
* ---- Control: points run one after another in this one process; only sources and
* ---- capacitors are altered between them (no reset, the netlist is read once).
* ---- Every transient stops after its step limit, a count of accepted time points
* ---- (spice/runner.py step_limit); the runner makes a stopped transient an error.
.control
set noaskquit
{{stop}}
{{points}}
quit
.endc
.end
