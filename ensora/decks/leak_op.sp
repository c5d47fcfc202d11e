option rshunt={{ohms}}
op
{{currents}}
{{outputs}}
