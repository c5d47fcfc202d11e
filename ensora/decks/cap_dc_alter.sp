alter {{src}} dc = {{volts}}
