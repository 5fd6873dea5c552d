* abrail_wddl_buf_1: WDDL buffer pair (Tiri and Verbauwhede, DATE 2004), drive 1. Written by hand; the LVS
* reference. Two positive (non-inverting) static CMOS buffers, one per rail: AT -> ZT and AF -> ZF. The
* precharge wave (spacer 00) enters at the inputs and passes through as 00; in evaluate exactly one rail rises.
* Sizing: each rail has the output stage of abrail_buf_1 (NMOS 0.74 / PMOS 1.12 um, the drive of
* sg13g2_buf_1), so the rival sees the same per-rail drive as the static baseline; the first stage is
* smaller than abrail_buf_1's (0.42 / 0.64 um against 0.55 / 0.84 um) to keep the load on the fanin's rails
* low, at the cost of some delay.
* Devices <x>_T and <x>_F are the true and false halves, drawn mirror-symmetric.
.SUBCKT abrail_wddl_buf_1 AT AF ZT ZF VDD VSS
*.PININFO AT:I AF:I ZT:O ZF:O VDD:B VSS:B
MN0_T nT AT VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP0_T nT AT VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN1_T ZT nT VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP1_T ZT nT VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN0_F nF AF VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP0_F nF AF VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN1_F ZF nF VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP1_F ZF nF VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
