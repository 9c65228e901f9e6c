// ==============================================================================
// squedge_cosim.sv   loop logic as an ngspice d_cosim model
// ==============================================================================
`timescale 1ns/1ps

// Bit map of the vectors. ngspice lists a vector MSB first, so the d_cosim
// instance names din[4] first and dout[31] first. dout[38:32] leave through
// a port of their own (dout_high), which the instance names after dout[0],
// from dout[38] down, because ivlng stalls the transient at the first update
// that changes several bits of an output port wider than 32 bits. ivlng
// drives every input to 0 when the simulation starts, which asserts rst_n at
// t = 0 and selects the first operating point (FCW, DAC_PRESET).
//
//   din[0]        ref_in      dout[8:0]     dac
//   din[1]        rst_n       dout[12:9]    band
//   din[2]        tdc_q       dout[16:13]   dtc_coarse
//   din[3]        divq        dout[23:17]   dtc_fine
//   din[4]        alt         dout[24]      swap
//                             dout[27:25]   mc
//                             dout[28]      inj_en
//                             dout[29]      locked
//                             dout[30]      corr_sign
//                             dout[31]      s_applied
//                             dout[37:32]   trim
//                             dout[38]      skip_n
//
// alt high selects the second operating point (FCW_ALT, DAC_ALT). The logic
// synchronises it, and every change turns injection off for RESTART updates
// (at least one). A change after tracking carries the tracked code over,
// moved by the difference of the two presets, and the gear restarts at
// GEAR_RESTART LSB a cycle.
//
// GEAR_HOLD set keeps acquisition at 1 LSB a cycle until lock.
//
// WINDOW and CHANGES set the sign window of the lock and COUNT_WINDOW its
// count window, which follows WINDOW unless it is given.
//
// SKIP_PERIOD above 0 runs the time-offset compensation from lock on, with
// TRIM_STEP, TRIM_FEED and TRIM_PRESET in the units of their registers, and
// with WALK_PERIOD above 0 the second lock stage before it: a skip every
// WALK_PERIOD updates and whole trim codes until the readings balance. At
// SKIP_PERIOD 0 skip_n stays high, trim holds TRIM_PRESET and lock needs
// the first stage alone. The model has no LMS, so the second stage never
// waits for a calibration (ready tied high).

module squedge_cosim #(
    parameter int FCW          = 737280,    // 11.25 with 16 fractional bits
    parameter int BAND_PRESET  = 8,
    parameter int DAC_PRESET   = 256,
    parameter int G            = 496,
    parameter int O            = 0,
    parameter int D0           = 64,
    parameter int R            = 88,
    parameter int WINDOW       = 32,
    parameter int CHANGES      = 8,
    parameter int COUNT_WINDOW = WINDOW,
    parameter int START        = 4,
    parameter int FCW_ALT      = FCW,
    parameter int DAC_ALT      = DAC_PRESET,
    parameter int RESTART      = 2,
    parameter int GEAR_RESTART = 2,
    parameter int GEAR_HOLD    = 0,
    parameter int SKIP_PERIOD  = 0,
    parameter int TRIM_PRESET  = 32,
    parameter int TRIM_STEP    = 0,
    parameter int TRIM_FEED    = 14,
    parameter int WALK_PERIOD  = 4
) (
    input  wire [4:0]  din,
    output wire [31:0] dout,
    output wire [38:32] dout_high
);

    logic [8:0] dac;
    logic [3:0] band;
    logic [3:0] dtc_coarse;
    logic [6:0] dtc_fine;
    logic       swap;
    logic [2:0] mc;
    logic       inj_en;
    logic       locked;
    logic       corr_sign;
    logic       s_applied;
    logic [5:0] trim;
    logic       skip_n;

    squedge_core #(.GEAR_RESTART(GEAR_RESTART)) core (
        .clk              (din[0]),
        .rst_n            (din[1]),
        .tdc_q            (din[2]),
        .divq             (din[3]),
        .alt              (din[4]),
        .fcw              (20'(FCW)),
        .fcw_alt          (20'(FCW_ALT)),
        .band_preset      (4'(BAND_PRESET)),
        .dac_preset       (9'(DAC_PRESET)),
        .dac_preset_alt   (9'(DAC_ALT)),
        .g                (10'(G)),
        .o                (8'(O)),
        .d0               (8'(D0)),
        .r_level          ({7'(R), 8'd0}),
        .sign_window      (8'(WINDOW)),
        .changes          (8'(CHANGES)),
        .count_window     (8'(COUNT_WINDOW)),
        .start            (10'(START)),
        .restart          (10'(RESTART)),
        .gear_hold        (GEAR_HOLD != 0),
        .skip_period      (8'(SKIP_PERIOD)),
        .trim_preset      (6'(TRIM_PRESET)),
        .trim_shift       (2'(TRIM_STEP)),
        .trim_feed        (8'(TRIM_FEED)),
        .walk_period      (4'(WALK_PERIOD)),
        .ready            (1'b1),
        .dac              (dac),
        .band             (band),
        .dtc_coarse       (dtc_coarse),
        .dtc_fine         (dtc_fine),
        .swap             (swap),
        .mc               (mc),
        .inj_en           (inj_en),
        .locked           (locked),
        .walking          (),
        .trim             (trim),
        .skip_n           (skip_n),
        .trim_fail        (),
        .corr_sign        (corr_sign),
        .s_applied        (s_applied),
        .u_applied        (),
        .borrowed_applied (),
        .sign_skipped     (),
        .last_gear        (),
        .count_good       ()
    );

    assign dout_high = {skip_n, trim};
    assign dout = {s_applied, corr_sign, locked, inj_en, mc, swap,
                   dtc_fine, dtc_coarse, band, dac};

endmodule
