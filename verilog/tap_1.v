// tap_1: well and substrate ties, no logic
`timescale 1ns / 1ps
module tap_1 (
`ifdef USE_POWER_PINS
    input VPWR,
    input VGND
`endif
);
endmodule
