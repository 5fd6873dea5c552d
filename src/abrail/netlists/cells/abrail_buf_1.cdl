* abrail_buf_1: static buffer, drive 1 (two inverters). Written by hand; the LVS reference.
* Sizing: output stage at the row's widest devices (NMOS 0.74 um, PMOS 1.12 um) for the drive of
* sg13g2_buf_1; first stage at half that (NMOS 0.42 um, PMOS 0.64 um) for a fanout of about two from the
* input to the output stage, which keeps the input capacitance low.
.SUBCKT abrail_buf_1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP0 n1 A VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN1 X n1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP1 X n1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
