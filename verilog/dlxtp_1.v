// dlxtp_1: latch, transparent while GATE is high
`timescale 1ns / 1ps
module dlxtp_1 (
    input  D,
    input  GATE,
    output reg Q
`ifdef USE_POWER_PINS
    ,
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR
`endif
);
    always @*
        if (GATE)
            Q = D;
endmodule
