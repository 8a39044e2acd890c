`timescale 1ns / 1ps

module mode_select (
    input  logic [1:0]  mode,
    input  logic [1:0]  requested,
    input  logic        running,
    output logic        allowed,
    output logic [7:0]  bias_cycles,
    output logic [10:0] timeout_cycles
);

    localparam logic [1:0] FRACTIONAL = 2'b01;

    logic fractional;

    assign fractional = mode == FRACTIONAL;

    // integer and spread mode both run from 100 MHz at N = 24.000, fractional mode from 90 MHz
    assign allowed = !running || ((requested == FRACTIONAL) == fractional);

    // 2 us and 20 us at the mode's reference
    assign bias_cycles = fractional ? 8'd180 : 8'd200;
    assign timeout_cycles = fractional ? 11'd1800 : 11'd2000;

endmodule
