`timescale 1ns / 1ps

module cifb_modulator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [17:0] u,
    output logic        v,
    output logic        running
);

    // coefficients over 2^COEFF_BITS, in cifb_products
    localparam int COEFF_BITS = 12;

    // states of +-0.125, +-1 and +-2, at least 2.1 times the largest seen for inputs from 0.2 to 0.8
    // x1 keeps every bit, because it alone sets the mean of v, and x2 and x3 count in steps of 2^-12
    localparam int FRACTION_BITS = 18 + COEFF_BITS;
    localparam int LATE_FRACTION_BITS = COEFF_BITS;
    localparam int DROP = FRACTION_BITS - LATE_FRACTION_BITS;
    localparam int X1_BITS = FRACTION_BITS - 2;
    localparam int X2_BITS = LATE_FRACTION_BITS + 1;
    localparam int X3_BITS = LATE_FRACTION_BITS + 2;

    // one LSB of the input word on the states' scale
    localparam int DITHER = 1 << COEFF_BITS;

    localparam logic [22:0] LFSR_SEED = 23'h2aaaaa;

    logic signed [X1_BITS-1:0] x1;
    logic signed [X2_BITS-1:0] x2;
    logic signed [X3_BITS-1:0] x3;
    logic [22:0] lfsr;
    logic [2:0] enabled;

    logic signed [X1_BITS-1:0] term1_low, term1_high;
    logic signed [X2_BITS-1:0] term2_low, term2_high;
    logic signed [X3_BITS-1:0] term3_low, term3_high;
    logic signed [X1_BITS-1:0] dither;
    logic signed [X1_BITS-1:0] next1_low, next1_high;
    logic signed [X2_BITS-1:0] next2_low, next2_high;
    logic signed [X3_BITS-1:0] next3_low, next3_high;
    logic signed [X2_BITS-1:0] x1_late;
    logic signed [X3_BITS-1:0] x2_wide;

    assign v = ~x3[X3_BITS-1];
    assign running = enabled[2];

    // the integrators see u three cycles late
    cifb_products #(.TERM1_BITS(X1_BITS), .TERM2_BITS(X2_BITS), .TERM3_BITS(X3_BITS), .DROP(DROP)) products (
        .clk,
        .rst_n,
        .u,
        .term1_low,
        .term2_low,
        .term3_low,
        .term1_high,
        .term2_high,
        .term3_high
    );

    // zero-mean dither of one input-word LSB breaks the limit cycles of simple words such as 1/2
    assign dither = lfsr[0] ? X1_BITS'(DITHER) : -X1_BITS'(DITHER);

    // x^23 + x^18 + 1
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            lfsr <= LFSR_SEED;
        else
            lfsr <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
    end

    // the enable follows the products, so the integrators start on the first terms of u
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            enabled <= '0;
        else
            enabled <= {enabled[1:0], enable};
    end

    // Both feedback cases are summed apart and v, which comes from a full carry of x3, only selects.
    // Each sum is an instance of its own, so that synthesis cannot merge the pair behind the select.
    assign x1_late = X2_BITS'(x1 >>> DROP);
    assign x2_wide = X3_BITS'(x2);

    prefix_sum #(.WIDTH(X1_BITS)) sum1_low (.first(x1), .second(term1_low), .third(dither), .sum(next1_low));
    prefix_sum #(.WIDTH(X1_BITS)) sum1_high (.first(x1), .second(term1_high), .third(dither), .sum(next1_high));
    prefix_sum #(.WIDTH(X2_BITS)) sum2_low (.first(x2), .second(x1_late), .third(term2_low), .sum(next2_low));
    prefix_sum #(.WIDTH(X2_BITS)) sum2_high (.first(x2), .second(x1_late), .third(term2_high), .sum(next2_high));
    prefix_sum #(.WIDTH(X3_BITS)) sum3_low (.first(x3), .second(x2_wide), .third(term3_low), .sum(next3_low));
    prefix_sum #(.WIDTH(X3_BITS)) sum3_high (.first(x3), .second(x2_wide), .third(term3_high), .sum(next3_high));

    // integrators update together from the old states
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            x1 <= '0;
            x2 <= '0;
            x3 <= '0;
        end else if (!enabled[2]) begin
            x1 <= '0;
            x2 <= '0;
            x3 <= '0;
        end else begin
            x1 <= v ? next1_high : next1_low;
            x2 <= v ? next2_high : next2_low;
            x3 <= v ? next3_high : next3_low;
        end
    end

endmodule
