`timescale 1ns / 1ps

module triangle (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    output logic [17:0] u
);

    // 18 output bits over 6 fractional bits
    localparam logic [23:0] TOP    = 24'(131072 * 64);
    localparam logic [23:0] BOTTOM = 24'(116916 * 64);
    localparam logic [23:0] MIDDLE = 24'(123994 * 64);
    localparam logic [23:0] STEP   = 24'd571;

    logic [23:0] level;
    logic falling;
    logic running;

    assign u = level[23:6];

    // a step past either end is folded back inside, so the mean slope stays exactly STEP
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            level <= MIDDLE;
            falling <= 1'b1;
            running <= 1'b0;
        end else if (!enable) begin
            level <= MIDDLE;
            falling <= 1'b1;
            running <= 1'b0;
        end else if (!running) begin
            level <= TOP;
            falling <= 1'b1;
            running <= 1'b1;
        end else if (falling) begin
            if (level < BOTTOM + STEP) begin
                level <= 24'(2 * BOTTOM) + STEP - level;
                falling <= 1'b0;
            end else begin
                level <= level - STEP;
            end
        end else begin
            if (level > TOP - STEP) begin
                level <= 24'(2 * TOP) - STEP - level;
                falling <= 1'b1;
            end else begin
                level <= level + STEP;
            end
        end
    end

endmodule
