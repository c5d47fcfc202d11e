* chain h = {{h}}: output {{out}}, input {{inp}}
meas tran tr_{{h}} trig v({{out}}) val={{v10}} rise=1 targ v({{out}}) val={{v90}} rise=1
meas tran tf_{{h}} trig v({{out}}) val={{v90}} fall=1 targ v({{out}}) val={{v10}} fall=1
meas tran tr2080_{{h}} trig v({{out}}) val={{v20}} rise=1 targ v({{out}}) val={{v80}} rise=1
meas tran tf2080_{{h}} trig v({{out}}) val={{v80}} fall=1 targ v({{out}}) val={{v20}} fall=1
meas tran sr_{{h}} trig v({{inp}}) val={{v20}} rise=1 targ v({{inp}}) val={{v80}} rise=1
meas tran sf_{{h}} trig v({{inp}}) val={{v80}} fall=1 targ v({{inp}}) val={{v20}} fall=1
meas tran rbeg_{{h}} when v({{out}})={{v10}} rise=1
meas tran rend_{{h}} when v({{out}})={{v90}} rise=1
meas tran fbeg_{{h}} when v({{out}})={{v90}} fall=1
meas tran fend_{{h}} when v({{out}})={{v10}} fall=1
meas tran irbeg_{{h}} when v({{inp}})={{v20}} rise=1
meas tran ifbeg_{{h}} when v({{inp}})={{v80}} fall=1
