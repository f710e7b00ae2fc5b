// netlist for the cell counter: comments, attributes, escaped names and an own module
module row_pair (input D, input GATE, output Q);
    wire middle;
    dlxtp_1 first (.D(D), .GATE(GATE), .Q(middle));
    dlxtp_1 second (.D(middle), .GATE(GATE), .Q(Q));
endmodule

module monopitch_adder32 (CLK, EN_A, EN_B, EN_SUM, A, B, SUM, COUT);
    input CLK;
    input EN_A;
    input EN_B;
    input EN_SUM;
    input [31:0] A;
    input [31:0] B;
    output [31:0] SUM;
    output COUT;
    wire clock_a;
    wire carry;
    assign carry = 1'b0;
    // fa_1 commented (.A(A[0]));
    /* dbfa_1 commented (.A1(A[1]));
       dbfa_1 also_commented (.A1(A[1])); */
    icg_1 gate_a (.CLK(CLK), .GATE(EN_A), .GCLK(clock_a));
    (* keep *) icg_1 \gate_b[0] (.CLK(CLK), .GATE(EN_B), .GCLK());
    row_pair pair (.D(A[0]), .GATE(clock_a), .Q());
    fa_1
        adder_0 (.A(A[0]), .B(B[0]), .CIN(carry), .COUT(), .SUM());
    dbfa_1 #(.UNUSED(1)) adder_1 (.A1(A[2]), .A0(A[1]), .B1(B[2]), .B0(B[1]), .CIN(), .COUT(), .SUM1(), .SUM0());
endmodule
