// pc_nor2b: balanced two-input NOR.  Y is high when A and B are both low.
`timescale 1ns/1ps
module pc_nor2b (A, B, Y);
  input A, B;
  output Y;
  assign Y = ~(A | B);
  // specify: from the typical Liberty (practicecell views)
  specify
    (A => Y) = (0.072, 0.040);
    (B => Y) = (0.073, 0.040);
  endspecify
  // specify: end
endmodule
