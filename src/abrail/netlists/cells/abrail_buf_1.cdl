* abrail_buf_1: static buffer, drive 1 (two inverters). Written by hand; the LVS reference.
* Sizing: output stage at the row's widest devices (NMOS 0.74 um, PMOS 1.12 um) for the drive of
* sg13g2_buf_1; first stage at 3/4 of that (NMOS 0.55 um, PMOS 0.84 um), a stage ratio of about 1.35 that
* gives the same input load and delay as sg13g2_buf_1, so the comparison isolates our drawing. (A first
* stage of 0.42/0.64 um measured 6-7 % slower at 2 fF with 22 % less input capacitance: see git history.)
.SUBCKT abrail_buf_1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
MP0 n1 A VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MN1 X n1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP1 X n1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
