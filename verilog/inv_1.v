// inv_1: inverter
`timescale 1ns / 1ps
module inv_1 (
    input  A,
    output Y
`ifdef USE_POWER_PINS
    ,
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR
`endif
);
    assign Y = !A;
endmodule
