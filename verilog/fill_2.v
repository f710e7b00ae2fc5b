// fill_2: fill, two sites
`timescale 1ns / 1ps
module fill_2 (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR
`endif
);
endmodule
