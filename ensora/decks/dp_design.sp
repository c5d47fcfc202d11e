*
* ---- Supplies: one source per supply net of the voltage_map that the cells use (KAPWR
* ---- included); their charge over whole periods is the design's power
{{supplies}}
*
* ---- Inputs: the toggled ports (a pulse of the SDC's input transition, duty 0.5, one
* ---- period of the SDC's clock) and the ports that set_case_analysis holds (DC)
{{inputs}}
*
* ---- Cells: one instance per Verilog instance, ports in subckt order, pg pins on the
* ---- supply nets of the same name
{{instances}}
*
* ---- Wires: every net's R and C as the design's SPEF states them (sta/spef.py)
{{wires}}
*
* ---- Output port loads from the SDC (set_load)
{{loads}}
