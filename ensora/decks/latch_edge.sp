*
* ---- Supplies: every pg pin at its voltage_map value
{{supplies}}
*
* ---- Stimulus: the enable {{en}} starts high (transparent) and closes and reopens twice;
* ---- data {{d}} changes while the latch is closed, so each reopening edge moves {{out}}:
* ---- the 1st rising edge of {{en}} raises {{out}}, the 2nd lowers it. Altered per point.
V{{en}} {{en}} 0 pulse({{v1}} {{v0}} 1e-10 1e-10 1e-10 1e-9 4e-9)
V{{d}} {{d}} 0 pulse({{v0}} {{v1_d}} 1e-10 1e-10 1e-10 4e-9 8e-9)
*
* ---- Cell under test, ports in subckt order
XDUT {{ports}} {{cell}}
*
* ---- Output load; altered per point
Cload {{out}} 0 1e-15
