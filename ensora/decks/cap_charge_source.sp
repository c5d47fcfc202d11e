*
* ---- Measured pin {{tag}}: ideal source on node {{node}}; ramp 0 -> {{v1}} V at {{td}} s in {{tramp}} s,
* ---- held {{pw}} s, back to 0 V in {{tramp}} s; 1 V AC for the small-signal analysis
{{src}} {{node}} 0 pulse(0 {{v1}} {{td}} {{tramp}} {{tramp}} {{pw}} {{per}}) ac 1
