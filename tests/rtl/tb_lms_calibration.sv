// ==============================================================================
// tb_lms_calibration.sv   LMS update directions, rail and cal_fail
// ==============================================================================
`timescale 1ns/1ps

// Each line of +cases=FILE holds sign, u[k-1], u[k] (hex), s[k-1], s[k]. The
// bench prints the moves of g and o, in 2^-6 of a code, as "move N DG DO".

module tb_lms_calibration;

    logic              clk = 1'b1;
    logic              rst_n = 1'b0;
    logic              run = 1'b0;
    logic              sign = 1'b0;
    logic              swapped = 1'b0;
    logic [15:0]       residue = '0;
    logic [3:0]        g_step = 4'd4;
    logic [3:0]        o_step = 4'd4;
    logic              write_gain = 1'b0;
    logic              write_offset = 1'b0;
    logic [15:0]       wdata = '0;
    logic              clear_fail = 1'b0;
    logic [9:0]        g;
    logic signed [7:0] o;
    logic              cal_fail;

    lms_calibration dut (.*);

    always #12.5 clk = ~clk;

    int checks = 0;
    int errors = 0;

    task automatic expect_equal(string name, int actual, int expected);
        checks++;
        if (actual !== expected) begin
            errors++;
            $display("%0t: %s = %0d, expected %0d", $time, name, actual, expected);
        end
    endtask

    // Inputs change between updates, just after each falling edge
    task automatic update(int count);
        repeat (count) begin
            @(negedge clk);
            #1;
        end
    endtask

    task automatic write(logic gain, logic [15:0] value);
        write_gain   = gain;
        write_offset = !gain;
        clear_fail   = 1'b1;
        wdata        = value;
        update(1);
        write_gain   = 1'b0;
        write_offset = 1'b0;
        clear_fail   = 1'b0;
    endtask

    string       path;
    int          file;
    int          count;
    int          fields;
    int          index;
    logic [31:0] value[5];
    int          g_before;
    int          o_before;
    int          held_g;
    int          held_o;

    initial begin
        if (!$value$plusargs("cases=%s", path) || !$value$plusargs("count=%d", count))
            $fatal(1, "no +cases file or +count");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "can't open %s", path);

        @(negedge clk);
        #1;
        rst_n = 1'b1;

        // --------------------------------------------------------------------
        // Directions
        // --------------------------------------------------------------------
        for (index = 0; index < count; index++) begin
            fields = $fscanf(file, "%h %h %h %h %h\n",
                             value[0], value[1], value[2], value[3], value[4]);
            if (fields != 5)
                $fatal(1, "%s: case %0d: %0d fields", path, index, fields);
            write(1'b1, 16'd450);
            write(1'b0, 16'd0);

            // the previous injection, then the one under test
            run     = 1'b0;
            residue = value[1][15:0];
            swapped = value[3][0];
            update(1);
            g_before = dut.g_level;
            o_before = dut.o_level;
            run      = 1'b1;
            sign     = value[0][0];
            residue  = value[2][15:0];
            swapped  = value[4][0];
            update(1);
            run = 1'b0;
            $display("move %0d %0d %0d", index, int'(dut.g_level) - g_before,
                     int'(dut.o_level) - o_before);
        end

        // --------------------------------------------------------------------
        // Rail and cal_fail
        // --------------------------------------------------------------------
        // o at its top code with nothing moving: cal_fail rises at the 4096th
        // update on the rail
        write(1'b1, 16'd450);
        write(1'b0, 16'd127);
        residue = 16'h4000;
        swapped = 1'b0;
        update(1);
        run = 1'b1;
        update(4095);
        expect_equal("cal_fail after 4095 updates", cal_fail, 0);
        expect_equal("o on its rail", o, 127);
        update(1);
        expect_equal("cal_fail after 4096 updates", cal_fail, 1);

        // both coefficients hold while s, u and the sign keep moving
        held_g = dut.g_level;
        held_o = dut.o_level;
        repeat (64) begin
            sign    = !sign;
            swapped = !swapped;
            residue = residue + 16'h3333;
            update(1);
        end
        expect_equal("g held", dut.g_level, held_g);
        expect_equal("o held", dut.o_level, held_o);
        expect_equal("cal_fail held", cal_fail, 1);

        // a write clears cal_fail and the calibration moves again
        write(1'b0, 16'd0);
        expect_equal("cal_fail cleared", cal_fail, 0);
        o_before = dut.o_level;
        sign     = 1'b1;
        swapped  = !swapped;
        update(1);
        expect_equal("o moves after the clear", int'(dut.o_level) - o_before,
                     swapped ? -4 : 4);

        // g at its bottom code fails the same way
        write(1'b1, 16'd0);
        residue = 16'h4000;
        update(4096);
        expect_equal("cal_fail from g", cal_fail, 1);

        $display("tb_lms_calibration: %0d checks, %0d errors", checks, errors);
        $finish;
    end

endmodule
