Xdut_{{inst}} dut_y pin {{rail}} {{rail}} {{model}} w={{w}} l={{l}} as=0 ad=0 ps=0 pd=0
