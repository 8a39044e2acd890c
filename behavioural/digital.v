`timescale 1ns / 1ps

// the behavioural divider and the logic in one Verilator model, because an ngspice process can hold
// only one Icarus simulation and a Verilator model beside it crashes
module loop_digital(input [8:0] inputs, output [4:0] outputs);
  mmd_model divider(.inputs(inputs[8:4]), .div(outputs[4:4]));
  lysynth_divctl control(.controls(inputs[3:0]), .word(outputs[3:0]));
endmodule
