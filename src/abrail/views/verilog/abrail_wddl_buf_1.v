// abrail_wddl_buf_1: WDDL buffer pair, drive 1: two positive static buffers, one per rail (AT -> ZT,
// AF -> ZF); the halves share no net. Behavioural model written by hand from the schematic
// (netlists/cells/abrail_wddl_buf_1.cdl); supplies are left out. Zero delay: timing lives in the Liberty
// view. Every input code is modelled, the spacer 00 and the invalid 11 included (each rail is independent).
module abrail_wddl_buf_1 (AT, AF, ZT, ZF);
  input  AT;
  input  AF;
  output ZT;
  output ZF;

  assign ZT = AT;
  assign ZF = AF;
endmodule
