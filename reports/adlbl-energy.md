# ADLBL buffer (abrail_adlbl_buf_1): handshake and energy balance

Written by `abrail.simulation.adlbl_energy.write_report`; command: `python -m abrail.simulation.adlbl_energy` (336 s wall).

Netlist: `src/abrail/netlists/cells/abrail_adlbl_buf_1.cdl` as DUT; neighbours: the hand-written schematic. Chain: behavioural source -> S -> DUT -> R -> behavioural sink; separate supplies for DUT, S, R, environment. 35 random bits (seed 2008), the first 2 and the last 1 not counted; the counted part holds every transition 0->0, 0->1, 1->0, 1->1. Energies in fJ per cycle; 'DUT+nb' = DUT + S + R, each over its own handshake cycle for the same bit. NED = (Emax-Emin)/Emax and NSD = sigma/mean over all counted cycles of the point. repeat-change: mean energy of cycles that repeat the previous value minus that of cycles that change it (history, hazard 4). lag: second output rail minus the first falling (50 %); delay: DUT LReq rising to its first output rail falling.

## typ (mos_tt, 1.2 V, 25 C)

| heavy rail | load fF | complete | cycle ns | rail checks failed | function fails | E0 DUT | E1 DUT | diff DUT | NED DUT | NSD DUT | E0 DUT+nb | E1 DUT+nb | diff DUT+nb | NED DUT+nb | NSD DUT+nb | repeat-change DUT | repeat-change DUT+nb | lag ps (0/1) | delay ps (0/1) | min LReq-fall to RAck-rise ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| - | 2 | yes | 1.468 | 0/484 | 0 | 86.74 | 86.74 | +0.003 | 0.0004 | 0.0001 | 242.97 | 242.97 | +0.007 | 0.0004 | 0.0001 | +0.002 | -0.005 | 89/89 | 113/113 | 469 |
| ZF | 4 | yes | 1.494 | 0/484 | 0 | 86.71 | 86.69 | -0.023 | 0.0007 | 0.0002 | 245.98 | 245.95 | -0.034 | 0.0005 | 0.0001 | +0.003 | +0.002 | 93/107 | 129/113 | 466 |
| ZF | 8 | yes | 1.544 | 0/484 | 0 | 86.67 | 86.61 | -0.059 | 0.0010 | 0.0003 | 251.93 | 251.87 | -0.065 | 0.0005 | 0.0001 | -0.000 | -0.001 | 101/143 | 157/114 | 472 |
| ZF | 14 | yes | 1.618 | 0/484 | 0 | 86.61 | 86.54 | -0.073 | 0.0011 | 0.0004 | 260.70 | 260.63 | -0.078 | 0.0006 | 0.0002 | -0.003 | +0.000 | 114/194 | 198/114 | 468 |
| ZF | 20 | yes | 1.687 | 0/486 | 0 | 86.57 | 86.51 | -0.061 | 0.0011 | 0.0004 | 269.16 | 269.05 | -0.108 | 0.0008 | 0.0002 | +0.001 | -0.017 | 126/242 | 235/114 | 467 |
| ZF | 26 | yes | 1.749 | 0/486 | 0 | 86.54 | 86.51 | -0.024 | 0.0006 | 0.0002 | 276.92 | 276.69 | -0.227 | 0.0016 | 0.0004 | +0.000 | +0.005 | 136/284 | 267/114 | 467 |
| ZT | 4 | yes | 1.494 | 0/484 | 0 | 86.69 | 86.72 | +0.030 | 0.0007 | 0.0002 | 245.95 | 245.97 | +0.017 | 0.0004 | 0.0001 | -0.002 | +0.003 | 107/93 | 113/129 | 473 |
| ZT | 8 | yes | 1.544 | 0/484 | 0 | 86.60 | 86.67 | +0.068 | 0.0010 | 0.0004 | 251.87 | 251.93 | +0.057 | 0.0004 | 0.0001 | +0.003 | -0.003 | 143/101 | 114/157 | 472 |
| ZT | 14 | yes | 1.617 | 0/484 | 0 | 86.54 | 86.62 | +0.084 | 0.0012 | 0.0005 | 260.62 | 260.71 | +0.094 | 0.0006 | 0.0002 | -0.001 | +0.001 | 194/114 | 114/198 | 470 |
| ZT | 20 | yes | 1.685 | 0/486 | 0 | 86.51 | 86.58 | +0.071 | 0.0011 | 0.0004 | 269.03 | 269.17 | +0.142 | 0.0009 | 0.0003 | +0.005 | -0.010 | 242/126 | 114/235 | 469 |
| ZT | 26 | yes | 1.747 | 0/486 | 0 | 86.51 | 86.54 | +0.030 | 0.0007 | 0.0002 | 276.72 | 276.96 | +0.240 | 0.0017 | 0.0005 | +0.004 | +0.059 | 284/136 | 114/267 | 462 |

