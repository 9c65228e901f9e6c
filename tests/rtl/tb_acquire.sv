// ==============================================================================
// tb_acquire.sv   closed-loop acquisition and operating-point switch
// ==============================================================================
`timescale 1ns/1ps

// squedge_core in a loop with a behavioural plant. The case comes in
// plusargs (tests/cases/rtl_acquire.csv through tests/test_rtl.py):
//
//   +fcw=W +lock=L +preset=P           first operating point, as FCW word,
//                                      the plant's lock code and the preset
//   +fcw_alt=W +lock_alt=L +preset_alt=P   second operating point
//   +switch=N                          alt rises N updates after the first
//                                      lock (0: no switch)
//   +seed=S                            seed of the plant's noise
//
// Each run of injection, after the start and after the switch, must raise
// locked within BOUND updates of the update at which inj_en rises, keep it
// to the end of the run, and end with the DAC code within 2 LSB of the lock
// code. BOUND is the lock detector's hold-off of 3 updates plus two lock
// windows of 16: acquisition may spoil the first window, not the second.

module tb_acquire;

    localparam int WINDOW     = 16;
    localparam int CHANGES    = 4;
    localparam int HOLDOFF    = 3;
    localparam int BOUND      = HOLDOFF + 2 * WINDOW;
    localparam int RUN        = 160;     // updates of each run of injection
    localparam int RESTART    = 3;
    localparam int D0         = 64;
    localparam int R          = 110;
    localparam int PS_PER_LSB = 10;
    localparam int NOISE_PS   = 3;
    localparam int T_REF_PS   = 25000;

    logic              clk = 1'b1;
    logic              rst_n = 1'b1;
    logic              tdc_q = 1'b0;
    logic              divq = 1'b0;
    logic              alt = 1'b0;
    logic [19:0]       fcw = 20'd737280;
    logic [19:0]       fcw_alt = 20'd720896;
    logic [3:0]        band_preset = 4'd8;
    logic [8:0]        dac_preset;
    logic [8:0]        dac_preset_alt;
    logic [9:0]        g = 10'd450;
    logic signed [7:0] o = 8'sd0;
    logic [7:0]        d0 = 8'(D0);
    logic [6:0]        r = 7'(R);
    logic [7:0]        sign_window = 8'(WINDOW);
    logic [7:0]        changes = 8'(CHANGES);
    logic [7:0]        count_window = 8'(WINDOW);
    logic [9:0]        start = 10'd4;
    logic [9:0]        restart = 10'(RESTART);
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

    squedge_core dut (.*);

    always #12.5 clk = ~clk;

    int checks = 0;
    int errors = 0;
    int update = 0;

    task automatic expect_true(string name, bit condition);
        checks++;
        if (!condition) begin
            errors++;
            if (errors <= 20)
                $display("update %0d: %s failed (dac %0d, inj_en %0d, locked %0d, swap %0d, mc %0d)",
                         update, name, dac, inj_en, locked, swap, mc);
        end
    endtask

    // ------------------------------------------------------------------------
    // Plant
    // ------------------------------------------------------------------------
    // What it models, once a reference period at the injection (the rising
    // edge of clk):
    //
    // - The ring's drift over the interval that the injection ends is
    //   (dac - lock) x 10 ps, with dac the code held through the interval,
    //   plus a noise term uniform over -3 to +3 ps from a fixed seed. A code
    //   above the lock code makes the ring fast, so its edge comes early. The
    //   DTC is taken as exact, so the fractional phase leaves no error.
    // - The 1-bit sub-sampling TDC sees that drift modulo the ring period Tv
    //   (25 ns / FCW), wrapped into -Tv/2 to +Tv/2, and reports it inverted on
    //   swapped injections: tdc_q = early XOR swap.
    // - The interval holds M ring edges, M being the ratio that the logic set
    //   for it, while the drift stays within a quarter ring period, the margin
    //   that the divider's counting boundary leaves after the injection. Each
    //   further ring period of drift adds one edge (fast ring) or takes one
    //   away (slow ring).
    // - The divider is reset by the first injection after inj_en rises and
    //   counts M ring edges to each terminal count, so an exact interval gives
    //   one terminal count. Miscounted edges shift its terminal count against
    //   the injections, and each M edges of shift give one terminal count more
    //   or fewer. divq toggles on every second terminal count.
    // - With injection off the ring runs free: the TDC sign is the same
    //   function of the drift, and divq toggles every third period.
    // - The lock code belongs to the operating point that the ring runs at:
    //   the plant takes alt as its point while injection is off.
    int unsigned seed = 1;
    int          lock_code [2];
    logic [19:0] fcw_word [2];
    bit          point = 0;
    int          drift_ps;
    int          period_ps;
    int          wrapped_ps;
    int          extra_edges;
    int          shift_edges;
    int          terminal_counts;
    int          interval_ratio;
    int          free_periods = 0;
    bit          divider_running = 0;
    bit          early;
    logic        applied_swap;

    always @(posedge clk) begin
        applied_swap = swap;
        if (!inj_en)
            point = alt;
        drift_ps   = (int'(dac) - lock_code[point]) * PS_PER_LSB
                   + int'($urandom(seed) % (2 * NOISE_PS + 1)) - NOISE_PS;
        period_ps  = T_REF_PS * 65536 / int'(fcw_word[point]);
        wrapped_ps = drift_ps % period_ps;
        if (2 * wrapped_ps > period_ps)
            wrapped_ps -= period_ps;
        else if (2 * wrapped_ps <= -period_ps)
            wrapped_ps += period_ps;
        early = wrapped_ps > 0;
        extra_edges = (drift_ps >= 0 ? 1 : -1)
                    * (((drift_ps >= 0 ? drift_ps : -drift_ps) + 3 * period_ps / 4) / period_ps);

        if (!inj_en) begin
            divider_running = 0;
            free_periods++;
        end else if (!divider_running) begin
            divider_running = 1;
            shift_edges     = 0;
            terminal_counts = 0;
        end else begin
            terminal_counts++;
            shift_edges += extra_edges;
            if (shift_edges >= interval_ratio) begin
                shift_edges -= interval_ratio;
                terminal_counts++;
            end else if (shift_edges <= -interval_ratio) begin
                shift_edges += interval_ratio;
                terminal_counts--;
            end
        end
        interval_ratio = mc + 9;

        #3;
        tdc_q = early ^ applied_swap;
        if (!divider_running) begin
            if (free_periods % 3 == 0)
                divq = ~divq;
        end else
            divq = 1'((terminal_counts + 1) / 2);
    end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    int  switch_after = 0;
    int  run_start = -1;
    int  lock_update = -1;
    int  switch_update = -1;
    int  carried_code;
    int  off_updates = 0;
    int  code;
    int  first_code;
    bit  last_inj_en = 0;
    bit  last_locked = 0;
    bit  integer_mode;
    int  lock_value;
    int  preset_value;
    int  lock_alt_value;
    int  preset_alt_value;
    int  fcw_value;
    int  fcw_alt_value;

    // One run of injection on the point in use: lock within BOUND, stay
    // locked, and end near the lock code. The run starts at the update at
    // which inj_en rises.
    task automatic check_run(string name, int run_length, int lock_target, bit integer_run);
        run_start = update;
        lock_update = -1;
        first_code = dtc_coarse * R + dtc_fine;
        repeat (run_length) begin
            @(negedge clk);
            #1;
            update++;
            expect_true({name, ": injection stays on"}, inj_en);
            if (locked && lock_update < 0) begin
                lock_update = update;
                $display("%s: lock %0d updates after injection started, dac %0d, lock code %0d",
                         name, lock_update - run_start, dac, lock_target);
            end
            if (lock_update >= 0)
                expect_true({name, ": stays locked"}, locked);
            code = dtc_coarse * R + dtc_fine;
            if (integer_run) begin
                expect_true({name, ": swap stays 0 in integer mode"}, swap == 1'b0);
                expect_true({name, ": DTC code constant in integer mode"}, code == first_code);
                expect_true({name, ": ratio 11 in integer mode"}, mc == 3'd2);
            end
        end
        expect_true({name, ": locked within the bound"},
                    lock_update >= 0 && lock_update - run_start <= BOUND);
        expect_true({name, ": final dac within 2 LSB of the lock code"},
                    int'(dac) >= lock_target - 2 && int'(dac) <= lock_target + 2);
        $display("%s: final dac %0d, lock code %0d", name, dac, lock_target);
    endtask

    initial begin
        if (!$value$plusargs("fcw=%d", fcw_value) || !$value$plusargs("lock=%d", lock_value)
                || !$value$plusargs("preset=%d", preset_value))
            $fatal(1, "+fcw, +lock and +preset are needed");
        fcw_alt_value = fcw_value;
        lock_alt_value = lock_value;
        preset_alt_value = preset_value;
        void'($value$plusargs("fcw_alt=%d", fcw_alt_value));
        void'($value$plusargs("lock_alt=%d", lock_alt_value));
        void'($value$plusargs("preset_alt=%d", preset_alt_value));
        void'($value$plusargs("switch=%d", switch_after));
        void'($value$plusargs("seed=%d", seed));

        fcw            = 20'(fcw_value);
        fcw_alt        = 20'(fcw_alt_value);
        dac_preset     = 9'(preset_value);
        dac_preset_alt = 9'(preset_alt_value);
        fcw_word[0]    = fcw;
        fcw_word[1]    = fcw_alt;
        lock_code[0]   = lock_value;
        lock_code[1]   = lock_alt_value;

        #0.5 rst_n = 1'b0;
        repeat (3) @(negedge clk);
        #5 rst_n = 1'b1;
        repeat (2) @(negedge clk);

        // Start sequence on the first point
        update = -1;
        do begin
            @(negedge clk);
            #1;
            update++;
            expect_true("dac at the preset before injection", dac == dac_preset);
        end while (!inj_en && update < 20);
        expect_true("injection starts", inj_en);
        integer_mode = fcw[15:0] == 16'd0;
        check_run("first point", switch_after > 0 ? BOUND + switch_after : RUN, lock_value,
                  integer_mode);

        if (switch_after > 0) begin
            // alt rises between updates, 7 ns after the rising edge. It is
            // taken at the next falling edge (update a), has passed the
            // synchroniser after update a + 1, and update a + 2 turns
            // injection off.
            expect_true("locked before the switch", locked);
            @(posedge clk);
            #7 alt = 1'b1;
            repeat (2) begin
                @(negedge clk);
                #1;
                update++;
                expect_true("injection on while alt passes the synchroniser", inj_en);
                expect_true("locked while alt passes the synchroniser", locked);
            end
            switch_update = update + 1;
            carried_code = dac + int'(dac_preset_alt) - int'(dac_preset);
            carried_code = carried_code < 0 ? 0 : carried_code > 511 ? 511 : carried_code;
            off_updates = 0;
            do begin
                @(negedge clk);
                #1;
                update++;
                if (!inj_en) begin
                    off_updates++;
                    expect_true("locked falls at the switch", !locked);
                    expect_true("dac carried over by the preset difference",
                                dac == carried_code);
                    expect_true("requantizer cleared: mc", mc == 3'd7);
                    expect_true("requantizer cleared: swap", swap == 1'b0);
                end
            end while (!inj_en && off_updates < 100);
            expect_true("injection off at the update after the synchroniser",
                        off_updates > 0 && update - off_updates == switch_update);
            expect_true("injection off for exactly restart updates", off_updates == RESTART);
            $display("switch: injection off for %0d updates from update %0d", off_updates,
                     switch_update);

            // First update of the new run: u[0] = 0, s[0] = 0, M[1]
            integer_mode = fcw_alt[15:0] == 16'd0;
            if (integer_mode)
                expect_true("DTC code d0 at the restart", dtc_coarse * R + dtc_fine == D0);
            expect_true("swap 0 at the restart", swap == 1'b0);
            check_run("second point", RUN, lock_alt_value, integer_mode);
        end

        $display("tb_acquire: %0d checks, %0d errors", checks, errors);
        if (errors != 0)
            $fatal(1, "tb_acquire failed");
        $finish;
    end

endmodule
