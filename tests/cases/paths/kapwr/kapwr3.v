// Measurement design of docs/stimulus.md (the choice of the pre-driver): the two KAPWR clock cells only, so that a
// Liberty of those two suffices. clkinvkapwr_2 after clkbufkapwr_8 (i1, i3) and after itself
// (i2): the stages that the ramp-characterized tables time too fast inside their paths.
module kapwr3 (input clk, output y, output z);
  wire c1, c2;
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8 b1 (.A(clk), .X(c1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 i1 (.A(c1), .Y(c2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 i2 (.A(c2), .Y(y));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 i3 (.A(c1), .Y(z));
endmodule
