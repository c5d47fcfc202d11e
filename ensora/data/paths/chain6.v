// Chain through all six characterized cells, written for `ensora validate`:
// in -> inputiso1p -> inputiso0n -> isobufsrc_4 -> clkbufkapwr_8 -> clkinvkapwr_2 -> latch D->Q -> q.
// Fanout: n3 also drives a clkinvkapwr_2 (y1), n4 an inputiso1p (y2). The isolation
// controls (sleep, sleep_b) and the latch enable (en) are held by set_case_analysis
// (chain6.sdc): en = 1 keeps the latch transparent, so the path runs through D->Q.
module chain6 (input in, input sleep, input sleep_b, input en, output q, output y1, output y2);
  wire n1, n2, n3, n4, n5;
  sky130_fd_sc_hd__lpflow_inputiso1p_1 u1 (.A(in), .SLEEP(sleep), .X(n1));
  sky130_fd_sc_hd__lpflow_inputiso0n_1 u2 (.A(n1), .SLEEP_B(sleep_b), .X(n2));
  sky130_fd_sc_hd__lpflow_isobufsrc_4 u3 (.A(n2), .SLEEP(sleep), .X(n3));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8 u4 (.A(n3), .X(n4));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 u5 (.A(n4), .Y(n5));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 u6 (.D(n5), .SLEEP_B(en), .Q(q));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 u7 (.A(n3), .Y(y1));
  sky130_fd_sc_hd__lpflow_inputiso1p_1 u8 (.A(n4), .SLEEP(sleep), .X(y2));
endmodule
