* A binned model library in the kit's shape (tests/test_models.py)
.option scale=1.0u
.param
+ p_used = 2
+ p_unused = 5
.param p_core = 'p_used * 3'
.model unused_model d
+ is = {p_unused}
.subckt dev_wrap d g s b
.param l = 1 w = 1
xdev d g s b dev_core l = {l} w = {w}
.ends
.subckt dev_core d g s b
.param l = 1 w = 1
mdev d g s b dev_core__model l = {l} w = {w}
.model dev_core__model.0 nmos
* Model Flag Parameters
+ lmin = 1.0e-07 lmax = 2.0e-07 wmin = 4.0e-07 wmax = 6.0e-07
+ vth0 = {p_core}
.model dev_core__model.1 nmos
+ lmin = 1.0e-07 lmax = 2.0e-07 wmin = 6.0e-07 wmax = 1.0e-06
+ vth0 = {p_unused}
.ends
