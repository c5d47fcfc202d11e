*
* ---- Supplies: every pg pin at its voltage_map value (KAPWR included)
{{supplies}}
*
* ---- Inputs: one piecewise-linear source per input pin. Each point rewrites the related
* ---- pin's source with the stimulus {{stimulus}} (its rising then its falling edge, each
* ---- scaled so that its 20-80 % time is the index slew) and holds the side inputs at
* ---- non-controlling values, so every arc of the cell shares this circuit.
{{sources}}
*
* ---- Cell under test, ports in subckt order
XDUT {{ports}} {{cell}}
*
* ---- Output load; altered per point
Cload {{out}} 0 1e-15
