`timescale 1ns / 1ps

// resumed logic for the loop runs: it takes CYCLES fast clocks
// just after reset, then follows div
module lysynth_divctl_resumed #(parameter integer CYCLES = 0) (
    input  [3:0] controls,
    output [3:0] word
);
  reg fast = 1'b0;
  reg resuming = 1'b0;

  initial begin
    wait (controls[2] === 1'b1);
    #0.01 resuming = 1'b1;
    repeat (CYCLES) begin
      #0.002 fast = 1'b1;
      #0.002 fast = 1'b0;
    end
    #0.002 resuming = 1'b0;
  end

  wire [3:0] wound;

  // The pins keep the reset word while the logic is wound forward, because hundreds of word changes
  // 4 ps apart left the bridges' outputs changing within a picosecond and stalled the time step.
  lysynth_divctl core(.controls({resuming ? fast : controls[3], controls[2:0]}), .word(wound));
  assign word = resuming ? 4'd8 : wound;
endmodule
