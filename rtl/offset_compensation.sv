// ==============================================================================
// offset_compensation.sv   skipped injections and the TDC clock trim
// ==============================================================================
`timescale 1ns/1ps

module offset_compensation (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              run,
    input  logic              checking,
    input  logic              whole,
    input  logic              load,
    input  logic              hold,
    input  logic              sign,
    input  logic [7:0]        period,
    input  logic [3:0]        walk_period,
    input  logic [5:0]        preset,
    input  logic [1:0]        step_shift,
    input  logic [7:0]        feed,
    output logic [5:0]        trim,
    output logic              skip_n,
    output logic              reading,
    output logic signed [9:0] feed_level,
    output logic              fail,
    output logic              railed
);

    // The coefficient carries 6 fractional bits below the trim code
    localparam logic [11:0] T_TOP       = 12'hfff;
    localparam logic [11:0] QUARTER     = 12'd16;
    localparam logic [11:0] WHOLE       = 12'd64;
    localparam logic [11:0] RAIL_LENGTH = 12'd4095;
    localparam logic [2:0]  RAIL_READS  = 3'd4;

    logic [11:0] t_level;

    // ------------------------------------------------------------------------
    // Skip sequence
    // ------------------------------------------------------------------------
    // skip_n set low at update k leaves the rising edge k + 1 without
    // injection. The decision taken at update k + 1 still compares the
    // ring's own edge with ref_clk one period after an injection, so it is
    // an ordinary one. The decision at update k + 2 follows two free periods
    // and reads the jump itself (reading). No skip is due while either of
    // these is pending, so a period below 3 acts as 3. The second lock stage
    // (checking) skips every walk_period updates instead.
    logic [7:0] phase;
    logic [7:0] period_used;
    logic       armed;
    logic       due;

    assign period_used = checking ? {4'd0, walk_period} : period;
    assign due         = run && skip_n && !armed && {1'b0, phase} + 9'd1 >= {1'b0, period_used};
    assign reading     = run && armed;

    // ------------------------------------------------------------------------
    // Trim coefficient
    // ------------------------------------------------------------------------
    // A set sign after a skip means the ring's own edge came early over two
    // free periods, so the TDC decides early and ref_clk moves later. The
    // walk of the second lock stage (whole) moves it a whole code a reading.
    logic [11:0] step;
    logic [12:0] t_sum;
    logic [11:0] t_next;
    logic        moving;
    logic        rising;
    logic        falling;

    assign step    = whole ? WHOLE : QUARTER >> step_shift;
    assign moving  = reading && !hold;
    assign t_sum   = sign ? {1'b0, t_level} + {1'b0, step}
                          : {1'b0, t_level} - {1'b0, step};
    assign t_next  = t_sum[12] ? (sign ? T_TOP : 12'd0) : t_sum[11:0];
    assign rising  = moving && t_next[11:6] > t_level[11:6];
    assign falling = moving && t_next[11:6] < t_level[11:6];

    // A whole code up delays ref_clk by one trim step, which the ordinary
    // decision reads as a ring that came early, so the integrator is moved
    // down by the step over the DAC gain at once.
    assign feed_level = rising  ? -$signed({2'b00, feed})
                      : falling ?  $signed({2'b00, feed})
                      :            10'sd0;

    assign trim = load ? preset : t_level[11:6];

    // ------------------------------------------------------------------------
    // Rail watch
    // ------------------------------------------------------------------------
    // While locked a trim at either end for 4096 updates fails. In the second
    // lock stage, railed tells the lock detector that 4 readings in a row
    // have held the trim at an end.
    logic        at_rail;
    logic        held_at_rail;
    logic [11:0] rail_count;
    logic [2:0]  rail_reads;

    assign at_rail      = t_level[11:6] == 6'd0 || t_level[11:6] == 6'd63;
    assign held_at_rail = at_rail && t_next[11:6] == t_level[11:6];
    assign fail         = run && !hold && at_rail && rail_count == RAIL_LENGTH;
    assign railed       = rail_reads == RAIL_READS;

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    // The start sits half a code up, so the first steps dither around the
    // preset code instead of dropping it by one.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            t_level    <= {6'd32, 6'b100000};
            phase      <= '0;
            armed      <= 1'b0;
            skip_n     <= 1'b1;
            rail_count <= '0;
            rail_reads <= '0;
        end else begin
            if (load)
                t_level <= {preset, 6'b100000};
            else if (moving)
                t_level <= t_next;

            if (!run) begin
                phase  <= '0;
                armed  <= 1'b0;
                skip_n <= 1'b1;
            end else begin
                skip_n <= !due;
                armed  <= !skip_n;
                if (due)
                    phase <= '0;
                else if ({1'b0, phase} + 9'd1 < {1'b0, period_used})
                    phase <= phase + 8'd1;
            end

            if (!run || hold || !at_rail)
                rail_count <= '0;
            else if (rail_count != RAIL_LENGTH)
                rail_count <= rail_count + 12'd1;

            if (!run || !checking || hold)
                rail_reads <= '0;
            else if (reading)
                rail_reads <= !held_at_rail ? 3'd0 : railed ? rail_reads : rail_reads + 3'd1;
        end
    end

endmodule
