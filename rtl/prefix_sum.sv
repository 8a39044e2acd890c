`timescale 1ns / 1ps

// kept carry-save and Kogge-Stone nets, because ABC, left free, built such sums from or4, o41a and
// a2111oi cells of 0.7 to 1.3 ns each at the slow corner
module prefix_sum #(
    parameter int WIDTH = 32
) (
    input  logic signed [WIDTH-1:0] first,
    input  logic signed [WIDTH-1:0] second,
    input  logic signed [WIDTH-1:0] third,
    output logic signed [WIDTH-1:0] sum
);

    localparam int LEVELS = $clog2(WIDTH);

    (* keep *) logic [WIDTH-1:0] half;
    (* keep *) logic [WIDTH-1:0] carry;

    // carry-save row
    assign half = first ^ second ^ third;
    assign carry = {(first[WIDTH-2:0] & second[WIDTH-2:0]) | (first[WIDTH-2:0] & third[WIDTH-2:0])
                    | (second[WIDTH-2:0] & third[WIDTH-2:0]), 1'b0};

    // prefix levels at distances 1, 2, 4 and on, one vector a level
    for (genvar level = 0; level <= LEVELS; level++) begin : prefix
        (* keep *) logic [WIDTH-1:0] generates;
        (* keep *) logic [WIDTH-1:0] propagates;

        if (level == 0) begin : start
            assign generates = half & carry;
            assign propagates = half ^ carry;
        end else begin : merge
            localparam int DISTANCE = 1 << (level - 1);
            assign generates = prefix[level - 1].generates
                               | (prefix[level - 1].propagates & (prefix[level - 1].generates << DISTANCE));
            assign propagates = prefix[level - 1].propagates
                                & ((prefix[level - 1].propagates << DISTANCE) | WIDTH'((1 << DISTANCE) - 1));
        end
    end

    assign sum = prefix[0].propagates ^ {prefix[LEVELS].generates[WIDTH-2:0], 1'b0};

endmodule
