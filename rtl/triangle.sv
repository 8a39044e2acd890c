`timescale 1ns / 1ps

module triangle (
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
    logic [23:0] middle;

    assign high = {1'b0, top, 6'd0};
    assign low = {1'b0, bottom, 6'd0};
    assign middle = {18'((19'(top) + 19'(bottom)) >> 1), 6'd0};
    assign stride = 25'(step);

    assign u = level[23:6];

    // a step past either end is folded back inside, so the mean slope stays exactly the step
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            level <= RESET_LEVEL;
            falling <= 1'b1;
            running <= 1'b0;
        end else if (!enable) begin
            level <= middle;
            falling <= 1'b1;
            running <= 1'b0;
        end else if (!running) begin
            level <= high[23:0];
            falling <= 1'b1;
            running <= 1'b1;
        end else if (falling) begin
            if ({1'b0, level} < low + stride) begin
                level <= 24'((low << 1) + stride - {1'b0, level});
                falling <= 1'b0;
            end else begin
                level <= 24'({1'b0, level} - stride);
            end
        end else begin
            if ({1'b0, level} + stride > high) begin
                level <= 24'((high << 1) - stride - {1'b0, level});
                falling <= 1'b1;
            end else begin
                level <= 24'({1'b0, level} + stride);
            end
        end
    end

endmodule
