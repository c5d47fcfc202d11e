*
* ---- Supplies: every pg pin at its voltage_map value
{{supplies}}
*
* ---- Stimulus: the enable {{en}} is the lower of two piecewise-linear edges (a B source
* ---- taking their minimum): {{en}}_r closes the latch and reopens it with the stimulus
* ---- {{stimulus}}'s rising edge, {{en}}_f closes it again with its falling edge, b_x after
* ---- the rising one at 50 %; data {{d}} is piecewise linear. The bisection rewrites the
* ---- three sources with `alter` at every step.
V{{en}}_r {{en}}_r 0 pwl(0 {{v1}} 1 {{v1}})
V{{en}}_f {{en}}_f 0 pwl(0 {{v1}} 1 {{v1}})
B{{en}} {{en}} 0 v = min(v({{en}}_r), v({{en}}_f))
V{{d}} {{d}} 0 pwl(0 {{v0}} 1 {{v0}})
*
* ---- Cell under test, ports in subckt order
XDUT {{ports}} {{cell}}
*
* ---- Output load: fixed ({{load}} F); constraints do not index the load
Cload {{out}} 0 {{load}}
