meas tran {{meas}} when v({{node}})={{v}} {{edge}}=1 td={{after}}
