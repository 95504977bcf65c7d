// pc_c2: two-input Muller C-element.  Q follows A and B when they agree and
// holds its value while they differ.  Q is unknown until A and B first agree.
`timescale 1ns/1ps
module pc_c2 (A, B, Q);
  input A, B;
  output reg Q;
  initial Q = 1'bx;
  always @(A or B)
    if (A === B && (A === 1'b0 || A === 1'b1)) Q = A;
  // specify: from the typical Liberty (practicecell views)
  specify
    (A => Q) = (0.139, 0.196);
    (B => Q) = (0.137, 0.194);
  endspecify
  // specify: end
endmodule
