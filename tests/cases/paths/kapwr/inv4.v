// Measurement design of docs/stimulus.md (the choice of the pre-driver): a path of fast stages only, four
// clkinvkapwr_2 in a chain, the second driving a side load (fanout 2).
module inv4 (input clk, output y, output z);
  wire n1, n2, n3;
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 i1 (.A(clk), .Y(n1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 i2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 i3 (.A(n2), .Y(n3));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 i4 (.A(n3), .Y(y));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 i5 (.A(n2), .Y(z));
endmodule
