* Hand-written for tests/test_14_netcaps.py: abrail_buf_1 as an extractor would write it (internal net "$3",
* devices as X-lines in SI units, capacitors in f and a). Coupling n1-A 0.1 fF, n1 to ground 0.5 fF and
* 200 aF, X to ground 0.3 fF: n1 carries 0.8 fF in total, X 0.3 fF, A 0.1 fF.
.SUBCKT abrail_buf_1 X A VDD VSS
X$1 X \$3 VSS VSS sg13_lv_nmos w=7.4e-07 l=1.3e-07
X$2 \$3 A VSS VSS sg13_lv_nmos w=5.5e-07 l=1.3e-07
X$3 X \$3 VDD VDD sg13_lv_pmos w=1.12e-06 l=1.3e-07
+ as=1e-13
X$4 \$3 A VDD VDD sg13_lv_pmos w=8.4e-07 l=1.3e-07
C1 \$3 A 0.1f
C2 \$3 VSS 0.5f
C3 VSS \$3 200a
C4 X VSS 0.3f
.ENDS abrail_buf_1
