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

    // the states hold +-0.125, +-1 and +-2, at least 1.7 times the largest values seen from reset
    // and on steps between inputs from 0.2 to 0.8, so the integrators never wrap there
    localparam int FRACTION_BITS = 18 + COEFF_BITS;
    localparam int X1_BITS = FRACTION_BITS - 2;
    localparam int X2_BITS = FRACTION_BITS + 1;
    localparam int X3_BITS = FRACTION_BITS + 2;

    // one LSB of the input word on the states' scale
    localparam int DITHER = 1 << COEFF_BITS;

    localparam logic [22:0] LFSR_SEED = 23'h2aaaaa;

    logic signed [X1_BITS-1:0] x1;
    logic signed [X2_BITS-1:0] x2;
    logic signed [X3_BITS-1:0] x3;
    logic [22:0] lfsr;
    logic [1:0] enabled;

    logic signed [31:0] term1_low, term2_low, term3_low;
    logic signed [31:0] term1_high, term2_high, term3_high;
    logic signed [31:0] term1, term2, term3;
    logic signed [31:0] dither;

    assign v = ~x3[X3_BITS-1];
    assign running = enabled[1];

    // the integrators see u two cycles late
    cifb_products products (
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

    assign term1 = v ? term1_high : term1_low;
    assign term2 = v ? term2_high : term2_low;
    assign term3 = v ? term3_high : term3_low;

    // zero-mean dither of one input-word LSB breaks the limit cycles of simple words such as 1/2
    assign dither = lfsr[0] ? 32'(DITHER) : -32'(DITHER);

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
            enabled <= {enabled[0], enable};
    end

    // integrators update together from the old states
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            x1 <= '0;
            x2 <= '0;
            x3 <= '0;
        end else if (!enabled[1]) begin
            x1 <= '0;
            x2 <= '0;
            x3 <= '0;
        end else begin
            x1 <= X1_BITS'(32'(x1) + term1 + dither);
            x2 <= X2_BITS'(32'(x2) + 32'(x1) + term2);
            x3 <= X3_BITS'(32'(x3) + 32'(x2) + term3);
        end
    end

endmodule
