// dlxtn_1: latch, transparent while GATE_N is low
`timescale 1ns / 1ps
module dlxtn_1 (
    input  D,
    input  GATE_N,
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
        if (!GATE_N)
            Q = D;
endmodule
