`timescale 1ns / 1ps

module triangle #(
    parameter logic [17:0] RESET_TOP = 18'd131072,
    parameter logic [17:0] RESET_BOTTOM = 18'd116916,
    parameter logic [11:0] RESET_STEP = 12'd571
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [17:0] top,
    input  logic [17:0] bottom,
    input  logic [11:0] step,
    output logic [17:0] u
);

    // 18 output bits over 6 fractional bits
    localparam logic [23:0] RESET_LEVEL = 24'(123994 * 64);

    logic [23:0] level;
    logic falling;
    logic running;

    logic [24:0] high, low, stride;
    logic [24:0] turn_low, turn_high, fold_low, fold_high;
    logic [23:0] middle, parked;

    assign high = {1'b0, top, 6'd0};
    assign low = {1'b0, bottom, 6'd0};
    assign middle = {18'((19'(top) + 19'(bottom)) >> 1), 6'd0};
    assign stride = 25'(step);

    assign u = level[23:6];

    // The ends and folds follow from words that change only while powered down, so they are registered a
    // cycle ahead and the ramp's own cycle holds one comparison and one subtraction. The reset values are
    // those of the reset words.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            turn_low <= 25'({RESET_BOTTOM, 6'd0}) + 25'(RESET_STEP);
            turn_high <= 25'({RESET_TOP, 6'd0}) - 25'(RESET_STEP);
            fold_low <= 25'({RESET_BOTTOM, 7'd0}) + 25'(RESET_STEP);
            fold_high <= 25'({RESET_TOP, 7'd0}) - 25'(RESET_STEP);
            parked <= {18'((19'(RESET_TOP) + 19'(RESET_BOTTOM)) >> 1), 6'd0};
        end else begin
            turn_low <= low + stride;
            turn_high <= high - stride;
            fold_low <= (low << 1) + stride;
            fold_high <= (high << 1) - stride;
            parked <= middle;
        end
    end

    // a step past either end is folded back inside, so the mean slope stays exactly the step
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            level <= RESET_LEVEL;
            falling <= 1'b1;
            running <= 1'b0;
        end else if (!enable) begin
            level <= parked;
            falling <= 1'b1;
            running <= 1'b0;
        end else if (!running) begin
            level <= high[23:0];
            falling <= 1'b1;
            running <= 1'b1;
        end else if (falling) begin
            if ({1'b0, level} < turn_low) begin
                level <= 24'(fold_low - {1'b0, level});
                falling <= 1'b0;
            end else begin
                level <= 24'({1'b0, level} - stride);
            end
        end else begin
            if ({1'b0, level} > turn_high) begin
                level <= 24'(fold_high - {1'b0, level});
                falling <= 1'b1;
            end else begin
                level <= 24'({1'b0, level} + stride);
            end
        end
    end

endmodule
