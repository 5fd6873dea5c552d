# ADLBL buffer (abrail_adlbl_buf_1): handshake and energy balance

Written by `abrail.simulation.adlbl_energy.write_report`; command: `python -m abrail.simulation.adlbl_energy --floor` (306 s wall).

Netlist: `src/abrail/netlists/cells/abrail_adlbl_buf_1.cdl` as DUT; neighbours: the hand-written schematic. Chain: behavioural source -> S -> DUT -> R -> behavioural sink; separate supplies for DUT, S, R, environment. 35 random bits (seed 2008), the first 2 and the last 1 not counted; the counted part holds every transition 0->0, 0->1, 1->0, 1->1. Energies in fJ per cycle; 'DUT+nb' = DUT + S + R, each over its own handshake cycle for the same bit. NED = (Emax-Emin)/Emax and NSD = sigma/mean over all counted cycles of the point. repeat-change: mean energy of cycles that repeat the previous value minus that of cycles that change it (history, hazard 4). lag: second output rail minus the first falling (50 %); delay: DUT LReq rising to its first output rail falling.

## typ (mos_tt, 1.2 V, 25 C)

| heavy rail | load fF | complete | cycle ns | rail checks failed | function fails | E0 DUT | E1 DUT | diff DUT | NED DUT | NSD DUT | E0 DUT+nb | E1 DUT+nb | diff DUT+nb | NED DUT+nb | NSD DUT+nb | repeat-change DUT | repeat-change DUT+nb | lag ps (0/1) | delay ps (0/1) | min LReq-fall to RAck-rise ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| - | 2 | yes | 1.472 | 0/484 | 0 | 86.84 | 86.83 | -0.011 | 0.0017 | 0.0005 | 243.23 | 243.20 | -0.030 | 0.0013 | 0.0004 | +0.061 | +0.144 | 88/88 | 114/115 | 477 |
| ZF | 4 | yes | 1.498 | 0/484 | 0 | 86.83 | 86.78 | -0.047 | 0.0009 | 0.0003 | 246.26 | 246.18 | -0.088 | 0.0009 | 0.0003 | +0.001 | +0.001 | 92/107 | 130/115 | 473 |
| ZF | 8 | yes | 1.549 | 0/484 | 0 | 86.76 | 86.74 | -0.022 | 0.0018 | 0.0003 | 252.22 | 252.17 | -0.042 | 0.0008 | 0.0002 | +0.002 | -0.037 | 101/142 | 158/115 | 473 |
| ZF | 14 | yes | 1.623 | 0/484 | 0 | 86.73 | 86.66 | -0.078 | 0.0020 | 0.0006 | 261.05 | 261.00 | -0.054 | 0.0006 | 0.0002 | +0.001 | -0.001 | 114/193 | 198/114 | 467 |
| ZF | 20 | yes | 1.693 | 0/486 | 0 | 86.71 | 86.63 | -0.078 | 0.0018 | 0.0006 | 269.57 | 269.48 | -0.088 | 0.0009 | 0.0002 | -0.014 | +0.012 | 126/242 | 236/115 | 469 |
| ZF | 26 | yes | 1.755 | 0/486 | 0 | 86.66 | 86.65 | -0.011 | 0.0015 | 0.0003 | 277.52 | 277.26 | -0.259 | 0.0021 | 0.0006 | +0.008 | +0.032 | 137/285 | 269/115 | 470 |
| ZT | 4 | yes | 1.498 | 0/484 | 0 | 86.79 | 86.83 | +0.040 | 0.0016 | 0.0004 | 246.22 | 246.21 | -0.012 | 0.0010 | 0.0002 | -0.011 | -0.066 | 107/92 | 114/130 | 474 |
| ZT | 8 | yes | 1.549 | 0/484 | 0 | 86.74 | 86.77 | +0.032 | 0.0013 | 0.0004 | 252.18 | 252.20 | +0.019 | 0.0008 | 0.0002 | +0.001 | +0.008 | 142/101 | 114/158 | 472 |
| ZT | 14 | yes | 1.622 | 0/484 | 0 | 86.65 | 86.74 | +0.091 | 0.0026 | 0.0007 | 260.98 | 261.07 | +0.098 | 0.0010 | 0.0003 | -0.046 | -0.043 | 193/114 | 115/198 | 469 |
| ZT | 20 | yes | 1.691 | 0/486 | 0 | 86.64 | 86.70 | +0.058 | 0.0015 | 0.0005 | 269.49 | 269.57 | +0.076 | 0.0009 | 0.0002 | +0.008 | +0.013 | 242/126 | 115/236 | 473 |
| ZT | 26 | yes | 1.753 | 0/486 | 0 | 86.65 | 86.66 | +0.007 | 0.0013 | 0.0003 | 277.31 | 277.51 | +0.206 | 0.0020 | 0.0005 | +0.000 | +0.025 | 285/136 | 115/269 | 471 |

