meas tran d_rise trig v(in) val={{vmid}} rise=1 targ v({{node}}) val={{vmid}} rise=1
meas tran d_fall trig v(in) val={{vmid}} fall=1 targ v({{node}}) val={{vmid}} fall=1
meas tran s_rise trig v({{node}}) val={{v20}} rise=1 targ v({{node}}) val={{v80}} rise=1
meas tran s_fall trig v({{node}}) val={{v80}} fall=1 targ v({{node}}) val={{v20}} fall=1
