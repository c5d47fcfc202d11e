*
* ---- Measured pin {{tag}}: ideal source on node {{node}}; ramp 0 -> {{v1}} V at {{td}} s in {{trise}} s,
* ---- held {{pw}} s, back to 0 V in {{tfall}} s; 1 V AC for the small-signal analysis
{{src}} {{node}} 0 pulse(0 {{v1}} {{td}} {{trise}} {{tfall}} {{pw}} {{per}}) ac 1
