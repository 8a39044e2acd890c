`timescale 1ns / 1ps

module reset_bench;

    logic ref_clk = 1'b0, div_clk = 1'b0, rst_n;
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
    int checks = 0;
    int cycles;

    assign now = {$isunknown(prdata), $isunknown(pready), $isunknown(pslverr), $isunknown(pd),
                  $isunknown(cp_enable), $isunknown(hold), $isunknown(band), $isunknown(p),
                  $isunknown(out_enable), $isunknown(lock), $isunknown(irq)};

    task automatic check();
        unknown = unknown | now;
        checks++;
    endtask

    // clocks of unrelated periods, started only after reset is applied without them
    logic clocks = 1'b0;
    always #5 if (clocks) ref_clk = !ref_clk;
    always #4.55 if (clocks) div_clk = !div_clk;

    initial begin
        if (!$value$plusargs("cycles=%d", cycles))
            cycles = 2000;

        #1 rst_n = 1'b0;
        #1 check();

        clocks = 1'b1;
        repeat (20) begin
            @(negedge ref_clk);
            check();
        end

        rst_n = 1'b1;
        repeat (cycles) begin
            @(negedge ref_clk);
            check();
        end

        // register reads leave no unknown on the bus
        for (int address = 0; address < 64; address += 4) begin
            @(negedge ref_clk);
            psel = 1'b1;
            paddr = 6'(address);
            check();
            @(negedge ref_clk);
            penable = 1'b1;
            check();
            @(negedge ref_clk);
            psel = 1'b0;
            penable = 1'b0;
            check();
        end

        for (int k = 0; k < PORTS; k++)
            if (unknown[PORTS - 1 - k])
                $display("unknown %s", names[k]);
        $display("checks = %0d", checks);
        $display("reset_unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
