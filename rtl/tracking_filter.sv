// ==============================================================================
// tracking_filter.sv   geared sign integrator driving the ring DAC
// ==============================================================================
`timescale 1ns/1ps

module tracking_filter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic        enable,
    input  logic        track,
    input  logic        sign,
    input  logic [8:0]  dac_preset,
    input  logic [1:0]  first_gear = 2'd0,
    input  logic        gear_hold = 1'b0,
    input  logic        pause = 1'b0,
    input  logic signed [9:0] feed = 10'sd0,
    output logic [8:0]  dac,
    output logic [13:0] level,
    output logic        last_gear
);

    // Integrator with 5 fractional bits, so one DAC LSB is 32 level steps
    localparam logic [13:0] ACQUIRE_STEP = 14'd256;    // 8 LSB, gear 0
    localparam logic [13:0] HELD_STEP    = 14'd32;     // 1 LSB
    localparam logic [1:0]  LAST_GEAR    = 2'd3;       // 1 LSB
    localparam logic [13:0] TRACK_STEP   = 14'd1;      // 2^-5 LSB
    localparam logic [13:0] FULL_SCALE   = 14'h3fff;
    localparam logic [3:0]  BOOST_RUN    = 4'd12;
    localparam logic [2:0]  BOOST_FIRST  = 3'd6;      // 2^6 level steps, 2 LSB

    assign dac = level[13:5];

    // ------------------------------------------------------------------------
    // Gear
    // ------------------------------------------------------------------------
    // Acquisition starts at 8 LSB a cycle and halves the step at every change
    // of the sign, down to 1 LSB a cycle, so the code closes in on the lock
    // code like a binary search once it has walked past it. A change is
    // counted against the previous enabled sample, and the step of the update
    // that sees the change is already the halved one. Loading the preset
    // restarts the gear at first_gear (0 for 8 LSB, 2 for 2 LSB). Once locked
    // the step is 2^-5 LSB a cycle. gear_hold is a test setting that keeps
    // acquisition at 1 LSB a cycle, so a transistor run can follow each step.
    logic [1:0]  gear;
    logic [1:0]  gear_next;
    logic        last_sign;
    logic        last_valid;
    logic        changed;
    logic [13:0] step;

    assign changed   = last_valid && sign != last_sign;
    assign gear_next = (changed && gear != LAST_GEAR) ? gear + 2'd1 : gear;
    assign last_gear = gear == LAST_GEAR;

    // ------------------------------------------------------------------------
    // Boost while locked
    // ------------------------------------------------------------------------
    // A run of 12 equal signs since lock means the ring drifts faster than
    // tracking follows (a supply step), so the step jumps to 2 LSB a cycle
    // and halves at every change of the sign, back to 2^-5 LSB. Injection
    // stays on throughout.
    logic [3:0] run_length;
    logic [3:0] run_next;
    logic [2:0] boost;
    logic [2:0] boost_next;

    assign run_next = !track                  ? 4'd0
                    : changed || !last_valid  ? 4'd1
                    : run_length == BOOST_RUN ? BOOST_RUN
                    :                           run_length + 4'd1;

    always_comb begin
        if (!track)
            boost_next = '0;
        else if (run_next == BOOST_RUN)
            boost_next = BOOST_FIRST;
        else if (changed && boost != 3'd0)
            boost_next = boost - 3'd1;
        else
            boost_next = boost;
    end

    assign step = track     ? TRACK_STEP << boost_next
                : gear_hold ? HELD_STEP
                :             ACQUIRE_STEP >> gear_next;

    // ------------------------------------------------------------------------
    // Trim feed
    // ------------------------------------------------------------------------
    // A paused update (the decision after a skipped injection) leaves the
    // gear, the sign history and the boost run alone and moves the level by
    // the feed of the trim only.
    logic signed [15:0] fed;
    logic [13:0]        fed_level;

    assign fed       = $signed({2'b00, level}) + 16'(feed);
    assign fed_level = fed < 16'sd0                       ? 14'd0
                     : fed > $signed({2'b00, FULL_SCALE}) ? FULL_SCALE
                     :                                      fed[13:0];

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    // A set sign means the ring edge came early, so the DAC code goes down.
    // The preset sits half an LSB up so that the first tracking steps dither
    // around it instead of dropping it by one code.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            level      <= '0;
            gear       <= '0;
            last_sign  <= 1'b0;
            last_valid <= 1'b0;
            run_length <= '0;
            boost      <= '0;
        end else if (load) begin
            level      <= {dac_preset, 5'b10000};
            gear       <= first_gear;
            last_sign  <= 1'b0;
            last_valid <= 1'b0;
            run_length <= '0;
            boost      <= '0;
        end else if (enable && pause) begin
            level <= fed_level;
        end else if (enable) begin
            if (sign)
                level <= (level < step) ? '0 : level - step;
            else
                level <= (level > FULL_SCALE - step) ? FULL_SCALE : level + step;
            gear       <= gear_next;
            last_sign  <= sign;
            last_valid <= 1'b1;
            run_length <= run_next;
            boost      <= boost_next;
        end
    end

endmodule
