// Bad model for abrail_inv_1: A and Y declared the wrong way round.
module abrail_inv_1 (A, Y);
  output A;
  input  Y;
  assign A = ~Y;
endmodule
