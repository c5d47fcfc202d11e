*
* ---- Supplies: every pg pin at its voltage_map value (KAPWR included); each one's charge
* ---- over an edge's window is that edge's internal energy
{{supplies}}
*
* ---- Inputs: one piecewise-linear source per input pin; each point rewrites the toggled pin's
* ---- with the stimulus {{stimulus}} (rising, falling and rising again, each edge scaled so
* ---- that its 20-80 % time is the index slew) and holds the others where the output does
* ---- not depend on it
{{sources}}
*
* ---- Stored state: a latch's output and the storage node behind its inverting output stage
* ---- start the transient's operating point at the state asked (.nodeset)
{{nodesets}}
*
* ---- Cell under test, ports in subckt order
XDUT {{ports}} {{cell}}
*
* ---- Output load; altered per point
Cload {{out}} 0 1e-15
