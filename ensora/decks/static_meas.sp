meas tran {{meas}} avg i(V{{supply}}) from={{t0}} to={{t1}}
