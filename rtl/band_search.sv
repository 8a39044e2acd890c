`timescale 1ns / 1ps

module band_search #(
    parameter int WIDTH = 10,
    parameter int SETTLE_CYCLES = 24,
    parameter int COUNT_CYCLES = 256,
    parameter int TOLERANCE = 2,
    parameter int GUARD = 2
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic             calibrate,
    input  logic             forget,
    input  logic [WIDTH-1:0] count,
    output logic [4:0]       band,
    output logic             done,
    output logic             fail,
    output logic [WIDTH-1:0] measured
);

    localparam int LAST_BIT = 4;
    localparam int CHOSEN = 5;
    localparam int NEIGHBOUR = 6;

    logic [2:0] trial;
    logic busy;
    logic counting;
    logic deciding;
    logic [WIDTH-1:0] tally;
    logic [8:0] timer;
    logic [WIDTH-1:0] first;
    logic [4:0] result;
    logic [4:0] calibrated;
    logic guarded;
    logic [WIDTH-1:0] chosen_count;

    logic fast;
    logic [WIDTH-1:0] error, chosen_error;
    logic [4:0] kept;
    logic [4:0] distance;
    logic neighbour_nearer;
    logic [4:0] final_band;
    logic [WIDTH-1:0] final_error;
    logic final_fail;

    // each count is registered before it is judged, so the subtraction and the decision take a cycle each
    assign fast = tally >= WIDTH'(COUNT_CYCLES);
    assign error = fast ? tally - WIDTH'(COUNT_CYCLES) : WIDTH'(COUNT_CYCLES) - tally;
    assign chosen_error = (chosen_count >= WIDTH'(COUNT_CYCLES)) ? chosen_count - WIDTH'(COUNT_CYCLES)
                                                                 : WIDTH'(COUNT_CYCLES) - chosen_count;

    // the frequency falls as the code rises, so a fast band keeps its bit
    assign kept = fast ? band : result;
    assign neighbour_nearer = error < chosen_error;

    always_comb begin
        final_band = band;
        final_error = error;
        if (trial == 3'(NEIGHBOUR) && !neighbour_nearer) begin
            final_band = result;
            final_error = chosen_error;
        end
    end

    assign distance = (final_band > calibrated) ? final_band - calibrated : calibrated - final_band;
    assign final_fail = ((final_band == 5'd0 || final_band == 5'd31) && final_error > WIDTH'(TOLERANCE))
                        || (guarded && distance > 5'(GUARD));

    // later searches must end near the band of the last lock, so that a changed reference cannot relock far away
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            calibrated <= 5'd16;
            guarded <= 1'b0;
        end else if (forget) begin
            guarded <= 1'b0;
        end else if (calibrate) begin
            calibrated <= band;
            guarded <= 1'b1;
        end
    end

    // binary search MSB first, then the chosen code against its neighbour across the target
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band <= 5'd16;
            busy <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
            measured <= '0;
            trial <= '0;
            counting <= 1'b0;
            deciding <= 1'b0;
            tally <= '0;
            timer <= '0;
            first <= '0;
            result <= '0;
            chosen_count <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                band <= 5'd16;
                busy <= 1'b1;
                fail <= 1'b0;
                trial <= '0;
                counting <= 1'b0;
                deciding <= 1'b0;
                timer <= '0;
                result <= '0;
            end else if (deciding) begin
                deciding <= 1'b0;
                measured <= tally;
                if (trial <= 3'(LAST_BIT)) begin
                    result <= kept;
                    band <= (trial == 3'(LAST_BIT)) ? kept : kept | (5'd8 >> trial);
                    trial <= trial + 1'b1;
                end else if (trial == 3'(CHOSEN) && !(fast ? band == 5'd31 : band == 5'd0)) begin
                    chosen_count <= tally;
                    band <= fast ? band + 1'b1 : band - 1'b1;
                    trial <= 3'(NEIGHBOUR);
                end else begin
                    band <= final_band;
                    measured <= (trial == 3'(NEIGHBOUR) && !neighbour_nearer) ? chosen_count : tally;
                    busy <= 1'b0;
                    done <= 1'b1;
                    fail <= final_fail;
                end
            end else if (busy && !counting) begin
                timer <= timer + 1'b1;
                if (timer == 9'(SETTLE_CYCLES - 1)) begin
                    counting <= 1'b1;
                    timer <= '0;
                    first <= count;
                end
            end else if (busy) begin
                timer <= timer + 1'b1;
                if (timer == 9'(COUNT_CYCLES - 1)) begin
                    counting <= 1'b0;
                    deciding <= 1'b1;
                    timer <= '0;
                    tally <= count - first;
                end
            end
        end
    end

endmodule
