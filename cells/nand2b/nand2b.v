// pc_nand2b: balanced two-input NAND.  Y is low when A and B are both high.
`timescale 1ns/1ps
module pc_nand2b (A, B, Y);
  input A, B;
  output Y;
  assign Y = ~(A & B);
  // specify: from the typical Liberty (practicecell views)
  specify
    (A => Y) = (0.044, 0.059);
    (B => Y) = (0.044, 0.060);
  endspecify
  // specify: end
endmodule
