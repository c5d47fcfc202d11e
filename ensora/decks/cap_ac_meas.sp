let {{meas_name}}_v = real(-imag(i({{src}})) / (2 * pi * frequency))
echo {{meas_name}} = $&{{meas_name}}_v
