// icg_1: clock gate, GATE latched while CLK is low
`timescale 1ns / 1ps
module icg_1 (
    input  CLK,
    input  GATE,
    output GCLK
`ifdef USE_POWER_PINS
    ,
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR
`endif
);
    reg enable;

    always @*
        if (!CLK)
            enable = GATE;

    assign GCLK = CLK & enable;
endmodule
