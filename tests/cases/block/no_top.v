// netlist whose module has another name
module adder32_block (CLK, EN_A, EN_B, EN_SUM, A, B, SUM, COUT);
    input CLK;
    input EN_A;
    input EN_B;
    input EN_SUM;
    input [31:0] A;
    input [31:0] B;
    output [31:0] SUM;
    output COUT;
endmodule
