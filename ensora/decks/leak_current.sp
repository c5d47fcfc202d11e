let {{meas}} = -i(V{{supply}})
print {{meas}}
