// th23w2_1: A weighs 2 against a threshold of 2. Z rises when A is 1 or B and C are
// both 1, falls when all three are 0, and holds otherwise.
`timescale 1ns / 1ps
primitive th23w2_1_state (Z, A, B, C);
  output Z;
  reg Z;
  input A, B, C;
  table
  // A B C : Z : Z+
     1 ? ? : ? : 1;
     ? 1 1 : ? : 1;
     0 0 0 : ? : 0;
     0 0 1 : ? : -;
     0 1 0 : ? : -;
  endtable
endprimitive

module th23w2_1 (
`ifdef USE_POWER_PINS
    input VPWR,
    input VGND,
    input VPB,
    input VNB,
`endif
    input A,
    input B,
    input C,
    output Z
);
  th23w2_1_state state (Z, A, B, C);
endmodule
