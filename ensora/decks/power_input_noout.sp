*
* ---- Supplies: every pg pin at its voltage_map value; each one's charge over an edge's
* ---- window, less the static current of the states on either side of the edge, is that
* ---- edge's internal energy
{{supplies}}
*
* ---- Inputs: one source per input pin, a trapezoid for the ramp, a PWL for a pre-driver (the
* ---- cell has no output: nothing to hold)
{{sources}}
*
* ---- Cell under test, ports in subckt order; no output, no load
XDUT {{ports}} {{cell}}
