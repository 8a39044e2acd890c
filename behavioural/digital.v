`timescale 1ns / 1ps

// the divider model and the logic in one Verilator model, because an ngspice process can hold
// only one Icarus simulation and a Verilator model beside it crashes
// inputs, msb first: oscillator clock, div as the logic sees it, rst_n, mode
module loop_digital(input [4:0] inputs, output [0:0] outputs);
  wire [3:0] word;

  mmd_model divider(.inputs({inputs[4], word}), .div(outputs));
  lysynth_divctl control(.controls(inputs[3:0]), .word(word));
endmodule
