// adder32 with SUM[13] inverted, a deliberate test bug
// The block bench must fail on this copy of the RTL.
`timescale 1ns / 1ps
module adder32_clock_gate (
    input  CLK,
    input  GATE,
    output GCLK
);
    reg enable;

    always @*
        if (!CLK)
            enable <= GATE;

    assign GCLK = CLK & enable;
endmodule

module adder32 (
    input         CLK,
    input         EN_A,
    input         EN_B,
    input         EN_SUM,
    input  [31:0] A,
    input  [31:0] B,
    output [31:0] SUM,
    output        COUT
);
    wire clock_a;
    wire clock_b;
    wire clock_sum;
    reg  [31:0] operand_a;
    reg  [31:0] operand_b;
    reg  [32:0] result;

    // clock gates
    adder32_clock_gate gate_a (.CLK(CLK), .GATE(EN_A), .GCLK(clock_a));
    adder32_clock_gate gate_b (.CLK(CLK), .GATE(EN_B), .GCLK(clock_b));
    adder32_clock_gate gate_sum (.CLK(~CLK), .GATE(EN_SUM), .GCLK(clock_sum));

    // operand banks
    // The latches assign without blocking, so a bank that opens on the rising CLK changes its outputs
    // only after the result bank has closed on the same edge in a simulation without delays.
    always @*
        if (clock_a)
            operand_a <= A;

    always @*
        if (clock_b)
            operand_b <= B;

    // result bank, carry in zero
    always @*
        if (clock_sum)
            result <= {1'b0, operand_a} + {1'b0, operand_b};

    assign {COUT, SUM} = result ^ (33'b1 << 13);
endmodule
