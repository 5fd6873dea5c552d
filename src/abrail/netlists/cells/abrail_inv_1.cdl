* abrail_inv_1: static inverter, drive 1. Written by hand; the LVS reference for the drawn cell.
* Sizing: the row's widest devices (NMOS 0.74 um, PMOS 1.12 um, slice_spec.toml). The PMOS is 1.5x the
* NMOS, about the hole/electron mobility ratio of sg13_lv at L = 0.13 um, so rise and fall are close; the
* same W as sg13g2_inv_1 lets the study compare our drawing with the kit's at equal drive.
.SUBCKT abrail_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
