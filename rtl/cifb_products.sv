`timescale 1ns / 1ps

module cifb_products #(
    parameter int TERM1_BITS = 28,
    parameter int TERM2_BITS = 13,
    parameter int TERM3_BITS = 14,
    parameter int DROP = 18
) (
    input  logic                         clk,
    input  logic                         rst_n,
    input  logic [17:0]                  u,
    output logic signed [TERM1_BITS-1:0] term1_low,
    output logic signed [TERM2_BITS-1:0] term2_low,
    output logic signed [TERM3_BITS-1:0] term3_low,
    output logic signed [TERM1_BITS-1:0] term1_high,
    output logic signed [TERM2_BITS-1:0] term2_high,
    output logic signed [TERM3_BITS-1:0] term3_high
);

    // coefficients a1, a2, a3 over 2^12, as in the shifts below
    localparam int A1 = 178;
    localparam int A2 = 1174;
    localparam int A3 = 3275;

    // the fed-back word 2^18 times each coefficient
    localparam logic signed [31:0] FEEDBACK1 = 32'(A1) <<< 18;
    localparam logic signed [31:0] FEEDBACK2 = 32'(A2) <<< 18;
    localparam logic signed [31:0] FEEDBACK3 = 32'(A3) <<< 18;

    // u and 3u
    logic [17:0] held;
    logic [19:0] triple;

    // two partial sums a product
    // a1 u = 2 (64 + 1) u + 16 (3u), a2 u = 2 (512 + 64) u + (16 u + 2 (3u)), a3 u = 64 (16 + 1) (3u) + (3u + 8 u)
    logic [25:0] part1;
    logic [19:0] triple_late;
    logic [28:0] part2;
    logic [22:0] rest2;
    logic [29:0] part3;
    logic [21:0] rest3;

    logic signed [31:0] product1, product2, product3;

    assign product1 = 32'(part1) + 32'({triple_late, 4'd0});
    assign product2 = 32'(part2) + 32'(rest2);
    assign product3 = 32'(part3) + 32'(rest3);

    // three stages of two-input sums, the high terms with the feedback constant in the last
    // the second and third terms drop the bits that their integrators drop
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            held <= '0;
            triple <= '0;
            part1 <= '0;
            triple_late <= '0;
            part2 <= '0;
            rest2 <= '0;
            part3 <= '0;
            rest3 <= '0;
            term1_low <= '0;
            term2_low <= '0;
            term3_low <= '0;
            term1_high <= TERM1_BITS'(-FEEDBACK1);
            term2_high <= TERM2_BITS'(-FEEDBACK2 >>> DROP);
            term3_high <= TERM3_BITS'(-FEEDBACK3 >>> DROP);
        end else begin
            held <= u;
            triple <= 20'(u) + 20'({u, 1'b0});

            part1 <= 26'({held, 7'd0}) + 26'({held, 1'd0});
            triple_late <= triple;
            part2 <= 29'({held, 10'd0}) + 29'({held, 7'd0});
            rest2 <= 23'({held, 4'd0}) + 23'({triple, 1'd0});
            part3 <= 30'({triple, 10'd0}) + 30'({triple, 6'd0});
            rest3 <= 22'(triple) + 22'({held, 3'd0});

            term1_low <= TERM1_BITS'(product1);
            term2_low <= TERM2_BITS'(product2 >>> DROP);
            term3_low <= TERM3_BITS'(product3 >>> DROP);
            term1_high <= TERM1_BITS'(product1 - FEEDBACK1);
            term2_high <= TERM2_BITS'((product2 - FEEDBACK2) >>> DROP);
            term3_high <= TERM3_BITS'((product3 - FEEDBACK3) >>> DROP);
        end
    end

endmodule
