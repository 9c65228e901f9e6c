// ==============================================================================
// lms_calibration.sv   sign-sign LMS of DTC gain, swap offset and R
// ==============================================================================
`timescale 1ns/1ps

module lms_calibration (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              run,
    input  logic              sign,
    input  logic              swapped,
    input  logic [15:0]       residue,
    input  logic              borrowed,
    input  logic [3:0]        g_step,
    input  logic [3:0]        o_step,
    input  logic              gear_reset,
    input  logic              write_gain,
    input  logic              write_offset,
    input  logic              write_dtc,
    input  logic [15:0]       wdata,
    input  logic              clear_fail,
    input  logic              skipped = 1'b0,
    input  logic              trim_fail = 1'b0,
    output logic [9:0]        g,
    output logic signed [7:0] o,
    output logic [6:0]        r,
    output logic [14:0]       r_level,
    output logic [3:0]        g_shift,
    output logic              cal_fail
);

    // g and o carry 6 fractional bits below the code they drive, R carries 8
    localparam logic [15:0]        G_TOP       = 16'hffff;
    localparam logic signed [13:0] O_TOP       = 14'sh1fff;
    localparam logic signed [13:0] O_BOTTOM    = -14'sh2000;
    localparam logic [14:0]        R_TOP       = {7'd127, 8'd255};
    localparam logic [14:0]        R_BOTTOM    = {7'd64, 8'd0};
    localparam logic [6:0]         R_LOW       = 7'd64;
    localparam logic [6:0]         R_HIGH      = 7'd127;
    localparam logic [11:0]        RAIL_LENGTH = 12'd4095;
    localparam logic [15:0]        G_DEAD_ZONE = 16'h8000;
    localparam logic [15:0]        R_ZONE      = 16'h4000;
    localparam logic [15:0]        R_CRAWL     = 16'h1000;
    localparam logic [3:0]         READY_SHIFT = 4'd5;

    logic [15:0]        g_level;
    logic signed [13:0] o_level;

    assign g = g_level[15:6];
    assign o = o_level[13:6];
    assign r = r_level[14:8];

    // ------------------------------------------------------------------------
    // Directions
    // ------------------------------------------------------------------------
    // A set corrected sign means the injected edge came late. The ring starts
    // each period from the last injected edge, so the TDC sees the change of
    // the injection error. With eg, eo and er the delay errors of g, o and
    // the redundant split (the coarse step less R fine steps), and c the
    // frequency error that the tracking loop removes:
    //   late[k] = eg (u[k] - u[k-1]) + eo (s[k] - s[k-1]) + er (b[k] - b[k-1]) + c
    // where b marks the dither's borrowed tap. A late edge lowers g when u
    // rose (the modulator wrapped) and raises it when u fell, and likewise
    // lowers o when s rose and R when b rose. An update that keeps s is
    // skipped for o, and one that keeps b for R, because its sign carries
    // only the TDC's rise and fall offsets, which the LMS would integrate to
    // a rail. The decision after a skipped injection (skipped) spans two
    // periods and moves nothing, but its u, s and b are still the last ones
    // for the next.
    //
    // g moves only at a change of u of at least G_DEAD_ZONE (half a half
    // period). Near an integer word u crawls by small steps whose signs the
    // tracking loop leaves balanced, so only the wraps carry g's error.
    //
    // R moves only at a change of u below R_ZONE (a quarter of a half
    // period), where the dither may borrow, because a larger change would
    // leak g's error into R's sign. Until g's shift is down to READY_SHIFT
    // it moves only where u crawls (below R_CRAWL).
    logic        swapped_last;
    logic [15:0] residue_last;
    logic        borrowed_last;
    logic        g_down;
    logic        g_move;
    logic        o_down;
    logic        o_move;
    logic        r_down;
    logic        r_move;
    logic [15:0] residue_change;

    assign residue_change = residue > residue_last ? residue - residue_last
                                                   : residue_last - residue;
    assign g_down = sign == (residue > residue_last);
    assign g_move = residue_change >= G_DEAD_ZONE;
    assign o_down = sign == swapped;
    assign o_move = swapped != swapped_last;
    assign r_down = sign == borrowed;
    assign r_move = borrowed != borrowed_last && residue_change < R_ZONE
                 && (g_shift <= READY_SHIFT || residue_change < R_CRAWL);

    // ------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------
    logic [2:0]         o_shift;
    logic [2:0]         r_shift;
    logic [15:0]        g_step_used;
    logic [13:0]        o_step_used;
    logic [15:0]        r_step_used;
    logic [15:0]        g_next;
    logic signed [14:0] o_sum;
    logic signed [13:0] o_next;
    logic [15:0]        r_sum;
    logic [15:0]        r_difference;
    logic               r_under;
    logic [14:0]        r_next;

    assign g_step_used = 16'(g_step) << g_shift;
    assign o_step_used = 14'(o_step) << o_shift;
    assign r_step_used = 16'd1 << r_shift;

    always_comb begin
        if (g_down)
            g_next = g_level < g_step_used ? 16'd0 : g_level - g_step_used;
        else
            g_next = g_level > G_TOP - g_step_used ? G_TOP : g_level + g_step_used;
    end

    assign o_sum  = o_down ? 15'(o_level) - $signed({1'b0, o_step_used})
                           : 15'(o_level) + $signed({1'b0, o_step_used});
    assign o_next = o_sum > 15'(O_TOP)    ? O_TOP
                  : o_sum < 15'(O_BOTTOM) ? O_BOTTOM
                  :                         14'(o_sum);

    // A level written below 64 codes comes back to 64 at its first move,
    // whichever way it goes
    assign r_sum        = {1'b0, r_level} + r_step_used;
    assign r_difference = {1'b0, r_level} - r_step_used;
    assign r_under      = r_down ? {1'b0, r_level} < {1'b0, R_BOTTOM} + r_step_used
                                 : r_sum < {1'b0, R_BOTTOM};
    assign r_next       = r_under               ? R_BOTTOM
                        : r_down                ? r_difference[14:0]
                        : r_sum > {1'b0, R_TOP} ? R_TOP
                        :                         r_sum[14:0];

    // ------------------------------------------------------------------------
    // Gear
    // ------------------------------------------------------------------------
    // The steps start at 2^9, 2^4 and 2^6 times their settings (R's setting
    // is 1, so its first step is a quarter code). While g's shift is above
    // REVERSE_FLOOR, each move of g against its last one drops g's shift and
    // o's shift by one and starts g's block again. Otherwise, after every
    // block of GEAR_BLOCK moves of g, both drop by one when its moves up and
    // down in the block differ by less than a quarter of the moves, and rise
    // by one (to at most their first shifts) when every move kept one way.
    // R's shift drops likewise after each block of R's own moves. Only a move that
    // changes the level counts, so a coefficient pinned at a rail gears down
    // and the rail watch can end the run. The gear starts again in WAIT and
    // at an FCW write.
    localparam logic [3:0] G_GEAR        = 4'd9;
    localparam logic [2:0] O_GEAR        = 3'd4;
    localparam logic [2:0] R_GEAR        = 3'd6;
    localparam logic [4:0] GEAR_BLOCK    = 5'd16;
    localparam logic [3:0] REVERSE_FLOOR = 4'd5;

    logic              active;
    logic signed [5:0] g_net;
    logic [4:0]        g_moves;
    logic signed [5:0] r_net;
    logic [4:0]        r_moves;
    logic              g_last_down;
    logic              g_last_valid;
    logic              g_moved;
    logic              r_moved;
    logic              g_reversed;
    logic signed [5:0] g_net_next;
    logic [4:0]        g_moves_next;
    logic signed [5:0] r_net_next;
    logic [4:0]        r_moves_next;
    logic [6:0]        g_spread;
    logic [6:0]        r_spread;
    logic              g_block_end;
    logic              r_block_end;
    logic              g_one_way;

    assign active       = run && !cal_fail && !clear_fail && !skipped;
    assign g_moved      = g_move && g_next != g_level;
    assign r_moved      = r_move && r_next != r_level;
    assign g_reversed   = g_moved && g_last_valid && g_down != g_last_down
                       && g_shift > REVERSE_FLOOR;
    assign g_net_next   = g_net + (!g_moved ? 6'sd0 : g_down ? -6'sd1 : 6'sd1);
    assign r_net_next   = r_net + (!r_moved ? 6'sd0 : r_down ? -6'sd1 : 6'sd1);
    assign g_moves_next = g_moves + 5'(g_moved);
    assign r_moves_next = r_moves + 5'(r_moved);
    assign g_spread     = {g_net_next < 6'sd0 ? 5'(-g_net_next) : 5'(g_net_next), 2'b00};
    assign r_spread     = {r_net_next < 6'sd0 ? 5'(-r_net_next) : 5'(r_net_next), 2'b00};
    assign g_block_end  = g_moves_next == GEAR_BLOCK;
    assign r_block_end  = r_moves_next == GEAR_BLOCK;
    assign g_one_way    = g_spread == {g_moves_next, 2'b00};

    // ------------------------------------------------------------------------
    // Rail watch
    // ------------------------------------------------------------------------
    logic        at_rail;
    logic [11:0] rail_count;

    assign at_rail = g == 10'd0 || g == 10'd1023 || o == -8'sd128 || o == 8'sd127
                  || r == R_LOW || r == R_HIGH;

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            g_level       <= {10'd496, 6'd0};
            o_level       <= '0;
            r_level       <= {7'd88, 8'd0};
            rail_count    <= '0;
            cal_fail      <= 1'b0;
            swapped_last  <= 1'b0;
            residue_last  <= '0;
            borrowed_last <= 1'b0;
            g_shift       <= G_GEAR;
            o_shift       <= O_GEAR;
            r_shift       <= R_GEAR;
            g_net         <= '0;
            g_moves       <= '0;
            r_net         <= '0;
            r_moves       <= '0;
            g_last_down   <= 1'b0;
            g_last_valid  <= 1'b0;
        end else begin
            swapped_last  <= swapped;
            residue_last  <= residue;
            borrowed_last <= borrowed;
            if (clear_fail)
                cal_fail <= 1'b0;
            else if (trim_fail)
                cal_fail <= 1'b1;
            if (write_gain)
                g_level <= {wdata[9:0], 6'd0};
            if (write_offset)
                o_level <= {wdata[7:0], 6'd0};
            if (write_dtc)
                r_level <= {wdata[14:8], 8'd0};

            if (gear_reset) begin
                g_shift      <= G_GEAR;
                o_shift      <= O_GEAR;
                r_shift      <= R_GEAR;
                g_net        <= '0;
                g_moves      <= '0;
                r_net        <= '0;
                r_moves      <= '0;
                g_last_down  <= 1'b0;
                g_last_valid <= 1'b0;
            end else if (active) begin
                if (g_moved) begin
                    g_last_down  <= g_down;
                    g_last_valid <= 1'b1;
                end

                // g and o
                if (g_reversed || g_block_end) begin
                    g_net   <= '0;
                    g_moves <= '0;
                end else begin
                    g_net   <= g_net_next;
                    g_moves <= g_moves_next;
                end
                if (g_reversed || (g_block_end && g_spread < 7'(g_moves_next))) begin
                    g_shift <= g_shift == 4'd0 ? 4'd0 : g_shift - 4'd1;
                    o_shift <= o_shift == 3'd0 ? 3'd0 : o_shift - 3'd1;
                end else if (g_block_end && g_one_way) begin
                    g_shift <= g_shift == G_GEAR ? G_GEAR : g_shift + 4'd1;
                    o_shift <= o_shift == O_GEAR ? O_GEAR : o_shift + 3'd1;
                end

                // R
                if (r_block_end) begin
                    r_net   <= '0;
                    r_moves <= '0;
                    if (r_spread < 7'(r_moves_next))
                        r_shift <= r_shift == 3'd0 ? 3'd0 : r_shift - 3'd1;
                end else begin
                    r_net   <= r_net_next;
                    r_moves <= r_moves_next;
                end
            end

            if (!run || cal_fail || clear_fail)
                rail_count <= '0;
            else begin
                if (g_move && !write_gain && !skipped)
                    g_level <= g_next;
                if (o_move && !write_offset && !skipped)
                    o_level <= o_next;
                if (r_move && !write_dtc && !skipped)
                    r_level <= r_next;
                if (!at_rail)
                    rail_count <= '0;
                else if (rail_count == RAIL_LENGTH)
                    cal_fail <= 1'b1;
                else
                    rail_count <= rail_count + 12'd1;
            end
        end
    end

endmodule
