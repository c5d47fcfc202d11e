meas tran {{meas}} integ i(V{{supply}}) from={{t0}} to={{t1}}
