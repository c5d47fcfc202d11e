V{{node}} {{node}} 0 {{volts}}
