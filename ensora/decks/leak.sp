*
* ---- Supplies: every pg pin at its voltage_map value (KAPWR included); each one's DC
* ---- current is a leakage measurement
{{supplies}}
*
* ---- Inputs: one DC source per input pin, altered to each state's values
{{sources}}
*
* ---- Stored state: a latch's output and the storage node behind its inverting output stage
* ---- start the operating point at the state asked (.nodeset); each point checks the output
{{nodesets}}
*
* ---- Cell under test, ports in subckt order; outputs unloaded (DC)
XDUT {{ports}} {{cell}}
