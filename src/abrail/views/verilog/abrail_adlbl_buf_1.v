// abrail_adlbl_buf_1: asynchronous directional-latch buffer (ADLBL), drive 1. Behavioural model written by
// hand from the schematic (netlists/cells/abrail_adlbl_buf_1.cdl, its header lists the handshake events);
// supplies are left out. Each assignment has a delay of one time unit so that the order of events (which
// output rail falls first) is observable; timing lives in the Liberty view.
//
// Rails are wired: the cell precharges its own input rails AT/AF (pull strength, while LAck is low) and,
// through the pass transistor, pulls the second input rail low once the first has fallen (while LAck is
// high). It only ever pulls its output rails ZT/ZF low; the fanout precharges them.
module abrail_adlbl_buf_1 (AT, AF, ZT, ZF, LReq, LAck, RReq, RAck);
  inout  AT;
  inout  AF;
  inout  ZT;
  inout  ZF;
  input  LReq;
  output LAck;
  output RReq;
  input  RAck;

  // directional latch: the first input rail to fall while LAck is high decides; LAck low precharges it
  reg valid;
  reg d;
  initial begin valid = 1'b0; d = 1'b0; end
  always @(negedge AT) if (LAck === 1'b1 && !valid) begin valid = 1'b1; d = 1'b1; end
  always @(negedge AF) if (LAck === 1'b1 && !valid) begin valid = 1'b1; d = 1'b0; end
  always @(LAck) if (LAck !== 1'b1) valid = 1'b0;

  // sense nodes: both high while precharged, the deciding rail's node low
  wire sT = !(valid && d == 1'b1);
  wire sF = !(valid && d == 1'b0);

  // input precharge and the pass transistor. Each driver's value is a named wire (Icarus Verilog 13 drops
  // the strength of a continuous assignment whose right side is an operator expression)
  wire pre = (LAck === 1'b0);
  wire keep_t = !(LAck === 1'b1 && valid && d == 1'b0);   // 0: the pass pulls AT low (AF fell first)
  wire keep_f = !(LAck === 1'b1 && valid && d == 1'b1);   // 0: the pass pulls AF low (AT fell first)
  assign (pull1, highz0) #1 AT = pre;
  assign (pull1, highz0) #1 AF = pre;
  assign (strong0, highz1) #1 AT = keep_t;
  assign (strong0, highz1) #1 AF = keep_f;

  // pull-down network (gated by LReq, the cell's own LAck and RAck) and the clamp (gated by RReq, through RAck)
  wire hold_zt = !(RAck === 1'b1 && ((LReq === 1'b1 && LAck === 1'b1 && sF) || RReq === 1'b1));
  wire hold_zf = !(RAck === 1'b1 && ((LReq === 1'b1 && LAck === 1'b1 && sT) || RReq === 1'b1));
  assign (strong0, highz1) #1 ZT = hold_zt;
  assign (strong0, highz1) #1 ZF = hold_zf;

  // completion: RReq = NOT C(ZT, ZF): rises once both output rails are low, falls once both are high, and
  // keeps its value in between
  reg rreq;
  initial rreq = 1'b0;
  always @(ZT or ZF) begin
    if (ZT === 1'b0 && ZF === 1'b0) rreq <= #1 1'b1;
    else if (ZT === 1'b1 && ZF === 1'b1) rreq <= #1 1'b0;
  end
  assign RReq = rreq;
  // handshake C-element c = C(RReq, LReq), set by RReq (which rises only while LReq is high), cleared once
  // both are low; LAck is its inverted output
  reg c;
  initial c = 1'b0;
  always @(RReq or LReq) begin
    if (RReq === 1'b1) c <= #1 1'b1;
    else if (RReq === 1'b0 && LReq === 1'b0) c <= #1 1'b0;
  end
  assign LAck = !c;
endmodule
