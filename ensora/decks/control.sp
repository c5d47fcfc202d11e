*
* ---- Control: points run one after another in this one process; only sources and
* ---- capacitors are altered between them (no reset, the netlist is read once).
.control
set noaskquit
{{points}}
quit
.endc
.end
