let {{meas}} = v({{node}})
print {{meas}}
