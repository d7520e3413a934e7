// A chip top as a user of the kit writes it: one gpio_ovtv2 in DM 110 with SLEW_CTL 00
module padded_top (
`ifdef USE_POWER_PINS
  vddio, vddio_q, vdda, vccd, vswitch, vcchib, vssa, vssd, vssio_q, vssio,
`endif
  pad, out, oe_n, in, in_h, inp_dis, enable_h, hold_n, vinref,
  noesd, esd_0, esd_1, amuxbus_a, amuxbus_b);

`ifdef USE_POWER_PINS
  inout vddio, vddio_q, vdda, vccd, vswitch, vcchib, vssa, vssd, vssio_q, vssio;
`endif
  inout pad;
  input out, oe_n, inp_dis, enable_h, hold_n, vinref;
  output in, in_h;
  inout noesd, esd_0, esd_1, amuxbus_a, amuxbus_b;

  // ties of the pad
  wire tie_hi, tie_lo;

  sky130_fd_io__top_gpio_ovtv2 gpio (
`ifdef USE_POWER_PINS
    .VDDIO(vddio), .VDDIO_Q(vddio_q), .VDDA(vdda), .VCCD(vccd), .VSWITCH(vswitch), .VCCHIB(vcchib),
    .VSSA(vssa), .VSSD(vssd), .VSSIO_Q(vssio_q), .VSSIO(vssio),
`endif
    .OUT(out), .OE_N(oe_n), .HLD_H_N(hold_n), .ENABLE_H(enable_h),
    .ENABLE_INP_H(tie_lo), .ENABLE_VDDA_H(tie_hi), .ENABLE_VSWITCH_H(tie_hi),
    .ENABLE_VDDIO(1'b1), .INP_DIS(inp_dis), .IB_MODE_SEL(2'b00), .VTRIP_SEL(1'b0), .SLOW(1'b0),
    .SLEW_CTL(2'b00), .HYS_TRIM(1'b0), .VINREF(vinref),
    .HLD_OVR(1'b0), .ANALOG_EN(1'b0), .ANALOG_SEL(1'b0), .ANALOG_POL(1'b0), .DM(3'b110),
    .PAD(pad), .PAD_A_NOESD_H(noesd), .PAD_A_ESD_0_H(esd_0), .PAD_A_ESD_1_H(esd_1),
    .AMUXBUS_A(amuxbus_a), .AMUXBUS_B(amuxbus_b), .IN(in), .IN_H(in_h),
    .TIE_HI_ESD(tie_hi), .TIE_LO_ESD(tie_lo));
endmodule
