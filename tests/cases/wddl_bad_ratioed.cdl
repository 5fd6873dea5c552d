* Test case (broken on purpose): a pseudo-NMOS inverter (PMOS load always on). With A = 1 output Z is pulled
* to VDD and to VSS at once; the characterizer handles static CMOS only and must say so.
.SUBCKT wddl_bad_ratioed A Z VDD VSS
*.PININFO A:I Z:O VDD:B VSS:B
MN0 Z A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 Z VSS VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
.ENDS