Rail checks (hazard 5, one-sided so over/undershoot pass, hazard 9): 5332 samples; lowest after precharge/hold 1.156 V (z_t, typ_ZT_26fF; limit 1.080 V), highest after evaluate -0.012 V (r_f, typ_ZF_20fF; limit 0.120 V), lowest after evaluate (undershoot) -0.042 V, highest after precharge (overshoot) 1.239 V.

Drive: DUT delay (LReq rising to its first output rail falling, that rail at the load; R's input is on it too) against sg13g2_buf_1 (A falling to X falling, 50 ps input ramp, same capacitor):

| load fF | 2 | 4 | 8 | 14 | 20 | 26 |
|---|---|---|---|---|---|---|
| ADLBL ps | 113 | 129 | 157 | 198 | 235 | 267 |
| sg13g2_buf_1 ps | 61 | 66 | 77 | 91 | 104 | 117 |

The curves do not cross inside 2..26 fF. Least-squares slopes: ADLBL 6.43 ps/fF, sg13g2_buf_1 2.35 ps/fF: the ADLBL's output drive is 0.37 of sg13g2_buf_1's.

## slow (mos_ss, 1.08 V, 125 C)

| heavy rail | load fF | complete | cycle ns | rail checks failed | function fails | E0 DUT | E1 DUT | diff DUT | NED DUT | NSD DUT | E0 DUT+nb | E1 DUT+nb | diff DUT+nb | NED DUT+nb | NSD DUT+nb | repeat-change DUT | repeat-change DUT+nb | lag ps (0/1) | delay ps (0/1) | min LReq-fall to RAck-rise ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| - | 2 | yes | 2.377 | 0/486 | 0 | 68.47 | 68.48 | +0.003 | 0.0005 | 0.0002 | 191.46 | 191.47 | +0.012 | 0.0011 | 0.0003 | -0.005 | -0.027 | 151/151 | 189/189 | 617 |
| ZF | 4 | yes | 2.421 | 0/486 | 0 | 68.45 | 68.42 | -0.027 | 0.0009 | 0.0003 | 193.76 | 193.71 | -0.057 | 0.0011 | 0.0003 | -0.000 | +0.013 | 158/182 | 214/189 | 622 |
| ZF | 8 | yes | 2.506 | 0/486 | 0 | 68.40 | 68.34 | -0.059 | 0.0014 | 0.0005 | 198.30 | 198.20 | -0.105 | 0.0013 | 0.0004 | -0.004 | -0.014 | 174/240 | 261/189 | 635 |
| ZF | 14 | yes | 2.629 | 0/486 | 0 | 68.34 | 68.27 | -0.073 | 0.0017 | 0.0006 | 204.97 | 204.84 | -0.128 | 0.0015 | 0.0004 | -0.006 | -0.018 | 198/322 | 325/189 | 647 |
| ZF | 20 | yes | 2.739 | 0/488 | 0 | 68.28 | 68.22 | -0.060 | 0.0016 | 0.0005 | 211.21 | 211.04 | -0.167 | 0.0017 | 0.0005 | +0.010 | +0.032 | 219/394 | 380/189 | 665 |
| ZF | 26 | yes | 2.833 | 0/488 | 0 | 68.23 | 68.19 | -0.036 | 0.0012 | 0.0003 | 216.91 | 216.43 | -0.477 | 0.0038 | 0.0012 | +0.003 | +0.015 | 239/450 | 423/189 | 679 |
| ZT | 4 | yes | 2.420 | 0/486 | 0 | 68.42 | 68.44 | +0.028 | 0.0009 | 0.0003 | 193.70 | 193.74 | +0.042 | 0.0011 | 0.0003 | +0.002 | +0.015 | 182/158 | 189/214 | 625 |
| ZT | 8 | yes | 2.505 | 0/486 | 0 | 68.34 | 68.40 | +0.052 | 0.0015 | 0.0004 | 198.23 | 198.28 | +0.051 | 0.0013 | 0.0003 | -0.009 | -0.033 | 240/174 | 189/261 | 632 |
| ZT | 14 | yes | 2.626 | 0/486 | 0 | 68.27 | 68.34 | +0.070 | 0.0017 | 0.0006 | 204.84 | 204.95 | +0.106 | 0.0014 | 0.0004 | +0.002 | +0.010 | 322/198 | 189/325 | 651 |
| ZT | 20 | yes | 2.737 | 0/488 | 0 | 68.22 | 68.30 | +0.072 | 0.0016 | 0.0006 | 211.08 | 211.26 | +0.183 | 0.0017 | 0.0005 | -0.004 | -0.005 | 394/219 | 189/380 | 668 |
| ZT | 26 | yes | 2.830 | 0/488 | 0 | 68.20 | 68.24 | +0.036 | 0.0010 | 0.0003 | 216.41 | 216.95 | +0.533 | 0.0037 | 0.0013 | -0.002 | -0.007 | 451/239 | 189/423 | 681 |

Rail checks (hazard 5, one-sided so over/undershoot pass, hazard 9): 5354 samples; lowest after precharge/hold 0.996 V (z_f, slow_ZF_26fF; limit 0.972 V), highest after evaluate -0.016 V (r_f, slow_bal_2fF; limit 0.108 V), lowest after evaluate (undershoot) -0.035 V, highest after precharge (overshoot) 1.115 V.

Drive: DUT delay (LReq rising to its first output rail falling, that rail at the load; R's input is on it too) against sg13g2_buf_1 (A falling to X falling, 50 ps input ramp, same capacitor):

| load fF | 2 | 4 | 8 | 14 | 20 | 26 |
|---|---|---|---|---|---|---|
| ADLBL ps | 189 | 214 | 261 | 325 | 380 | 423 |
| sg13g2_buf_1 ps | 87 | 97 | 113 | 136 | 159 | 181 |

The curves do not cross inside 2..26 fF. Least-squares slopes: ADLBL 9.86 ps/fF, sg13g2_buf_1 3.88 ps/fF: the ADLBL's output drive is 0.39 of sg13g2_buf_1's.

## Planted faults (hazard 7)

The completion NOR's ZF input cut from ZF (all three gates: MP_nor2_T, MP_nor1_F, MN_nor_F), the cut gate a floating node with 0.2 fF to VSS and a 1 GOhm leak to the stated rail (tests/cases/adlbl_nor_cut_*.cdl); DUT only, neighbours intact, typ.

| fault | result |
|---|---|
| cut NOR input ZF, floats high (leak to VDD) | DEADLOCK detected: DEADLOCK in cycle 0: rreq_rise did not happen within 5.0 ns after 0.965 ns |
| cut NOR input ZF, floats low (leak to VSS) | no hang: 8 cycles completed, function failures 0, rail-check failures 0 |

Plot: `adlbl-energy.png`.
