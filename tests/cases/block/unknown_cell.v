// netlist with a cell that has no model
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
    icg_1 gate_a (.CLK(CLK), .GATE(EN_A), .GCLK(clock_a));
    nand2_1 stray (.A(EN_A), .B(EN_B), .Y());
endmodule
