// Reactive chain for the ADLBL's Verilog model, the same protocol as the SPICE bench (simulation/handshake.py):
// a source sends bit k by discharging one precharged rail of S and raising LReq once both rails are low;
// S -> DUT -> R are three instances of the model; the sink acknowledges R and discharges R's second output
// rail as a fanout would. Prints, per cycle, the output rail of the DUT and of R that falls first
// ("DUT k T|F t", "R k T|F t"), then "END dut_cycles r_cycles", or "TIMEOUT ..." if the chain hangs.
`timescale 1ns/1ps
module adlbl_chain_tb;
  parameter N = 6;                 // number of bits, set by the caller (iverilog -P)
  parameter [63:0] BITS = 64'b011010;  // bit k is sent in cycle k
  parameter TIMEOUT_NS = 100000;
  wire [63:0] bits = BITS;
  wire a_t, a_f, lreq_s, lack_s;      // source -> S
  wire b_t, b_f, lreq_d, lack_d;      // S -> DUT
  wire z_t, z_f, lreq_r, lack_r;      // DUT -> R
  wire r_t, r_f, rreq_r, rack_r;      // R -> sink
  reg src_lreq = 0, src_t = 1, src_f = 1, sink_ack = 1, sink_pre = 1;
  assign lreq_s = src_lreq;
  assign (strong0, highz1) a_t = src_t;
  assign (strong0, highz1) a_f = src_f;
  // the sink: precharges R's outputs while its acknowledge is low, and discharges the second rail
  wire sink_pre_on = !sink_ack, sink_hold_t = !(sink_ack && r_f === 1'b0), sink_hold_f = !(sink_ack && r_t === 1'b0);
  assign (pull1, highz0) #1 r_t = sink_pre_on;
  assign (pull1, highz0) #1 r_f = sink_pre_on;
  assign (strong0, highz1) #1 r_t = sink_hold_t;
  assign (strong0, highz1) #1 r_f = sink_hold_f;
  assign rack_r = sink_ack;
  abrail_adlbl_buf_1 S   (.AT(a_t), .AF(a_f), .ZT(b_t), .ZF(b_f), .LReq(lreq_s), .LAck(lack_s), .RReq(lreq_d), .RAck(lack_d));
  abrail_adlbl_buf_1 DUT (.AT(b_t), .AF(b_f), .ZT(z_t), .ZF(z_f), .LReq(lreq_d), .LAck(lack_d), .RReq(lreq_r), .RAck(lack_r));
  abrail_adlbl_buf_1 R   (.AT(z_t), .AF(z_f), .ZT(r_t), .ZF(r_f), .LReq(lreq_r), .LAck(lack_r), .RReq(rreq_r), .RAck(rack_r));
  // every rail is a wire that holds its charge when nothing drives it (a weak bus-holder), precharged at start
  keeper k1 (a_t); keeper k2 (a_f); keeper k3 (b_t); keeper k4 (b_f);
  keeper k5 (z_t); keeper k6 (z_f); keeper k7 (r_t); keeper k8 (r_f);
  integer k, dk = 0, rk = 0;
  // which DUT / R output rail falls first in each cycle
  reg dut_seen = 0, r_seen = 0;
  always @(negedge z_t) if (!dut_seen) begin $display("DUT %0d T %0t", dk, $time); dut_seen = 1; dk = dk + 1; end
  always @(negedge z_f) if (!dut_seen) begin $display("DUT %0d F %0t", dk, $time); dut_seen = 1; dk = dk + 1; end
  always @(posedge lack_r) dut_seen = 0;
  always @(negedge r_t) if (!r_seen) begin $display("R %0d T %0t", rk, $time); r_seen = 1; rk = rk + 1; end
  always @(negedge r_f) if (!r_seen) begin $display("R %0d F %0t", rk, $time); r_seen = 1; rk = rk + 1; end
  always @(posedge rack_r) r_seen = 0;
  // sink: acknowledge after R's completion, release after it drops
  always @(posedge rreq_r) #5 sink_ack = 0;
  always @(negedge rreq_r) #5 sink_ack = 1;
  initial begin
    #10;
    for (k = 0; k < N; k = k + 1) begin
      wait (lack_s === 1'b1 && a_t === 1'b1 && a_f === 1'b1);
      #5 if (bits[k]) src_t = 0; else src_f = 0;
      wait (a_t === 1'b0 && a_f === 1'b0);
      #5 src_lreq = 1;
      wait (lack_s === 1'b0);
      #5 src_t = 1; src_f = 1; src_lreq = 0;
    end
    wait (lack_s === 1'b1);
    #200 $display("END %0d %0d", dk, rk);
    $finish;
  end
  initial begin #(TIMEOUT_NS) $display("TIMEOUT %0d %0d", dk, rk); $finish; end
endmodule

module keeper (inout n);
  reg v = 1'b1;
  always @(n) if (n === 1'b0 || n === 1'b1) v = n;
  assign (weak0, weak1) n = v;
endmodule
