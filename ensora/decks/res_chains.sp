*
* ---- Fanout-h chains for effective resistance: {{what}}
* ---- Chains with different h are independent sub-circuits driven by the one source,
* ---- so a single transient measures every h.
* ---- Supplies: every pg pin at its voltage_map value (KAPWR included)
{{supplies}}
*
* ---- Side inputs at non-controlling values ({{side_rule}})
{{sides}}
*
* ---- Stimulus: one pulse (rise at td, fall at td + pw), ramps of {{tramp}} s (0-100 %)
Vin in 0 pulse({{v0}} {{v1}} {{td}} {{tramp}} {{tramp}} {{pw}} 1)
{{chains}}
