*
* ---- Supplies: every pg pin at its voltage_map value (KAPWR included)
{{supplies}}
*
* ---- Inputs: one trapezoid source per input pin. Each point alters the related pin's
* ---- ramps (20-80 % time = index slew, so the 0-100 % ramp is slew / 0.6) and holds the
* ---- side inputs at non-controlling values, so every arc of the cell shares this circuit.
{{sources}}
*
* ---- Cell under test, ports in subckt order
XDUT {{ports}} {{cell}}
*
* ---- Output load; altered per point
Cload {{out}} 0 1e-15
