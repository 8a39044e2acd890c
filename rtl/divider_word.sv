`timescale 1ns / 1ps

module divider_word (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  mode,
    input  logic        park,
    input  logic [17:0] fraction,
    input  logic [4:0]  fractional_base,
    input  logic [4:0]  spread_base,
    input  logic [17:0] ramp,
    input  logic        v,
    input  logic        modulator_running,
    output logic [17:0] u,
    output logic        ramp_enable,
    output logic        modulator_enable,
    output logic [3:0]  p
);

    localparam logic [1:0] SPREAD = 2'b00;
    localparam logic [1:0] FRACTIONAL = 2'b01;

    // p resets to 8, and its top bit is stored inverted, so that every word flop resets to zero
    localparam logic [3:0] INVERTED = 4'b1000;

    logic integer_mode;
    logic [4:0] base;
    logic [4:0] ratio;
    logic [3:0] stored;

    assign integer_mode = mode[1];
    assign ramp_enable = (mode == SPREAD) && !park;
    assign modulator_enable = !integer_mode;
    assign u = (mode == FRACTIONAL) ? fraction : ramp;
    assign base = (mode == FRACTIONAL) ? fractional_base : spread_base;
    // the integer ratio stands until the modulator's integrators run on the new word
    assign ratio = (integer_mode || !modulator_running) ? 5'd24 : base + {3'b000, v, 1'b0};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            stored <= '0;
        else
            stored <= 4'(ratio - 5'd16) ^ INVERTED;
    end

    assign p = stored ^ INVERTED;

endmodule
