// ==============================================================================
// squedge_logic.sv   Squedge controller, clocked by the reference
// ==============================================================================
`timescale 1ns/1ps

module squedge_logic #(
    parameter int GEAR_RESTART = 2
) (
    input  logic        ref_in,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic        locked,
    output logic        cal_fail,
    input  logic        tdc_q,
    input  logic        divq,
    output logic [3:0]  band,
    output logic [8:0]  dac,
    output logic [3:0]  dtc_coarse,
    output logic [6:0]  dtc_fine,
    output logic        swap,
    output logic [2:0]  mc,
    output logic        inj_en,
    output logic        skip_n,
    output logic [5:0]  trim,
    output logic        en
);

    localparam logic [9:0] START       = 10'd4;    // updates after hold before injection
    localparam logic [2:0] WAIT        = 3'd0;
    localparam logic [2:0] ACQUIRE     = 3'd2;
    localparam logic [2:0] TRACK       = 3'd3;
    localparam logic [2:0] CALIBRATE   = 3'd4;
    localparam logic [3:0] READY_SHIFT = 4'd5;     // g's gear shift that lets the second lock stage start

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------
    // squedge_core holds an identical pair, so both release at the same edge
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(negedge ref_in or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // ------------------------------------------------------------------------
    // Register block
    // ------------------------------------------------------------------------
    logic              enable;
    logic              use_presets;
    logic              calibrate;
    logic              gear_hold;
    logic [19:0]       fcw;
    logic              fcw_write;
    logic [19:0]       fcw_written;
    logic [15:0]       slope;
    logic [8:0]        preset_dac;
    logic [3:0]        preset_band;
    logic [15:0]       wait_length;
    logic [7:0]        sign_window;
    logic [7:0]        changes;
    logic [7:0]        count_window;
    logic [8:0]        search_offset;
    logic [3:0]        search_shift;
    logic [7:0]        d0;
    logic [6:0]        r;
    logic [14:0]       r_level;
    logic              write_gain;
    logic              write_offset;
    logic              write_dtc;
    logic [3:0]        g_step;
    logic [3:0]        o_step;
    logic [15:0]       timeout;
    logic [9:0]        restart;
    logic [7:0]        skip_period;
    logic [1:0]        trim_shift;
    logic [3:0]        walk_period;
    logic [5:0]        trim_preset;
    logic [7:0]        trim_feed;
    logic [2:0]        state;
    logic [1:0]        failures;
    logic [9:0]        g;
    logic signed [7:0] o;

    registers registers (
        .clk           (ref_in),
        .rst_n         (reset_n),
        .addr          (reg_addr),
        .wdata         (reg_wdata),
        .we            (reg_we),
        .rdata         (reg_rdata),
        .state         (state),
        .locked        (locked),
        .cal_fail      (cal_fail),
        .failures      (failures),
        .band          (band),
        .dac           (dac),
        .g             (g),
        .o             (o),
        .r             (r),
        .enable        (enable),
        .use_presets   (use_presets),
        .calibrate     (calibrate),
        .gear_hold     (gear_hold),
        .fcw           (fcw),
        .fcw_write     (fcw_write),
        .fcw_written   (fcw_written),
        .slope         (slope),
        .preset_dac    (preset_dac),
        .preset_band   (preset_band),
        .wait_length   (wait_length),
        .sign_window   (sign_window),
        .changes       (changes),
        .count_window  (count_window),
        .search_offset (search_offset),
        .search_shift  (search_shift),
        .d0            (d0),
        .write_gain    (write_gain),
        .write_offset  (write_offset),
        .write_dtc     (write_dtc),
        .g_step        (g_step),
        .o_step        (o_step),
        .timeout       (timeout),
        .restart       (restart),
        .skip_period   (skip_period),
        .trim_shift    (trim_shift),
        .walk_period   (walk_period),
        .trim_preset   (trim_preset),
        .trim_feed     (trim_feed)
    );

    // ------------------------------------------------------------------------
    // Sequencer and band search
    // ------------------------------------------------------------------------
    logic       hold;
    logic       walking;
    logic       retry;
    logic       renew;
    logic       search_run;
    logic       search_fixed;
    logic [3:0] search_band_first;
    logic       search_active;
    logic       search_done;
    logic [3:0] search_band;
    logic [8:0] search_code;
    logic [3:0] start_band;
    logic [8:0] start_code;

    sequencer sequencer (
        .clk               (ref_in),
        .rst_n             (reset_n),
        .enable            (enable),
        .use_presets       (use_presets),
        .calibrate         (calibrate),
        .fractional        (fcw[15:0] != 16'd0),
        .wait_length       (wait_length),
        .timeout           (timeout),
        .fcw_write         (fcw_write),
        .fcw_step          ($signed({1'b0, fcw_written}) - $signed({1'b0, fcw})),
        .slope             (slope),
        .sign_window       (sign_window),
        .count_window      (count_window),
        .preset_band       (preset_band),
        .preset_dac        (preset_dac),
        .search_done       (search_done),
        .search_band       (search_band),
        .search_code       (search_code),
        .locked            (locked),
        .walking           (walking),
        .inj_en            (inj_en),
        .dac               (dac),
        .cal_fail          (cal_fail),
        .state             (state),
        .en                (en),
        .hold              (hold),
        .retry             (retry),
        .renew             (renew),
        .failures          (failures),
        .search_run        (search_run),
        .search_fixed      (search_fixed),
        .search_band_first (search_band_first),
        .band              (start_band),
        .code              (start_code)
    );

    band_search band_search (
        .clk        (ref_in),
        .rst_n      (reset_n),
        .run        (search_run),
        .fixed      (search_fixed),
        .first_band (search_band_first),
        .fcw        (fcw),
        .offset     (search_offset),
        .shift      (search_shift),
        .divq       (divq),
        .band       (search_band),
        .code       (search_code),
        .active     (search_active),
        .done       (search_done)
    );

    // ------------------------------------------------------------------------
    // Loop engine
    // ------------------------------------------------------------------------
    // The core holds injection off (mc at 16) while the sequencer waits or
    // searches, and shows the codes it is given on band and dac.
    logic        corr_sign;
    logic        s_applied;
    logic [15:0] u_applied;
    logic        borrowed_applied;
    logic        sign_skipped;
    logic        last_gear;
    logic        count_good;
    logic        trim_fail;
    logic [3:0]  g_shift;
    logic        calibration_ready;

    // On a calibrated fractional word the second lock stage waits for g's
    // gear, unless the calibration has failed
    assign calibration_ready = !(calibrate && fcw[15:0] != 16'd0) || cal_fail
                            || g_shift <= READY_SHIFT;

    squedge_core #(.GEAR_RESTART(GEAR_RESTART)) core (
        .clk              (ref_in),
        .rst_n            (rst_n),
        .tdc_q            (tdc_q),
        .divq             (divq),
        .alt              (1'b0),
        .fcw              (fcw),
        .fcw_alt          (fcw),
        .band_preset      (search_active ? search_band : start_band),
        .dac_preset       (search_active ? search_code : start_code),
        .dac_preset_alt   (start_code),
        .g                (g),
        .o                (o),
        .d0               (d0),
        .r_level          (r_level),
        .sign_window      (sign_window),
        .changes          (changes),
        .count_window     (count_window),
        .start            (START),
        .restart          (restart),
        .hold             (hold),
        .retry            (retry),
        .renew            (renew),
        .gear_hold        (gear_hold),
        .skip_period      (skip_period),
        .trim_preset      (trim_preset),
        .trim_shift       (trim_shift),
        .walk_period      (walk_period),
        .trim_feed        (trim_feed),
        .trim_hold        (cal_fail),
        .ready            (calibration_ready),
        .dac              (dac),
        .band             (band),
        .dtc_coarse       (dtc_coarse),
        .dtc_fine         (dtc_fine),
        .swap             (swap),
        .mc               (mc),
        .inj_en           (inj_en),
        .locked           (locked),
        .walking          (walking),
        .trim             (trim),
        .skip_n           (skip_n),
        .trim_fail        (trim_fail),
        .corr_sign        (corr_sign),
        .s_applied        (s_applied),
        .u_applied        (u_applied),
        .borrowed_applied (borrowed_applied),
        .sign_skipped     (sign_skipped),
        .last_gear        (last_gear),
        .count_good       (count_good)
    );

    // ------------------------------------------------------------------------
    // Calibration
    // ------------------------------------------------------------------------
    // The LMS runs in acquisition as well as after lock, from the filter's
    // last gear on with the ring's count right, so that the signs it reads
    // come from a ring held by the injection.
    logic calibration_run;
    logic captured;

    assign captured        = (last_gear && count_good) || locked;
    assign calibration_run = calibrate && fcw[15:0] != 16'd0 && inj_en && captured
                          && (state == ACQUIRE || state == TRACK || state == CALIBRATE);

    lms_calibration lms_calibration (
        .clk          (ref_in),
        .rst_n        (reset_n),
        .run          (calibration_run),
        .sign         (corr_sign),
        .swapped      (s_applied),
        .residue      (u_applied),
        .borrowed     (borrowed_applied),
        .g_step       (g_step),
        .o_step       (o_step),
        .gear_reset   (state == WAIT || fcw_write),
        .write_gain   (write_gain),
        .write_offset (write_offset),
        .write_dtc    (write_dtc),
        .wdata        (reg_wdata),
        .clear_fail   (fcw_write || write_gain || write_offset || write_dtc),
        .skipped      (sign_skipped),
        .trim_fail    (trim_fail),
        .g            (g),
        .o            (o),
        .r            (r),
        .r_level      (r_level),
        .g_shift      (g_shift),
        .cal_fail     (cal_fail)
    );

endmodule
