* ---- Load on output port {{port}} from the SDC (set_load), which write_path_spice leaves out
Cport_{{port}} {{port}} 0 {{cap}}
