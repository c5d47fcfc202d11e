*
* ---- Inverter of kit devices (widths and lengths in um: the kit sets scale=1u), no
* ---- diffusion areas or perimeters (AS/AD/PS/PD = 0, as in the gate-capacitance deck)
.subckt res_dev_inv a y vdd
Xn y a 0 0 {{nmodel}} w={{wn}} l={{l}} as=0 ad=0 ps=0 pd=0
Xp y a vdd vdd {{pmodel}} w={{wp}} l={{l}} as=0 ad=0 ps=0 pd=0
.ends res_dev_inv
