// swap: two-input cell for the port order cases
`timescale 1ns / 1ps
module swap (
    input  A,
    input  B,
    output Y
`ifdef USE_POWER_PINS
    ,
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR
`endif
);
    assign Y = A & B;
endmodule
