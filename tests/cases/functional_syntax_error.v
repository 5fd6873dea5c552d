// Bad model for abrail_inv_1: right ports, but the body does not compile.
module abrail_inv_1 (A, Y);
  input  A;
  output Y;
  assign Y = ~;
endmodule
