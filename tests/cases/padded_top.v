// A chip top as a user of the kit writes it: one gpiov2 in DM 110 and the reset pad
module padded_top (
`ifdef USE_POWER_PINS
  vddio, vddio_q, vdda, vccd, vswitch, vcchib, vssa, vssd, vssio_q, vssio,
`endif
  gpio_pad, gpio_out, gpio_oe_n, gpio_in, gpio_in_h, gpio_inp_dis, gpio_slow, gpio_enable_h, gpio_hold_n,
  gpio_noesd, gpio_esd_0, gpio_esd_1, amuxbus_a, amuxbus_b,
  reset_pad, reset_n, reset_esd, reset_weak_hi);

`ifdef USE_POWER_PINS
  inout vddio, vddio_q, vdda, vccd, vswitch, vcchib, vssa, vssd, vssio_q, vssio;
`endif
  inout gpio_pad;
  input gpio_out, gpio_oe_n, gpio_inp_dis, gpio_slow, gpio_enable_h, gpio_hold_n;
  output gpio_in, gpio_in_h;
  inout gpio_noesd, gpio_esd_0, gpio_esd_1, amuxbus_a, amuxbus_b;
  inout reset_pad;
  output reset_n;
  inout reset_esd, reset_weak_hi;

  // ties of each pad
  wire gpio_tie_hi, gpio_tie_lo, reset_tie_hi, reset_tie_lo, reset_pullup;

  sky130_fd_io__top_gpiov2 gpio (
`ifdef USE_POWER_PINS
    .VDDIO(vddio), .VDDIO_Q(vddio_q), .VDDA(vdda), .VCCD(vccd), .VSWITCH(vswitch), .VCCHIB(vcchib),
    .VSSA(vssa), .VSSD(vssd), .VSSIO_Q(vssio_q), .VSSIO(vssio),
`endif
    .OUT(gpio_out), .OE_N(gpio_oe_n), .HLD_H_N(gpio_hold_n), .ENABLE_H(gpio_enable_h),
    .ENABLE_INP_H(gpio_tie_lo), .ENABLE_VDDA_H(gpio_tie_hi), .ENABLE_VSWITCH_H(gpio_tie_hi),
    .ENABLE_VDDIO(1'b1), .INP_DIS(gpio_inp_dis), .IB_MODE_SEL(1'b0), .VTRIP_SEL(1'b0), .SLOW(gpio_slow),
    .HLD_OVR(1'b0), .ANALOG_EN(1'b0), .ANALOG_SEL(1'b0), .ANALOG_POL(1'b0), .DM(3'b110),
    .PAD(gpio_pad), .PAD_A_NOESD_H(gpio_noesd), .PAD_A_ESD_0_H(gpio_esd_0), .PAD_A_ESD_1_H(gpio_esd_1),
    .AMUXBUS_A(amuxbus_a), .AMUXBUS_B(amuxbus_b), .IN(gpio_in), .IN_H(gpio_in_h),
    .TIE_HI_ESD(gpio_tie_hi), .TIE_LO_ESD(gpio_tie_lo));

  sky130_fd_io__top_xres4v2 xres (
`ifdef USE_POWER_PINS
    .VDDIO(vddio), .VDDIO_Q(vddio_q), .VDDA(vdda), .VCCD(vccd), .VSWITCH(vswitch), .VCCHIB(vcchib),
    .VSSA(vssa), .VSSD(vssd), .VSSIO_Q(vssio_q), .VSSIO(vssio),
`endif
    .PAD(reset_pad), .XRES_H_N(reset_n), .AMUXBUS_A(amuxbus_a), .AMUXBUS_B(amuxbus_b),
    .DISABLE_PULLUP_H(reset_tie_lo), .ENABLE_H(reset_tie_hi), .EN_VDDIO_SIG_H(reset_tie_lo),
    .INP_SEL_H(reset_tie_lo), .FILT_IN_H(reset_tie_lo), .PULLUP_H(reset_pullup), .ENABLE_VDDIO(1'b1),
    .PAD_A_ESD_H(reset_esd), .TIE_HI_ESD(reset_tie_hi), .TIE_LO_ESD(reset_tie_lo),
    .TIE_WEAK_HI_H(reset_weak_hi));
endmodule
