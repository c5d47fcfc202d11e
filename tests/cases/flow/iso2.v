// Written for Ensora's tests: two power domains at one corner (ss_n40C_1v28), only
// Ensora's cells. iso2.upf makes u_sw a switchable domain (PD_SW) whose outputs OpenROAD
// isolates with lpflow_isobufsrc_4, inside it u_sw/u_ka an always-on island (PD_KA) with
// the keep-alive clock on the KAPWR clock cells, and the top (PD_TOP) always on.
//
// Paths to every output: clk -> b1 -> i1 (keep-alive clock, not isolated) -> g1 -> isolation
// -> o1 -> xo; a, b -> g2 -> isolation -> o2 -> yo; iso -> isolation SLEEP -> o1/o2;
// clk -> b1 -> i1 -> o3 -> cko (the keep-alive clock leaves PD_SW without isolation).

// PD_KA: the keep-alive clock (KAPWR cells), always on inside the switchable domain.
module iso2_ka (input clk, output ck);
  wire c1;
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8 b1 (.A(clk), .X(c1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 i1 (.A(c1), .Y(ck));
endmodule

// PD_SW: switchable; its outputs x and y are isolated, ck (driven in PD_KA) is not.
module iso2_sw (input clk, input a, input b, output x, output y, output ck);
  iso2_ka u_ka (.clk(clk), .ck(ck));
  sky130_fd_sc_hd__lpflow_inputiso0n_1 g1 (.A(a), .SLEEP_B(ck), .X(x));  // x = a & ck
  sky130_fd_sc_hd__lpflow_inputiso1p_1 g2 (.A(a), .SLEEP(b), .X(y));    // y = a | b
endmodule

// PD_TOP: always on; iso is the isolation control (high isolates), en gates the outputs.
module iso2 (input clk, input a, input b, input iso, input en, output xo, output yo, output cko);
  wire x, y, ck;
  iso2_sw u_sw (.clk(clk), .a(a), .b(b), .x(x), .y(y), .ck(ck));
  sky130_fd_sc_hd__lpflow_inputiso0n_1 o1 (.A(x), .SLEEP_B(en), .X(xo));  // xo = x & en
  sky130_fd_sc_hd__lpflow_inputiso1p_1 o2 (.A(y), .SLEEP(en), .X(yo));    // yo = y | en
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 o3 (.A(ck), .Y(cko));
endmodule
