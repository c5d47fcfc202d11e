*
* ---- Twin-branch delay matching: {{what}}
* ---- Supply of the kit cells of both branches (stimulus shaping, drivers, loads)
Vdvdd dvdd 0 {{vdd}}
*
* ---- Stimulus: one step at node in ({{in_edge}}); the pulse never returns within the run
Vin in 0 pulse({{v0}} {{v1}} {{td}} {{tramp}} {{tramp}} 1 2)
*
* ---- Shaping: two kit inverters, so that node c has a real cell edge ({{c_edge}})
Xshape1 {{shape1_ports}} {{shaper}}
Xshape2 {{shape2_ports}} {{shaper}}
*
* ---- Twin drivers, the same cell, both driven by c
* ---- driver 1 -> node pin (the device under test), driver 2 -> node m (Cmatch)
Xdrv1 {{drv1_ports}} {{driver}}
Xdrv2 {{drv2_ports}} {{driver}}
*
* ---- Matching capacitor; its value is altered by the bisection
Cmatch m 0 1e-15
*
* ---- Device under test on node pin
{{dut}}
