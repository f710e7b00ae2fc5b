// fa_1: full adder
`timescale 1ns / 1ps
module fa_1 (
    input  A,
    input  B,
    input  CIN,
    output COUT,
    output SUM
`ifdef USE_POWER_PINS
    ,
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR
`endif
);
    assign COUT = (A & B) | (CIN & (A | B));
    assign SUM = A ^ B ^ CIN;
endmodule
