meas tran {{meas_name}} integ i({{src}}) from={{t0}} to={{t1}}
echo {{meas_name}} = $&{{meas_name}}
