// One xres4v2 pad between two ports, for the round trip's report_checks
module one_pad (pad, xres_n);
  inout pad;
  output xres_n;
  sky130_fd_io__top_xres4v2 reset_pad (.PAD(pad), .XRES_H_N(xres_n), .INP_SEL_H(1'b0), .FILT_IN_H(1'b0),
    .ENABLE_H(1'b1), .ENABLE_VDDIO(1'b1), .EN_VDDIO_SIG_H(1'b0), .DISABLE_PULLUP_H(1'b1));
endmodule
