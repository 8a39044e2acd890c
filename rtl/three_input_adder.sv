`timescale 1ns / 1ps

module three_input_adder #(
    parameter int WIDTH = 32
) (
    input  logic [WIDTH-1:0] a,
    input  logic [WIDTH-1:0] b,
    input  logic [WIDTH-1:0] c,
    output logic [WIDTH-1:0] sum
);

    // Written out as one carry-save row and Kogge-Stone carries, because the mapper builds the
    // three-input sums of the modulator as rippling chains that the slow corner cannot reach in
    // one div_clk cycle.
    localparam int LEVELS = $clog2(WIDTH);

    logic [WIDTH-1:0] partial, majority, carries;
    logic [LEVELS:0][WIDTH-1:0] generate_level, propagate_level;

    // carry-save row
    assign partial = a ^ b ^ c;
    assign majority = (a & b) | (a & c) | (b & c);
    assign carries = {majority[WIDTH-2:0], 1'b0};

    // prefix carries of partial + carries; bits below the span keep their group terms
    assign generate_level[0] = partial & carries;
    assign propagate_level[0] = partial ^ carries;

    for (genvar level = 0; level < LEVELS; level++) begin : prefix
        localparam logic [WIDTH-1:0] BELOW = (WIDTH'(1) << (1 << level)) - 1'b1;
        assign generate_level[level + 1] = generate_level[level]
            | (propagate_level[level] & (generate_level[level] << (1 << level)));
        assign propagate_level[level + 1] = propagate_level[level]
            & ((propagate_level[level] << (1 << level)) | BELOW);
    end

    assign sum = propagate_level[0] ^ {generate_level[LEVELS][WIDTH-2:0], 1'b0};

endmodule
