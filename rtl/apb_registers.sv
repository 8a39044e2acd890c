`timescale 1ns / 1ps

module apb_registers (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    input  logic        mode_allowed,
    input  logic        lock,
    input  logic        out_enable,
    input  logic        cal_fail,
    input  logic        lost,
    input  logic [2:0]  state,
    input  logic [4:0]  band,
    input  logic [9:0]  measured,
    input  logic [9:0]  difference,

    output logic        pd,
    output logic [1:0]  mode,
    output logic        relock,
    output logic [17:0] fraction,
    output logic [4:0]  fractional_base,
    output logic [17:0] spread_top,
    output logic [4:0]  spread_base,
    output logic [17:0] spread_bottom,
    output logic [11:0] spread_step,
    output logic        irq
);

    localparam logic [5:0] CONTROL = 6'h00;
    localparam logic [5:0] STATUS = 6'h04;
    localparam logic [5:0] FRACTION = 6'h08;
    localparam logic [5:0] SPREAD_TOP = 6'h0c;
    localparam logic [5:0] SPREAD_BOTTOM = 6'h10;
    localparam logic [5:0] SPREAD_STEP = 6'h14;
    localparam logic [5:0] BAND = 6'h18;

    // words from 0.2 to 0.8, where the modulator's integrators cannot wrap
    localparam logic [17:0] WORD_LOW = 18'd52429;
    localparam logic [17:0] WORD_HIGH = 18'd209715;

    logic [3:0] irq_enable;
    logic lock_lost;
    logic write_refused;

    logic setup, access, writing, refused, refused_held;
    logic [31:0] read_data;
    logic [17:0] word;
    logic [4:0] base;
    logic [11:0] step;
    logic word_valid, base_valid;

    assign pready = 1'b1;
    assign setup = psel && !penable;
    assign access = psel && penable;
    assign writing = access && pwrite;
    assign word = pwdata[17:0];
    assign base = pwdata[28:24];
    assign step = pwdata[11:0];
    assign word_valid = word >= WORD_LOW && word <= WORD_HIGH;
    assign base_valid = base >= 5'd16 && base <= 5'd29;

    // words change only while powered down, and the mode may not enter or leave fractional mode while running
    always_comb begin
        case (paddr)
            CONTROL: refused = !mode_allowed;
            STATUS: refused = 1'b0;
            FRACTION: refused = !pd || !word_valid || !base_valid;
            SPREAD_TOP: refused = !pd || !word_valid || !base_valid || word <= spread_bottom;
            SPREAD_BOTTOM: refused = !pd || !word_valid || word >= spread_top;
            SPREAD_STEP: refused = !pd || step == 12'd0;
            default: refused = 1'b1;
        endcase
    end

    assign pslverr = writing && refused_held;

    always_comb begin
        read_data = '0;
        if (!pwrite) begin
            case (paddr)
                CONTROL: read_data = {24'd0, irq_enable, relock, mode, pd};
                STATUS: read_data = {22'd0, write_refused, lock_lost, 1'b0, state, 1'b0, cal_fail, out_enable, lock};
                FRACTION: read_data = {3'd0, fractional_base, 6'd0, fraction};
                SPREAD_TOP: read_data = {3'd0, spread_base, 6'd0, spread_top};
                SPREAD_BOTTOM: read_data = {14'd0, spread_bottom};
                SPREAD_STEP: read_data = {20'd0, spread_step};
                BAND: read_data = {2'd0, difference, 2'd0, measured, 3'd0, band};
                default: read_data = '0;
            endcase
        end
    end

    // The refusal and the read data are decided in the setup phase and held through the access phase, so
    // that neither the bus's input delay nor its output delay shares a cycle with the decode.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            refused_held <= 1'b0;
            prdata <= '0;
        end else if (setup) begin
            refused_held <= refused;
            prdata <= read_data;
        end else if (!psel) begin
            refused_held <= 1'b0;
            prdata <= '0;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd <= 1'b1;
            mode <= 2'b10;
            relock <= 1'b1;
            irq_enable <= '0;
            fraction <= 18'd87381;
            fractional_base <= 5'd26;
            spread_top <= 18'd131072;
            spread_base <= 5'd23;
            spread_bottom <= 18'd116916;
            spread_step <= 12'd571;
            lock_lost <= 1'b0;
            write_refused <= 1'b0;
        end else begin
            if (writing && !refused_held) begin
                case (paddr)
                    CONTROL: {irq_enable, relock, mode, pd} <= pwdata[7:0];
                    FRACTION: {fractional_base, fraction} <= {base, word};
                    SPREAD_TOP: {spread_base, spread_top} <= {base, word};
                    SPREAD_BOTTOM: spread_bottom <= word;
                    SPREAD_STEP: spread_step <= step;
                    default: ;
                endcase
            end

            // sticky bits clear on a written one, and a new event wins
            if (writing && !refused_held && paddr == STATUS) begin
                if (pwdata[8])
                    lock_lost <= 1'b0;
                if (pwdata[9])
                    write_refused <= 1'b0;
            end
            if (lost)
                lock_lost <= 1'b1;
            if (pslverr)
                write_refused <= 1'b1;
        end
    end

    // from a flop, a cycle after its causes, so that the interrupt line never glitches
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            irq <= 1'b0;
        else
            irq <= |(irq_enable & {write_refused, cal_fail, lock_lost, lock});
    end

endmodule
