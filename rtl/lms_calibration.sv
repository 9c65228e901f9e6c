// ==============================================================================
// lms_calibration.sv   sign-sign LMS of DTC gain and swap offset
// ==============================================================================
`timescale 1ns/1ps

module lms_calibration (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              run,
    input  logic              sign,
    input  logic              swapped,
    input  logic [15:0]       residue,
    input  logic [3:0]        g_step,
    input  logic [3:0]        o_step,
    input  logic              write_gain,
    input  logic              write_offset,
    input  logic [15:0]       wdata,
    input  logic              clear_fail,
    input  logic              skipped = 1'b0,
    input  logic              trim_fail = 1'b0,
    output logic [9:0]        g,
    output logic signed [7:0] o,
    output logic              cal_fail
);

    // Both coefficients carry 6 fractional bits below the code they drive
    localparam logic [15:0]        G_TOP       = 16'hffff;
    localparam logic signed [13:0] O_TOP       = 14'sh1fff;
    localparam logic signed [13:0] O_BOTTOM    = -14'sh2000;
    localparam logic [11:0]        RAIL_LENGTH = 12'd4095;

    logic [15:0]        g_level;
    logic signed [13:0] o_level;

    assign g = g_level[15:6];
    assign o = o_level[13:6];

    // ------------------------------------------------------------------------
    // Directions
    // ------------------------------------------------------------------------
    // A set corrected sign means the injected edge came late. The ring starts
    // each period from the last injected edge, so the TDC sees the change of
    // the injection error. With eg and eo the delay errors of g and o, and c
    // the frequency error that the tracking loop removes:
    //   late[k]         = eg (u[k] - u[k-1]) + eo (s[k] - s[k-1]) + c
    //   d|late[k]| / dg = sign(late[k]) (u[k] - u[k-1]), and likewise for o
    // A late edge lowers g when u rose (the modulator wrapped) and raises it
    // when u fell, and lowers o when s rose and raises it when s fell. An
    // update that keeps s is skipped for o, because its sign carries only the
    // TDC's rise and fall offsets, which the LMS would integrate to a rail.
    // The decision after a skipped injection (skipped) spans two periods and
    // moves neither, but its u and s are still the last ones for the next.
    logic               swapped_last;
    logic [15:0]        residue_last;
    logic               g_down;
    logic               g_move;
    logic               o_down;
    logic               o_move;
    logic [15:0]        g_next;
    logic signed [14:0] o_sum;
    logic signed [13:0] o_next;

    assign g_down = sign == (residue > residue_last);
    assign g_move = residue != residue_last;
    assign o_down = sign == swapped;
    assign o_move = swapped != swapped_last;

    always_comb begin
        if (g_down)
            g_next = g_level < 16'(g_step) ? 16'd0 : g_level - 16'(g_step);
        else
            g_next = g_level > G_TOP - 16'(g_step) ? G_TOP : g_level + 16'(g_step);
    end

    assign o_sum  = o_down ? 15'(o_level) - $signed(15'(o_step))
                           : 15'(o_level) + $signed(15'(o_step));
    assign o_next = o_sum > 15'(O_TOP)    ? O_TOP
                  : o_sum < 15'(O_BOTTOM) ? O_BOTTOM
                  :                         14'(o_sum);

    // ------------------------------------------------------------------------
    // Rail watch
    // ------------------------------------------------------------------------
    logic        at_rail;
    logic [11:0] rail_count;

    assign at_rail = g == 10'd0 || g == 10'd1023 || o == -8'sd128 || o == 8'sd127;

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            g_level      <= {10'd450, 6'd0};
            o_level      <= '0;
            rail_count   <= '0;
            cal_fail     <= 1'b0;
            swapped_last <= 1'b0;
            residue_last <= '0;
        end else begin
            swapped_last <= swapped;
            residue_last <= residue;
            if (clear_fail)
                cal_fail <= 1'b0;
            else if (trim_fail)
                cal_fail <= 1'b1;
            if (write_gain)
                g_level <= {wdata[9:0], 6'd0};
            if (write_offset)
                o_level <= {wdata[7:0], 6'd0};

            if (!run || cal_fail || clear_fail)
                rail_count <= '0;
            else begin
                if (g_move && !write_gain && !skipped)
                    g_level <= g_next;
                if (o_move && !write_offset && !skipped)
                    o_level <= o_next;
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
