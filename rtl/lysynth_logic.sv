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

    localparam int COUNT_BITS = 10;
    localparam int WORD_BITS = 2 + 1 + 18 + 5 + 18 + 5 + 18 + 12;
    localparam logic [WORD_BITS-1:0] WORD_RESET = {2'b10, 1'b1, 18'd87381, 5'd26, 18'd131072, 5'd23,
                                                   18'd116916, 12'd571};

    logic ref_rst_n, div_rst_n;

    // ref_clk domain
    logic [1:0] mode;
    logic relock;
    logic [17:0] fraction, spread_top, spread_bottom;
    logic [4:0] fractional_base, spread_base;
    logic [11:0] spread_step;
    logic mode_allowed;
    logic [7:0] bias_cycles;
    logic [10:0] timeout_cycles;
    logic [2:0] state;
    logic search_start, search_done, search_fail, calibrate;
    logic detector_enable, park, lost, cal_fail;
    logic locked, locked_next, slip, late;
    logic [COUNT_BITS-1:0] count, offset_count, difference, measured;
    logic [WORD_BITS-1:0] words;

    // div_clk domain
    logic [COUNT_BITS-1:0] gray;
    logic [WORD_BITS-1:0] div_words;
    logic [1:0] div_mode;
    logic div_park;
    logic [17:0] div_fraction, div_top, div_bottom;
    logic [4:0] div_fractional_base, div_spread_base;
    logic [11:0] div_step;
    logic [17:0] ramp, u;
    logic ramp_enable, modulator_enable, v;
    logic modulator_running;

    // resets, released on each domain's own clock
    reset_sync ref_reset (.clk(ref_clk), .rst_n, .synced_n(ref_rst_n));
    reset_sync div_reset (.clk(div_clk), .rst_n, .synced_n(div_rst_n));

    // register block and mode rules
    apb_registers registers (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .psel,
        .penable,
        .pwrite,
        .paddr,
        .pwdata,
        .prdata,
        .pready,
        .pslverr,
        .mode_allowed,
        .lock,
        .out_enable,
        .cal_fail,
        .lost,
        .state,
        .band,
        .measured,
        .difference,
        .pd,
        .mode,
        .relock,
        .fraction,
        .fractional_base,
        .spread_top,
        .spread_base,
        .spread_bottom,
        .spread_step,
        .irq
    );

    mode_select modes (
        .mode,
        .requested(pwdata[2:1]),
        .running(!pd),
        .allowed(mode_allowed),
        .bias_cycles,
        .timeout_cycles
    );

    // start-up, search and lock
    sequencer control (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .pd,
        .relock,
        .bias_cycles,
        .timeout_cycles,
        .search_done,
        .search_fail,
        .locked,
        .locked_next,
        .slip,
        .state,
        .search_start,
        .calibrate,
        .detector_enable,
        .hold,
        .cp_enable,
        .park,
        .out_enable,
        .lock,
        .lost,
        .cal_fail
    );

    band_search search (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .start(search_start),
        .calibrate,
        .forget(pd),
        .count,
        .band,
        .done(search_done),
        .fail(search_fail),
        .measured
    );

    count_sampler #(.WIDTH(COUNT_BITS)) sampler (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .gray,
        .count,
        .offset_count,
        .difference,
        .late
    );

    lock_detect #(.WIDTH(COUNT_BITS)) detector (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .enable(detector_enable),
        .offset_count,
        .late,
        .locked,
        .locked_next,
        .slip
    );

    // static words to the div_clk domain
    assign words = {mode, park, fraction, fractional_base, spread_top, spread_base, spread_bottom, spread_step};

    word_sync #(.WIDTH(WORD_BITS), .RESET(WORD_RESET)) word_transfer (
        .source_clk(ref_clk),
        .source_rst_n(ref_rst_n),
        .source(words),
        .target_clk(div_clk),
        .target_rst_n(div_rst_n),
        .target(div_words)
    );

    assign {div_mode, div_park, div_fraction, div_fractional_base, div_top, div_spread_base, div_bottom,
            div_step} = div_words;

    // divider word
    edge_counter #(.WIDTH(COUNT_BITS)) div_edges (
        .clk(div_clk),
        .rst_n(div_rst_n),
        .gray
    );

    triangle ramp_generator (
        .clk(div_clk),
        .rst_n(div_rst_n),
        .enable(ramp_enable),
        .top(div_top),
        .bottom(div_bottom),
        .step(div_step),
        .u(ramp)
    );

    cifb_modulator modulator (
        .clk(div_clk),
        .rst_n(div_rst_n),
        .enable(modulator_enable),
        .u,
        .v,
        .running(modulator_running)
    );

    // the word register alone on word_clk, wired to div beside div_clk, so that p leaves without the
    // delay of div_clk's tree
    divider_word word_register (
        .clk(word_clk),
        .rst_n(div_rst_n),
        .mode(div_mode),
        .park(div_park),
        .fraction(div_fraction),
        .fractional_base(div_fractional_base),
        .spread_base(div_spread_base),
        .ramp,
        .v,
        .modulator_running,
        .u,
        .ramp_enable,
        .modulator_enable,
        .p
    );

endmodule
