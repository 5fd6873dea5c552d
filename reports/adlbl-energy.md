# ADLBL buffer (abrail_adlbl_buf_1): handshake and energy balance

Written by `abrail.simulation.adlbl_energy.write_report`; command: `python -m abrail.simulation.adlbl_energy --netlist build/pex/kpex/abrail_adlbl_buf_1/abrail_adlbl_buf_1.pex.spice --neighbours build/pex/kpex/abrail_adlbl_buf_1/abrail_adlbl_buf_1.pex.spice` (its wall time is printed, not written here: it differs from run to run).

Netlist: `build/pex/kpex/abrail_adlbl_buf_1/abrail_adlbl_buf_1.pex.spice` as DUT; neighbours: the same netlist. Chain: behavioural source -> S -> DUT -> R -> behavioural sink; separate supplies for DUT, S, R, environment. 35 random bits (seed 2008), the first 2 and the last 1 not counted; the counted part holds every transition 0->0, 0->1, 1->0, 1->1. Energies in fJ per cycle; 'DUT+nb' = DUT + S + R, each over its own handshake cycle for the same bit. NED = (Emax-Emin)/Emax and NSD = sigma/mean over all counted cycles of the point. repeat-change: mean energy of cycles that repeat the previous value minus that of cycles that change it (history). lag: second output rail minus the first falling (50 %); delay: DUT LReq rising to its first output rail falling.

## typ (mos_tt, 1.2 V, 25 C)

| heavy rail | load fF | complete | cycle ns | rail checks failed | function fails | E0 DUT | E1 DUT | diff DUT | NED DUT | NSD DUT | E0 DUT+nb | E1 DUT+nb | diff DUT+nb | NED DUT+nb | NSD DUT+nb | repeat-change DUT | repeat-change DUT+nb | lag ps (0/1) | delay ps (0/1) | min LReq-fall to RAck-rise ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| - | 2 | yes | 2.888 | 0/486 | 0 | 145.24 | 145.22 | -0.011 | 0.0008 | 0.0002 | 399.91 | 399.91 | -0.001 | 0.0012 | 0.0002 | +0.013 | -0.095 | 249/251 | 252/250 | 679 |
| ZF | 4 | yes | 2.928 | 0/486 | 0 | 145.21 | 145.06 | -0.147 | 0.0018 | 0.0006 | 402.77 | 402.67 | -0.108 | 0.0013 | 0.0003 | +0.026 | -0.069 | 254/283 | 274/250 | 682 |
| ZF | 8 | yes | 3.005 | 0/486 | 0 | 145.18 | 144.84 | -0.342 | 0.0033 | 0.0012 | 408.51 | 408.18 | -0.321 | 0.0018 | 0.0005 | -0.037 | -0.236 | 267/344 | 317/250 | 691 |
| ZF | 14 | yes | 3.117 | 0/488 | 0 | 145.10 | 144.68 | -0.415 | 0.0038 | 0.0015 | 417.11 | 416.26 | -0.842 | 0.0035 | 0.0012 | +0.007 | -0.122 | 285/432 | 379/250 | 699 |
| ZF | 20 | yes | 3.223 | 0/488 | 0 | 144.97 | 144.63 | -0.346 | 0.0032 | 0.0012 | 425.21 | 424.49 | -0.715 | 0.0039 | 0.0011 | -0.001 | -0.114 | 301/511 | 438/250 | 707 |
| ZF | 26 | yes | 3.320 | 0/488 | 0 | 144.92 | 144.53 | -0.394 | 0.0033 | 0.0014 | 432.66 | 432.46 | -0.196 | 0.0013 | 0.0004 | -0.019 | -0.177 | 318/580 | 490/249 | 717 |
| ZT | 4 | yes | 2.927 | 0/486 | 0 | 145.05 | 145.19 | +0.144 | 0.0017 | 0.0005 | 402.61 | 402.78 | +0.167 | 0.0013 | 0.0003 | +0.002 | -0.110 | 281/256 | 252/272 | 683 |
| ZT | 8 | yes | 3.004 | 0/486 | 0 | 144.79 | 145.16 | +0.367 | 0.0033 | 0.0013 | 408.11 | 408.51 | +0.396 | 0.0019 | 0.0006 | +0.005 | -0.083 | 343/269 | 252/315 | 692 |
| ZT | 14 | yes | 3.115 | 0/488 | 0 | 144.64 | 145.05 | +0.415 | 0.0035 | 0.0014 | 416.27 | 417.05 | +0.776 | 0.0049 | 0.0011 | +0.015 | +0.053 | 431/287 | 252/378 | 704 |
| ZT | 20 | yes | 3.220 | 0/488 | 0 | 144.53 | 144.91 | +0.374 | 0.0036 | 0.0013 | 424.31 | 425.13 | +0.827 | 0.0037 | 0.0012 | -0.007 | -0.068 | 510/303 | 252/437 | 714 |
| ZT | 26 | yes | 3.316 | 0/488 | 0 | 144.45 | 144.83 | +0.384 | 0.0034 | 0.0013 | 432.46 | 432.64 | +0.180 | 0.0017 | 0.0004 | +0.007 | -0.014 | 580/321 | 252/489 | 725 |

