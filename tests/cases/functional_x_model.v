// Bad model for abrail_inv_1: right ports, but the output is an X, which must never count as a match.
module abrail_inv_1 (A, Y);
  input  A;
  output Y;
  assign Y = A ? 1'bx : 1'b1;
endmodule
