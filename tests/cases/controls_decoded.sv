`timescale 1ns / 1ps

module controls_case (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] next,
    input  logic       status,
    output logic       pd,
    output logic       cp_enable,
    output logic       hold,
    output logic [4:0] band,
    output logic       out_enable,
    output logic [3:0] p,
    output logic       lock,
    output logic       irq
);

    logic [2:0] state;
    logic [4:0] code;
    logic gate, seen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= '0;
            code <= '0;
            gate <= 1'b0;
            seen <= 1'b0;
            pd <= 1'b1;
            p <= 4'd8;
        end else begin
            state <= next;
            code <= {next, next[1:0]};
            gate <= next[0];
            seen <= next[1];
            pd <= next == 3'd0;
            p <= {next[0], next};
        end
    end

    // registered, band through an inverter
    assign band = ~code;

    // not registered
    assign hold = !(state == 3'd3 || state == 3'd4 || state == 3'd5);
    assign cp_enable = state == 3'd3 || state == 3'd4 || state == 3'd5;
    assign out_enable = gate && seen;
    assign lock = status;
    assign irq = 1'b0;

endmodule