Rail checks (one-sided, so over- and undershoot pass): 5358 samples; lowest after precharge/hold 1.161 V (z_f, typ_ZF_26fF; limit 1.080 V), highest after evaluate -0.013 V (z_t, typ_ZT_26fF; limit 0.120 V), lowest after evaluate (undershoot) -0.025 V, highest after precharge (overshoot) 1.243 V.

Drive: DUT delay (LReq rising to its first output rail falling, that rail at the load; R's input is on it too) against sg13g2_buf_1 (A falling to X falling, 50 ps input ramp, same capacitor):

| load fF | 2 | 4 | 8 | 14 | 20 | 26 |
|---|---|---|---|---|---|---|
| ADLBL ps | 251 | 273 | 316 | 378 | 437 | 489 |
| sg13g2_buf_1 ps | 61 | 66 | 77 | 91 | 104 | 117 |

The curves do not cross inside 2..26 fF. Least-squares slopes: ADLBL 10.00 ps/fF, sg13g2_buf_1 2.35 ps/fF: the ADLBL's output drive is 0.23 of sg13g2_buf_1's.

## slow (mos_ss, 1.08 V, 125 C)

| heavy rail | load fF | complete | cycle ns | rail checks failed | function fails | E0 DUT | E1 DUT | diff DUT | NED DUT | NSD DUT | E0 DUT+nb | E1 DUT+nb | diff DUT+nb | NED DUT+nb | NSD DUT+nb | repeat-change DUT | repeat-change DUT+nb | lag ps (0/1) | delay ps (0/1) | min LReq-fall to RAck-rise ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| - | 2 | yes | 4.728 | 0/488 | 0 | 115.02 | 115.02 | -0.005 | 0.0005 | 0.0002 | 314.86 | 314.81 | -0.048 | 0.0020 | 0.0005 | -0.002 | -0.205 | 403/407 | 411/409 | 1062 |
| ZF | 4 | yes | 4.795 | 0/488 | 0 | 114.99 | 114.90 | -0.089 | 0.0013 | 0.0004 | 317.28 | 317.21 | -0.076 | 0.0014 | 0.0004 | +0.007 | -0.121 | 415/460 | 448/409 | 1071 |
| ZF | 8 | yes | 4.927 | 0/488 | 0 | 114.94 | 114.74 | -0.206 | 0.0023 | 0.0009 | 322.08 | 321.91 | -0.168 | 0.0020 | 0.0005 | -0.009 | -0.222 | 440/560 | 518/410 | 1092 |
| ZF | 14 | yes | 5.118 | 0/488 | 0 | 114.87 | 114.58 | -0.284 | 0.0029 | 0.0012 | 329.06 | 328.91 | -0.153 | 0.0015 | 0.0004 | -0.003 | -0.135 | 478/704 | 618/411 | 1118 |
| ZF | 20 | yes | 5.297 | 0/488 | 0 | 114.78 | 114.49 | -0.294 | 0.0031 | 0.0013 | 335.72 | 335.72 | -0.001 | 0.0013 | 0.0004 | -0.010 | -0.156 | 511/839 | 715/411 | 1140 |
| ZF | 26 | yes | 5.461 | 0/488 | 0 | 114.71 | 114.42 | -0.286 | 0.0030 | 0.0013 | 341.97 | 342.08 | +0.105 | 0.0013 | 0.0004 | -0.010 | -0.152 | 546/956 | 797/411 | 1160 |
| ZT | 4 | yes | 4.795 | 0/488 | 0 | 114.90 | 114.98 | +0.081 | 0.0013 | 0.0004 | 317.23 | 317.22 | -0.012 | 0.0018 | 0.0005 | -0.009 | -0.243 | 456/418 | 412/446 | 1073 |
| ZT | 8 | yes | 4.926 | 0/488 | 0 | 114.72 | 114.91 | +0.192 | 0.0021 | 0.0008 | 321.93 | 321.96 | +0.031 | 0.0015 | 0.0004 | +0.001 | -0.145 | 557/444 | 412/516 | 1095 |
| ZT | 14 | yes | 5.115 | 0/488 | 0 | 114.54 | 114.82 | +0.281 | 0.0030 | 0.0012 | 328.93 | 329.03 | +0.101 | 0.0015 | 0.0004 | -0.003 | -0.134 | 702/482 | 413/617 | 1125 |
| ZT | 20 | yes | 5.292 | 0/488 | 0 | 114.42 | 114.72 | +0.299 | 0.0032 | 0.0013 | 335.69 | 335.70 | +0.006 | 0.0011 | 0.0003 | -0.004 | -0.108 | 837/515 | 414/714 | 1151 |
| ZT | 26 | yes | 5.454 | 0/488 | 0 | 114.35 | 114.63 | +0.284 | 0.0031 | 0.0012 | 342.09 | 341.92 | -0.168 | 0.0013 | 0.0004 | -0.004 | -0.083 | 954/550 | 414/796 | 1173 |

Rail checks (one-sided, so over- and undershoot pass): 5368 samples; lowest after precharge/hold 1.030 V (z_f, slow_ZF_26fF; limit 0.972 V), highest after evaluate -0.010 V (r_f, slow_ZT_26fF; limit 0.108 V), lowest after evaluate (undershoot) -0.021 V, highest after precharge (overshoot) 1.112 V.

Drive: DUT delay (LReq rising to its first output rail falling, that rail at the load; R's input is on it too) against sg13g2_buf_1 (A falling to X falling, 50 ps input ramp, same capacitor):

| load fF | 2 | 4 | 8 | 14 | 20 | 26 |
|---|---|---|---|---|---|---|
| ADLBL ps | 410 | 447 | 517 | 618 | 714 | 796 |
| sg13g2_buf_1 ps | 87 | 97 | 113 | 136 | 159 | 181 |

The curves do not cross inside 2..26 fF. Least-squares slopes: ADLBL 16.20 ps/fF, sg13g2_buf_1 3.88 ps/fF: the ADLBL's output drive is 0.24 of sg13g2_buf_1's.

## Planted faults

Each a copy of the schematic with one fault (tests/cases/adlbl_*.cdl, each says what it changes): the completion NOR's ZF input cut (all three gates: MP_nor1_T, MP_nor2_F, MN_nor_T), the pass transistor's gate cut, each cut gate a floating node with 0.2 fF to VSS and a 1 GOhm leak to the stated rail; the outputs ZT and ZF exchanged inside the cell. DUT only, neighbours intact, typ. 'model' compares the cycles with the Verilog model's chain on the same bits.

| fault | result |
|---|---|
| cut NOR input ZF, floats high (leak to VDD) | DEADLOCK detected: DEADLOCK in cycle 0: rreq_rise did not happen within 5.0 ns after 1.049 ns; model disagreements: 1 (model completes, simulation deadlocks) |
| cut NOR input ZF, floats low (leak to VSS) | no hang: 8 cycles completed, function failures 0, rail-check failures 0; model disagreements: 0 |
| pass transistor gate cut, floats low (leak to VSS) | DEADLOCK detected: DEADLOCK in cycle 0: lreq_rise did not happen within 5.0 ns after 0.000 ns; model disagreements: 1 (model completes, simulation deadlocks) |
| pass transistor gate cut, floats high (leak to VDD) | no hang: 8 cycles completed, function failures 0, rail-check failures 0; model disagreements: 0 |
| outputs ZT and ZF exchanged | no hang: 8 cycles completed, function failures 8, rail-check failures 0; model disagreements: 16 (cycle 0 (bit 0): DUT output rail falling first: simulated T, model F) |

Plot: `adlbl-energy.png`.
