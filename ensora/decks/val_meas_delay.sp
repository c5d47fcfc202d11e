meas tran {{meas}} trig v({{from}}) val={{vmid_from}} {{from_edge}}=1 targ v({{to}}) val={{vmid_to}} {{to_edge}}=1
