// th12_1: Z = A + B
`timescale 1ns / 1ps
module th12_1 (
`ifdef USE_POWER_PINS
    input VPWR,
    input VGND,
    input VPB,
    input VNB,
`endif
    input A,
    input B,
    output Z
);
  assign Z = A | B;
endmodule
