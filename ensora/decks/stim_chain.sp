*
* ---- Pre-driver recording: {{what}}
* ---- Supply of the kit cells of the chain (every pg pin of a stage on it, grounds at 0 V)
Vdvdd dvdd 0 {{vdd}}
*
* ---- Stimulus: one pulse of a linear ramp into the first stage ({{tramp}} s each way); the
* ---- stages after it reshape the edge, so the recorded one owes nothing to the ramp
Vin in 0 pulse(0 {{vdd}} {{td}} {{tramp}} {{tramp}} {{pw}} {{period}})
*
* ---- The chain: {{stages}} stages of {{driver}}, each driving {{fanout}} inputs of the same cell (the
* ---- next stage and side loads) and a wire of {{wire}} F: a fanout of {{fanout}} at every stage; every
* ---- side load drives a wire of {{wire}} F too, so that it switches as a stage does. The edge
* ---- is recorded at node {{node}}, driven by an edge like its own and loaded like the stages before it.
{{chain}}
* ---- Wires: one capacitor on every stage's and side load's output
{{wires}}
