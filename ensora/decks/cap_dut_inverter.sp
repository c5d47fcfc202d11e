* ---- DUT: an inverter of kit devices (widths and lengths in um: the kit sets scale=1u),
* ---- multiplier m, no diffusion areas or perimeters (AS/AD/PS/PD = 0); output loaded by {{load}} F
Vdut_vdd dut_vdd 0 {{vdd}}
Xdut_n dut_y pin 0 0 {{nmodel}} w={{wn}} l={{l}} as=0 ad=0 ps=0 pd=0 m={{mn}}
Xdut_p dut_y pin dut_vdd dut_vdd {{pmodel}} w={{wp}} l={{l}} as=0 ad=0 ps=0 pd=0 m={{mp}}
Cdut_y dut_y 0 {{load}}
