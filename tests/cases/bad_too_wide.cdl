* Broken on purpose: an NMOS wider than the slice's NMOS row.
.SUBCKT bad_too_wide A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
