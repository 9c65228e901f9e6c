// ==============================================================================
// registers.sv   register block on the reference clock
// ==============================================================================
`timescale 1ns/1ps

module registers (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [3:0]        addr,
    input  logic [15:0]       wdata,
    input  logic              we,
    output logic [15:0]       rdata,

    // status and live values
    input  logic [2:0]        state,
    input  logic              locked,
    input  logic              cal_fail,
    input  logic [1:0]        failures,
    input  logic [3:0]        band,
    input  logic [8:0]        dac,
    input  logic [9:0]        g,
    input  logic signed [7:0] o,
    input  logic [6:0]        r,

    // settings
    output logic              enable,
    output logic              use_presets,
    output logic              calibrate,
    output logic              gear_hold,
    output logic [19:0]       fcw,
    output logic              fcw_write,
    output logic [19:0]       fcw_written,
    output logic [15:0]       slope,
    output logic [8:0]        preset_dac,
    output logic [3:0]        preset_band,
    output logic [15:0]       wait_length,
    output logic [7:0]        sign_window,
    output logic [7:0]        changes,
    output logic [7:0]        count_window,
    output logic [8:0]        search_offset,
    output logic [3:0]        search_shift,
    output logic [7:0]        d0,
    output logic              write_gain,
    output logic              write_offset,
    output logic              write_dtc,
    output logic [3:0]        g_step,
    output logic [3:0]        o_step,
    output logic [15:0]       timeout,
    output logic [9:0]        restart,
    output logic [7:0]        skip_period,
    output logic [1:0]        trim_shift,
    output logic [3:0]        walk_period,
    output logic [5:0]        trim_preset,
    output logic [7:0]        trim_feed
);

    // ------------------------------------------------------------------------
    // Addresses
    // ------------------------------------------------------------------------
    localparam logic [3:0] CONTROL    = 4'd0;
    localparam logic [3:0] FCW_LOW    = 4'd1;
    localparam logic [3:0] FCW_HIGH   = 4'd2;
    localparam logic [3:0] PRESET     = 4'd3;
    localparam logic [3:0] WAIT       = 4'd4;
    localparam logic [3:0] LOCK       = 4'd5;
    localparam logic [3:0] SEARCH     = 4'd6;
    localparam logic [3:0] DTC        = 4'd7;
    localparam logic [3:0] GAIN       = 4'd8;
    localparam logic [3:0] OFFSET     = 4'd9;
    localparam logic [3:0] STEP       = 4'd10;
    localparam logic [3:0] TIMEOUT    = 4'd11;
    localparam logic [3:0] RESTART    = 4'd12;
    localparam logic [3:0] STATUS     = 4'd13;
    localparam logic [3:0] CODE       = 4'd14;
    localparam logic [3:0] LOCK_COUNT = 4'd15;

    // ------------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------------
    // The low FCW half is staged, so that the word changes once, when the
    // high half is written. CODE is read only, so its address takes the
    // write-only slope, DAC codes per unit of FCW in the lock band with 6
    // fractional bits. STATUS is read only too, and its address takes the
    // write-only trim settings: the feed in 2^-5 DAC LSB per trim code and
    // the trim preset. Every address is taken, so the skip period of the
    // second lock stage sits in the spare top of STEP. g, o and R (DTC[14:8])
    // live in the calibration, which loads them at a write of GAIN, OFFSET or
    // DTC, and a read returns their present values.
    logic [15:0] fcw_staged;

    assign fcw_write    = we && addr == FCW_HIGH;
    assign fcw_written  = {wdata[3:0], fcw_staged};
    assign write_gain   = we && addr == GAIN;
    assign write_offset = we && addr == OFFSET;
    assign write_dtc    = we && addr == DTC;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b1;
            use_presets   <= 1'b0;
            calibrate     <= 1'b1;
            gear_hold     <= 1'b0;
            fcw_staged    <= 16'h4000;
            fcw           <= 20'hb4000;      // 11.25
            preset_dac    <= 9'd256;
            preset_band   <= 4'd8;
            wait_length   <= 16'd16;
            sign_window   <= 8'd32;
            changes       <= 8'd8;
            count_window  <= 8'd32;
            search_offset <= 9'd0;
            search_shift  <= 4'd11;
            d0            <= 8'd64;
            g_step        <= 4'd4;
            o_step        <= 4'd4;
            timeout       <= 16'd1024;
            restart       <= 10'd2;
            slope         <= 16'd14208;      // 222 codes
            skip_period   <= 8'd16;
            trim_shift    <= 2'd0;           // a quarter code a skip
            walk_period   <= 4'd4;
            trim_preset   <= 6'd32;
            trim_feed     <= 8'd14;          // 0.44 LSB a code
        end else if (we) begin
            case (addr)
                CONTROL:    {gear_hold, calibrate, use_presets, enable} <= wdata[3:0];
                FCW_LOW:    fcw_staged <= wdata;
                FCW_HIGH:   fcw <= {wdata[3:0], fcw_staged};
                PRESET:     {preset_band, preset_dac} <= wdata[12:0];
                WAIT:       wait_length <= wdata;
                LOCK:       {changes, sign_window} <= wdata;
                SEARCH:     {search_shift, search_offset} <= {wdata[15:12], wdata[8:0]};
                DTC:        d0 <= wdata[7:0];
                STEP:       {walk_period, trim_shift, o_step, g_step} <= wdata[13:0];
                TIMEOUT:    timeout <= wdata;
                RESTART:    restart <= wdata[9:0];
                STATUS:     {trim_preset, trim_feed} <= wdata[13:0];
                CODE:       slope <= wdata;
                LOCK_COUNT: {skip_period, count_window} <= wdata;
                default:    ;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Reads
    // ------------------------------------------------------------------------
    logic [15:0] read_value;
    logic [3:0]  fcw_high;
    logic [7:0]  o_extension;

    assign fcw_high    = fcw[19:16];
    assign o_extension = {8{o[7]}};

    always_comb begin
        case (addr)
            CONTROL:    read_value = {12'd0, gear_hold, calibrate, use_presets, enable};
            FCW_LOW:    read_value = fcw_staged;
            FCW_HIGH:   read_value = {12'd0, fcw_high};
            PRESET:     read_value = {3'd0, preset_band, preset_dac};
            WAIT:       read_value = wait_length;
            LOCK:       read_value = {changes, sign_window};
            SEARCH:     read_value = {search_shift, 3'd0, search_offset};
            DTC:        read_value = {1'b0, r, d0};
            GAIN:       read_value = {6'd0, g};
            OFFSET:     read_value = {o_extension, o};
            STEP:       read_value = {2'd0, walk_period, trim_shift, o_step, g_step};
            TIMEOUT:    read_value = timeout;
            RESTART:    read_value = {6'd0, restart};
            STATUS:     read_value = {5'd0, band, failures, cal_fail, locked, state};
            CODE:       read_value = {7'd0, dac};
            LOCK_COUNT: read_value = {skip_period, count_window};
            default:    read_value = 16'd0;
        endcase
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            rdata <= '0;
        else
            rdata <= read_value;
    end

endmodule
