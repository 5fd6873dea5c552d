* Test case: a dual-rail pair of buffers (true half AT -> ZT, false half AF -> ZF), for the mirror-symmetry
* constraint. Written by hand for the placer tests.
.SUBCKT tc_dual_inv AT AF ZT ZF VDD VSS
MNT0 nT AT VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MPT0 nT AT VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MNT1 ZT nT VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPT1 ZT nT VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MNF0 nF AF VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MPF0 nF AF VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MNF1 ZF nF VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPF1 ZF nF VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
