// The landing check's cross-domain path, written for Ensora: the input port swings on the
// level shifter's LOWLVPWR (1.28 V), the shifter's output and the buffer after it on VPWR
// (1.80 V in the check's real-shifting group, ensora/data/check/sample.toml [shift]).
module shift1 (input in, input sleep, output y);
  wire h;
  sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 ls (.A(in), .X(h));
  sky130_fd_sc_hd__lpflow_isobufsrc_1 b (.A(h), .SLEEP(sleep), .X(y));
endmodule
