* Test case (broken on purpose for the arc finder): a static CMOS XOR, X = A ^ B. Both arcs are non-unate
* (X follows A when B = 0 and opposes it when B = 1); the characterizer must refuse them by name.
.SUBCKT wddl_bad_xor A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MNia nA A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPia nA A VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNib nB B VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPib nB B VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN1 X A m1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN2 m1 B VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN3 X nA m2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN4 m2 nB VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP1 p1 nA VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MP2 X B p1 VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MP3 p2 A VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MP4 X nB p2 VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
.ENDS
