// ==============================================================================
// tracking_filter.sv   sign integrator driving the ring DAC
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
    output logic [8:0]  dac,
    output logic [13:0] level
);

    // Integrator with 5 fractional bits
    localparam logic [13:0] ACQUIRE_STEP = 14'd32;
    localparam logic [13:0] TRACK_STEP   = 14'd1;
    localparam logic [13:0] FULL_SCALE   = 14'h3fff;

    logic [13:0] step;

    assign step = track ? TRACK_STEP : ACQUIRE_STEP;
    assign dac  = level[13:5];

    // A set sign means the ring edge came early, so the DAC code goes down.
    // The preset sits half an LSB up so that the first tracking steps dither
    // around it instead of dropping it by one code.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            level <= '0;
        else if (load)
            level <= {dac_preset, 5'b10000};
        else if (enable) begin
            if (sign)
                level <= (level < step) ? '0 : level - step;
            else
                level <= (level > FULL_SCALE - step) ? FULL_SCALE : level + step;
        end
    end

endmodule
