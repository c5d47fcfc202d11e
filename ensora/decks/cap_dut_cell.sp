* ---- DUT: pin {{pin}} of {{cell}}
* ---- Supplies: every pg pin at its voltage_map value (KAPWR included)
{{supplies}}
*
* ---- Other inputs at fixed values ({{side_rule}})
{{sides}}
*
* ---- Cell under test, ports in subckt order (the measured pin is node pin)
XDUT {{ports}} {{cell}}
*
* ---- Output load: {{load_what}}
{{load}}
