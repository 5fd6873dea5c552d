// Bad model for abrail_inv_1: the input is called B, the schematic calls it A.
module abrail_inv_1 (B, Y);
  input  B;
  output Y;
  assign Y = ~B;
endmodule
