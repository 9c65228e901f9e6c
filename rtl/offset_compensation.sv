// ==============================================================================
// offset_compensation.sv   skipped injections and the TDC clock trim
// ==============================================================================
`timescale 1ns/1ps

module offset_compensation (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              run,
    input  logic              load,
    input  logic              hold,
    input  logic              sign,
    input  logic [7:0]        period,
    input  logic [5:0]        preset,
    input  logic [1:0]        step_shift,
    input  logic [7:0]        feed,
    output logic [5:0]        trim,
    output logic              skip_n,
    output logic              reading,
    output logic signed [9:0] feed_level,
    output logic              fail
);

    // The coefficient carries 6 fractional bits below the trim code
    localparam logic [11:0] T_TOP       = 12'hfff;
    localparam logic [11:0] QUARTER     = 12'd16;
    localparam logic [11:0] RAIL_LENGTH = 12'd4095;

    logic [11:0] t_level;

    // ------------------------------------------------------------------------
    // Skip sequence
    // ------------------------------------------------------------------------
    // skip_n set low at update k leaves the rising edge k + 1 without
    // injection. The decision taken at update k + 1 still compares the
    // ring's own edge with ref_clk one period after an injection, so it is
    // an ordinary one. The decision at update k + 2 follows two free periods
    // and reads the jump itself (reading). No skip is due while either of
    // these is pending, so a period below 3 acts as 3.
    logic [7:0] phase;
    logic       armed;
    logic       due;

    assign due     = run && skip_n && !armed && {1'b0, phase} + 9'd1 >= {1'b0, period};
    assign reading = run && armed;

    // ------------------------------------------------------------------------
    // Trim coefficient
    // ------------------------------------------------------------------------
    // A set sign after a skip means the ring's own edge came early over two
    // free periods, so the TDC decides early and ref_clk moves later.
    logic [11:0] step;
    logic [12:0] t_sum;
    logic [11:0] t_next;
    logic        moving;
    logic        rising;
    logic        falling;

    assign step    = QUARTER >> step_shift;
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
    logic        at_rail;
    logic [11:0] rail_count;

    assign at_rail = t_level[11:6] == 6'd0 || t_level[11:6] == 6'd63;
    assign fail    = run && !hold && at_rail && rail_count == RAIL_LENGTH;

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
                else if ({1'b0, phase} + 9'd1 < {1'b0, period})
                    phase <= phase + 8'd1;
            end

            if (!run || hold || !at_rail)
                rail_count <= '0;
            else if (rail_count != RAIL_LENGTH)
                rail_count <= rail_count + 12'd1;
        end
    end

endmodule
