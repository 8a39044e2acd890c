`timescale 1ns / 1ps

// one input and one output vector, because vlnggen reorders single ports
module lysynth_divctl (
    input  logic [3:0] controls,
    output logic [3:0] word
);

    logic div_clk, rst_n;
    logic [1:0] mode;
    logic [17:0] ramp, u;
    logic ramp_enable, modulator_enable, v;
    logic modulator_running;

    assign {div_clk, rst_n, mode} = controls;

    triangle ramp_generator (
        .clk(div_clk),
        .rst_n,
        .enable(ramp_enable),
        .top(18'd131072),
        .bottom(18'd116916),
        .step(12'd571),
        .u(ramp)
    );

    cifb_modulator modulator (
        .clk(div_clk),
        .rst_n,
        .enable(modulator_enable),
        .u,
        .v,
        .running(modulator_running)
    );

    divider_word word_register (
        .clk(div_clk),
        .rst_n,
        .mode,
        .park(1'b0),
        .fraction(18'd87381),
        .fractional_base(5'd26),
        .spread_base(5'd23),
        .ramp,
        .v,
        .modulator_running,
        .u,
        .ramp_enable,
        .modulator_enable,
        .p(word)
    );

endmodule
