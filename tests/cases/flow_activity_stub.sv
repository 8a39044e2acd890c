`timescale 1ns / 1ps

module lysynth_logic (
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        word_clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic        pd,
    output logic        cp_enable,
    output logic        hold,
    output logic [4:0]  band,
    output logic [3:0]  p,
    output logic        out_enable,
    output logic        lock,
    output logic        irq
);

    // STATUS steps through the start-up states on a fixed schedule. +never_lock stops it in SEARCH,
    // +unknown_word leaves p unknown and +lose_lock drops lock 400 cycles after it is declared.
    logic never_lock, unknown_word, lose_lock;
    int cycles;
    logic [2:0] state;

    initial begin
        never_lock = $test$plusargs("never_lock");
        unknown_word = $test$plusargs("unknown_word");
        lose_lock = $test$plusargs("lose_lock");
    end

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            cycles <= 0;
        else
            cycles <= cycles + 1;

    always_comb begin
        if (cycles < 100)
            state = 3'd0;
        else if (cycles < 300)
            state = 3'd1;
        else if (cycles < 1000 || never_lock)
            state = 3'd2;
        else if (cycles < 1600)
            state = 3'd3;
        else
            state = 3'd4;
    end

    assign lock = state == 3'd4 && !(lose_lock && cycles >= 2000);
    assign out_enable = lock;
    assign prdata = (psel && !pwrite && paddr == 6'h04) ? {25'd0, state, 2'b00, out_enable, lock} : '0;
    assign pready = 1'b1;
    assign pslverr = 1'b0;
    assign pd = 1'b0;
    assign cp_enable = state >= 3'd3;
    assign hold = !cp_enable;
    assign band = 5'd16;
    assign p = unknown_word ? 4'bx : 4'd8;
    assign irq = 1'b0;

endmodule
