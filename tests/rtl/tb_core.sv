// ==============================================================================
// tb_core.sv   start sequence, gear and lock against a sign plant
// ==============================================================================
`timescale 1ns/1ps

module tb_core;

    localparam int PRESET = 200;
    localparam int TARGET = 212;
    localparam int OTHER_PRESET = 300;
    localparam logic [19:0] FCW = 20'd737280;      // 11.25
    localparam logic [19:0] OTHER_FCW = 20'd720896; // 11

    logic              clk = 1'b1;
    logic              rst_n = 1'b1;
    logic              tdc_q = 1'b0;
    logic              divq = 1'b0;
    logic              alt = 1'b0;
    logic [19:0]       fcw = FCW;
    logic [19:0]       fcw_alt = OTHER_FCW;
    logic [3:0]        band_preset = 4'd5;
    logic [8:0]        dac_preset = 9'(PRESET);
    logic [8:0]        dac_preset_alt = 9'(OTHER_PRESET);
    logic [9:0]        g = 10'd450;
    logic signed [7:0] o = 8'sd0;
    logic [7:0]        d0 = 8'd64;
    logic [14:0]       r_level = {7'd110, 8'd0};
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

    squedge_core dut (.*);

    always #12.5 clk = ~clk;

    int checks = 0;
    int errors = 0;

    task automatic expect_true(string name, int update, bit condition);
        checks++;
        if (!condition) begin
            errors++;
            if (errors <= 20)
                $display("update %0d: %s failed (dac %0d, inj_en %0d, locked %0d)",
                         update, name, dac, inj_en, locked);
        end
    endtask

    // ------------------------------------------------------------------------
    // Plant
    // ------------------------------------------------------------------------
    // The ring edge comes early when the DAC code is above TARGET. The TDC
    // sees that sign inverted on swapped injections. The divider is reset by
    // the first injection after inj_en, and divq then toggles on every second
    // terminal count, starting with the first or the second (+divq_phase=1).
    logic applied_swap;
    bit   early;
    bit   divider_running = 0;
    int   injections = 0;
    int   free_periods = 0;
    int   divq_phase = 0;

    initial
        void'($value$plusargs("divq_phase=%d", divq_phase));

    always @(posedge clk) begin
        applied_swap = swap;
        early        = dac > TARGET;
        if (inj_en && !divider_running) begin
            divider_running = 1;
            injections      = 0;
        end else
            injections++;
        free_periods++;
        #3;
        tdc_q = early ^ applied_swap;
        if (divider_running ? injections >= 1 && (injections + divq_phase) % 2 == 0
                            : free_periods % 3 == 0)
            divq = ~divq;
    end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // With +alt=1 the point under test is the second one: alt is high from
    // reset on, and fcw and dac_preset hold the other, unused point. The
    // start sequence must then run on the second point as it does on the
    // first. The synchroniser takes two updates, so the dac shows the preset
    // of the first point in reset and at updates 0 and 1.
    //
    // The requantizer is held cleared while injection is off, and steps from
    // edge 0 at the update at which inj_en rises. At FCW 11.25 the edges k =
    // 0 to 3 give s = 0, 1, 1, 0, u = 0, 1/2, 0, 1/2 and M[k+1] = 11, 11, 12, 11.
    //
    // The filter's gear is modelled here: 8 LSB a cycle, halved at each
    // change of the corrected sign down to 1 LSB, 2^-5 LSB once locked.
    localparam logic [3:0]  S_REF = 4'b0110;             // s[k] is bit k
    localparam logic [15:0] M_REF = 16'hbcbb;            // M[k+1] is nibble k

    int update = 0;
    int start_update = -1;
    int lock_update = -1;
    int half_code;
    int level_before;
    int step_expected;
    int gear = 0;
    int last_sign = -1;
    int run = 0;
    int boost = 0;
    bit changed;
    int use_alt = 0;
    int start_value = 4;
    int start_expected;
    int k;

    initial begin
        void'($value$plusargs("alt=%d", use_alt));
        void'($value$plusargs("start=%d", start_value));
        start = 10'(start_value);
        // inj_en rises at update start - 1, but not before update 2, when the
        // synchroniser first holds alt, nor at the update that takes the
        // second point (update 2)
        start_expected = start_value - 1;
        if (start_expected < (use_alt != 0 ? 3 : 2))
            start_expected = use_alt != 0 ? 3 : 2;
        if (use_alt != 0) begin
            fcw            = OTHER_FCW;
            dac_preset     = 9'(OTHER_PRESET);
            fcw_alt        = FCW;
            dac_preset_alt = 9'(PRESET);
        end
        #0.5 rst_n = 1'b0;
        alt = 1'(use_alt);
        #0.5;
        expect_true("first preset dac in reset", -1, dac == dac_preset);
        expect_true("preset band in reset", -1, band == 5);
        repeat (3) @(negedge clk);
        #5 rst_n = 1'b1;

        // Two edges of reset synchroniser, then one update a period
        repeat (2) @(negedge clk);
        #1;
        expect_true("injection off in reset", -1, !inj_en);
        for (update = 0; update < 120; update++) begin
            level_before = dut.tracking_filter.level;
            @(negedge clk);
            #1;
            expect_true("band preset", update, band == 5);

            if (start_update < 0) begin
                if (update < 2)
                    expect_true("dac at the first preset", update, dac == dac_preset);
                else
                    expect_true("dac held at preset", update, dac == PRESET);
                if (inj_en)
                    start_update = update;
                else begin
                    expect_true("requantizer cleared: mc", update, mc == 3'd7);
                    expect_true("requantizer cleared: swap", update, swap == 1'b0);
                    expect_true("requantizer cleared: DTC", update,
                                dtc_coarse == 4'd0 && dtc_fine == 7'd0);
                    continue;
                end
            end

            // Requantizer from edge 0 at the update at which inj_en rises
            k = update - start_update;
            half_code = dtc_coarse * 110 + dtc_fine;
            expect_true("swap sequence", update, swap == S_REF[k % 4]);
            expect_true("ratio sequence", update, mc + 9 == M_REF[4 * (k % 4) +: 4]);
            expect_true("DTC word", update, half_code == (k % 2 == 1 ? 289 : 64));
            if (update == start_update) begin
                expect_true("preset at injection start", update, dac == PRESET);
                continue;
            end

            expect_true("s_applied", update, s_applied == applied_swap);
            expect_true("corr_sign", update, corr_sign == early);

            // Expected step of this update, from the gear before it, and
            // once locked from the boost after 12 equal signs
            changed = last_sign >= 0 && int'(corr_sign) != last_sign;
            if (changed && gear < 3)
                gear++;
            last_sign = corr_sign;
            if (lock_update >= 0) begin
                run = changed ? 1 : run < 12 ? run + 1 : 12;
                if (run == 12)
                    boost = 6;
                else if (changed && boost > 0)
                    boost--;
                step_expected = 1 << boost;
            end else
                step_expected = 256 >> gear;
            expect_true("filter step", update,
                        corr_sign ? level_before - dut.tracking_filter.level == step_expected
                                  : dut.tracking_filter.level - level_before == step_expected);

            if (locked && lock_update < 0)
                lock_update = update;

            // 208, 216, 212, 214, 213 and then 212 or 213, and once locked
            // within the boost's first step of 2 LSB
            if (lock_update >= 0 && update > lock_update)
                expect_true("dac near target", update, dac >= TARGET - 2 && dac <= TARGET + 3);
            else if (update >= start_update + 5)
                expect_true("dac at target", update, dac == TARGET || dac == TARGET + 1);
        end

        expect_true("injection after start cycles", start_update, start_update == start_expected);
        // Three updates of hold-off, then the first window of 16
        expect_true("lock at the first window", lock_update, lock_update == start_update + 19);

        $display("tb_core divq phase %0d alt %0d start %0d: %0d checks, %0d errors, injection at update %0d, lock at update %0d",
                 divq_phase, use_alt, start_value, checks, errors, start_update, lock_update);
        if (errors != 0)
            $fatal(1, "tb_core failed");
        $finish;
    end

endmodule
