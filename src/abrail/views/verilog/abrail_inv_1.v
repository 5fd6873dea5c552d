// abrail_inv_1: static inverter, drive 1. Behavioural model written by hand from the schematic
// (netlists/cells/abrail_inv_1.cdl); supplies are left out. Zero delay: timing lives in the Liberty view.
module abrail_inv_1 (A, Y);
  input  A;
  output Y;

  assign Y = ~A;
endmodule
