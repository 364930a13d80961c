// Divide by two for the co-simulation test
`timescale 1ns/1ps
module toggle (
  input  clk,
  output reg q
);
  initial q = 1'b0;

  always @(posedge clk)
    q <= ~q;
endmodule
