*
* ---- Supplies: every pg pin at its voltage_map value
{{supplies}}
*
* ---- Stimulus: the enable {{en}} starts high (transparent) and closes and reopens twice;
* ---- data {{d}} changes while the latch is closed, so each reopening edge moves {{out}}:
* ---- the 1st rising edge of {{en}} raises {{out}}, the 2nd lowers it. Altered per point:
* ---- the enable is piecewise linear, its reopening edges the stimulus {{stimulus}}.
V{{en}} {{en}} 0 pwl(0 {{v1}} 1 {{v1}})
V{{d}} {{d}} 0 pulse({{v0}} {{v1_d}} 1e-10 1e-10 1e-10 4e-9 8e-9)
*
* ---- Cell under test, ports in subckt order
XDUT {{ports}} {{cell}}
*
* ---- Output load; altered per point
Cload {{out}} 0 1e-15
