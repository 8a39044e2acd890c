`timescale 1ns / 1ps

// The divider model and the logic run as one Icarus model, because an ngspice process can hold only
// one Icarus simulation. Verilator's model of the same sources (vlnggen) left the RTL's own sequence
// of words after six divider cycles.
// inputs, msb first: oscillator clock, div as the logic sees it, rst_n, mode
// the logic is wound CYCLES divider cycles forward after reset (lysynth/resume.v)
module loop_digital_resumed #(parameter integer CYCLES = 0) (input [4:0] inputs, output [0:0] outputs);
  wire [3:0] word;

  mmd_model divider(.inputs({inputs[4], word}), .div(outputs));
  lysynth_divctl_resumed #(.CYCLES(CYCLES)) control(.controls(inputs[3:0]), .word(word));
endmodule
