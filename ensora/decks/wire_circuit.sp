*
* ---- Supplies: every pg pin at its voltage_map value (KAPWR included)
{{supplies}}
*
* ---- Stimulus: one edge pair into the driver ({{tr}} s 0-100 % ramps)
Vin in 0 pulse(0 {{vdd}} {{td}} {{tr}} {{tr}} {{pw}} {{period}})
*
* ---- Driver: {{driver}}, its output is the wire's near end `w0`
Xdrv {{driver_ports}} {{driver}}
*
* ---- Wire: {{wire_what}}
{{wire}}
*
* ---- Sinks and loads
{{sinks}}
