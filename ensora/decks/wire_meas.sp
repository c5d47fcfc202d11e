meas tran d_{{tag}} trig v(in) val={{vmid}} rise=1 targ v({{node}}) val={{vmid}} {{edge}}=1
meas tran t_{{tag}} trig v({{node}}) val={{v10}} {{edge}}=1 targ v({{node}}) val={{v90}} {{edge}}=1
