`timescale 1ns / 1ps

module word_sync #(
    parameter int WIDTH = 8,
    parameter logic [WIDTH-1:0] RESET = '0
) (
    input  logic             source_clk,
    input  logic             source_rst_n,
    input  logic [WIDTH-1:0] source,
    input  logic             target_clk,
    input  logic             target_rst_n,
    output logic [WIDTH-1:0] target
);

    logic [WIDTH-1:0] held;
    logic request, acknowledge_meta, acknowledge;
    logic busy;
    logic request_meta, request_seen, taken;

    assign busy = request != acknowledge;

    // source side: a new word waits in held until the target has taken the last one
    always_ff @(posedge source_clk or negedge source_rst_n) begin
        if (!source_rst_n) begin
            held <= RESET;
            request <= 1'b0;
            acknowledge_meta <= 1'b0;
            acknowledge <= 1'b0;
        end else begin
            acknowledge_meta <= taken;
            acknowledge <= acknowledge_meta;
            if (!busy && source != held) begin
                held <= source;
                request <= !request;
            end
        end
    end

    // target side: held is stable for two target cycles before it is taken
    always_ff @(posedge target_clk or negedge target_rst_n) begin
        if (!target_rst_n) begin
            target <= RESET;
            request_meta <= 1'b0;
            request_seen <= 1'b0;
            taken <= 1'b0;
        end else begin
            request_meta <= request;
            request_seen <= request_meta;
            if (request_seen != taken) begin
                target <= held;
                taken <= request_seen;
            end
        end
    end

endmodule
