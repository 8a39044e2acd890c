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
    input  logic        locked_next,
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

    logic [2:0] state_next;
    logic [11:0] timer, timer_next;
    logic retried, retried_next;
    logic proven, proven_next;
    logic search_start_next, calibrate_next;
    logic output_on;
    logic closed, closed_next;

    function automatic logic loop_closed(input logic [2:0] code);
        return code == ACQUIRE || code == LOCKED || code == UNLOCKED;
    endfunction

    assign closed = loop_closed(state);
    assign closed_next = loop_closed(state_next);
    assign park = !closed;
    assign detector_enable = closed;
    assign cal_fail = state == CAL_FAIL;
    assign lost = state == LOCKED && slip;

    always_comb begin
        state_next = state;
        timer_next = timer + 1'b1;
        retried_next = retried;
        proven_next = proven;
        search_start_next = 1'b0;
        calibrate_next = 1'b0;
        output_on = 1'b0;

        if (pd) begin
            state_next = POWER_DOWN;
            retried_next = 1'b0;
        end else begin
            case (state)
                POWER_DOWN: begin
                    state_next = BIAS_WAIT;
                    timer_next = '0;
                end

                BIAS_WAIT:
                    if (timer == 12'(bias_cycles)) begin
                        state_next = SEARCH;
                        search_start_next = 1'b1;
                    end

                SEARCH:
                    if (search_done) begin
                        state_next = search_fail ? CAL_FAIL : ACQUIRE;
                        timer_next = '0;
                    end

                ACQUIRE:
                    if (locked) begin
                        state_next = LOCKED;
                        output_on = 1'b1;
                        calibrate_next = 1'b1;
                        timer_next = '0;
                        proven_next = 1'b0;
                    end else if (timer == 12'(timeout_cycles)) begin
                        state_next = retried ? CAL_FAIL : SEARCH;
                        search_start_next = !retried;
                        retried_next = 1'b1;
                    end

                // a loss before the lock has held through probation is a failed attempt
                LOCKED:
                    if (slip) begin
                        timer_next = '0;
                        if (!proven) begin
                            state_next = retried ? CAL_FAIL : SEARCH;
                            search_start_next = !retried;
                            retried_next = 1'b1;
                        end else if (relock) begin
                            state_next = SEARCH;
                            search_start_next = 1'b1;
                            retried_next = 1'b0;
                        end else begin
                            state_next = UNLOCKED;
                        end
                    end else begin
                        output_on = 1'b1;
                        if (!proven && timer == 12'(PROBATION_CYCLES - 1)) begin
                            proven_next = 1'b1;
                            retried_next = 1'b0;
                        end
                    end

                UNLOCKED:
                    if (locked) begin
                        state_next = LOCKED;
                        output_on = 1'b1;
                        calibrate_next = 1'b1;
                        timer_next = '0;
                        proven_next = 1'b0;
                    end

                CAL_FAIL: ;

                default: state_next = POWER_DOWN;
            endcase
        end
    end

    // controls straight from flops, so that no state change can glitch them
    // the gate takes the next value of locked, so it still falls on the edge that clears lock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= POWER_DOWN;
            timer <= '0;
            retried <= 1'b0;
            proven <= 1'b0;
            search_start <= 1'b0;
            calibrate <= 1'b0;
            hold <= 1'b1;
            cp_enable <= 1'b0;
            out_enable <= 1'b0;
            lock <= 1'b0;
        end else begin
            state <= state_next;
            timer <= timer_next;
            retried <= retried_next;
            proven <= proven_next;
            search_start <= search_start_next;
            calibrate <= calibrate_next;
            hold <= !closed_next;
            cp_enable <= closed_next;
            out_enable <= output_on && locked_next;
            lock <= output_on && locked_next;
        end
    end

endmodule
