// ==============================================================================
// squedge_core.sv   loop logic clocked by the reference
// ==============================================================================
`timescale 1ns/1ps

module squedge_core (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              tdc_q,
    input  logic              divq,
    input  logic [19:0]       fcw,
    input  logic [3:0]        band_preset,
    input  logic [8:0]        dac_preset,
    input  logic [9:0]        g,
    input  logic signed [7:0] o,
    input  logic [7:0]        d0,
    input  logic [6:0]        r,
    input  logic [7:0]        window,
    input  logic [7:0]        changes,
    input  logic [9:0]        start,
    output logic [8:0]        dac,
    output logic [3:0]        band,
    output logic [3:0]        dtc_coarse,
    output logic [6:0]        dtc_fine,
    output logic              swap,
    output logic [2:0]        mc,
    output logic              inj_en,
    output logic              locked,
    output logic              corr_sign,
    output logic              s_applied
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
    // Start sequence
    // ------------------------------------------------------------------------
    logic [9:0] start_count;

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            start_count <= '0;
            inj_en      <= 1'b0;
        end else if (!inj_en) begin
            start_count <= start_count + 10'd1;
            if ({1'b0, start_count} + 11'd1 >= {1'b0, start})
                inj_en <= 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Requantizer
    // ------------------------------------------------------------------------
    requantizer requantizer (
        .clk        (clk),
        .rst_n      (reset_n),
        .fcw        (fcw),
        .g          (g),
        .o          (o),
        .d0         (d0),
        .r          (r),
        .search     (1'b0),
        .dtc_coarse (dtc_coarse),
        .dtc_fine   (dtc_fine),
        .swap       (swap),
        .residue    (),
        .mc         (mc)
    );

    // ------------------------------------------------------------------------
    // Corrected sign
    // ------------------------------------------------------------------------
    // tdc_q comes from the injection of this period, which used the swap bit
    // that the outputs still hold at this edge. The same edge moves swap on to
    // the next injection, so the XOR must take the value before the update.
    logic corrected;

    assign corrected = tdc_q ^ swap;

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            corr_sign <= 1'b0;
            s_applied <= 1'b0;
        end else begin
            corr_sign <= corrected;
            s_applied <= swap;
        end
    end

    // ------------------------------------------------------------------------
    // Tracking filter and lock detector
    // ------------------------------------------------------------------------
    // Both start with the first sample after inj_en rises, which is the first
    // injection that the divider counts from.
    logic [8:0] filter_dac;

    tracking_filter tracking_filter (
        .clk        (clk),
        .rst_n      (reset_n),
        .load       (!inj_en),
        .enable     (inj_en),
        .track      (locked),
        .sign       (corrected),
        .dac_preset (dac_preset),
        .dac        (filter_dac),
        .level      ()
    );

    lock_detector lock_detector (
        .clk     (clk),
        .rst_n   (reset_n),
        .run     (inj_en),
        .sign    (corrected),
        .divq    (divq),
        .window  (window),
        .changes (changes),
        .locked  (locked)
    );

    // ------------------------------------------------------------------------
    // Codes to the analog blocks
    // ------------------------------------------------------------------------
    // The presets reach the ring from reset on, not only from the first
    // update, so that a transistor run starts on its preset codes.
    assign band = band_preset;
    assign dac  = inj_en ? filter_dac : dac_preset;

endmodule
