* Planted fault (issue 7, fault 2), written for the ADLBL bench test: abrail_adlbl_buf_1 with its outputs
* exchanged inside the cell (every ZT connection on ZF and the other way round), the port list unchanged, as
* an extraction of a layout with the ZT and ZF pin labels swapped would read.
* Everything else is the schematic, line for line (tests/test_10_adlbl_bench.py checks that).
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
MN_pdn_T ZT sT tail_T VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN_pdn_F ZF sF tail_F VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN_lreq_T tail_T LReq t3_T VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN_lreq_F tail_F LReq t3_F VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN_rack_T t3_T RAck VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN_rack_F t3_F RAck VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
* clamp: holds the discharged outputs low while RReq=1 until the fanout's acknowledge (RAck low) (hazard 3)
MN_clamp_T ZT RReq t3_T VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN_clamp_F ZF RReq t3_F VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* completion NOR: RReq = NOR(ZT, ZF), two pull-up stacks with the input order swapped (hazard 4)
MP_nor1_T nT ZT VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MP_nor2_T RReq ZF nT VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MP_nor1_F nF ZF VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MP_nor2_F RReq ZT nF VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MN_nor_T RReq ZT VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN_nor_F RReq ZF VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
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
