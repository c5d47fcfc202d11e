meas tran {{meas}} trig v({{node}}) val={{v_from}} {{edge}}=1 td={{after}} targ v({{node}}) val={{v_to}} {{edge}}=1 td={{after}}
