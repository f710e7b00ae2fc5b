// dbfa_12cell: dual-bit full adder in 12 cells
// Figure 4 of "A Standard Cell Based Synchronous Dual-Bit Adder with Embedded Carry Look-Ahead",
// the gate-level realisation of its section 3, is missing from the paper's text copy.
// This netlist is rebuilt from equations (3) to (5) of that section with sky130_fd_sc_hd cells.
// It is dbfa_13cell with one XOR3 in place of the two XOR2 of SUM0.
`timescale 1ns / 1ps
module dbfa_12cell (
    input  A1,
    input  A0,
    input  B1,
    input  B0,
    input  CIN,
    output COUT,
    output SUM1,
    output SUM0
);
    wire generate0, propagate0, generate1, propagate1;
    wire group_generate, group_propagate;
    wire half_sum1, carry1, carry1_n;

    // bit terms
    sky130_fd_sc_hd__and2_1 bit0_and (.X(generate0), .A(A0), .B(B0));
    sky130_fd_sc_hd__or2_1 bit0_or (.X(propagate0), .A(A0), .B(B0));
    sky130_fd_sc_hd__and2_1 bit1_and (.X(generate1), .A(A1), .B(B1));
    sky130_fd_sc_hd__or2_1 bit1_or (.X(propagate1), .A(A1), .B(B1));

    // equation (3)
    sky130_fd_sc_hd__and2_1 group_and (.X(group_propagate), .A(propagate1), .B(propagate0));
    sky130_fd_sc_hd__a21o_1 group_a21o (.X(group_generate), .A1(generate0), .A2(propagate1), .B1(generate1));
    sky130_fd_sc_hd__a21o_1 carry_a21o (.X(COUT), .A1(CIN), .A2(group_propagate), .B1(group_generate));

    // equation (4)
    sky130_fd_sc_hd__xor2_1 sum1_xor (.X(half_sum1), .A(A1), .B(B1));
    sky130_fd_sc_hd__o21ai_1 carry1_o21ai (.Y(carry1_n), .A1(CIN), .A2(generate0), .B1(propagate0));
    sky130_fd_sc_hd__a21o_1 carry1_a21o (.X(carry1), .A1(CIN), .A2(propagate0), .B1(generate0));
    sky130_fd_sc_hd__mux2_1 sum1_mux (.X(SUM1), .A0(carry1), .A1(carry1_n), .S(half_sum1));

    // equation (5)
    sky130_fd_sc_hd__xor3_1 sum0_xor (.X(SUM0), .A(A0), .B(B0), .C(CIN));
endmodule
