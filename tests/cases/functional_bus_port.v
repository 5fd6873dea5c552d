// Bad model for abrail_inv_1: a bus port, which a cell model may not have.
module abrail_inv_1 (A, Y);
  input  [1:0] A;
  output Y;
  assign Y = ~A[0];
endmodule
