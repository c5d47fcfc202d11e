*
* ---- Charge (Q = integral of i dt) and small-signal (Im(Y)/omega) capacitance: {{what}}
* ---- One copy of the device under test per measured pin; each pin is driven directly by its
* ---- own ideal source Vq_<tag> (a ramp for the charge, a DC bias plus 1 V AC for Y). The copies
* ---- share only ideal supplies, so the current of one source is its own pin's current.
* ---- Supply of the kit cells that load the outputs
Vdvdd dvdd 0 {{vdd}}
* ---- Supplies of the cells under test: every pg pin at its voltage_map value (KAPWR included)
{{supplies}}
{{copies}}
