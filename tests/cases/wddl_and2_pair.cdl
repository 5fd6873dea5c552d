* Test case: a WDDL AND pair written as static CMOS, for the arc finder (abrail.simulation.functional.arcs).
* True rail ZT = AT & BT (NAND + inverter), false rail ZF = AF | BF (NOR + inverter). Every arc is positive
* unate; AT -> ZT is sensitive only with BT = 1, AF -> ZF only with BF = 0; no arc crosses the rails.
.SUBCKT wddl_and2_pair AT AF BT BF ZT ZF VDD VSS
*.PININFO AT:I AF:I BT:I BF:I ZT:O ZF:O VDD:B VSS:B
MNa nT AT m1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MNb m1 BT VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPa nT AT VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MPb nT BT VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MNt ZT nT VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPt ZT nT VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNc nF AF VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MNd nF BF VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPc p1 AF VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MPd nF BF p1 VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MNf ZF nF VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPf ZF nF VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
.ENDS
