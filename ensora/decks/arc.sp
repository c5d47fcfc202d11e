*
* ---- Supplies: every pg pin at its voltage_map value (KAPWR included)
{{supplies}}
*
* ---- Stimulus: a trapezoid on the related pin; its ramps are altered per point
* ---- (20-80 % time = index slew, so the 0-100 % ramp is slew / 0.6)
V{{inp}} {{inp}} 0 pulse({{v0}} {{v1}} {{td}} 1e-10 1e-10 1e-9 1)
*
* ---- Side inputs at non-controlling values
{{sides}}
*
* ---- Cell under test, ports in subckt order
XDUT {{ports}} {{cell}}
*
* ---- Output load; altered per point
Cload {{out}} 0 1e-15
