`timescale 1ns / 1ps

module cifb_products (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [17:0]        u,
    output logic signed [31:0] term1_low,
    output logic signed [31:0] term2_low,
    output logic signed [31:0] term3_low,
    output logic signed [31:0] term1_high,
    output logic signed [31:0] term2_high,
    output logic signed [31:0] term3_high
);

    // coefficients a1, a2, a3 over 2^12, as in the shifts below
    localparam int A1 = 178;
    localparam int A2 = 1174;
    localparam int A3 = 3275;

    // the fed-back word 2^18 times each coefficient
    localparam logic signed [31:0] FEEDBACK1 = 32'(A1) <<< 18;
    localparam logic signed [31:0] FEEDBACK2 = 32'(A2) <<< 18;
    localparam logic signed [31:0] FEEDBACK3 = 32'(A3) <<< 18;

    logic [17:0] held;
    logic [19:0] triple;
    logic signed [31:0] product1, product2, product3;

    // a1 u = 2 (64 + 16 + 8 + 1) u, a2 u = 2 (512 + 64 + 8 + 3) u, a3 u = (3 (1024 + 64 + 1) + 8) u
    assign product1 = 32'({held, 7'd0}) + 32'({triple, 4'd0}) + 32'({held, 1'd0});
    assign product2 = 32'({held, 10'd0}) + 32'({held, 7'd0}) + 32'({held, 4'd0}) + 32'({triple, 1'd0});
    assign product3 = 32'({triple, 10'd0}) + 32'({triple, 6'd0}) + 32'(triple) + 32'({held, 3'd0});

    // Both feedback cases are registered, so the integrators select on v instead of subtracting in their
    // own cycle. The reset values are the terms of u = 0.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            held <= '0;
            triple <= '0;
            term1_low <= '0;
            term2_low <= '0;
            term3_low <= '0;
            term1_high <= -FEEDBACK1;
            term2_high <= -FEEDBACK2;
            term3_high <= -FEEDBACK3;
        end else begin
            held <= u;
            triple <= 20'(u) + 20'({u, 1'b0});
            term1_low <= product1;
            term2_low <= product2;
            term3_low <= product3;
            term1_high <= product1 - FEEDBACK1;
            term2_high <= product2 - FEEDBACK2;
            term3_high <= product3 - FEEDBACK3;
        end
    end

endmodule
