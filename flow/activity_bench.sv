`timescale 1ns / 1ps

module activity_bench;

    localparam real PERIOD = 10.0;

    // The ideal loop puts each div edge 1.5 ns after its ref edge. With the unit delay of the cell
    // models the Gray count then changes 2.5 ns after the ref edge, midway between the aligned
    // sample on the rising edge and the offset sample on the falling edge, so both are clean.
    localparam real DIV_OFFSET = 1.5;

    localparam int RESET_CYCLES = 16;
    localparam int POLL_CYCLES = 16;

    // the bias wait, a search of seven counts and the lock detector's fallback and four windows
    // take 2928 cycles
    localparam int LOCK_LIMIT = 3200;

    // one whole triangle period (3173 or 3174 cycles), so every level of the ramp is taken
    // going down and going up
    localparam int WINDOW_CYCLES = 3174;

    localparam logic [5:0] CONTROL = 6'h00;
    localparam logic [5:0] STATUS = 6'h04;
    localparam logic [5:0] BAND = 6'h18;
    localparam logic [2:0] LOCKED = 3'd4;

    logic ref_clk = 1'b0, div_clk = 1'b0, rst_n = 1'b1;
    logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [5:0] paddr = '0;
    logic [31:0] pwdata = '0;

    logic [31:0] prdata;
    logic pready, pslverr, pd, cp_enable, hold, out_enable, lock, irq;
    logic [4:0] band;
    logic [3:0] p;

    // word_clk and div_clk are the same divider output
    logic word_clk;
    assign word_clk = div_clk;

    lysynth_logic dut (.*);

    localparam int PORTS = 11;
    string names [PORTS] = '{"prdata", "pready", "pslverr", "pd", "cp_enable", "hold", "band", "p", "out_enable",
                             "lock", "irq"};
    logic [PORTS-1:0] unknown = '0;
    logic [PORTS-1:0] now;

    // Each port is tested on its own, because Icarus 13 reported the concatenation of all outputs
    // as unknown while every bit of it read 0 or 1.
    assign now = {$isunknown(prdata), $isunknown(pready), $isunknown(pslverr), $isunknown(pd),
                  $isunknown(cp_enable), $isunknown(hold), $isunknown(band), $isunknown(p),
                  $isunknown(out_enable), $isunknown(lock), $isunknown(irq)};

    string vcd;
    int cycles = 0;
    int unknown_cycles = 0;
    logic checking = 1'b0;

    // clocks
    always #(PERIOD / 2) ref_clk = !ref_clk;

    // div_clk runs while the VCO is powered
    always @(posedge ref_clk)
        if (pd === 1'b0) begin
            #(DIV_OFFSET) div_clk = 1'b1;
            #(PERIOD / 2) div_clk = 1'b0;
        end

    always @(posedge ref_clk)
        cycles++;

    // no unknown on any output after reset
    always @(negedge ref_clk)
        if (checking && now != '0) begin
            unknown = unknown | now;
            unknown_cycles++;
        end

    // APB transfers, driven on the falling edge
    task automatic write(input logic [5:0] address, input logic [31:0] data);
        @(negedge ref_clk);
        psel = 1'b1;
        pwrite = 1'b1;
        paddr = address;
        pwdata = data;
        @(negedge ref_clk);
        penable = 1'b1;
        @(posedge ref_clk);
        if (pslverr !== 1'b0)
            $fatal(1, "activity error: write of 0x%08h to 0x%02h refused", data, address);
        @(negedge ref_clk);
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
    endtask

    task automatic read(input logic [5:0] address, output logic [31:0] data);
        @(negedge ref_clk);
        psel = 1'b1;
        paddr = address;
        @(negedge ref_clk);
        penable = 1'b1;
        @(posedge ref_clk);
        data = prdata;
        @(negedge ref_clk);
        psel = 1'b0;
        penable = 1'b0;
    endtask

    logic [31:0] status, band_word;
    logic [2:0] state = '0;
    int start, lock_cycle;
    string states = "0";

    initial begin
        if (!$value$plusargs("vcd=%s", vcd))
            $fatal(1, "activity error: no +vcd=FILE");

        // an edge on rst_n, so that the div_clk domain is reset while its clock is stopped
        #1 rst_n = 1'b0;
        repeat (RESET_CYCLES) @(negedge ref_clk);
        rst_n = 1'b1;
        checking = 1'b1;
        repeat (4) @(negedge ref_clk);

        // spread mode while powered down, then power up with relock kept
        write(CONTROL, 32'h0000_0009);
        write(CONTROL, 32'h0000_0008);
        start = cycles;

        // poll STATUS as software does until the sequencer reports LOCKED
        while (state != LOCKED) begin
            if (cycles - start > LOCK_LIMIT)
                $fatal(1, "activity error: no lock within %0d cycles, states %s", LOCK_LIMIT, states);
            read(STATUS, status);
            if ($isunknown(status))
                $fatal(1, "activity error: STATUS reads %b", status);
            if (status[6:4] != state) begin
                state = status[6:4];
                states = {states, " ", $sformatf("%0d", state)};
            end
            repeat (POLL_CYCLES - 2) @(negedge ref_clk);
        end
        if (states != "0 1 2 3 4")
            $fatal(1, "activity error: sequencer states %s, not 0 1 2 3 4", states);
        if (lock !== 1'b1 || out_enable !== 1'b1)
            $fatal(1, "activity error: LOCKED without lock and out_enable");
        lock_cycle = cycles - start;
        read(BAND, band_word);

        // switching of the locked loop with the bus idle
        @(negedge ref_clk);
        $dumpfile(vcd);
        $dumpvars(2, dut);
        repeat (WINDOW_CYCLES) begin
            @(negedge ref_clk);
            if (lock !== 1'b1)
                $fatal(1, "activity error: lock lost in the window");
        end
        $dumpflush;

        for (int k = 0; k < PORTS; k++)
            if (unknown[PORTS - 1 - k])
                $display("activity unknown %s", names[k]);
        if (unknown_cycles != 0)
            $fatal(1, "activity error: unknown outputs in %0d cycles after reset", unknown_cycles);
        $display("activity states = %s", states);
        $display("activity lock_cycles = %0d", lock_cycle);
        $display("activity band = %0d", band_word[4:0]);
        $display("activity measured = %0d", band_word[17:8]);
        $display("activity window_cycles = %0d", WINDOW_CYCLES);
        $display("activity unknown_output_cycles = %0d", unknown_cycles);
        $finish;
    end

endmodule
