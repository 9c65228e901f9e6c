// ==============================================================================
// tb_gear_restart.sv   first gear after a carried operating point
// ==============================================================================
`timescale 1ns/1ps

module tb_gear_restart;

    parameter int GEAR_RESTART = 2;

    // Integer mode at both points. The loop locks near TARGET, and the
    // carried code, moved by the preset difference of 100, lands near 312.5,
    // 7 LSB above OTHER_TARGET as in the transistor loop.
    localparam int PRESET       = 200;
    localparam int TARGET       = 212;
    localparam int OTHER_PRESET = 300;
    localparam int OTHER_TARGET = 305;
    localparam int SWITCH       = 80;

    logic              clk = 1'b1;
    logic              rst_n = 1'b1;
    logic              tdc_q = 1'b0;
    logic              divq = 1'b0;
    logic              alt = 1'b0;
    logic [19:0]       fcw = 20'd720896;
    logic [19:0]       fcw_alt = 20'd720896;
    logic [3:0]        band_preset = 4'd5;
    logic [8:0]        dac_preset = 9'(PRESET);
    logic [8:0]        dac_preset_alt = 9'(OTHER_PRESET);
    logic [9:0]        g = 10'd450;
    logic signed [7:0] o = 8'sd0;
    logic [7:0]        d0 = 8'd64;
    logic [6:0]        r = 7'd110;
    logic [7:0]        sign_window = 8'd16;
    logic [7:0]        changes = 8'd4;
    logic [7:0]        count_window = 8'd16;
    logic [9:0]        start = 10'd4;
    logic [9:0]        restart = 10'd2;
    logic [8:0]        dac;
    logic [3:0]        band;
    logic [3:0]        dtc_coarse;
    logic [6:0]        dtc_fine;
    logic              swap;
    logic [2:0]        mc;
    logic              inj_en;
    logic              locked;
    logic              walking;
    logic              corr_sign;
    logic              s_applied;
    logic [15:0]       u_applied;
    logic [5:0]        trim;
    logic              skip_n;
    logic              trim_fail;
    logic              borrowed_applied;
    logic              sign_skipped;
    logic              last_gear;
    logic              count_good;

    squedge_core #(.GEAR_RESTART(GEAR_RESTART)) dut (.*);

    always #12.5 clk = ~clk;

    int checks = 0;
    int errors = 0;

    task automatic expect_true(string name, int update, bit condition);
        checks++;
        if (!condition) begin
            errors++;
            if (errors <= 20)
                $display("update %0d: %s failed (dac %0d, level %0d)",
                         update, name, dac, dut.tracking_filter.level);
        end
    endtask

    // ------------------------------------------------------------------------
    // Plant
    // ------------------------------------------------------------------------
    // The ring edge comes early above the lock code of the point in use.
    // divq toggles at every second injection after the divider reset.
    int injections = 0;

    always @(posedge clk) begin
        #3;
        tdc_q = dac > (dut.point ? OTHER_TARGET : TARGET);
        if (!inj_en)
            injections = 0;
        else begin
            injections++;
            if (injections % 2 == 0)
                divq = ~divq;
        end
    end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    int update;
    int level_before;
    int step;
    int steps = 0;
    int first_step = 0;
    int largest_step = 0;
    int lowest = 511;
    bit second_run = 0;
    bit first_run_step = 0;

    initial begin
        #0.5 rst_n = 1'b0;
        repeat (3) @(negedge clk);
        #5 rst_n = 1'b1;
        repeat (2) @(negedge clk);

        for (update = 0; update < 200; update++) begin
            level_before = dut.tracking_filter.level;
            if (update == SWITCH)
                alt = 1'b1;
            @(negedge clk);
            #1;
            step = dut.tracking_filter.level - level_before;
            if (step < 0)
                step = -step;

            // Start from reset: the gear begins at 8 LSB whatever the restart
            if (!second_run && inj_en && step != 0 && !first_run_step) begin
                first_run_step = 1;
                expect_true("first step from reset is 8 LSB", update, step == 256);
            end
            if (update == SWITCH - 1)
                expect_true("locked before the switch", update, locked);
            if (update > SWITCH && !inj_en)
                second_run = 1;

            // Acquisition after the switch until lock
            if (second_run && inj_en && !locked && step != 0) begin
                if (steps == 0)
                    first_step = step;
                steps++;
                if (step > largest_step)
                    largest_step = step;
                if (dac < lowest)
                    lowest = dac;
            end
        end

        expect_true("second run seen", update, second_run && steps > 0);
        expect_true("first step after the switch", update, first_step == 32 * GEAR_RESTART);
        expect_true("no step above the first", update, largest_step == 32 * GEAR_RESTART);
        expect_true("relocked", update, locked);
        expect_true("settled at the lock code", update,
                    dac >= OTHER_TARGET - 1 && dac <= OTHER_TARGET + 2);
        if (GEAR_RESTART <= 2)
            expect_true("no overshoot past 2 LSB", update, lowest >= OTHER_TARGET - 2);

        $display("tb_gear_restart %0d: first step %0d, lowest code %0d: %0d checks, %0d errors",
                 GEAR_RESTART, first_step, lowest, checks, errors);
        if (errors != 0)
            $fatal(1, "tb_gear_restart failed");
        $finish;
    end

endmodule
