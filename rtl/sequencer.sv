// ==============================================================================
// sequencer.sv   start-up, acquisition and recovery states
// ==============================================================================
`timescale 1ns/1ps

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        use_presets,
    input  logic        calibrate,
    input  logic        fractional,
    input  logic [15:0] wait_length,
    input  logic [15:0] timeout,
    input  logic        fcw_write,
    input  logic signed [20:0] fcw_step,
    input  logic [15:0] slope,
    input  logic [7:0]  sign_window,
    input  logic [7:0]  count_window,
    input  logic [3:0]  preset_band,
    input  logic [8:0]  preset_dac,
    input  logic        search_done,
    input  logic [3:0]  search_band,
    input  logic [8:0]  search_code,
    input  logic        locked,
    input  logic        walking,
    input  logic        inj_en,
    input  logic [8:0]  dac,
    input  logic        cal_fail,
    output logic [2:0]  state,
    output logic        en,
    output logic        hold,
    output logic        retry,
    output logic        renew,
    output logic [1:0]  failures,
    output logic        search_run,
    output logic        search_fixed,
    output logic [3:0]  search_band_first,
    output logic [3:0]  band,
    output logic [8:0]  code
);

    localparam logic [2:0] WAIT      = 3'd0;
    localparam logic [2:0] SEARCH    = 3'd1;
    localparam logic [2:0] ACQUIRE   = 3'd2;
    localparam logic [2:0] TRACK     = 3'd3;
    localparam logic [2:0] CALIBRATE = 3'd4;

    localparam logic [1:0] LAST_FAILURE = 2'd2;
    localparam logic [5:0] DWELL        = 6'd63;    // updates of tracking before calibration
    localparam logic [5:0] PIN_LENGTH   = 6'd63;
    localparam logic [8:0] PIN_LOW      = 9'd4;
    localparam logic [8:0] PIN_HIGH     = 9'd507;

    logic running;
    logic tracking;

    assign running    = state == ACQUIRE || state == TRACK || state == CALIBRATE;
    assign tracking   = state == TRACK || state == CALIBRATE;
    assign hold       = state == WAIT || state == SEARCH;
    assign search_run = state == SEARCH;
    assign retry      = tracking && !locked;

    // ------------------------------------------------------------------------
    // Pinned integrator
    // ------------------------------------------------------------------------
    // A code held within 4 LSB of a DAC end for 64 updates means the band is
    // wrong, so the search reruns one band over. Drift elsewhere is left to
    // the loop.
    logic       near_end;
    logic [5:0] pin_count;
    logic       pinned;
    logic       pinned_high;
    logic       band_over;

    assign near_end    = running && inj_en && (dac <= PIN_LOW || dac >= PIN_HIGH);
    assign pinned      = near_end && pin_count == PIN_LENGTH;
    assign pinned_high = dac >= PIN_HIGH;
    assign band_over   = pinned_high ? band != 4'd0 : band != 4'd15;

    // ------------------------------------------------------------------------
    // New word while locked
    // ------------------------------------------------------------------------
    // The tracked code moves by the change of word times the slope, rounded.
    // A carried code near either DAC end leaves no room for acquisition, so
    // the band search runs instead. Without use_presets every start searches,
    // a new word included.
    logic signed [37:0] moved_product;
    logic signed [15:0] moved_codes;
    logic signed [16:0] carried;
    logic               carry;

    assign moved_product = fcw_step * $signed({1'b0, slope});
    assign moved_codes   = 16'((moved_product + 38'sd2097152) >>> 22);
    assign carried       = $signed({8'd0, dac}) + 17'(moved_codes);
    assign carry         = fcw_write && tracking && locked && use_presets;
    assign renew         = enable && carry && carried >= 17'sd32 && carried <= 17'sd479;

    // ------------------------------------------------------------------------
    // Lock held
    // ------------------------------------------------------------------------
    // The failure count restarts once lock has held for the longer lock
    // window, so only losses without a settled lock between them add up.
    logic [7:0] held;
    logic [7:0] lock_length;
    logic       holding;
    logic       held_full;

    assign lock_length = sign_window > count_window ? sign_window : count_window;
    assign holding     = tracking && locked;
    assign held_full   = held == lock_length;

    // ------------------------------------------------------------------------
    // States
    // ------------------------------------------------------------------------
    logic [15:0] wait_count;
    logic [15:0] timeout_count;
    logic [5:0]  dwell_count;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state             <= WAIT;
            en                <= 1'b0;
            wait_count        <= '0;
            timeout_count     <= '0;
            dwell_count       <= '0;
            pin_count         <= '0;
            failures          <= '0;
            held              <= '0;
            search_fixed      <= 1'b0;
            search_band_first <= '0;
            band              <= 4'd8;
            code              <= 9'd256;
        end else begin
            en        <= enable;
            pin_count <= near_end && !pinned ? pin_count + 6'd1 : 6'd0;
            held      <= !holding ? 8'd0 : held_full ? held : held + 8'd1;

            if (!enable) begin
                state      <= WAIT;
                wait_count <= '0;
                failures   <= '0;

            end else if (renew) begin
                state         <= ACQUIRE;
                code          <= carried[8:0];
                timeout_count <= '0;
                failures      <= '0;

            end else if (carry) begin
                state        <= SEARCH;
                search_fixed <= 1'b0;
                failures     <= '0;

            // A new word starts again from the end of the wait
            end else if (fcw_write) begin
                state      <= WAIT;
                wait_count <= wait_length;
                failures   <= '0;

            end else if (pinned) begin
                state             <= SEARCH;
                search_fixed      <= band_over;
                search_band_first <= pinned_high ? band - 4'd1 : band + 4'd1;
                failures          <= '0;

            end else begin
                case (state)
                    WAIT:
                        if (wait_count < wait_length)
                            wait_count <= wait_count + 16'd1;
                        else if (use_presets) begin
                            state         <= ACQUIRE;
                            band          <= preset_band;
                            code          <= preset_dac;
                            timeout_count <= '0;
                        end else begin
                            state        <= SEARCH;
                            search_fixed <= 1'b0;
                        end

                    SEARCH:
                        if (search_done) begin
                            state         <= ACQUIRE;
                            band          <= search_band;
                            code          <= search_code;
                            timeout_count <= '0;
                        end

                    // The time-out waits while the second lock stage walks
                    ACQUIRE:
                        if (locked) begin
                            state       <= TRACK;
                            dwell_count <= '0;
                        end else if (!walking && timeout_count + 16'd1 >= timeout) begin
                            state        <= SEARCH;
                            search_fixed <= 1'b0;
                            failures     <= '0;
                        end else if (!walking)
                            timeout_count <= timeout_count + 16'd1;

                    // A loss of lock retries acquisition from the tracked
                    // code, and the third since the last settled lock
                    // searches again
                    TRACK, CALIBRATE:
                        if (!locked) begin
                            if (failures == LAST_FAILURE) begin
                                state        <= SEARCH;
                                search_fixed <= 1'b0;
                                failures     <= '0;
                            end else begin
                                state         <= ACQUIRE;
                                failures      <= failures + 2'd1;
                                timeout_count <= '0;
                            end
                        end else begin
                            if (held_full)
                                failures <= '0;
                            if (state == TRACK) begin
                                if (dwell_count != DWELL)
                                    dwell_count <= dwell_count + 6'd1;
                                else if (calibrate && fractional && !cal_fail)
                                    state <= CALIBRATE;
                            end else if (!calibrate || cal_fail)
                                state <= TRACK;
                        end

                    default:
                        state <= WAIT;
                endcase
            end
        end
    end

endmodule
