// Two paths from a 1.28 V domain into a 1.80 V domain through the level shifters, written
// for `ensora validate` on a library with real level shifting (ensora characterize --supply
// LOWLVPWR=1.28 VPWR=1.80; VPWRIN stays at the corner's 1.28 V): each input port swings on
// the supply of the pin it drives (the shifter's LOWLVPWR or VPWRIN), every cell after the
// shifter runs on VPWR. The isolation control (sleep) is held at its passing value.
module shift2 (input in_a, input in_b, input sleep, output y1, output y2);
  wire h1, h2, m1;
  sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 ls1 (.A(in_a), .X(h1));
  sky130_fd_sc_hd__lpflow_isobufsrc_1 b1 (.A(h1), .SLEEP(sleep), .X(m1));
  sky130_fd_sc_hd__lpflow_inputiso1p_1 b2 (.A(m1), .SLEEP(sleep), .X(y1));
  sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 ls2 (.A(in_b), .X(h2));
  sky130_fd_sc_hd__lpflow_isobufsrc_1 b3 (.A(h2), .SLEEP(sleep), .X(y2));
endmodule
