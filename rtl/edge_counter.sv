`timescale 1ns / 1ps

module edge_counter #(
    parameter int WIDTH = 10
) (
    input  logic             clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] count, next;

    assign next = count + 1'b1;

    // gray code from a register, so the other domain never samples a glitch
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            gray <= '0;
        end else begin
            count <= next;
            gray <= next ^ (next >> 1);
        end
    end

endmodule
