// pc_ac2: asymmetric C-element, plus input A and common input B.
//   Q+ = A.B  (Q rises only when A and B are both high)
//   Q- = !B   (Q falls when B falls, whatever A)
// i.e. Q = A.B + Q.B.  A falling alone never moves Q.
// Q is unknown until it is determined: until B is low, or A and B are high.
`timescale 1ns/1ps
module pc_ac2 (A, B, Q);
  input A, B;
  output reg Q;
  initial Q = 1'bx;
  always @(A or B)
    if (B === 1'b0) Q = 1'b0;
    else if (B === 1'b1 && A === 1'b1) Q = 1'b1;
  // specify: from the typical Liberty (practicecell views)
  specify
    (A => Q) = (0.150, 0.000);
    (B => Q) = (0.142, 0.110);
  endspecify
  // specify: end
endmodule
