// th22_1: Z rises when A and B are both 1, falls when both are 0, and holds otherwise
`timescale 1ns / 1ps
primitive th22_1_state (Z, A, B);
  output Z;
  reg Z;
  input A, B;
  table
  // A B : Z : Z+
     1 1 : ? : 1;
     0 0 : ? : 0;
     1 0 : ? : -;
     0 1 : ? : -;
  endtable
endprimitive

module th22_1 (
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
  th22_1_state state (Z, A, B);
endmodule
