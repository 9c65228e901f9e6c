// ==============================================================================
// tb_core.sv   start sequence and lock against a sign plant
// ==============================================================================
`timescale 1ns/1ps

module tb_core;

    localparam int PRESET = 200;
    localparam int TARGET = 212;

    logic              clk = 1'b1;
    logic              rst_n = 1'b1;
    logic              tdc_q = 1'b0;
    logic              divq = 1'b0;
    logic [19:0]       fcw = 20'd737280;
    logic [3:0]        band_preset = 4'd5;
    logic [8:0]        dac_preset = 9'(PRESET);
    logic [9:0]        g = 10'd450;
    logic signed [7:0] o = 8'sd0;
    logic [7:0]        d0 = 8'd64;
    logic [6:0]        r = 7'd110;
    logic [7:0]        window = 8'd16;
    logic [7:0]        changes = 8'd4;
    logic [9:0]        start = 10'd4;
    logic [8:0]        dac;
    logic [3:0]        band;
    logic [3:0]        dtc_coarse;
    logic [6:0]        dtc_fine;
    logic              swap;
    logic [2:0]        mc;
    logic              inj_en;
    logic              locked;
    logic              corr_sign;
    logic              s_applied;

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
    int update = 0;
    int start_update = -1;
    int lock_update = -1;
    int half_code;
    int level_before;

    initial begin
        #0.5 rst_n = 1'b0;
        #0.5;
        expect_true("preset dac in reset", -1, dac == PRESET);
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
            expect_true("ratio 11 or 12", update, mc == 3'd2 || mc == 3'd3);
            half_code = dtc_coarse * 110 + dtc_fine;
            expect_true("DTC word", update, half_code == 64 || half_code == 289);

            if (start_update < 0) begin
                expect_true("dac held at preset", update, dac == PRESET);
                if (inj_en)
                    start_update = update;
                continue;
            end

            expect_true("s_applied", update, s_applied == applied_swap);
            expect_true("corr_sign", update, corr_sign == early);

            if (locked && lock_update < 0)
                lock_update = update;

            if (lock_update >= 0 && update > lock_update) begin
                expect_true("tracking step", update,
                            dut.tracking_filter.level - level_before == 1
                         || level_before - dut.tracking_filter.level == 1);
                expect_true("dac near target", update, dac >= TARGET - 1 && dac <= TARGET + 2);
            end else if (update > start_update) begin
                expect_true("acquisition step", update,
                            dut.tracking_filter.level - level_before == 32
                         || level_before - dut.tracking_filter.level == 32);
                if (update >= start_update + TARGET - PRESET + 1)
                    expect_true("dac at target", update, dac == TARGET || dac == TARGET + 1);
            end
        end

        expect_true("injection after start cycles", start_update, start_update == 3);
        // Three updates of hold-off, then the first window of 16
        expect_true("lock at the first window", lock_update, lock_update == start_update + 19);

        $display("tb_core divq phase %0d: %0d checks, %0d errors, injection at update %0d, lock at update %0d",
                 divq_phase, checks, errors, start_update, lock_update);
        if (errors != 0)
            $fatal(1, "tb_core failed");
        $finish;
    end

endmodule
