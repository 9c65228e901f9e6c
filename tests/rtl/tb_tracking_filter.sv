// ==============================================================================
// tb_tracking_filter.sv   direction, gear, gains and limits of the integrator
// ==============================================================================
`timescale 1ns/1ps

module tb_tracking_filter;

    // Level steps: one DAC LSB is 32
    localparam int LSB = 32;

    logic        clk = 1'b1;
    logic        rst_n = 1'b0;
    logic        load = 1'b0;
    logic        enable = 1'b0;
    logic        track = 1'b0;
    logic        sign = 1'b0;
    logic        gear_hold = 1'b0;
    logic [8:0]  dac_preset = 9'd100;
    logic [8:0]  dac;
    logic [13:0] level;
    logic        last_gear;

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

    // One update, whose change of level must be exactly delta
    task automatic step(string name, logic new_sign, int delta);
        int previous;
        previous = level;
        update(1, new_sign);
        expect_equal(name, int'(level) - previous, delta);
        expect_equal({name, " dac"}, dac, level / LSB);
    endtask

    task automatic preset(int code);
        dac_preset = 9'(code);
        load = 1'b1;
        update(1, 1'b0);
        load = 1'b0;
        expect_equal("preset dac", dac, code);
        expect_equal("preset level", level, code * LSB + 16);
    endtask

    initial begin
        @(negedge clk);
        #1;
        expect_equal("reset level", level, 0);
        rst_n = 1'b1;

        // --------------------------------------------------------------------
        // Disabled and load
        // --------------------------------------------------------------------
        preset(100);
        update(5, 1'b1);
        expect_equal("disabled dac", dac, 100);
        enable = 1'b1;
        load = 1'b1;
        dac_preset = 9'd50;
        update(1, 1'b1);
        load = 1'b0;
        expect_equal("load over enable", dac, 50);

        // --------------------------------------------------------------------
        // Gear: 8, 4, 2 and 1 LSB, halved at each change of the sign
        // --------------------------------------------------------------------
        enable = 1'b0;
        preset(100);
        enable = 1'b1;
        step("first step 8 LSB", 1'b0, 8 * LSB);
        step("8 LSB up", 1'b0, 8 * LSB);
        step("8 LSB up again", 1'b0, 8 * LSB);
        expect_equal("after three 8 LSB steps", dac, 124);
        step("first change 4 LSB", 1'b1, -4 * LSB);
        step("4 LSB down", 1'b1, -4 * LSB);
        step("second change 2 LSB", 1'b0, 2 * LSB);
        step("2 LSB up", 1'b0, 2 * LSB);
        expect_equal("not yet the last gear", last_gear, 0);
        step("third change 1 LSB", 1'b1, -LSB);
        expect_equal("last gear", last_gear, 1);
        step("1 LSB down", 1'b1, -LSB);
        step("fourth change stays 1 LSB", 1'b0, LSB);
        step("fifth change stays 1 LSB", 1'b1, -LSB);
        expect_equal("after the gear", dac, 118);
        expect_equal("level after the gear", level, 118 * LSB + 16);

        // Gear held at 1 LSB through changes of the sign, and in tracking
        enable = 1'b0;
        preset(150);
        enable = 1'b1;
        gear_hold = 1'b1;
        step("held first step 1 LSB", 1'b0, LSB);
        step("held 1 LSB up", 1'b0, LSB);
        step("held change 1 LSB", 1'b1, -LSB);
        step("held 1 LSB down", 1'b1, -LSB);
        track = 1'b1;
        step("held gear tracks at 1/32 LSB", 1'b0, 1);
        track = 1'b0;
        gear_hold = 1'b0;
        step("released gear at 2 LSB after two changes", 1'b0, 2 * LSB);

        // Disabled updates neither move the level nor count sign changes
        enable = 1'b0;
        preset(200);
        enable = 1'b1;
        step("8 LSB after load", 1'b0, 8 * LSB);
        enable = 1'b0;
        update(1, 1'b1);
        update(1, 1'b0);
        update(1, 1'b1);
        expect_equal("disabled holds level", level, 208 * LSB + 16);
        enable = 1'b1;
        step("no change counted while disabled", 1'b0, 8 * LSB);
        step("change after the gap", 1'b1, -4 * LSB);

        // --------------------------------------------------------------------
        // Tracking, 1/32 LSB a cycle, from the gear at 4 LSB
        // --------------------------------------------------------------------
        track = 1'b1;
        level_check_tracking();

        // The changes of sign while tracking moved the gear on to 1 LSB.
        // Lock lost without a load: acquisition goes on from that gear.
        track = 1'b0;
        step("acquisition after tracking at 1 LSB", 1'b0, LSB);
        step("next change 1 LSB", 1'b1, -LSB);

        // --------------------------------------------------------------------
        // Load restarts the gear, and the sign before the load is forgotten
        // --------------------------------------------------------------------
        load = 1'b1;
        dac_preset = 9'd300;
        update(1, 1'b1);
        load = 1'b0;
        expect_equal("reload dac", dac, 300);
        expect_equal("last gear left at the load", last_gear, 0);
        step("gear restarted at 8 LSB", 1'b0, 8 * LSB);
        step("gear restarted, first change 4 LSB", 1'b1, -4 * LSB);

        // --------------------------------------------------------------------
        // Upper limit
        // --------------------------------------------------------------------
        enable = 1'b0;
        preset(509);
        enable = 1'b1;
        step("upper limit clamp", 1'b0, 14'h3fff - (509 * LSB + 16));
        step("upper limit held", 1'b0, 0);
        expect_equal("upper limit dac", dac, 511);
        expect_equal("upper limit level", level, 14'h3fff);
        step("leaves upper limit at 4 LSB", 1'b1, -4 * LSB);
        step("2 LSB up", 1'b0, 2 * LSB);
        step("2 LSB up to the limit", 1'b0, 2 * LSB);
        expect_equal("upper limit reached exactly", level, 14'h3fff);
        step("upper limit held at 2 LSB", 1'b0, 0);
        track = 1'b1;
        update(3, 1'b0);
        expect_equal("upper limit tracking", level, 14'h3fff);
        update(1, 1'b1);
        expect_equal("leaves upper limit", level, 14'h3ffe);

        // --------------------------------------------------------------------
        // Lower limit
        // --------------------------------------------------------------------
        track = 1'b0;
        enable = 1'b0;
        preset(2);
        enable = 1'b1;
        step("lower limit clamp", 1'b1, -(2 * LSB + 16));
        step("lower limit held", 1'b1, 0);
        expect_equal("lower limit dac", dac, 0);
        expect_equal("lower limit level", level, 0);
        step("leaves lower limit at 4 LSB", 1'b0, 4 * LSB);
        step("2 LSB down", 1'b1, -2 * LSB);
        step("2 LSB down to the limit", 1'b1, -2 * LSB);
        expect_equal("lower limit reached exactly", level, 0);
        step("lower limit held at 2 LSB", 1'b1, 0);
        track = 1'b1;
        update(3, 1'b1);
        expect_equal("lower limit tracking", level, 0);
        update(1, 1'b0);
        expect_equal("leaves lower limit", level, 1);

        // --------------------------------------------------------------------
        // Boost while locked, and none in acquisition
        // --------------------------------------------------------------------
        enable = 1'b0;
        track = 1'b0;
        preset(300);
        enable = 1'b1;
        track = 1'b1;
        boost_check();
        track = 1'b0;
        step("acquisition at 1 LSB after the changes", 1'b0, LSB);
        enable = 1'b0;
        preset(300);
        enable = 1'b1;
        track = 1'b1;
        for (int n = 1; n <= 12; n++)
            step("run before lock falls", 1'b1, n == 12 ? -2 * LSB : -1);
        track = 1'b0;
        step("no boost once unlocked", 1'b1, -8 * LSB);

        // --------------------------------------------------------------------
        // Asynchronous reset, which also restarts the gear
        // --------------------------------------------------------------------
        track = 1'b0;
        #3 rst_n = 1'b0;
        #1;
        expect_equal("asynchronous reset", level, 0);
        #1 rst_n = 1'b1;
        step("8 LSB after reset", 1'b0, 8 * LSB);

        $display("tb_tracking_filter: %0d checks, %0d errors", checks, errors);
        if (errors != 0)
            $fatal(1, "tb_tracking_filter failed");
        $finish;
    end

    // From level 212 LSB + 16 in tracking: 1/32 LSB steps, in runs of at
    // most 11 equal signs to stay clear of the boost
    task automatic level_check_tracking();
        expect_equal("level before tracking", level, 212 * LSB + 16);
        for (int n = 1; n <= 11; n++)
            step("tracking down", 1'b1, -1);
        step("tracking up between runs", 1'b0, 1);
        for (int n = 1; n <= 6; n++)
            step("tracking down again", 1'b1, -1);
        expect_equal("tracking after 18", dac, 212);
        expect_equal("tracking level", level, 212 * LSB);
        step("tracking down 19", 1'b1, -1);
        expect_equal("tracking after 19", dac, 211);
        step("tracking back up", 1'b0, 1);
        expect_equal("tracking back at 212", dac, 212);
        for (int n = 1; n <= 10; n++)
            step("tracking up", 1'b0, 1);
        step("tracking down between runs", 1'b1, -1);
        for (int n = 1; n <= 11; n++)
            step("tracking up again", 1'b0, 1);
        step("tracking down once more", 1'b1, -1);
        for (int n = 1; n <= 11; n++)
            step("tracking up to 30", 1'b0, 1);
        expect_equal("tracking up 30", dac, 212);
        step("tracking down to 29", 1'b1, -1);
        step("tracking up 30 again", 1'b0, 1);
        step("tracking up 31", 1'b0, 1);
        expect_equal("tracking up 31 dac", dac, 212);
        step("tracking up 32", 1'b0, 1);
        expect_equal("tracking up 32 dac", dac, 213);
    endtask

    // Tracking from a fresh preset: 11 equal signs at 1/32 LSB, the twelfth
    // at 2 LSB, then half the step at every change down to 1/32 LSB
    task automatic boost_check();
        int expected;
        for (int n = 1; n <= 11; n++)
            step("before the boost", 1'b1, -1);
        step("twelfth equal sign boosts to 2 LSB", 1'b1, -2 * LSB);
        step("boost holds in the run", 1'b1, -2 * LSB);
        expected = LSB;
        for (int n = 0; n < 6; n++) begin
            step("boost halves at a change", 1'(n % 2 == 0 ? 0 : 1),
                 n % 2 == 0 ? expected : -expected);
            expected /= 2;
        end
        step("back at the tracking step", 1'b1, -1);
        step("tracking step after a change", 1'b0, 1);
    endtask

endmodule
