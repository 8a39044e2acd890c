`timescale 1ns / 1ps

// one input and one output vector, because vlnggen reorders separate ports
// the word is taken 7 input cycles after the output edge, later than its 2 ns settling
module mmd_model(input [4:0] inputs, output reg [0:0] div);
  wire clock = inputs[4];
  wire [3:0] p = inputs[3:0];
  reg [5:0] elapsed = 6'd1;
  reg [5:0] ratio = 6'd24;

  initial div = 1'b0;

  always @(posedge clock) begin
    if (elapsed == ratio) begin
      elapsed <= 6'd1;
      div <= 1'b1;
    end else begin
      elapsed <= elapsed + 6'd1;
      if (elapsed == 6'd8)
        ratio <= 6'd16 + {2'b00, p};
      if (elapsed == 6'd12)
        div <= 1'b0;
    end
  end
endmodule
