meas tran {{meas}} find v({{node}}) at={{t}}
