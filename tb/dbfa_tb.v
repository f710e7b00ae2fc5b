// dbfa_tb: adder logic views against the DBFA truth table
`timescale 1ns / 1ps
module dbfa_tb;
    localparam ROWS = 32;
    localparam COLUMNS = 8;
    localparam MODELS = 5;

    reg a1, a0, b1, b0, cin;
    wire [2:0] outputs [0:MODELS - 1];
    reg fa_a, fa_b, fa_cin;
    wire fa_cout, fa_sum;

    reg [COLUMNS - 1:0] table_rows [0:ROWS - 1];
    integer row_lines [0:ROWS - 1];
    integer row_count;
    integer passed [0:MODELS];
    integer failed [0:MODELS];
    string names [0:MODELS];
    string fixture;

    // models
    assign outputs[0] = {a1, a0} + {b1, b0} + cin;
    dbfa_1 library_cell (.A1(a1), .A0(a0), .B1(b1), .B0(b0), .CIN(cin),
                         .COUT(outputs[1][2]), .SUM1(outputs[1][1]), .SUM0(outputs[1][0]));
    dbfa equations (.A1(a1), .A0(a0), .B1(b1), .B0(b0), .CIN(cin),
                    .COUT(outputs[2][2]), .SUM1(outputs[2][1]), .SUM0(outputs[2][0]));
    dbfa_13cell cells13 (.A1(a1), .A0(a0), .B1(b1), .B0(b0), .CIN(cin),
                         .COUT(outputs[3][2]), .SUM1(outputs[3][1]), .SUM0(outputs[3][0]));
    dbfa_12cell cells12 (.A1(a1), .A0(a0), .B1(b1), .B0(b0), .CIN(cin),
                         .COUT(outputs[4][2]), .SUM1(outputs[4][1]), .SUM0(outputs[4][0]));
    fa_1 full_adder (.A(fa_a), .B(fa_b), .CIN(fa_cin), .COUT(fa_cout), .SUM(fa_sum));

    function automatic bit is_space(input byte character);
        return character == " " || character == "\t" || character == "\n" || character == "\r";
    endfunction

    // read the fixture
    task automatic read_fixture;
        integer file, code, number, index, fields;
        string line;
        reg [COLUMNS - 1:0] bits;
        reg [ROWS - 1:0] seen;
        byte character;
        bit comment, blank;
        begin
            if (!$value$plusargs("fixture=%s", fixture))
                $fatal(1, "dbfa_tb: no +fixture=PATH given");
            file = $fopen(fixture, "r");
            if (file == 0)
                $fatal(1, "dbfa_tb: cannot open fixture %0s", fixture);
            row_count = 0;
            number = 0;
            seen = 0;
            while (!$feof(file)) begin
                code = $fgets(line, file);
                if (code > 0) begin
                    number = number + 1;
                    while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"))
                        line = line.substr(0, line.len() - 2);

                    // split the line into single-bit fields
                    fields = 0;
                    comment = 0;
                    blank = 1;
                    for (index = 0; index < line.len() && !comment; index = index + 1) begin
                        character = line[index];
                        if (blank && character == "#") begin
                            comment = 1;
                        end else if (!is_space(character)) begin
                            if ((character != "0" && character != "1") || fields == COLUMNS
                                    || (index > 0 && !is_space(line[index - 1])))
                                $fatal(1, "dbfa_tb: %0s line %0d is not a row of %0d bits: %0s",
                                       fixture, number, COLUMNS, line);
                            bits = {bits[COLUMNS - 2:0], character == "1"};
                            fields = fields + 1;
                            blank = 0;
                        end
                    end

                    // keep a complete row
                    if (!comment && !blank) begin
                        if (fields != COLUMNS)
                            $fatal(1, "dbfa_tb: %0s line %0d holds %0d bits, not %0d",
                                   fixture, number, fields, COLUMNS);
                        if (row_count == ROWS)
                            $fatal(1, "dbfa_tb: %0s holds more than %0d rows", fixture, ROWS);
                        if (seen[bits[7:3]])
                            $fatal(1, "dbfa_tb: %0s line %0d repeats inputs %05b", fixture, number, bits[7:3]);
                        seen[bits[7:3]] = 1;
                        table_rows[row_count] = bits;
                        row_lines[row_count] = number;
                        row_count = row_count + 1;
                    end
                end
            end
            $fclose(file);
            if (row_count != ROWS)
                $fatal(1, "dbfa_tb: %0s holds %0d rows, needs %0d", fixture, row_count, ROWS);
            $display("fixture %0s: %0d rows", fixture, row_count);
        end
    endtask

    integer row, model, total_passed, total_failed;
    reg [1:0] fa_expected;

    initial begin
        names[0] = "bench a+b+cin";
        names[1] = "dbfa_1";
        names[2] = "dbfa";
        names[3] = "dbfa_13cell";
        names[4] = "dbfa_12cell";
        names[5] = "fa_1";
        for (model = 0; model <= MODELS; model = model + 1) begin
            passed[model] = 0;
            failed[model] = 0;
        end

        read_fixture;

        // check every row on every dual-bit model
        for (row = 0; row < ROWS; row = row + 1) begin
            {a1, a0, b1, b0, cin} = table_rows[row][7:3];
            #1;
            for (model = 0; model < MODELS; model = model + 1) begin
                if (outputs[model] === table_rows[row][2:0]) begin
                    passed[model] = passed[model] + 1;
                end else begin
                    failed[model] = failed[model] + 1;
                    $display("%0s: line %0d, a1 a0 b1 b0 cin = %b %b %b %b %b: cout sum1 sum0 = %b %b %b, table %b %b %b",
                             names[model], row_lines[row], a1, a0, b1, b0, cin,
                             outputs[model][2], outputs[model][1], outputs[model][0],
                             table_rows[row][2], table_rows[row][1], table_rows[row][0]);
                end
            end
        end

        // check the single-bit adder
        for (row = 0; row < 8; row = row + 1) begin
            {fa_a, fa_b, fa_cin} = row;
            fa_expected = fa_a + fa_b + fa_cin;
            #1;
            if ({fa_cout, fa_sum} === fa_expected) begin
                passed[MODELS] = passed[MODELS] + 1;
            end else begin
                failed[MODELS] = failed[MODELS] + 1;
                $display("fa_1: a b cin = %b %b %b: cout sum = %b %b, expected %b %b",
                         fa_a, fa_b, fa_cin, fa_cout, fa_sum, fa_expected[1], fa_expected[0]);
            end
        end

        // report
        total_passed = 0;
        total_failed = 0;
        for (model = 0; model <= MODELS; model = model + 1) begin
            $display("%0s: %0d of %0d rows pass", names[model], passed[model], passed[model] + failed[model]);
            total_passed = total_passed + passed[model];
            total_failed = total_failed + failed[model];
        end
        $display("%0d passed, %0d failed", total_passed, total_failed);
        if (total_failed != 0)
            $fatal(1, "dbfa_tb: %0d rows failed", total_failed);
        $finish;
    end
endmodule
