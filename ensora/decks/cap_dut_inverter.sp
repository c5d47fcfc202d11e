* ---- DUT: an inverter of kit devices (widths and lengths in um: the kit sets scale=1u),
* ---- each device as that many parallel copies, no diffusion areas or perimeters
* ---- (AS/AD/PS/PD = 0); output loaded by {{load}} F
Vdut_vdd dut_vdd 0 {{vdd}}
{{devices}}
Cdut_y dut_y 0 {{load}}
