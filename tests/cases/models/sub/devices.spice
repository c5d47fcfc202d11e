* devices: two used (one through the other), one not
.param global_k=3
.subckt dev_used d g s b
x1 d g s b dev_inner
.ends dev_used
.subckt dev_inner d g s b
r1 d s 1k
.ends dev_inner
.subckt dev_unused d g s b
r1 d s 2k
.ends dev_unused
