// pc_c2rn: two-input Muller C-element with active-low reset RN.
//   RN low:  Q is forced low, whatever A and B.
//   RN high: Q follows A and B when they agree and holds while they differ,
// i.e. Q = RN.(A.B + Q.(A + B)).  Q is unknown until reset is asserted or
// A and B first agree with RN high.
`timescale 1ns/1ps
module pc_c2rn (A, B, RN, Q);
  input A, B, RN;
  output reg Q;
  initial Q = 1'bx;
  always @(A or B or RN)
    if (RN === 1'b0) Q = 1'b0;
    else if (RN === 1'b1 && A === B && (A === 1'b0 || A === 1'b1)) Q = A;
  // specify: from the typical Liberty (practicecell views)
  specify
    (A => Q) = (0.215, 0.189);
    (B => Q) = (0.230, 0.201);
    (RN => Q) = (0.240, 0.177);
  endspecify
  // specify: end
endmodule
