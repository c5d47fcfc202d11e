// Written for Ensora's tests: one keep-alive inverter between two ports.
module one_inv (input a, output y);
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 u1 (.A(a), .Y(y));
endmodule
