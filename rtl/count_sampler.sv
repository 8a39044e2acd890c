`timescale 1ns / 1ps

module count_sampler #(
    parameter int WIDTH = 10
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] count,
    output logic [WIDTH-1:0] offset_count,
    output logic [WIDTH-1:0] difference,
    output logic             late
);

    logic [WIDTH-1:0] aligned_meta, aligned;
    logic [WIDTH-1:0] offset_meta, offset;
    logic [WIDTH-1:0] cycles;
    logic [WIDTH-1:0] aligned_binary, offset_binary;

    function automatic logic [WIDTH-1:0] binary(input logic [WIDTH-1:0] code);
        logic [WIDTH-1:0] value;
        for (int i = 0; i < WIDTH; i++)
            value[i] = ^(code >> i);
        return value;
    endfunction

    // in lock the div edges fall on the rising edges of clk, so the count is also taken on the
    // falling edge, where it is stable while the phase stays within half a reference cycle
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            offset_meta <= '0;
        else
            offset_meta <= gray;
    end

    // after the next rising edge both samples of one cycle are resolved together
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            aligned_meta <= '0;
            aligned <= '0;
            offset <= '0;
            cycles <= '0;
            count <= '0;
        end else begin
            aligned_meta <= gray;
            aligned <= aligned_meta;
            offset <= offset_meta;
            cycles <= cycles + 1'b1;
            count <= offset_binary;
        end
    end

    assign aligned_binary = binary(aligned);
    assign offset_binary = binary(offset);

    // left unregistered, so a slip reaches the output gate one cycle after it is resolved
    assign offset_count = offset_binary;
    assign difference = offset_binary - cycles;
    assign late = offset_binary != aligned_binary;

endmodule
