meas tran {{meas}} trig v({{from}}) val={{vmid}} {{from_edge}}=1 targ v({{to}}) val={{vmid}} {{to_edge}}=1
