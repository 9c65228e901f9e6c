// ==============================================================================
// tb_requantizer.sv   requantizer against an exact reference sequence
// ==============================================================================
`timescale 1ns/1ps

module tb_requantizer;

    localparam int FIELDS   = 7;
    localparam int MAX_ROWS = 512;

    // Case file: one header row (FCW, g, o, d0, R, cycles, rerun), then one
    // row a reference edge k with H[k], s[k], u[k], M[k+1], coarse[k],
    // fine[k] and b[k]: cycles rows from reset, then rerun rows from the
    // end of a clear of two updates. The dither runs on through the clear,
    // so the rerun rows differ from the first ones.
    logic [31:0] table_words [0:FIELDS * (MAX_ROWS + 1) - 1];
    string       case_file;

    logic              clk = 1'b1;
    logic              rst_n = 1'b0;
    logic [19:0]       fcw;
    logic [9:0]        g;
    logic signed [7:0] o;
    logic [7:0]        d0;
    logic [6:0]        r;
    logic              clear = 1'b0;
    logic              search = 1'b0;
    logic [3:0]        dtc_coarse;
    logic [6:0]        dtc_fine;
    logic              swap;
    logic [15:0]       residue;
    logic [2:0]        mc;
    logic              borrowed;

    requantizer dut (.*);

    always #12.5 clk = ~clk;

    int checks = 0;
    int errors = 0;

    task automatic expect_equal(string name, int n, int actual, int expected);
        checks++;
        if (actual !== expected) begin
            errors++;
            if (errors <= 10)
                $display("edge %0d: %s = %0d, expected %0d", n, name, actual, expected);
        end
    endtask

    int cycles;
    int rerun;
    int row;
    int h;
    int ratio;
    int s_last;

    initial begin
        if (!$value$plusargs("case=%s", case_file))
            $fatal(1, "no +case=FILE given");
        for (int i = 0; i < $size(table_words); i++)
            table_words[i] = 'x;
        $readmemh(case_file, table_words);
        for (int i = 0; i < FIELDS; i++)
            if ($isunknown(table_words[i]))
                $fatal(1, "header of %s is missing or garbled", case_file);

        fcw    = table_words[0][19:0];
        g      = table_words[1][9:0];
        o      = table_words[2][7:0];
        d0     = table_words[3][7:0];
        r      = table_words[4][6:0];
        cycles = table_words[5];
        rerun  = table_words[6];
        if (cycles < 1 || rerun < 1 || cycles + rerun > MAX_ROWS)
            $fatal(1, "bad row counts %0d and %0d in %s", cycles, rerun, case_file);
        for (int i = FIELDS; i < FIELDS * (cycles + rerun + 1); i++)
            if ($isunknown(table_words[i]))
                $fatal(1, "%s ends before %0d rows", case_file, cycles + rerun);

        // Reset state
        @(negedge clk);
        #1;
        expect_equal("reset mc", -1, mc, 7);
        expect_equal("reset swap", -1, swap, 0);
        expect_equal("reset coarse", -1, dtc_coarse, 0);
        expect_equal("reset fine", -1, dtc_fine, 0);
        expect_equal("reset borrowed", -1, borrowed, 0);
        #4 rst_n = 1'b1;

        // One update a reference period
        run_table(0, cycles);

        // A clear holds every register but the dither at its reset value,
        // and the sequence starts again from edge 0 at the first update
        // after it
        clear = 1'b1;
        repeat (2) begin
            @(negedge clk);
            #1;
            expect_equal("clear mc", -1, mc, 7);
            expect_equal("clear swap", -1, swap, 0);
            expect_equal("clear u", -1, residue, 0);
            expect_equal("clear coarse", -1, dtc_coarse, 0);
            expect_equal("clear fine", -1, dtc_fine, 0);
            expect_equal("clear borrowed", -1, borrowed, 0);
        end
        clear = 1'b0;
        run_table(cycles, rerun);

        // Band search forces ratio 16
        search = 1'b1;
        repeat (3) begin
            @(negedge clk);
            #1;
            expect_equal("search mc", -1, mc, 7);
        end

        $display("tb_requantizer %s: %0d checks, %0d errors", case_file, checks, errors);
        if (errors != 0)
            $fatal(1, "tb_requantizer failed");
        $finish;
    end

    // Rows first onwards of the case file, one update each, from edge 0
    // after a reset or a clear
    task automatic run_table(int first, int rows);
        h = 0;
        s_last = 0;
        ratio = 0;
        for (int n = 0; n < rows; n++) begin
            @(negedge clk);
            #1;
            row = FIELDS * (first + n + 1);
            if (n > 0)
                h = h + 2 * ratio - s_last + swap;
            expect_equal("H", n, h, table_words[row]);
            expect_equal("s", n, swap, table_words[row + 1]);
            expect_equal("u", n, residue, table_words[row + 2]);
            expect_equal("M", n + 1, mc + 9, table_words[row + 3]);
            expect_equal("coarse", n, dtc_coarse, table_words[row + 4]);
            expect_equal("fine", n, dtc_fine, table_words[row + 5]);
            expect_equal("borrowed", n, borrowed, table_words[row + 6]);
            ratio = mc + 9;
            s_last = swap;
        end
    endtask

endmodule