Rail checks (hazard 5, one-sided so over/undershoot pass, hazard 9): 5332 samples; lowest after precharge/hold 1.158 V (z_f, typ_ZF_26fF; limit 1.080 V), highest after evaluate -0.011 V (r_t, typ_ZT_14fF; limit 0.120 V), lowest after evaluate (undershoot) -0.042 V, highest after precharge (overshoot) 1.240 V.

Drive: DUT delay (LReq rising to its first output rail falling, that rail at the load; R's input is on it too) against sg13g2_buf_1 (A falling to X falling, 50 ps input ramp, same capacitor):

| load fF | 2 | 4 | 8 | 14 | 20 | 26 |
|---|---|---|---|---|---|---|
| ADLBL ps | 115 | 130 | 158 | 198 | 236 | 269 |
| sg13g2_buf_1 ps | 61 | 66 | 77 | 91 | 104 | 117 |

The curves do not cross inside 2..26 fF. Least-squares slopes: ADLBL 6.46 ps/fF, sg13g2_buf_1 2.35 ps/fF: the ADLBL's output drive is 0.36 of sg13g2_buf_1's.

## slow (mos_ss, 1.08 V, 125 C)

| heavy rail | load fF | complete | cycle ns | rail checks failed | function fails | E0 DUT | E1 DUT | diff DUT | NED DUT | NSD DUT | E0 DUT+nb | E1 DUT+nb | diff DUT+nb | NED DUT+nb | NSD DUT+nb | repeat-change DUT | repeat-change DUT+nb | lag ps (0/1) | delay ps (0/1) | min LReq-fall to RAck-rise ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| - | 2 | yes | 2.382 | 0/486 | 0 | 68.52 | 68.51 | -0.009 | 0.0007 | 0.0002 | 191.75 | 191.68 | -0.070 | 0.0017 | 0.0004 | -0.001 | -0.010 | 151/150 | 190/190 | 624 |
| ZF | 4 | yes | 2.425 | 0/486 | 0 | 68.48 | 68.45 | -0.029 | 0.0007 | 0.0002 | 193.91 | 193.85 | -0.057 | 0.0009 | 0.0002 | -0.002 | +0.015 | 158/181 | 215/190 | 629 |
| ZF | 8 | yes | 2.511 | 0/486 | 0 | 68.44 | 68.40 | -0.045 | 0.0020 | 0.0005 | 198.50 | 198.44 | -0.054 | 0.0023 | 0.0007 | -0.006 | -0.007 | 174/240 | 262/190 | 640 |
| ZF | 14 | yes | 2.633 | 0/486 | 0 | 68.40 | 68.35 | -0.053 | 0.0024 | 0.0006 | 205.18 | 205.15 | -0.035 | 0.0023 | 0.0005 | +0.029 | +0.106 | 198/322 | 326/190 | 651 |
| ZF | 20 | yes | 2.745 | 0/488 | 0 | 68.37 | 68.29 | -0.082 | 0.0022 | 0.0007 | 211.59 | 211.34 | -0.254 | 0.0026 | 0.0007 | +0.024 | +0.083 | 219/395 | 381/190 | 665 |
| ZF | 26 | yes | 2.839 | 0/488 | 0 | 68.30 | 68.26 | -0.034 | 0.0017 | 0.0004 | 217.18 | 216.80 | -0.387 | 0.0048 | 0.0012 | +0.008 | +0.032 | 239/451 | 424/190 | 679 |
| ZT | 4 | yes | 2.425 | 0/486 | 0 | 68.46 | 68.49 | +0.032 | 0.0012 | 0.0003 | 193.91 | 194.02 | +0.113 | 0.0019 | 0.0004 | -0.001 | +0.021 | 181/158 | 190/215 | 625 |
| ZT | 8 | yes | 2.509 | 0/486 | 0 | 68.39 | 68.46 | +0.077 | 0.0021 | 0.0007 | 198.41 | 198.59 | +0.176 | 0.0024 | 0.0008 | -0.000 | -0.007 | 240/174 | 190/262 | 633 |
| ZT | 14 | yes | 2.631 | 0/486 | 0 | 68.32 | 68.41 | +0.091 | 0.0026 | 0.0008 | 205.06 | 205.23 | +0.172 | 0.0026 | 0.0007 | +0.007 | +0.049 | 322/198 | 190/326 | 655 |
| ZT | 20 | yes | 2.742 | 0/488 | 0 | 68.29 | 68.37 | +0.082 | 0.0020 | 0.0007 | 211.34 | 211.55 | +0.217 | 0.0021 | 0.0006 | -0.016 | -0.065 | 395/219 | 190/382 | 671 |
| ZT | 26 | yes | 2.836 | 0/488 | 0 | 68.28 | 68.29 | +0.018 | 0.0010 | 0.0003 | 216.87 | 217.13 | +0.256 | 0.0031 | 0.0008 | -0.007 | +0.033 | 452/239 | 190/425 | 681 |

Rail checks (hazard 5, one-sided so over/undershoot pass, hazard 9): 5354 samples; lowest after precharge/hold 0.996 V (z_f, slow_ZF_26fF; limit 0.972 V), highest after evaluate -0.015 V (r_f, slow_bal_2fF; limit 0.108 V), lowest after evaluate (undershoot) -0.035 V, highest after precharge (overshoot) 1.115 V.

Drive: DUT delay (LReq rising to its first output rail falling, that rail at the load; R's input is on it too) against sg13g2_buf_1 (A falling to X falling, 50 ps input ramp, same capacitor):

| load fF | 2 | 4 | 8 | 14 | 20 | 26 |
|---|---|---|---|---|---|---|
| ADLBL ps | 190 | 215 | 262 | 326 | 381 | 425 |
| sg13g2_buf_1 ps | 87 | 97 | 113 | 136 | 159 | 181 |

The curves do not cross inside 2..26 fF. Least-squares slopes: ADLBL 9.89 ps/fF, sg13g2_buf_1 3.88 ps/fF: the ADLBL's output drive is 0.39 of sg13g2_buf_1's.

## Numerical floor

The same point run with the fast settings (ngspice trtol 7, 20 ps largest step) and with ngspice's XSPICE default (trtol 1, 2 ps largest step):

| point | settings | diff DUT fJ | NED DUT | NSD DUT | diff DUT+nb fJ | NED DUT+nb | NSD DUT+nb |
|---|---|---|---|---|---|---|---|
| typ_bal_2fF | fast | -0.011 | 0.0017 | 0.0005 | -0.030 | 0.0013 | 0.0004 |
| typ_ZF_26fF | fast | -0.011 | 0.0015 | 0.0003 | -0.259 | 0.0021 | 0.0006 |
| typ_bal_2fF | trtol 1, 2 ps | +0.002 | 0.0001 | 0.0000 | -0.001 | 0.0001 | 0.0000 |
| typ_ZF_26fF | trtol 1, 2 ps | -0.029 | 0.0004 | 0.0002 | -0.256 | 0.0011 | 0.0005 |

## Planted faults (hazard 7)

The completion NOR's ZF input cut from ZF (all three gates: MP_nor2_T, MP_nor1_F, MN_nor_F), the cut gate a floating node with 0.2 fF to VSS and a 1 GOhm leak to the stated rail (tests/cases/adlbl_nor_cut_*.cdl); DUT only, neighbours intact, typ.

| fault | result |
|---|---|
| cut NOR input ZF, floats high (leak to VDD) | DEADLOCK detected: DEADLOCK in cycle 0: rreq_rise did not happen within 5.0 ns after 0.966 ns |
| cut NOR input ZF, floats low (leak to VSS) | no hang: 8 cycles completed, function failures 0, rail-check failures 0 |

No plot: matplotlib is not installed in .venv (proposed pin `matplotlib==3.11.2`).
