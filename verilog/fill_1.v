// fill_1: fill, one site
`timescale 1ns / 1ps
module fill_1 (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR
`endif
);
endmodule
