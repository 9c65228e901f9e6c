// ==============================================================================
// tb_lms_calibration.sv   LMS update directions, gear, rail and cal_fail
// ==============================================================================
`timescale 1ns/1ps

// Each line of +cases=FILE holds sign, u[k-1], u[k] (hex), s[k-1], s[k],
// b[k-1] and b[k]. The bench prints the moves of g, o and R, in 2^-6 of a
// code, as "move N DG DO DR", with the steps of the gear at which R starts to
// move (g's shift 5).

module tb_lms_calibration;

    localparam int GAIN   = 0;
    localparam int OFFSET = 1;
    localparam int DTC    = 2;

    logic              clk = 1'b1;
    logic              rst_n = 1'b0;
    logic              run = 1'b0;
    logic              sign = 1'b0;
    logic              swapped = 1'b0;
    logic [15:0]       residue = '0;
    logic              borrowed = 1'b0;
    logic [3:0]        g_step = 4'd4;
    logic [3:0]        o_step = 4'd4;
    logic              gear_reset = 1'b0;
    logic              write_gain = 1'b0;
    logic              write_offset = 1'b0;
    logic              write_dtc = 1'b0;
    logic [15:0]       wdata = '0;
    logic              clear_fail = 1'b0;
    logic              skipped = 1'b0;
    logic [9:0]        g;
    logic signed [7:0] o;
    logic [6:0]        r;
    logic [14:0]       r_level;
    logic [3:0]        g_shift;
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

    task automatic write(int register, logic [15:0] value);
        write_gain   = register == GAIN;
        write_offset = register == OFFSET;
        write_dtc    = register == DTC;
        clear_fail   = 1'b1;
        wdata        = value;
        update(1);
        write_gain   = 1'b0;
        write_offset = 1'b0;
        write_dtc    = 1'b0;
        clear_fail   = 1'b0;
    endtask

    // One update at which u steps between 0x4000 and 0xc000, one dead zone,
    // with the sign that moves g up or down
    task automatic g_move(logic up);
        if (residue == 16'hc000) begin
            residue = 16'h4000;
            sign    = up;
        end else begin
            residue = 16'hc000;
            sign    = !up;
        end
        update(1);
    endtask

    // One update that moves g up by its step when running
    task automatic g_step_now(output int step);
        int level;
        level = dut.g_level;
        g_move(1'b1);
        step = int'(dut.g_level) - level;
    endtask

    // Updates that move g down and up in turn
    task automatic alternate(int count);
        for (int k = 1; k <= count; k++)
            g_move(k % 2 == 0);
    endtask

    string       path;
    int          file;
    int          count;
    int          fields;
    int          index;
    logic [31:0] value[7];
    int          g_before;
    int          o_before;
    int          r_before;
    int          held_g;
    int          held_o;
    int          step;

    initial begin
        if (!$value$plusargs("cases=%s", path) || !$value$plusargs("count=%d", count))
            $fatal(1, "no +cases file or +count");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "can't open %s", path);

        @(negedge clk);
        #1;
        expect_equal("g after reset", g, 496);
        expect_equal("R after reset", r, 88);
        rst_n = 1'b1;

        // --------------------------------------------------------------------
        // Directions
        // --------------------------------------------------------------------
        // Four reversals of g take the gear to g's shift 5 and o's shift 0
        run = 1'b1;
        alternate(5);
        run = 1'b0;
        expect_equal("shifts at the start of the directions",
                     g_shift * 256 + dut.o_shift * 16 + dut.r_shift, 5 * 256 + 0 * 16 + 6);

        for (index = 0; index < count; index++) begin
            fields = $fscanf(file, "%h %h %h %h %h %h %h\n", value[0], value[1], value[2],
                             value[3], value[4], value[5], value[6]);
            if (fields != 7)
                $fatal(1, "%s: case %0d: %0d fields", path, index, fields);
            write(GAIN, 16'd496);
            write(OFFSET, 16'd0);
            write(DTC, 16'd88 << 8);

            // the previous injection, then the one under test
            run      = 1'b0;
            residue  = value[1][15:0];
            swapped  = value[3][0];
            borrowed = value[5][0];
            update(1);
            g_before = dut.g_level;
            o_before = dut.o_level;
            r_before = dut.r_level;
            run      = 1'b1;
            sign     = value[0][0];
            residue  = value[2][15:0];
            swapped  = value[4][0];
            borrowed = value[6][0];
            update(1);
            run = 1'b0;
            $display("move %0d %0d %0d %0d", index, int'(dut.g_level) - g_before,
                     int'(dut.o_level) - o_before, int'(dut.r_level) - r_before);
        end

        // --------------------------------------------------------------------
        // Gear
        // --------------------------------------------------------------------
        // Each reversal of g's moves drops the steps of g and o by one down to
        // g's shift 5 and starts g's block again. Below that, a block of 16
        // moves of g up and down halves them, one that keeps moving one way
        // doubles them, and one whose net is exactly a quarter of its moves
        // holds them. R keeps its step while b stays put. gear_reset starts them
        // again.
        swapped    = 1'b0;
        borrowed   = 1'b0;
        residue    = 16'hc000;
        gear_reset = 1'b1;
        update(1);
        gear_reset = 1'b0;
        write(GAIN, 16'd496);
        run = 1'b1;
        g_step_now(step);
        expect_equal("g step after the gear reset", step, 4 << 9);
        g_step_now(step);
        expect_equal("g step while g keeps its way", step, 4 << 9);
        g_move(1'b0);
        g_step_now(step);
        expect_equal("g step after a reversal", step, 4 << 8);
        alternate(2);
        expect_equal("shifts after four reversals",
                     g_shift * 256 + dut.o_shift * 16 + dut.r_shift, 5 * 256 + 0 * 16 + 6);
        g_step_now(step);
        expect_equal("g step at shift 5", step, 4 << 5);
        alternate(15);
        g_step_now(step);
        expect_equal("g step after a block without a trend", step, 4 << 4);
        for (int k = 1; k < 16; k++)
            g_step_now(step);
        g_step_now(step);
        expect_equal("g step after a block of steady moves", step, 4 << 5);

        // 10 moves up and 6 down leave 4 net, which hold the gear
        for (int k = 1; k < 16; k++)
            g_move(k > 6);
        g_step_now(step);
        expect_equal("g step after 4 net moves", step, 4 << 5);

        // 9 up and 7 down leave 2, which halve it
        for (int k = 1; k < 16; k++)
            g_move(k > 7);
        g_step_now(step);
        expect_equal("g step after 2 net moves", step, 4 << 4);
        expect_equal("o stays at its last shift, R holds", dut.o_shift * 16 + dut.r_shift,
                     0 * 16 + 6);

        // Skipped decisions and stopped updates are left out of the block
        skipped = 1'b1;
        alternate(20);
        skipped = 1'b0;
        run = 1'b0;
        alternate(20);
        run = 1'b1;
        alternate(14);
        g_step_now(step);
        expect_equal("g step at the end of the block", step, 4 << 4);
        g_step_now(step);
        expect_equal("g step after the block", step, 4 << 3);
        run        = 1'b0;
        gear_reset = 1'b1;
        update(1);
        gear_reset = 1'b0;
        run        = 1'b1;
        g_step_now(step);
        expect_equal("g step after a second gear reset", step, 4 << 9);

        // R holds while g's shift lies above 5 at a change of u of 1/8, and
        // moves where u stays put
        r_before = dut.r_level;
        for (int k = 0; k < 8; k++) begin
            residue  = residue ^ 16'h2000;
            borrowed = !borrowed;
            sign     = !borrowed;
            update(1);
        end
        expect_equal("R held in g's first gears", dut.r_level, r_before);
        borrowed = !borrowed;
        sign     = !borrowed;
        update(1);
        expect_equal("R moves in g's first gears where u stays put", dut.r_level,
                     r_before + (1 << 6));

        // R moving up and down with b halves R's step alone after 16 of its
        // moves, and R moving one way holds it
        alternate(4);
        for (int k = 0; k < 16; k++) begin
            borrowed = !borrowed;
            sign     = k % 4 < 2 ? borrowed : !borrowed;
            update(1);
        end
        expect_equal("shifts after a block of R up and down",
                     g_shift * 256 + dut.o_shift * 16 + dut.r_shift, 5 * 256 + 0 * 16 + 5);
        for (int k = 0; k < 16; k++) begin
            borrowed = !borrowed;
            sign     = !borrowed;
            update(1);
        end
        expect_equal("R step after a block of steady R moves", dut.r_shift, 5);

        // R holds at a change of u of a quarter or more
        r_before = dut.r_level;
        residue  = residue + 16'h4000;
        borrowed = !borrowed;
        sign     = !borrowed;
        update(1);
        expect_equal("R held at a change of u of a quarter", dut.r_level, r_before);

        // g held at its top by a steady push up, with one move down in eight:
        // the moves held at the rail don't count, so the gear halves below
        // shift 5 after 16 moves
        write(GAIN, 16'd1023);
        write(DTC, 16'd88 << 8);
        run        = 1'b0;
        residue    = 16'hc000;
        gear_reset = 1'b1;
        update(1);
        gear_reset = 1'b0;
        run        = 1'b1;
        for (int k = 0; k < 80; k++)
            g_move(k % 8 != 0);
        expect_equal("g and o after a block pinned at the top", g_shift * 16 + dut.o_shift,
                     4 * 16 + 0);
        expect_equal("g at the top", g, 1023);
        run = 1'b0;

        // --------------------------------------------------------------------
        // R
        // --------------------------------------------------------------------
        // Held within 64 and 127 codes, and written below 64 it comes back
        // to 64 at its first move
        write(DTC, 16'd127 << 8);
        run = 1'b1;
        repeat (4) begin
            borrowed = !borrowed;
            sign     = !borrowed;
            update(1);
        end
        expect_equal("R up to its top", dut.r_level, 127 * 256 + 255);
        borrowed = !borrowed;
        sign     = !borrowed;
        update(1);
        expect_equal("R stays at its top", dut.r_level, 127 * 256 + 255);
        run = 1'b0;
        write(DTC, 16'd20 << 8 | 16'd64);
        expect_equal("R written below 64", r, 20);
        run  = 1'b1;
        borrowed = !borrowed;
        sign     = borrowed;
        update(1);
        expect_equal("R back at 64 after a move down", dut.r_level, 64 * 256);
        run = 1'b0;

        // --------------------------------------------------------------------
        // Rail and cal_fail
        // --------------------------------------------------------------------
        // o at its top code with nothing moving: cal_fail rises at the 4096th
        // update on the rail
        write(GAIN, 16'd450);
        write(DTC, 16'd88 << 8);
        write(OFFSET, 16'd127);
        residue  = 16'h4000;
        swapped  = 1'b0;
        borrowed = 1'b0;
        update(1);
        run = 1'b1;
        update(4095);
        expect_equal("cal_fail after 4095 updates", cal_fail, 0);
        expect_equal("o on its rail", o, 127);
        update(1);
        expect_equal("cal_fail after 4096 updates", cal_fail, 1);

        // every coefficient holds while s, u, b and the sign keep moving
        held_g   = dut.g_level;
        held_o   = dut.o_level;
        r_before = dut.r_level;
        repeat (64) begin
            sign     = !sign;
            swapped  = !swapped;
            borrowed = !borrowed;
            residue  = residue + 16'h3333;
            update(1);
        end
        expect_equal("g held", dut.g_level, held_g);
        expect_equal("o held", dut.o_level, held_o);
        expect_equal("R held", dut.r_level, r_before);
        expect_equal("cal_fail held", cal_fail, 1);

        // a write clears cal_fail and the calibration moves again, at the
        // steps it had before the rail, because blocks in which nothing moves
        // hold the gear
        write(OFFSET, 16'd0);
        expect_equal("cal_fail cleared", cal_fail, 0);
        o_before = dut.o_level;
        sign     = 1'b1;
        swapped  = !swapped;
        update(1);
        expect_equal("o moves after the clear", int'(dut.o_level) - o_before,
                     swapped ? -4 : 4);

        // g at its bottom code fails the same way
        write(GAIN, 16'd0);
        residue = 16'h4000;
        update(4096);
        expect_equal("cal_fail from g", cal_fail, 1);

        // and so does R at 64
        write(DTC, 16'd64 << 8);
        expect_equal("cal_fail cleared at the DTC write", cal_fail, 0);
        write(GAIN, 16'd450);
        write(OFFSET, 16'd0);
        update(4095);
        expect_equal("cal_fail after 4095 updates at R 64", cal_fail, 0);
        update(1);
        expect_equal("cal_fail from R", cal_fail, 1);

        $display("tb_lms_calibration: %0d checks, %0d errors", checks, errors);
        $finish;
    end

endmodule
