// abrail_buf_1: static buffer, drive 1 (two inverters). Behavioural model written by hand from the
// schematic (netlists/cells/abrail_buf_1.cdl); supplies are left out. Zero delay: timing lives in the
// Liberty view.
module abrail_buf_1 (A, X);
  input  A;
  output X;

  assign X = A;
endmodule
