* abrail_adlbl_buf_1: asynchronous directional-latch buffer (ADLBL, Kulikowski et al. 2008), drive 1.
* Written by hand; the LVS reference. Data: dual-rail, precharged high; a value is sent by discharging ONE
* rail, the receiver's pass transistor then discharges the other (directional discharge). AT falling first
* means 1, AF falling first means 0. Function: the output rail that falls first is the same one (ZT for 1).
*
* Handshake, one cycle (four-phase; "fanin" drives AT/AF/LReq and reads LAck as its RAck, "fanout" reads
* ZT/ZF/RReq and drives RAck as its LAck). Verified event by event by abrail.simulation.handshake:
*  0. idle: LAck=1 (c=0): AT, AF, sT, sF precharged, precharge off, pass on; RReq=0; RAck=1.
*  1. the fanin discharges one input rail (AT for 1); its sense node follows through MN_sa (sT low), which
*     turns MN_sa_F off and MP_sa_F on: the latch holds sF high, locked on the direction.
*  2. the pass transistor (LAck=1) discharges the other input rail (AF), cut from sF by now.
*  3. the fanin's completion sees both input rails low: LReq rises.
*  4. with LAck=1 and RAck=1 the pull-down pulls ZT (gate sF) through tail -> LReq -> t4 -> LAck -> t3 ->
*     RAck to VSS; the fanout's pass transistor discharges ZF.
*  5. both outputs low: RReq = NOT C(ZT, ZF) rises; the clamp (gate RReq) ties ZT and ZF to t3 -> RAck -> VSS.
*  6. c = C(RReq, LReq) rises; LAck = NOT c falls. The pull-down opens at MN_lack: from here until LAck
*     rises again (11) no request can fire it; RReq is held high by MP_dh (LAck low) while a rail is low.
*  7. LAck low: AT, AF, sT, sF precharge, the pass turns off; the fanin's t3 loses VSS (its RAck = our
*     LAck), so the fanin lets go of the rail it held.
*  8. the fanin's completion sees both input rails high again: LReq falls.
*  9. (concurrent with 7-8) the fanout has evaluated: RAck falls; t3 loses VSS, so the clamp lets go.
* 10. the fanout precharges ZT and ZF; once both are high RReq falls (the clamp turns off with it).
* 11. RReq and LReq both low: c falls, LAck rises (pass on, precharge off, pull-down armed): back to 0.
*     The fanout's RAck rises after its C-element has seen RReq low (after 10).
* Interlocks instead of races: the pull-down needs LReq, LAck and RAck together. LAck rises (11) only after
* LReq has fallen (8), so a fanout that acknowledges at any speed cannot find the pull-down armed with
* precharged sense nodes; RReq falls only once BOTH output rails are high (10), so the fanout's precharge
* cannot be cut short by the first rail to rise; a cut completion input (floating low or high) stops RReq
* for good, so the handshake hangs at either float level.
* Timing assumption left (measured for every stage of the chain at every sweep point, reports/adlbl-energy.md
* "Timing margins"): a stage's precharge ends (its LAck rising, 11) after its input rails and sense nodes are
* above 90 % VDD. Rails: LReq falls (8) only once the fanin's completion sees both rails high, and the
* C-element adds its delay; the sense nodes (a few fF) precharge alongside the rails.
* Why the clamp is gated by RReq and not by c: c falls one inverter after LAck rises, i.e. at about the time
* the fanout's LAck (our RAck) rises, both caused by RReq falling; at slow, 26 fF, RAck rose 110 ps before c
* fell and the clamp pulled the freshly precharged outputs down again. RReq falls before either.
*
* Mirror symmetry for the layout: every device but one is one of a _T/_F pair whose nets map by AT<->AF,
* sT<->sF, ZT<->ZF and every other _T net to its _F net (tail, t4, t3, dn, dp, cn, cp, c), the rest to
* themselves. Each half holds its own pull-down stack, clamp, completion stack pair and half of the
* C-element, so that the only nets joining the halves are the pins and the latch/completion cross-couplings.
* The true half (_T) holds AT's devices and the pull-down that pulls ZF (gate sT). The pass transistor
* MN_pass_C (AT-LAck-AF) is one device centred on the mirror line: its own mirror image (drain and source
* swap).
*
* Sizes (um, L = 0.13 everywhere; the slice rows take 0.30 <= W <= 0.50, 0.30 so that a contact fits):
*  MN_sa 0.50: the sense node must follow its input rail faster than the pass transistor discharges the other
*    rail (that difference is the latch decision). MP_sa 0.30: only holds the losing sense node high.
*  MP_pia + MP_pib 2 x 0.50 per rail: with one 0.50 device a 26 fF input wire reached only 0.82 V of 1.08 V
*    (slow) before the fanin's handshake ended the precharge; two reach the 90 % level with margin.
*  MP_ps 0.30: the sense nodes are internal (a few fF).
*  MN_pass_C 0.50: the directional discharge of the second rail, one device on the mirror line (the
*    rail-to-rail lag is the timing exposure, reported in reports/adlbl-energy.md).
*  MN_pdn, MN_lreq, MN_lack, MN_rack 0.50 each: the output discharge stack (4 deep), one stack per half.
*  MN_clamp 0.30: holds a discharged rail at ground, carries only leakage and coupled charge.
*  Completion RReq = NOT C(ZT, ZF): pull-down ZT.ZF, two series stacks MN_ds1/MN_ds2 0.30 with the input
*    order swapped (T and F see the same structure); pull-up /ZT./ZF, two series stacks MP_ds1/MP_ds2 0.50
*    (RReq drives the C-element and both clamps), and MP_dh 0.50 beside each stack's second device, gated
*    by LAck: RReq stays high while a rail is still low after LAck has fallen (10), so the output-rail
*    precharge is complete before RReq lets the handshake move on. While LAck is high and only one rail
*    has fallen (the rail lag of 4), RReq floats low on its own capacitance for that lag only (the bench's
*    'float' check holds it below 10 % VDD in every stage).
*  Handshake C-element, LAck = NOT c: RReq rises only while LReq is high (4-5), so RReq alone sets c
*    (MN_cs 0.50 per half: LAck falls fast and starts the precharge, it drives 6 precharge gates, the pass
*    gate, two pull-down gates and the fanin's RAck device); hold low MN_ch1 (c) + MN_ch2 (LReq) 0.30; pull-up
*    /RReq.(/LReq + /c): MP_cs1 (RReq) in series with MP_cs2 (LReq) or MP_ch (c), 0.30 each; output
*    inverter c = NOT LAck 0.30.
* Drive 1: the unit drive of the family within the slice rows: one 0.50 um pull-down device per rail in
*  series with its own LReq, LAck and RAck devices (0.50 each). Measured against sg13g2_buf_1 (falling
*  delay into the same capacitor, reports/adlbl-energy.md "Drive").
.SUBCKT abrail_adlbl_buf_1 AT AF ZT ZF LReq LAck RReq RAck VDD VSS
*.PININFO AT:B AF:B ZT:O ZF:O LReq:I LAck:O RReq:O RAck:I VDD:B VSS:B
* directional latch: sense amplifier with its NMOS sources on the input rails (the rail that falls first
* pulls its own sense node down)
MP_sa_T sT sF VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP_sa_F sF sT VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MN_sa_T sT sF AT VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN_sa_F sF sT AF VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
* precharge of the inputs (two devices per rail) and the sense nodes while LAck is low
MP_pia_T AT LAck VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MP_pia_F AF LAck VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MP_pib_T AT LAck VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MP_pib_F AF LAck VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MP_ps_T sT LAck VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP_ps_F sF LAck VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
* pass transistor between the input rails, plain enable LAck
MN_pass_C AT LAck AF VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
* pull-down network: ZT follows sF, ZF follows sT; tail -> LReq (glitch block) -> t4 -> LAck (interlock) ->
* t3 -> RAck -> VSS
MN_pdn_T ZF sT tail_T VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN_pdn_F ZT sF tail_F VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN_lreq_T tail_T LReq t4_T VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN_lreq_F tail_F LReq t4_F VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN_lack_T t4_T LAck t3_T VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN_lack_F t4_F LAck t3_F VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN_rack_T t3_T RAck VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN_rack_F t3_F RAck VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
* clamp: holds the discharged outputs low while RReq=1 until the fanout's acknowledge (RAck low)
MN_clamp_T ZF RReq t3_T VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN_clamp_F ZT RReq t3_F VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* completion: RReq = NOT C(ZT, ZF) with a hold-high: pull-down ZT.ZF; pull-up /ZT./ZF + /LAck.(/ZT + /ZF),
* each half one series stack with the input order swapped
MN_ds1_T RReq ZT dn_T VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN_ds1_F RReq ZF dn_F VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN_ds2_T dn_T ZF VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN_ds2_F dn_F ZT VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP_ds1_T dp_T ZT VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MP_ds1_F dp_F ZF VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MP_ds2_T RReq ZF dp_T VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MP_ds2_F RReq ZT dp_F VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MP_dh_T RReq LAck dp_T VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MP_dh_F RReq LAck dp_F VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
* handshake C-element, LAck = NOT c, c = C(RReq, LReq) set by RReq alone (RReq rises only while LReq is
* high): LAck pull-down RReq + c.LReq; pull-up /RReq.(/LReq + /c)
MN_cs_T LAck RReq VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN_cs_F LAck RReq VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN_ch1_T LAck c_T cn_T VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN_ch1_F LAck c_F cn_F VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN_ch2_T cn_T LReq VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN_ch2_F cn_F LReq VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP_cs1_T cp_T RReq VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP_cs1_F cp_F RReq VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP_cs2_T LAck LReq cp_T VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP_cs2_F LAck LReq cp_F VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP_ch_T LAck c_T cp_T VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP_ch_F LAck c_F cp_F VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
* output inverter of the C-element: c = NOT LAck (drives the hold branches)
MN_ci_T c_T LAck VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN_ci_F c_F LAck VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP_ci_T c_T LAck VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP_ci_F c_F LAck VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
.ENDS
