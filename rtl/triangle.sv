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

    logic [24:0] stride;
    logic [24:0] turn_low, turn_high, fold_low, fold_high;
    logic [23:0] start, parked;
    logic [24:0] wide, down, up, rise, fall;
    logic [25:0] below_end, above_end;
    logic below, above;

    assign u = level[23:6];

    // ends, folds and step registered a cycle ahead, because their words change only while powered down
    triangle_ends #(.RESET_TOP(RESET_TOP), .RESET_BOTTOM(RESET_BOTTOM), .RESET_STEP(RESET_STEP)) ends (
        .clk,
        .rst_n,
        .top,
        .bottom,
        .step,
        .turn_low,
        .turn_high,
        .fold_low,
        .fold_high,
        .start,
        .stride,
        .parked
    );

    // the four candidates and both comparisons side by side, each a sum with kept carries
    assign wide = {1'b0, level};

    prefix_sum #(.WIDTH(25)) step_down (.first(wide), .second(~stride), .third(25'd1), .sum(down));
    prefix_sum #(.WIDTH(25)) step_up (.first(wide), .second(stride), .third(25'd0), .sum(up));
    prefix_sum #(.WIDTH(25)) fold_up (.first(fold_low), .second(~wide), .third(25'd1), .sum(rise));
    prefix_sum #(.WIDTH(25)) fold_down (.first(fold_high), .second(~wide), .third(25'd1), .sum(fall));
    prefix_sum #(.WIDTH(26)) past_low (.first({1'b0, wide}), .second(~{1'b0, turn_low}), .third(26'd1),
                                       .sum(below_end));
    prefix_sum #(.WIDTH(26)) past_high (.first({1'b0, turn_high}), .second(~{1'b0, wide}), .third(26'd1),
                                        .sum(above_end));

    assign below = below_end[25];
    assign above = above_end[25];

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
            level <= start;
            falling <= 1'b1;
            running <= 1'b1;
        end else if (falling) begin
            if (below) begin
                level <= rise[23:0];
                falling <= 1'b0;
            end else begin
                level <= down[23:0];
            end
        end else begin
            if (above) begin
                level <= fall[23:0];
                falling <= 1'b1;
            end else begin
                level <= up[23:0];
            end
        end
    end

endmodule
