// tie: constant outputs (review stand-in until the cell's own model lands)
`timescale 1ns / 1ps
module tie (
    output HI,
    output LO
`ifdef USE_POWER_PINS
    ,
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR
`endif
);
    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule
