// ==============================================================================
// requantizer.sv   first-order modulator and DTC code split
// ==============================================================================
`timescale 1ns/1ps

module requantizer (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              clear,
    input  logic [19:0]       fcw,
    input  logic [9:0]        g,
    input  logic signed [7:0] o,
    input  logic [7:0]        d0,
    input  logic [14:0]       r_level,
    input  logic              search,
    output logic [3:0]        dtc_coarse,
    output logic [6:0]        dtc_fine,
    output logic              swap,
    output logic [15:0]       residue,
    output logic [2:0]        mc,
    output logic              borrowed
);

    // ------------------------------------------------------------------------
    // Modulator
    // ------------------------------------------------------------------------
    // The state runs one reference edge ahead of the DTC code and swap, so
    // that mc already holds the ratio for the count after the next injection.
    // After update n the outputs hold u[n], s[n] and d[n], mc holds
    // M[n+1] - 9, and the state holds u[n+1] and s[n+1].
    //
    // clear is a synchronous reset: an update with clear high puts every
    // register back to its reset value, so the first update with clear low
    // gives u[0] = 0, s[0] = 0, d[0] and M[1] - 9.
    logic [20:0] x;
    logic [15:0] u_ahead;
    logic        s_ahead;
    logic        borrow;
    logic [15:0] u_step;
    logic [5:0]  half_periods;
    logic        s_step;
    logic [5:0]  ratio_twice;
    logic [4:0]  ratio;
    logic [2:0]  mc_step;

    assign x            = {fcw, 1'b0};
    assign borrow       = u_ahead < x[15:0];
    assign u_step       = u_ahead - x[15:0];
    assign half_periods = x[20:16] + borrow;
    assign s_step       = s_ahead ^ half_periods[0];

    // M = (H[n+1] - H[n] + s[n] - s[n+1]) / 2, always an integer
    assign ratio_twice  = half_periods + s_ahead - s_step;
    assign ratio        = ratio_twice[5:1];

    always_comb begin
        if (search || ratio > 5'd16)
            mc_step = 3'd7;
        else if (ratio < 5'd9)
            mc_step = 3'd0;
        else
            mc_step = 3'(ratio - 5'd9);
    end

    // ------------------------------------------------------------------------
    // DTC word
    // ------------------------------------------------------------------------
    // R comes as its level, 7 integer and 8 fractional bits. An integer part
    // of 0 holds the word at 0.
    logic [25:0]        product;
    logic signed [12:0] word;
    logic signed [12:0] limit;
    logic               r_zero;
    logic [10:0]        clamped;
    logic [18:0]        clamped_scaled;

    assign product = g * u_ahead;
    assign word    = $signed({3'b000, product[25:16]})
                   + (s_ahead ? 13'(o) : 13'sd0)
                   + $signed({5'b00000, d0});
    assign limit   = $signed({2'b00, r_level[14:4]}) - 13'sd1;
    assign r_zero  = r_level[14:8] == 7'd0;

    assign clamped = (r_zero || word < 13'sd0) ? 11'd0
                   : (word > limit)            ? 11'(limit)
                   :                             11'(word);
    assign clamped_scaled = {clamped, 8'd0};

    // ------------------------------------------------------------------------
    // Coarse and fine split
    // ------------------------------------------------------------------------
    // Division by R is done by 15 parallel compares against its multiples, so
    // the whole path settles well inside one reference period. R keeps its
    // fractional bits in the compares, and the fine code is rounded.
    logic [3:0]  coarse_step;
    logic [18:0] floor_multiple;
    logic [14:0] remainder;
    logic [7:0]  fine_step;

    always_comb begin
        coarse_step = 4'd0;
        for (int j = 1; j < 16; j++)
            if (!r_zero && clamped_scaled >= 19'(j) * {4'b0000, r_level})
                coarse_step = 4'(j);
    end

    assign floor_multiple = coarse_step * r_level;
    assign remainder      = 15'(clamped_scaled - floor_multiple);
    assign fine_step      = 8'((16'(remainder) + 16'd128) >> 8);

    // ------------------------------------------------------------------------
    // Redundant split
    // ------------------------------------------------------------------------
    // On a pseudo-random bit, wherever the fine line reaches, the word takes
    // one coarse step less and R fine steps more. The delay error between the
    // two splits then shows in the TDC sign, and the LMS nulls it through R.
    // The LFSR (x^15 + x^14 + 1) runs at every update, clear or not.
    //
    // The dither borrows only where u moved by less than R_ZONE (a quarter
    // of a half period) from the last word's, so that R's sign does not
    // carry g's error on the change of u.
    localparam logic [15:0] R_ZONE = 16'h4000;

    logic [14:0] lfsr;
    logic [8:0]  fine_wide;
    logic [15:0] u_change;
    logic        borrowing;
    logic [3:0]  coarse_used;
    logic [6:0]  fine_used;

    assign fine_wide   = 9'((17'(remainder) + 17'(r_level) + 17'd128) >> 8);
    assign u_change    = u_ahead > residue ? u_ahead - residue : residue - u_ahead;
    assign borrowing   = lfsr[0] && coarse_step != 4'd0 && fine_wide <= 9'd127
                      && u_change < R_ZONE;
    assign coarse_used = borrowing ? coarse_step - 4'd1 : coarse_step;

    // A remainder within half a fine step of R rounds up to 128, so the fine
    // code is held at 127
    assign fine_used   = borrowing           ? fine_wide[6:0]
                       : fine_step > 8'd127  ? 7'd127
                       :                       fine_step[6:0];

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            lfsr <= 15'd1;
        else
            lfsr <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
    end

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    // Reset and clear load the same values
    localparam logic [48:0] CLEARED = {16'd0, 1'b0, 4'd0, 7'd0, 1'b0, 16'd0, 3'd7, 1'b0};

    logic [48:0] next_state;

    assign next_state = clear ? CLEARED
                      : {u_step, s_step, coarse_used, fine_used, s_ahead, u_ahead, mc_step,
                         borrowing};

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            {u_ahead, s_ahead, dtc_coarse, dtc_fine, swap, residue, mc, borrowed} <= CLEARED;
        else
            {u_ahead, s_ahead, dtc_coarse, dtc_fine, swap, residue, mc, borrowed} <= next_state;
    end

endmodule
