// ==============================================================================
// band_search.sv   counter search of band and DAC code
// ==============================================================================
`timescale 1ns/1ps

module band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        fixed,
    input  logic [3:0]  first_band,
    input  logic [19:0] fcw,
    input  logic [8:0]  offset,
    input  logic [3:0]  shift,
    input  logic        divq,
    output logic [3:0]  band,
    output logic [8:0]  code,
    output logic        active,
    output logic        done
);

    localparam logic [11:0] SETTLE   = 12'd8;     // updates before each count
    localparam logic [12:0] LSB_GAIN = 13'd13;    // 2^-15 of the frequency a code
    localparam logic [8:0]  LOW_END  = 9'd32;
    localparam logic [8:0]  HIGH_END = 9'd479;

    // ------------------------------------------------------------------------
    // divq synchroniser
    // ------------------------------------------------------------------------
    logic [2:0] divq_sync;
    logic       divq_edge;

    assign divq_edge = divq_sync[1] ^ divq_sync[2];

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            divq_sync <= '0;
        else
            divq_sync <= {divq_sync[1:0], divq};
    end

    // ------------------------------------------------------------------------
    // Target count
    // ------------------------------------------------------------------------
    // With the divider at 16 and one divq edge every two terminal counts, a
    // window of 2^shift reference cycles holds FCW * 2^shift / 32 edges at the
    // wanted frequency. The target is lowered by the offset of the code under
    // injection below the free-running code, at 0.04 % a code. It keeps four
    // fractional bits, so that short windows are not biased by the rounding.
    logic [3:0]  window_log;
    logic [11:0] window_last;
    logic [14:0] base;
    logic [36:0] lowering_wide;
    logic [14:0] lowering;
    logic [14:0] target;

    assign window_log    = shift < 4'd5 ? 4'd5 : shift > 4'd11 ? 4'd11 : shift;
    assign window_last   = SETTLE + (12'd1 << window_log) - 12'd1;
    assign base          = 15'(fcw >> (5'd17 - 5'(window_log)));
    assign lowering_wide = 37'(base) * 37'(offset) * 37'(LSB_GAIN);
    assign lowering      = 15'(lowering_wide >> 15);
    assign target        = lowering > base ? 15'd0 : base - lowering;

    // ------------------------------------------------------------------------
    // Trial
    // ------------------------------------------------------------------------
    // The first update of a run loads the start values, because the
    // sequencer sets fixed and first_band at the update that starts the run.
    // Each trial settles for SETTLE updates with its codes on the ring, then
    // counts edges for the window. The band phase sets bands from the MSB and
    // keeps a bit while the ring is still fast enough at the middle code,
    // which finds the slowest band that reaches the target there. The DAC
    // phase then sets the top six code bits and keeps a bit while the ring is
    // not too fast; the low three bits sit in the middle of the last step.
    logic        armed;
    logic        dac_phase;
    logic        moved;
    logic [2:0]  position;
    logic [11:0] cycle;
    logic [11:0] count;
    logic [11:0] count_next;
    logic        trial_end;
    logic        keep;
    logic [8:0]  code_kept;
    logic        near_low;
    logic        near_high;

    assign active     = run && armed;
    assign count_next = count + 12'(divq_edge && cycle >= SETTLE);
    assign trial_end  = run && !done && cycle == window_last;
    assign keep       = dac_phase ? {count_next, 4'd0} <= 16'(target)
                                  : {count_next, 4'd0} >= 16'(target);
    assign code_kept  = keep ? code : code & ~(9'd1 << (4'd3 + 4'(position)));
    assign near_low   = code_kept < LOW_END;
    assign near_high  = code_kept > HIGH_END;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            armed     <= 1'b0;
            dac_phase <= 1'b0;
            moved     <= 1'b0;
            position  <= 3'd3;
            band      <= 4'b1000;
            code      <= 9'd256;
            cycle     <= '0;
            count     <= '0;
            done      <= 1'b0;
        end else if (!run || !armed) begin
            armed     <= run;
            dac_phase <= fixed;
            moved     <= fixed;
            position  <= fixed ? 3'd5 : 3'd3;
            band      <= fixed ? first_band : 4'b1000;
            code      <= fixed ? 9'd260 : 9'd256;
            cycle     <= '0;
            count     <= '0;
            done      <= 1'b0;
        end else if (trial_end) begin
            cycle <= '0;
            count <= '0;

            // Band phase: keep or clear the bit, then the next one or the DAC
            if (!dac_phase) begin
                if (!keep)
                    band[position[1:0]] <= 1'b0;
                if (position == 3'd0) begin
                    dac_phase <= 1'b1;
                    position  <= 3'd5;
                    code      <= 9'd260;
                end else begin
                    position                   <= position - 3'd1;
                    band[position[1:0] - 2'd1] <= 1'b1;
                end

            // DAC phase: a code near either end takes the next band once
            end else if (position != 3'd0) begin
                position <= position - 3'd1;
                code     <= code_kept | (9'd1 << (4'd2 + 4'(position)));
            end else if (near_low && !moved && band != 4'd15) begin
                moved    <= 1'b1;
                band     <= band + 4'd1;
                position <= 3'd5;
                code     <= 9'd260;
            end else if (near_high && !moved && band != 4'd0) begin
                moved    <= 1'b1;
                band     <= band - 4'd1;
                position <= 3'd5;
                code     <= 9'd260;
            end else begin
                code <= code_kept;
                done <= 1'b1;
            end
        end else if (!done) begin
            cycle <= cycle + 12'd1;
            count <= count_next;
        end
    end

endmodule
