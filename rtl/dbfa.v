// dbfa: dual-bit full adder equations
// Equations (3) to (5) of section 3 of "A Standard Cell Based Synchronous Dual-Bit Adder with Embedded Carry Look-Ahead"
`timescale 1ns / 1ps
module dbfa (
    input  A1,
    input  A0,
    input  B1,
    input  B0,
    input  CIN,
    output COUT,
    output SUM1,
    output SUM0
);
    // equation (3)
    assign COUT = CIN & (A1 | B1) & (A0 | B0) | A0 & B0 & (A1 | B1) | A1 & B1;

    // equation (4)
    assign SUM1 = (A1 ^ B1) & ~((CIN | A0 & B0) & (A0 | B0))
                | ~(A1 ^ B1) & (CIN & (A0 | B0) | A0 & B0);

    // equation (5)
    assign SUM0 = CIN ^ A0 ^ B0;
endmodule
