`timescale 1ns / 1ps

module sequencer #(
    parameter int PROBATION_CYCLES = 2048
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        relock,
    input  logic [7:0]  bias_cycles,
    input  logic [10:0] timeout_cycles,
    input  logic        search_done,
    input  logic        search_fail,
    input  logic        locked,
    input  logic        slip,
    output logic [2:0]  state,
    output logic        search_start,
    output logic        calibrate,
    output logic        detector_enable,
    output logic        hold,
    output logic        cp_enable,
    output logic        park,
    output logic        out_enable,
    output logic        lock,
    output logic        lost,
    output logic        cal_fail
);

    localparam logic [2:0] POWER_DOWN = 3'd0;
    localparam logic [2:0] BIAS_WAIT = 3'd1;
    localparam logic [2:0] SEARCH = 3'd2;
    localparam logic [2:0] ACQUIRE = 3'd3;
    localparam logic [2:0] LOCKED = 3'd4;
    localparam logic [2:0] UNLOCKED = 3'd5;
    localparam logic [2:0] CAL_FAIL = 3'd6;

    logic [11:0] timer;
    logic retried;
    logic proven;
    logic closed;
    logic output_on;

    assign closed = state == ACQUIRE || state == LOCKED || state == UNLOCKED;
    assign hold = !closed;
    assign cp_enable = closed;
    assign park = !closed;
    assign detector_enable = closed;
    // both flops, so the gate falls on the edge that sees the slip and never glitches
    assign out_enable = output_on && locked;
    assign lock = output_on && locked;
    assign cal_fail = state == CAL_FAIL;
    assign lost = state == LOCKED && slip;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= POWER_DOWN;
            timer <= '0;
            retried <= 1'b0;
            proven <= 1'b0;
            search_start <= 1'b0;
            calibrate <= 1'b0;
            output_on <= 1'b0;
        end else begin
            search_start <= 1'b0;
            calibrate <= 1'b0;
            timer <= timer + 1'b1;
            output_on <= 1'b0;

            if (pd) begin
                state <= POWER_DOWN;
                retried <= 1'b0;
            end else begin
                case (state)
                    POWER_DOWN: begin
                        state <= BIAS_WAIT;
                        timer <= '0;
                    end

                    BIAS_WAIT:
                        if (timer == 12'(bias_cycles)) begin
                            state <= SEARCH;
                            search_start <= 1'b1;
                        end

                    SEARCH:
                        if (search_done) begin
                            state <= search_fail ? CAL_FAIL : ACQUIRE;
                            timer <= '0;
                        end

                    ACQUIRE:
                        if (locked) begin
                            state <= LOCKED;
                            output_on <= 1'b1;
                            calibrate <= 1'b1;
                            timer <= '0;
                            proven <= 1'b0;
                        end else if (timer == 12'(timeout_cycles)) begin
                            state <= retried ? CAL_FAIL : SEARCH;
                            search_start <= !retried;
                            retried <= 1'b1;
                        end

                    // a loss before the lock has held through probation is a failed attempt
                    LOCKED:
                        if (slip) begin
                            timer <= '0;
                            if (!proven) begin
                                state <= retried ? CAL_FAIL : SEARCH;
                                search_start <= !retried;
                                retried <= 1'b1;
                            end else if (relock) begin
                                state <= SEARCH;
                                search_start <= 1'b1;
                                retried <= 1'b0;
                            end else begin
                                state <= UNLOCKED;
                            end
                        end else begin
                            output_on <= 1'b1;
                            if (!proven && timer == 12'(PROBATION_CYCLES - 1)) begin
                                proven <= 1'b1;
                                retried <= 1'b0;
                            end
                        end

                    UNLOCKED:
                        if (locked) begin
                            state <= LOCKED;
                            output_on <= 1'b1;
                            calibrate <= 1'b1;
                            timer <= '0;
                            proven <= 1'b0;
                        end

                    CAL_FAIL: ;

                    default: state <= POWER_DOWN;
                endcase
            end
        end
    end

endmodule
