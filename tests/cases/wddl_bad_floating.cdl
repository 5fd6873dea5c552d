* Test case (broken on purpose): output Z is only ever pulled down (by A); with A = 0 it floats, as a
* precharged rail would without its precharge. The characterizer must refuse it as not static.
.SUBCKT wddl_bad_floating A Z VDD VSS
*.PININFO A:I Z:O VDD:B VSS:B
MN0 Z A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN1 nA A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP1 nA A VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
.ENDS
