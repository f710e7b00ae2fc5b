// dbfa_1: dual-bit full adder
`timescale 1ns / 1ps
module dbfa_1 (
    input  A1,
    input  A0,
    input  B1,
    input  B0,
    input  CIN,
    output COUT,
    output SUM1,
    output SUM0
`ifdef USE_POWER_PINS
    ,
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR
`endif
);
    wire carry = (A0 & B0) | (CIN & (A0 | B0));

    assign COUT = (A1 & B1) | (carry & (A1 | B1));
    assign SUM1 = A1 ^ B1 ^ carry;
    assign SUM0 = A0 ^ B0 ^ CIN;
endmodule
