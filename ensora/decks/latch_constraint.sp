*
* ---- Supplies: every pg pin at its voltage_map value
{{supplies}}
*
* ---- Stimulus: enable {{en}} and data {{d}} as piecewise-linear sources; the bisection
* ---- rewrites them with `alter` at every step
V{{en}} {{en}} 0 pwl(0 {{v1}} 1 {{v1}})
V{{d}} {{d}} 0 pwl(0 {{v0}} 1 {{v0}})
*
* ---- Cell under test, ports in subckt order
XDUT {{ports}} {{cell}}
*
* ---- Output load: fixed ({{load}} F); constraints do not index the load
Cload {{out}} 0 {{load}}
