// adder32_tb: generated netlist against the RTL
`timescale 1ns / 1ps
module adder32_tb;
    localparam POINTS = 6;
    localparam CHAIN_PAIRS = 12;
    localparam RANDOM_PAIRS = 2000;
    localparam RANDOM_ENABLE_CYCLES = 500;
    localparam HOLD_CYCLES = 8;
    localparam REPORTED = 10;

    reg clock;
    reg enable_a;
    reg enable_b;
    reg enable_sum;
    reg [31:0] a;
    reg [31:0] b;
    wire [31:0] rtl_sum;
    wire [31:0] netlist_sum;
    wire rtl_cout;
    wire netlist_cout;

    // designs
    adder32 rtl (.CLK(clock), .EN_A(enable_a), .EN_B(enable_b), .EN_SUM(enable_sum),
                 .A(a), .B(b), .SUM(rtl_sum), .COUT(rtl_cout));
    monopitch_adder32 netlist (.CLK(clock), .EN_A(enable_a), .EN_B(enable_b), .EN_SUM(enable_sum),
                               .A(a), .B(b), .SUM(netlist_sum), .COUT(netlist_cout));

    // expected result, from the enables at the clock edges
    // Every input change keeps 1 ns from the clock edges, so the values at the edges are unambiguous.
    reg expected_enable_a;
    reg expected_enable_b;
    reg [31:0] expected_a;
    reg [31:0] expected_b;
    reg [32:0] expected;

    always @(posedge clock) begin
        expected_enable_a = enable_a;
        expected_enable_b = enable_b;
    end

    always @(negedge clock) begin
        if (expected_enable_a)
            expected_a = a;
        if (expected_enable_b)
            expected_b = b;
        if (enable_sum)
            expected = {1'b0, expected_a} + {1'b0, expected_b};
    end

    // stimulus of one cycle at its six change points
    // Points 0 to 2 lie 1, 2.5 and 4 ns after the rising edge, points 3 to 5 as far after the falling edge.
    reg [31:0] a_at [0:POINTS - 1];
    reg [31:0] b_at [0:POINTS - 1];
    reg [2:0] enables_at [0:POINTS - 1];

    integer seed;
    integer cycles;
    integer mismatches;
    integer reported;
    integer section_cycles;
    integer point;
    reg comparing;
    reg cycle_failed;
    reg [8 * 32 - 1:0] section;

    task apply(input integer at);
        begin
            a = a_at[at];
            b = b_at[at];
            {enable_sum, enable_b, enable_a} = enables_at[at];
        end
    endtask

    task check(input high);
        begin
            if (comparing && ({netlist_cout, netlist_sum} !== {rtl_cout, rtl_sum}
                              || {rtl_cout, rtl_sum} !== expected || ^expected === 1'bx)) begin
                cycle_failed = 1;
                if (reported < REPORTED)
                    $display("mismatch at %0.1f ns in %0s, CLK %0s: netlist COUT SUM %b %h, RTL %b %h, expected %b %h",
                             $realtime, section, high ? "high" : "low", netlist_cout, netlist_sum,
                             rtl_cout, rtl_sum, expected[32], expected[31:0]);
                reported = reported + 1;
            end
        end
    endtask

    task cycle;
        begin
            cycle_failed = 0;
            clock = 1;
            #1 apply(0);
            #1.5 apply(1);
            #1.5 apply(2);
            #0.5 check(1);
            #0.5 clock = 0;
            #1 apply(3);
            #1.5 apply(4);
            #1.5 apply(5);
            #0.5 check(0);
            #0.5;
            if (comparing) begin
                cycles = cycles + 1;
                section_cycles = section_cycles + 1;
                if (cycle_failed)
                    mismatches = mismatches + 1;
            end
        end
    endtask

    // one pair for the whole cycle, the next pair set in its low phase
    task step(input [31:0] current_a, input [31:0] current_b, input [31:0] following_a, input [31:0] following_b,
              input [2:0] enables);
        begin
            for (point = 0; point < POINTS; point = point + 1) begin
                a_at[point] = point < 4 ? current_a : following_a;
                b_at[point] = point < 4 ? current_b : following_b;
                enables_at[point] = enables;
            end
            cycle;
        end
    endtask

    // a new pair at every point
    task scatter(input [2:0] enables);
        begin
            for (point = 0; point < POINTS; point = point + 1) begin
                a_at[point] = $random(seed);
                b_at[point] = $random(seed);
                enables_at[point] = enables;
            end
            cycle;
        end
    endtask

    task begin_section(input [8 * 32 - 1:0] name);
        begin
            section = name;
            section_cycles = 0;
            $display("%0s: started at %0.1f ns", section, $realtime);
        end
    endtask

    task end_section;
        begin
            $display("%0s: %0d cycles, %0d mismatches so far", section, section_cycles, mismatches);
        end
    endtask

    reg [31:0] chain_a [0:CHAIN_PAIRS - 1];
    reg [31:0] chain_b [0:CHAIN_PAIRS - 1];
    reg [31:0] next_a;
    reg [31:0] next_b;
    reg [31:0] pair_a;
    reg [31:0] pair_b;
    integer index;
    integer position;
    integer which;
    integer rising;
    integer change;

    initial begin
        seed = 32'h0add3232;
        cycles = 0;
        mismatches = 0;
        reported = 0;
        comparing = 0;

        // load both banks and the result before comparing
        section = "load";
        clock = 0;
        enable_a = 1;
        enable_b = 1;
        enable_sum = 1;
        a = 0;
        b = 0;
        #5;
        step(0, 0, 0, 0, 3'b111);
        step(0, 0, 0, 0, 3'b111);
        comparing = 1;

        // directed pairs, carry out set and clear by turns
        chain_a[0] = 32'hffffffff; chain_b[0] = 32'h00000001;
        chain_a[1] = 32'h55555555; chain_b[1] = 32'haaaaaaaa;
        chain_a[2] = 32'h00000001; chain_b[2] = 32'hffffffff;
        chain_a[3] = 32'haaaaaaaa; chain_b[3] = 32'h55555555;
        chain_a[4] = 32'haaaaaaaa; chain_b[4] = 32'haaaaaaaa;
        chain_a[5] = 32'h55555555; chain_b[5] = 32'h55555555;
        chain_a[6] = 32'h55555556; chain_b[6] = 32'haaaaaaaa;
        chain_a[7] = 32'hfffffffe; chain_b[7] = 32'h00000001;
        chain_a[8] = 32'hffffffff; chain_b[8] = 32'hffffffff;
        chain_a[9] = 32'h7fffffff; chain_b[9] = 32'h00000001;
        chain_a[10] = 32'h80000000; chain_b[10] = 32'h80000000;
        chain_a[11] = 32'h00000000; chain_b[11] = 32'h00000000;
        begin_section("carry chains");
        for (index = 0; index < CHAIN_PAIRS; index = index + 1) begin
            next_a = index + 1 < CHAIN_PAIRS ? chain_a[index + 1] : chain_a[index];
            next_b = index + 1 < CHAIN_PAIRS ? chain_b[index + 1] : chain_b[index];
            step(chain_a[index], chain_b[index], next_a, next_b, 3'b111);
        end

        // carries that start at every bit, then carries that stop at every bit
        for (position = 0; position < 32; position = position + 1) begin
            step(32'hffffffff << position, 32'h1 << position, 32'hffffffff >> (31 - position), 32'h1, 3'b111);
            step(32'hffffffff >> (31 - position), 32'h1, 32'hffffffff << (position + 1), 32'h1 << (position + 1),
                 3'b111);
        end
        end_section;

        // change each enable at each point, rising and falling
        // A preparing cycle holds the old value, so the changing cycle opens with it.
        begin_section("enable changes");
        for (which = 0; which < 3; which = which + 1)
            for (change = 0; change < POINTS; change = change + 1)
                for (rising = 0; rising < 2; rising = rising + 1) begin
                    for (point = 0; point < POINTS; point = point + 1)
                        enables_at[point] = 3'b111 ^ (rising ? 3'b1 << which : 3'b0);
                    scatter(enables_at[0]);
                    for (point = 0; point < POINTS; point = point + 1) begin
                        a_at[point] = $random(seed);
                        b_at[point] = $random(seed);
                        enables_at[point] = 3'b111 ^ ((point < change) == rising ? 3'b1 << which : 3'b0);
                    end
                    cycle;
                    scatter(3'b111 ^ (rising ? 3'b0 : 3'b1 << which));
                end
        end_section;

        // load one operand while the other is held, then hold both, then hold the result
        begin_section("A loaded, B held");
        for (index = 0; index < HOLD_CYCLES; index = index + 1)
            scatter(3'b101);
        end_section;
        begin_section("B loaded, A held");
        for (index = 0; index < HOLD_CYCLES; index = index + 1)
            scatter(3'b110);
        end_section;
        begin_section("both held");
        for (index = 0; index < HOLD_CYCLES; index = index + 1)
            scatter(3'b100);
        end_section;
        begin_section("result held");
        for (index = 0; index < HOLD_CYCLES; index = index + 1)
            scatter(3'b011);
        end_section;

        // random pairs, each set in the low phase before its cycle
        begin_section("random pairs");
        pair_a = $random(seed);
        pair_b = $random(seed);
        for (index = 0; index < RANDOM_PAIRS; index = index + 1) begin
            next_a = pair_a;
            next_b = pair_b;
            if (index + 1 < RANDOM_PAIRS) begin
                next_a = $random(seed);
                next_b = $random(seed);
            end
            step(pair_a, pair_b, next_a, next_b, 3'b111);
            pair_a = next_a;
            pair_b = next_b;
            if ((index + 1) % 500 == 0)
                $display("random pairs: %0d of %0d, %0d mismatches so far", index + 1, RANDOM_PAIRS, mismatches);
        end
        end_section;

        // random enables and operands at every point
        begin_section("random enables");
        for (index = 0; index < RANDOM_ENABLE_CYCLES; index = index + 1) begin
            for (point = 0; point < POINTS; point = point + 1) begin
                a_at[point] = $random(seed);
                b_at[point] = $random(seed);
                enables_at[point] = $random(seed);
            end
            cycle;
        end
        end_section;

        // report
        if (reported > REPORTED)
            $display("%0d further mismatching samples not printed", reported - REPORTED);
        $display("%0d cycles compared, %0d mismatches", cycles, mismatches);
        if (mismatches != 0)
            $fatal(1, "adder32_tb: %0d cycles mismatched", mismatches);
        $finish;
    end
endmodule
