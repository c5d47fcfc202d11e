.nodeset v({{node}})={{volts}}
