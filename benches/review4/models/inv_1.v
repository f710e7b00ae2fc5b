// inv_1: inverter (review stand-in until the cell's own model lands)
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
