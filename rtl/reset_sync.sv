`timescale 1ns / 1ps

module reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic synced_n
);

    logic first;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first <= 1'b0;
            synced_n <= 1'b0;
        end else begin
            first <= 1'b1;
            synced_n <= first;
        end
    end

endmodule
