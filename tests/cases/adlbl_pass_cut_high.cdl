* Planted fault, written for the ADLBL bench test: abrail_adlbl_buf_1 with the pass transistor's gate
* contact gone. MN_pass_C's gate goes to a new net LAckcut, which floats: 0.2 fF to VSS and a 1 GOhm
* leak to VDD, so the simulator's operating point (and the slow leak) leaves the cut gate high.
* Everything else is the schematic, line for line (tests/test_10_adlbl_bench.py checks that).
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
MN_pass_C AT LAckcut AF VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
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
Cfloat LAckcut VSS 0.2f
Rleak LAckcut VDD 1G
.ENDS
