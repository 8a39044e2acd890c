`timescale 1ns / 1ps

// a module of its own, because synthesis relaxes every path of a module to its deepest, and beside
// the ramp's step these sums became ripples
module triangle_ends #(
    parameter logic [17:0] RESET_TOP = 18'd131072,
    parameter logic [17:0] RESET_BOTTOM = 18'd116916,
    parameter logic [11:0] RESET_STEP = 12'd571
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [17:0] top,
    input  logic [17:0] bottom,
    input  logic [11:0] step,
    output logic [24:0] turn_low,
    output logic [24:0] turn_high,
    output logic [24:0] fold_low,
    output logic [24:0] fold_high,
    output logic [23:0] start,
    output logic [24:0] stride,
    output logic [23:0] parked
);

    logic [24:0] high, low, step_wide;
    logic [23:0] middle;

    assign high = {1'b0, top, 6'd0};
    assign low = {1'b0, bottom, 6'd0};
    assign middle = {18'((19'(top) + 19'(bottom)) >> 1), 6'd0};
    assign step_wide = 25'(step);

    // the reset values are those of the reset words
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            turn_low <= 25'({RESET_BOTTOM, 6'd0}) + 25'(RESET_STEP);
            turn_high <= 25'({RESET_TOP, 6'd0}) - 25'(RESET_STEP);
            fold_low <= 25'({RESET_BOTTOM, 7'd0}) + 25'(RESET_STEP);
            fold_high <= 25'({RESET_TOP, 7'd0}) - 25'(RESET_STEP);
            start <= {RESET_TOP, 6'd0};
            stride <= 25'(RESET_STEP);
            parked <= {18'((19'(RESET_TOP) + 19'(RESET_BOTTOM)) >> 1), 6'd0};
        end else begin
            turn_low <= low + step_wide;
            turn_high <= high - step_wide;
            fold_low <= (low << 1) + step_wide;
            fold_high <= (high << 1) - step_wide;
            start <= high[23:0];
            stride <= step_wide;
            parked <= middle;
        end
    end

endmodule
