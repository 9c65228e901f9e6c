// ==============================================================================
// tb_tracking_filter.sv   direction, gains and limits of the integrator
// ==============================================================================
`timescale 1ns/1ps

module tb_tracking_filter;

    logic        clk = 1'b1;
    logic        rst_n = 1'b0;
    logic        load = 1'b0;
    logic        enable = 1'b0;
    logic        track = 1'b0;
    logic        sign = 1'b0;
    logic [8:0]  dac_preset = 9'd100;
    logic [8:0]  dac;
    logic [13:0] level;

    tracking_filter dut (.*);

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

    // Inputs change between updates, half a period after each falling edge
    task automatic update(int count, logic new_sign);
        repeat (count) begin
            sign = new_sign;
            @(negedge clk);
            #1;
        end
    endtask

    task automatic preset(int code);
        dac_preset = 9'(code);
        load = 1'b1;
        update(1, 1'b0);
        load = 1'b0;
        expect_equal("preset dac", dac, code);
        expect_equal("preset level", level, code * 32 + 16);
    endtask

    initial begin
        @(negedge clk);
        #1;
        expect_equal("reset level", level, 0);
        rst_n = 1'b1;

        // Disabled and load
        preset(100);
        update(5, 1'b1);
        expect_equal("disabled dac", dac, 100);
        enable = 1'b1;
        load = 1'b1;
        dac_preset = 9'd50;
        update(1, 1'b1);
        load = 1'b0;
        expect_equal("load over enable", dac, 50);

        // Acquisition, one LSB a cycle
        preset(100);
        enable = 1'b1;
        update(5, 1'b0);
        expect_equal("late raises dac", dac, 105);
        update(3, 1'b1);
        expect_equal("early lowers dac", dac, 102);
        expect_equal("acquisition level", level, 102 * 32 + 16);

        // Tracking, 1/32 LSB a cycle
        track = 1'b1;
        update(16, 1'b1);
        expect_equal("tracking after 16", dac, 102);
        expect_equal("tracking level", level, 102 * 32);
        update(1, 1'b1);
        expect_equal("tracking after 17", dac, 101);
        update(1, 1'b0);
        expect_equal("tracking back up", dac, 102);
        update(31, 1'b0);
        expect_equal("tracking up 32", dac, 102);
        update(1, 1'b0);
        expect_equal("tracking up 33", dac, 103);

        // Upper limit
        track = 1'b0;
        enable = 1'b0;
        preset(509);
        enable = 1'b1;
        update(5, 1'b0);
        expect_equal("upper limit dac", dac, 511);
        expect_equal("upper limit level", level, 14'h3fff);
        track = 1'b1;
        update(3, 1'b0);
        expect_equal("upper limit tracking", level, 14'h3fff);
        update(1, 1'b1);
        expect_equal("leaves upper limit", level, 14'h3ffe);

        // Lower limit
        track = 1'b0;
        enable = 1'b0;
        preset(2);
        enable = 1'b1;
        update(5, 1'b1);
        expect_equal("lower limit dac", dac, 0);
        expect_equal("lower limit level", level, 0);
        track = 1'b1;
        update(3, 1'b1);
        expect_equal("lower limit tracking", level, 0);
        update(1, 1'b0);
        expect_equal("leaves lower limit", level, 1);

        // Asynchronous reset
        #3 rst_n = 1'b0;
        #1;
        expect_equal("asynchronous reset", level, 0);

        $display("tb_tracking_filter: %0d checks, %0d errors", checks, errors);
        if (errors != 0)
            $fatal(1, "tb_tracking_filter failed");
        $finish;
    end

endmodule
