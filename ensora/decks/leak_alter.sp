alter V{{node}} = {{volts}}
