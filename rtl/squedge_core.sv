// ==============================================================================
// squedge_core.sv   loop logic clocked by the reference
// ==============================================================================
`timescale 1ns/1ps

module squedge_core #(
    parameter int GEAR_RESTART = 2
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              tdc_q,
    input  logic              divq,
    input  logic              alt,
    input  logic [19:0]       fcw,
    input  logic [19:0]       fcw_alt,
    input  logic [3:0]        band_preset,
    input  logic [8:0]        dac_preset,
    input  logic [8:0]        dac_preset_alt,
    input  logic [9:0]        g,
    input  logic signed [7:0] o,
    input  logic [7:0]        d0,
    input  logic [14:0]       r_level,
    input  logic [7:0]        sign_window,
    input  logic [7:0]        changes,
    input  logic [7:0]        count_window,
    input  logic [9:0]        start,
    input  logic [9:0]        restart,
    input  logic              hold = 1'b0,
    input  logic              retry = 1'b0,
    input  logic              renew = 1'b0,
    input  logic              gear_hold = 1'b0,
    input  logic [7:0]        skip_period = 8'd0,
    input  logic [5:0]        trim_preset = 6'd32,
    input  logic [1:0]        trim_shift = 2'd0,
    input  logic [3:0]        walk_period = 4'd4,
    input  logic [7:0]        trim_feed = 8'd0,
    input  logic              trim_hold = 1'b0,
    input  logic              ready = 1'b1,
    output logic [8:0]        dac,
    output logic [3:0]        band,
    output logic [3:0]        dtc_coarse,
    output logic [6:0]        dtc_fine,
    output logic              swap,
    output logic [2:0]        mc,
    output logic              inj_en,
    output logic              locked,
    output logic              walking,
    output logic [5:0]        trim,
    output logic              skip_n,
    output logic              trim_fail,
    output logic              corr_sign,
    output logic              s_applied,
    output logic [15:0]       u_applied,
    output logic              borrowed_applied,
    output logic              sign_skipped,
    output logic              last_gear,
    output logic              count_good
);

    // clk is ref_in itself. Every register updates on its falling edge, in
    // the middle of the reference period, while the DTC line is idle.

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // ------------------------------------------------------------------------
    // Operating point
    // ------------------------------------------------------------------------
    // alt comes from outside the reference domain, so it passes two flops
    // before anything uses it. point is the operating point in use: 0 takes
    // fcw and dac_preset, 1 takes fcw_alt and dac_preset_alt. It follows the
    // synchronised alt at every update, and an update at which they differ
    // is a change.
    logic [1:0]  alt_sync;
    logic        alt_synced;
    logic        point;
    logic        change;
    logic [19:0] fcw_used;
    logic [8:0]  preset_used;

    assign alt_synced  = alt_sync[1];
    assign change      = alt_synced != point;
    assign fcw_used    = point ? fcw_alt : fcw;
    assign preset_used = point ? dac_preset_alt : dac_preset;

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            alt_sync <= 2'b00;
            point    <= 1'b0;
        end else begin
            alt_sync <= {alt_sync[0], alt};
            point    <= alt_synced;
        end
    end

    // ------------------------------------------------------------------------
    // Start and restart sequence
    // ------------------------------------------------------------------------
    // After reset injection stays off for a start sequence, while wait_count
    // runs up to start. A change of point while injection is on, or during a
    // restart wait, turns injection off and waits again, for restart updates
    // (at least one). A change during the start sequence only moves the
    // point, so the start sequence keeps its length and uses the point that
    // alt selects: it lasts at least until update 2, the first at which the
    // synchroniser holds alt, and inj_en never rises at an update that
    // changes the point.
    //
    // hold keeps injection off and forgets any carried code, so the start
    // after it takes the preset. retry acts as a change that keeps the point:
    // injection off for restart updates and the tracked code carried over.
    // So does displaced, the lock detector's finding that the ring is outside
    // capture, in acquisition as well, because a ring that beats against the
    // injection gives signs that no gear can follow, while a new first
    // injection meets it afresh. renew also turns injection off for restart
    // updates but starts from the preset, which then holds the code carried
    // to a new word.
    logic       displaced;
    logic       turn;
    logic [9:0] wait_count;
    logic       restarting;
    logic [9:0] wait_length;
    logic       wait_done;
    logic       inj_next;

    assign wait_length = restarting ? restart : start;
    assign wait_done   = {1'b0, wait_count} + 11'd1 >= {1'b0, wait_length}
                      && (restarting || wait_count >= 10'd2);

    assign turn = change || retry || displaced || renew;

    always_comb begin
        if (hold || turn)
            inj_next = 1'b0;
        else if (!inj_en)
            inj_next = wait_done;
        else
            inj_next = 1'b1;
    end

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            wait_count <= '0;
            restarting <= 1'b0;
            inj_en     <= 1'b0;
        end else if (hold) begin
            wait_count <= '0;
            restarting <= 1'b0;
            inj_en     <= 1'b0;
        end else begin
            inj_en <= inj_next;
            if (turn && (inj_en || restarting)) begin
                wait_count <= '0;
                restarting <= 1'b1;
            end else if (!inj_en)
                wait_count <= wait_count + 10'd1;
        end
    end

    // ------------------------------------------------------------------------
    // Code carried over a change of point
    // ------------------------------------------------------------------------
    // A change after the loop has tracked carries its code over, moved by the
    // difference of the two presets, since that difference comes from the
    // measured DAC gain while the code under injection can lie well off the
    // free-running estimate. Only the start after reset takes a preset as it
    // is.
    //
    // The carried code lies only a few LSB off, so the gear restarts at
    // GEAR_RESTART LSB a cycle (8, 4, 2 or 1) instead of 8, which would walk
    // past the lock code and back. A ring found outside capture can lie far
    // off, so its restart takes the full gear again (recapture) from a code
    // moved RECAPTURE_STEP towards the side that the terminal count gave.
    localparam logic [1:0] RESTART_GEAR = GEAR_RESTART >= 8 ? 2'd0
                                        : GEAR_RESTART >= 4 ? 2'd1
                                        : GEAR_RESTART >= 2 ? 2'd2
                                        :                     2'd3;

    logic [8:0]         filter_dac;
    logic [8:0]         carried;
    logic               carrying;
    logic               recapture;
    logic [8:0]         preset_next;
    localparam logic signed [10:0] RECAPTURE_STEP = 11'sd16;

    logic               fast;
    logic signed [10:0] recaptured;
    logic signed [10:0] moved;
    logic [8:0]         start_code;

    assign preset_next = alt_synced ? dac_preset_alt : dac_preset;
    assign recaptured  = !displaced ? 11'sd0 : fast ? -RECAPTURE_STEP : RECAPTURE_STEP;
    assign moved       = $signed({2'b00, inj_en ? filter_dac : carried})
                       + $signed({2'b00, preset_next}) - $signed({2'b00, preset_used})
                       + recaptured;
    assign start_code  = carrying ? carried : preset_used;

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            carried   <= '0;
            carrying  <= 1'b0;
            recapture <= 1'b0;
        end else if (hold || renew) begin
            carrying <= 1'b0;
        end else if (turn && (inj_en || carrying)) begin
            carrying  <= 1'b1;
            recapture <= displaced;
            if (moved < 11'sd0)
                carried <= '0;
            else if (moved > 11'sd511)
                carried <= 9'd511;
            else
                carried <= moved[8:0];
        end
    end

    // ------------------------------------------------------------------------
    // Requantizer
    // ------------------------------------------------------------------------
    logic [15:0] residue;
    logic        borrowed_split;
    logic        reading;

    // Held cleared at every update that leaves injection off, so the update
    // at which inj_en rises is its first step from u = 0, s = 0. The first
    // injection then takes u[0], s[0] and d[0], and mc holds M[1] for the
    // count after it. An integer word keeps u = s = 0 from there on.
    requantizer requantizer (
        .clk        (clk),
        .rst_n      (reset_n),
        .clear      (!inj_next),
        .fcw        (fcw_used),
        .g          (g),
        .o          (o),
        .d0         (d0),
        .r_level    (r_level),
        .search     (1'b0),
        .dtc_coarse (dtc_coarse),
        .dtc_fine   (dtc_fine),
        .swap       (swap),
        .residue    (residue),
        .mc         (mc),
        .borrowed   (borrowed_split)
    );

    // ------------------------------------------------------------------------
    // Corrected sign
    // ------------------------------------------------------------------------
    // tdc_q comes from the injection of this period, which used the swap bit
    // that the outputs still hold at this edge. The same edge moves swap on to
    // the next injection, so the XOR must take the value before the update.
    logic        corrected;

    assign corrected = tdc_q ^ swap;

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            corr_sign        <= 1'b0;
            s_applied        <= 1'b0;
            u_applied        <= '0;
            borrowed_applied <= 1'b0;
            sign_skipped     <= 1'b0;
        end else begin
            corr_sign        <= corrected;
            s_applied        <= swap;
            u_applied        <= residue;
            borrowed_applied <= borrowed_split;
            sign_skipped     <= reading;
        end
    end

    // ------------------------------------------------------------------------
    // Time-offset compensation
    // ------------------------------------------------------------------------
    // It runs while locked, and before that in the second lock stage
    // (checking), which needs both skip periods above 0. The stage's walk
    // (walking) moves the trim whole codes, and the locked step follows it.
    // The trim takes its preset whenever the filter takes its preset code,
    // so a retry keeps the trim that lock had reached. The decision after a
    // skip moves the trim alone: the filter adds only the trim's feed at that
    // update, and the lock detector leaves its sign history as it was. A
    // second stage that ends with the trim held at a rail fails the trim
    // (rail_lock) as it locks.
    logic signed [9:0] feed_level;
    logic              two_stage;
    logic              railed;
    logic              rail_lock;
    logic              rail_fail;
    logic              checking;
    logic              walked;

    assign two_stage = skip_period != 8'd0 && walk_period != 4'd0;
    assign trim_fail = rail_fail || rail_lock;
    assign walking   = checking && !walked;

    offset_compensation offset_compensation (
        .clk         (clk),
        .rst_n       (reset_n),
        .run         ((locked || checking) && inj_en && skip_period != 8'd0),
        .checking    (checking),
        .whole       (walking),
        .load        (!inj_en && !carrying),
        .hold        (trim_hold),
        .sign        (corrected),
        .period      (skip_period),
        .walk_period (walk_period),
        .preset      (trim_preset),
        .step_shift  (trim_shift),
        .feed        (trim_feed),
        .trim        (trim),
        .skip_n      (skip_n),
        .reading     (reading),
        .feed_level  (feed_level),
        .fail        (rail_fail),
        .railed      (railed)
    );

    // ------------------------------------------------------------------------
    // Tracking filter and lock detector
    // ------------------------------------------------------------------------
    // Both start with the first sample after inj_en rises, which is the first
    // injection that the divider counts from. The filter holds the start
    // code while injection is off, which also restarts its gear. The lock
    // detector is cleared from the update that turns injection off, so
    // locked falls together with inj_en. ready holds the second lock stage
    // back while the calibration is still in its first gears.
    tracking_filter tracking_filter (
        .clk        (clk),
        .rst_n      (reset_n),
        .load       (!inj_en),
        .enable     (inj_en),
        .track      (locked),
        .sign       (corrected),
        .dac_preset (start_code),
        .first_gear (carrying && !recapture ? RESTART_GEAR : 2'd0),
        .gear_hold  (gear_hold),
        .pause      (reading),
        .feed       (feed_level),
        .dac        (filter_dac),
        .level      (),
        .last_gear  (last_gear)
    );

    lock_detector lock_detector (
        .clk          (clk),
        .rst_n        (reset_n),
        .run          (inj_en && inj_next),
        .pause        (reading),
        .sign         (corrected),
        .divq         (divq),
        .sign_window  (sign_window),
        .changes      (changes),
        .count_window (count_window),
        .check        (two_stage),
        .hold         (trim_hold),
        .railed       (railed),
        .ready        (ready),
        .dac          (filter_dac),
        .locked       (locked),
        .checking     (checking),
        .walked       (walked),
        .rail_lock    (rail_lock),
        .displaced    (displaced),
        .fast         (fast),
        .count_good   (count_good)
    );

    // ------------------------------------------------------------------------
    // Codes to the analog blocks
    // ------------------------------------------------------------------------
    // The presets reach the ring from reset on, not only from the first
    // update, so that a transistor run starts on its preset codes.
    assign band = band_preset;
    assign dac  = inj_en ? filter_dac : start_code;

endmodule
