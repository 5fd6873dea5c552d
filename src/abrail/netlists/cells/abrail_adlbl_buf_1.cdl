* abrail_adlbl_buf_1: asynchronous directional-latch buffer (ADLBL, Kulikowski et al. 2008), drive 1.
* Written by hand; the LVS reference. Data: dual-rail, precharged high; a value is sent by discharging ONE
* rail, the receiver's pass transistor then discharges the other (directional discharge). AT falling first
* means 1, AF falling first means 0. Function: the output rail that falls first is the same one (ZT for 1).
*
* Handshake, one cycle (four-phase; "fanin" drives AT/AF/LReq and reads LAck as its RAck, "fanout" reads
* ZT/ZF/RReq and drives RAck as its LAck). Verified event by event by abrail.simulation.handshake:
*  0. idle: LAck=1 (c=0): AT, AF, sT, sF precharged, precharge off, pass on; RReq=0; RAck=1.
*  1. the fanin discharges one input rail (AT for 1); its sense node follows through MN_sa (sT low), which
*     turns MN_sa_F off and MP_sa_F on: the latch holds sF high, locked on the direction (hazard 1).
*  2. the pass transistor (LAck=1) discharges the other input rail (AF), cut from sF by now.
*  3. the fanin's NOR sees both input rails low: LReq rises.
*  4. with RAck=1 the PDN pulls ZT (gate sF) through tail -> LReq -> t3 -> RAck to VSS; the fanout's pass
*     transistor discharges ZF.
*  5. RReq = NOR(ZT, ZF) rises; the clamp (gate RReq) ties ZT and ZF to t3 -> RAck -> VSS.
*  6. c = C(RReq, LReq) rises; LAck = NOT c falls (the C-element's own inverted node, hazard 6).
*  7. LAck low: AT, AF, sT, sF precharge, the pass turns off; the fanin's t3 loses VSS (its RAck = our
*     LAck), so the fanin lets go of the rail it held.
*  8. the fanin's NOR: LReq falls.
*  9. (concurrent with 7-8) the fanout has evaluated: RAck falls; t3 loses VSS, so the clamp lets go.
* 10. the fanout precharges ZT and ZF; RReq falls (the clamp turns off with it).
* 11. RReq and LReq both low: c falls, LAck rises (pass on, precharge off): back to 0.
*     The fanout's RAck rises after its C-element has seen RReq low (after 10).
* Relative-timing assumption (measured, reports/adlbl-energy.md "min LReq-fall to RAck-rise"): the PDN is
* gated by LReq and RAck only, so LReq (8) must fall before RAck rises again; otherwise the precharged
* sense amplifier would discharge both outputs.
* Why the clamp is gated by RReq and not by c: c falls one inverter after LAck rises, i.e. at about the time
* the fanout's LAck (our RAck) rises, both caused by RReq falling; at slow, 26 fF, RAck rose 110 ps before c
* fell and the clamp pulled the freshly precharged outputs down again. RReq falls before either.
*
* Mirror symmetry for the layout: every device but one is one of a _T/_F pair whose nets map by AT<->AF,
* sT<->sF, ZT<->ZF, nT<->nF and every other _T net to its _F net (tail, t3, cn1, cn2, cp1, cp2, c), the rest
* to themselves. Each half holds its own PDN stack, clamp, NOR branch and half of the C-element, so that the
* only nets joining the halves are the pins and the latch/NOR cross-couplings. The true half (_T) holds AT's
* devices and the PDN that pulls ZF (gate sT). The pass transistor MN_pass_C (AT-LAck-AF) is one device
* centred on the mirror line: its own mirror image (drain and source swap).
*
* Sizes (um, L = 0.13 everywhere; the slice rows take 0.30 <= W <= 0.50, 0.30 so that a contact fits):
*  MN_sa 0.50: the sense node must follow its input rail faster than the pass transistor discharges the other
*    rail (that difference is the latch decision). MP_sa 0.30: only holds the losing sense node high.
*  MP_pia + MP_pib 2 x 0.50 per rail: with one 0.50 device a 26 fF input wire reached only 0.82 V of 1.08 V
*    (slow) before the fanin's handshake ended the precharge (NOR(ZT,ZF) falls once the rails pass about
*    half VDD); two reach 1.00 V (> 90 %).
*  MP_ps 0.30: the sense nodes are internal (a few fF).
*  MN_pass_C 0.50: the directional discharge of the second rail, one device on the mirror line (hazard 2,
*    the rail-to-rail lag is the timing exposure, reported in reports/adlbl-energy.md).
*  MN_pdn, MN_lreq, MN_rack 0.50 each: the output discharge stack (3 deep), one stack per half.
*  MN_clamp 0.30: holds a discharged rail at ground, carries only leakage and coupled charge.
*  NOR: MN_nor 0.30 each; pull-up stacks 0.50 (two in series per stack, two stacks).
*  C-element (Martin's static 12-transistor form incl. the output inverter, each split into a _T/_F pair):
*    main series stacks 2 x 0.50 (LAck drives 6 precharge gates, 2 pass gates and the fanin's RAck stack),
*    hold branches and the inverter 2 x 0.30.
* Drive 1: the unit drive of the family within the slice rows: one 0.50 um PDN device per rail in series
*  with its own LReq and RAck devices (0.50 each). Measured against sg13g2_buf_1 (falling delay into
*  the same capacitor, reports/adlbl-energy.md "Drive"): the delays do not cross within 2..26 fF; the
*  ADLBL's delay slope is about 4.1x buf_1's (9.6 vs 2.35 ps/fF at typ), i.e. about 0.24 of buf_1's drive.
.SUBCKT abrail_adlbl_buf_1 AT AF ZT ZF LReq LAck RReq RAck VDD VSS
*.PININFO AT:B AF:B ZT:O ZF:O LReq:I LAck:O RReq:O RAck:I VDD:B VSS:B
* directional latch: sense amplifier with its NMOS sources on the input rails (hazard 1)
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
* pass transistor between the input rails, plain enable LAck (hazard 2), split AT->AF / AF->AT
MN_pass_C AT LAck AF VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
* pull-down network: ZT follows sF, ZF follows sT; tail -> LReq (glitch block) -> t3 -> RAck -> VSS
MN_pdn_T ZF sT tail_T VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN_pdn_F ZT sF tail_F VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN_lreq_T tail_T LReq t3_T VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN_lreq_F tail_F LReq t3_F VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN_rack_T t3_T RAck VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN_rack_F t3_F RAck VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
* clamp: holds the discharged outputs low while RReq=1 until the fanout's acknowledge (RAck low) (hazard 3)
MN_clamp_T ZF RReq t3_T VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN_clamp_F ZT RReq t3_F VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* completion NOR: RReq = NOR(ZT, ZF), two pull-up stacks with the input order swapped (hazard 4)
MP_nor1_T nT ZF VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MP_nor2_T RReq ZT nT VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MP_nor1_F nF ZT VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MP_nor2_F RReq ZF nF VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MN_nor_T RReq ZF VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN_nor_F RReq ZT VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* C-element c = C(RReq, LReq), LAck = NOT c is its internal node (hazard 6). Static, no ratioed keeper:
* LAck pull-down = RReq.LReq + c.(RReq+LReq); pull-up = /RReq./LReq + /c.(/RReq+/LReq).
MN_cs1_T LAck RReq cn1_T VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN_cs1_F LAck RReq cn1_F VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN_cs2_T cn1_T LReq VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN_cs2_F cn1_F LReq VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN_ch1_T LAck c_T cn2_T VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN_ch1_F LAck c_F cn2_F VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN_ch2_T cn2_T RReq VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN_ch2_F cn2_F RReq VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN_ch3_T cn2_T LReq VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN_ch3_F cn2_F LReq VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP_cs1_T cp1_T RReq VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MP_cs1_F cp1_F RReq VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MP_cs2_T LAck LReq cp1_T VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MP_cs2_F LAck LReq cp1_F VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MP_ch1_T LAck c_T cp2_T VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP_ch1_F LAck c_F cp2_F VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP_ch2_T cp2_T RReq VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP_ch2_F cp2_F RReq VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP_ch3_T cp2_T LReq VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP_ch3_F cp2_F LReq VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
* output inverter of the C-element: c = NOT LAck (drives the hold branches)
MN_ci_T c_T LAck VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN_ci_F c_F LAck VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP_ci_T c_T LAck VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP_ci_F c_F LAck VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
.ENDS
