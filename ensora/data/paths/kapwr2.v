// A small design for the tests: the two KAPWR clock cells with fanout, then the
// latch's transparent D->Q (en held high by kapwr2.sdc).
module kapwr2 (input clk, input en, output q, output y);
  wire c1, c2;
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8 b1 (.A(clk), .X(c1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 i1 (.A(c1), .Y(c2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 i2 (.A(c1), .Y(y));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 l1 (.D(c2), .SLEEP_B(en), .Q(q));
endmodule
