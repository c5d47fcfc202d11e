// Test design for tests/test_validation.py: clkinvkapwr_2 only, so that a Liberty of that
// one cell suffices. clk drives i1 (a ramp through a wire: the NLDM input assumption
// holds), i1 drives i2 and i3 (fanout 2).
module inv2 (input clk, output y, output z);
  wire n1;
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 i1 (.A(clk), .Y(n1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 i2 (.A(n1), .Y(y));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 i3 (.A(n1), .Y(z));
endmodule
