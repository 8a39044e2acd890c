`timescale 1ns / 1ps

module lock_detect #(
    parameter int WIDTH = 10,
    parameter int WINDOW_CYCLES = 64,
    parameter int WINDOWS = 4,
    parameter int FALLBACK_CYCLES = 512
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             enable,
    input  logic [WIDTH-1:0] offset_count,
    input  logic             late,
    output logic             locked,
    output logic             locked_next,
    output logic             slip
);

    localparam int WINDOW_BITS = $clog2(WINDOW_CYCLES);
    localparam int WINDOWS_BITS = $clog2(WINDOWS);
    localparam int FALLBACK_BITS = $clog2(FALLBACK_CYCLES);

    logic [WIDTH-1:0] expected;
    logic qualifying;
    logic was_late;
    logic [WINDOW_BITS-1:0] window_timer;
    logic [WINDOWS_BITS-1:0] windows;
    logic [FALLBACK_BITS-1:0] fallback_timer;
    logic moved, crossed, window_end;

    // the difference moves exactly when the offset count leaves this running sum, which keeps the
    // subtraction off the slip's path
    assign moved = offset_count != expected;
    assign crossed = late != was_late;
    assign window_end = window_timer == WINDOW_BITS'(WINDOW_CYCLES - 1);

    // a slip is flagged on the edge that clears locked, so status never shows a loss without its cause
    assign slip = enable && locked && moved;

    // the sequencer registers the output gate from it, so that the gate falls on the same edge as locked
    assign locked_next = enable && !moved
                         && (locked || (qualifying && window_end && windows == WINDOWS_BITS'(WINDOWS - 1)));

    // the difference is never cleared, and any change of it is a slip once locked
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            expected <= '0;
            qualifying <= 1'b0;
            was_late <= 1'b0;
            window_timer <= '0;
            windows <= '0;
            fallback_timer <= '0;
            locked <= 1'b0;
        end else begin
            was_late <= late;
            locked <= locked_next;
            expected <= expected + 1'b1;
            if (!enable || moved) begin
                expected <= offset_count + 1'b1;
                qualifying <= 1'b0;
                window_timer <= '0;
                windows <= '0;
                fallback_timer <= '0;
            end else if (!locked && !qualifying) begin
                // a phase drifting at 2000 ppm crosses half a window in 240 cycles, so the
                // windows count from a zero crossing; a loop that settles on one side of
                // zero starts them after the fallback instead
                if (crossed || fallback_timer == FALLBACK_BITS'(FALLBACK_CYCLES - 1))
                    qualifying <= 1'b1;
                else
                    fallback_timer <= fallback_timer + 1'b1;
            end else if (!locked) begin
                window_timer <= window_timer + 1'b1;
                if (window_end)
                    windows <= windows + 1'b1;
            end
        end
    end

endmodule
