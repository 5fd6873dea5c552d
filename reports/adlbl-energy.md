# ADLBL buffer (abrail_adlbl_buf_1): handshake and energy balance

Written by `abrail.simulation.adlbl_energy.write_report`; command: `python -m abrail.simulation.adlbl_energy --netlist build/pex/kpex/abrail_adlbl_buf_1/abrail_adlbl_buf_1.pex.spice --neighbours build/pex/kpex/abrail_adlbl_buf_1/abrail_adlbl_buf_1.pex.spice` (its wall time is printed, not written here: it differs from run to run).

Netlist: `build/pex/kpex/abrail_adlbl_buf_1/abrail_adlbl_buf_1.pex.spice` as DUT; neighbours: the same netlist. Chain: behavioural source -> S -> DUT -> R -> behavioural sink; separate supplies for DUT, S, R, environment. 35 random bits (seed 2008), the first 2 and the last 1 not counted; the counted part holds every transition 0->0, 0->1, 1->0, 1->1. Energies in fJ per cycle; 'DUT+nb' = DUT + S + R, each over its own handshake cycle for the same bit. NED = (Emax-Emin)/Emax and NSD = sigma/mean over all counted cycles of the point. repeat-change: mean energy of cycles that repeat the previous value minus that of cycles that change it (history, hazard 4). lag: second output rail minus the first falling (50 %); delay: DUT LReq rising to its first output rail falling.

## typ (mos_tt, 1.2 V, 25 C)

| heavy rail | load fF | complete | cycle ns | rail checks failed | function fails | E0 DUT | E1 DUT | diff DUT | NED DUT | NSD DUT | E0 DUT+nb | E1 DUT+nb | diff DUT+nb | NED DUT+nb | NSD DUT+nb | repeat-change DUT | repeat-change DUT+nb | lag ps (0/1) | delay ps (0/1) | min LReq-fall to RAck-rise ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| - | 2 | yes | 2.767 | 0/486 | 0 | 140.49 | 140.47 | -0.012 | 0.0008 | 0.0002 | 384.23 | 383.89 | -0.337 | 0.0016 | 0.0005 | -0.017 | -0.068 | 217/224 | 232/228 | 668 |
| ZF | 4 | yes | 2.807 | 0/486 | 0 | 140.48 | 140.30 | -0.173 | 0.0018 | 0.0006 | 387.13 | 386.62 | -0.505 | 0.0018 | 0.0007 | -0.013 | -0.061 | 223/257 | 255/229 | 670 |
| ZF | 8 | yes | 2.885 | 0/486 | 0 | 140.47 | 140.09 | -0.373 | 0.0033 | 0.0013 | 392.86 | 392.17 | -0.684 | 0.0024 | 0.0009 | -0.015 | -0.062 | 237/319 | 298/229 | 678 |
| ZF | 14 | yes | 2.998 | 0/486 | 0 | 140.46 | 139.91 | -0.548 | 0.0045 | 0.0020 | 401.38 | 400.49 | -0.897 | 0.0029 | 0.0011 | -0.021 | -0.091 | 257/407 | 359/229 | 686 |
| ZF | 20 | yes | 3.105 | 0/486 | 0 | 140.41 | 139.82 | -0.597 | 0.0049 | 0.0021 | 409.61 | 408.64 | -0.977 | 0.0029 | 0.0012 | -0.014 | -0.053 | 274/488 | 418/230 | 696 |
| ZF | 26 | yes | 3.203 | 0/486 | 0 | 140.35 | 139.77 | -0.577 | 0.0048 | 0.0021 | 417.46 | 416.47 | -0.989 | 0.0030 | 0.0012 | -0.007 | -0.007 | 292/557 | 470/230 | 706 |
| ZT | 4 | yes | 2.807 | 0/486 | 0 | 140.33 | 140.48 | +0.143 | 0.0016 | 0.0005 | 386.97 | 386.80 | -0.175 | 0.0011 | 0.0003 | -0.017 | -0.069 | 250/230 | 232/251 | 671 |
| ZT | 8 | yes | 2.884 | 0/486 | 0 | 140.15 | 140.50 | +0.353 | 0.0030 | 0.0013 | 392.52 | 392.58 | +0.056 | 0.0007 | 0.0002 | -0.014 | -0.063 | 311/244 | 233/294 | 679 |
| ZT | 14 | yes | 2.996 | 0/486 | 0 | 140.01 | 140.52 | +0.508 | 0.0042 | 0.0018 | 400.86 | 401.06 | +0.197 | 0.0011 | 0.0003 | -0.015 | -0.059 | 399/264 | 234/355 | 690 |
| ZT | 20 | yes | 3.102 | 0/486 | 0 | 139.94 | 140.50 | +0.564 | 0.0047 | 0.0020 | 409.00 | 409.32 | +0.314 | 0.0014 | 0.0004 | -0.013 | -0.029 | 480/281 | 234/414 | 701 |
| ZT | 26 | yes | 3.199 | 0/486 | 0 | 139.91 | 140.47 | +0.560 | 0.0045 | 0.0020 | 416.78 | 417.16 | +0.382 | 0.0016 | 0.0005 | -0.026 | -0.102 | 550/299 | 234/465 | 713 |

Rail checks (hazard 5, one-sided so over/undershoot pass, hazard 9): 5346 samples; lowest after precharge/hold 1.161 V (z_t, typ_ZT_26fF; limit 1.080 V), highest after evaluate -0.009 V (z_f, typ_ZF_26fF; limit 0.120 V), lowest after evaluate (undershoot) -0.019 V, highest after precharge (overshoot) 1.232 V.

Drive: DUT delay (LReq rising to its first output rail falling, that rail at the load; R's input is on it too) against sg13g2_buf_1 (A falling to X falling, 50 ps input ramp, same capacitor):

| load fF | 2 | 4 | 8 | 14 | 20 | 26 |
|---|---|---|---|---|---|---|
| ADLBL ps | 230 | 253 | 296 | 357 | 416 | 467 |
| sg13g2_buf_1 ps | 61 | 66 | 77 | 91 | 104 | 117 |

The curves do not cross inside 2..26 fF. Least-squares slopes: ADLBL 9.93 ps/fF, sg13g2_buf_1 2.35 ps/fF: the ADLBL's output drive is 0.24 of sg13g2_buf_1's.

## slow (mos_ss, 1.08 V, 125 C)

| heavy rail | load fF | complete | cycle ns | rail checks failed | function fails | E0 DUT | E1 DUT | diff DUT | NED DUT | NSD DUT | E0 DUT+nb | E1 DUT+nb | diff DUT+nb | NED DUT+nb | NSD DUT+nb | repeat-change DUT | repeat-change DUT+nb | lag ps (0/1) | delay ps (0/1) | min LReq-fall to RAck-rise ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| - | 2 | yes | 4.531 | 0/488 | 0 | 111.42 | 111.42 | +0.001 | 0.0006 | 0.0002 | 303.64 | 303.45 | -0.190 | 0.0016 | 0.0005 | -0.019 | -0.109 | 354/366 | 386/379 | 1035 |
| ZF | 4 | yes | 4.598 | 0/488 | 0 | 111.41 | 111.28 | -0.126 | 0.0018 | 0.0006 | 306.03 | 305.66 | -0.372 | 0.0023 | 0.0007 | -0.021 | -0.124 | 366/419 | 423/379 | 1045 |
| ZF | 8 | yes | 4.731 | 0/488 | 0 | 111.38 | 111.10 | -0.280 | 0.0032 | 0.0013 | 310.69 | 310.24 | -0.448 | 0.0024 | 0.0008 | -0.019 | -0.108 | 392/520 | 493/380 | 1062 |
| ZF | 14 | yes | 4.922 | 0/488 | 0 | 111.34 | 110.92 | -0.418 | 0.0044 | 0.0019 | 317.57 | 317.01 | -0.559 | 0.0026 | 0.0009 | -0.017 | -0.075 | 429/663 | 593/380 | 1085 |
| ZF | 20 | yes | 5.103 | 0/488 | 0 | 111.28 | 110.81 | -0.474 | 0.0050 | 0.0021 | 324.24 | 323.70 | -0.545 | 0.0027 | 0.0009 | -0.019 | -0.087 | 463/799 | 689/381 | 1106 |
| ZF | 26 | yes | 5.269 | 0/488 | 0 | 111.22 | 110.73 | -0.494 | 0.0050 | 0.0022 | 330.60 | 329.99 | -0.609 | 0.0026 | 0.0009 | -0.013 | -0.035 | 497/919 | 772/381 | 1126 |
| ZT | 4 | yes | 4.597 | 0/488 | 0 | 111.30 | 111.41 | +0.104 | 0.0015 | 0.0005 | 305.96 | 305.76 | -0.197 | 0.0016 | 0.0004 | -0.015 | -0.070 | 407/378 | 387/416 | 1045 |
| ZT | 8 | yes | 4.729 | 0/488 | 0 | 111.14 | 111.41 | +0.269 | 0.0029 | 0.0012 | 310.47 | 310.48 | +0.007 | 0.0011 | 0.0003 | -0.015 | -0.063 | 507/403 | 387/486 | 1063 |
| ZT | 14 | yes | 4.918 | 0/488 | 0 | 110.99 | 111.40 | +0.405 | 0.0041 | 0.0018 | 317.25 | 317.38 | +0.133 | 0.0012 | 0.0003 | -0.008 | +0.005 | 649/441 | 388/585 | 1091 |
| ZT | 20 | yes | 5.097 | 0/488 | 0 | 110.90 | 111.36 | +0.466 | 0.0046 | 0.0021 | 323.88 | 324.06 | +0.181 | 0.0013 | 0.0004 | -0.019 | -0.102 | 785/474 | 389/681 | 1115 |
| ZT | 26 | yes | 5.261 | 0/488 | 0 | 110.85 | 111.33 | +0.477 | 0.0047 | 0.0021 | 330.23 | 330.39 | +0.157 | 0.0010 | 0.0003 | -0.010 | -0.020 | 905/509 | 389/764 | 1136 |

Rail checks (hazard 5, one-sided so over/undershoot pass, hazard 9): 5368 samples; lowest after precharge/hold 1.039 V (z_t, slow_ZT_26fF; limit 0.972 V), highest after evaluate -0.007 V (r_t, slow_ZF_26fF; limit 0.108 V), lowest after evaluate (undershoot) -0.016 V, highest after precharge (overshoot) 1.108 V.

Drive: DUT delay (LReq rising to its first output rail falling, that rail at the load; R's input is on it too) against sg13g2_buf_1 (A falling to X falling, 50 ps input ramp, same capacitor):

| load fF | 2 | 4 | 8 | 14 | 20 | 26 |
|---|---|---|---|---|---|---|
| ADLBL ps | 382 | 420 | 489 | 589 | 685 | 768 |
| sg13g2_buf_1 ps | 87 | 97 | 113 | 136 | 159 | 181 |

The curves do not cross inside 2..26 fF. Least-squares slopes: ADLBL 16.16 ps/fF, sg13g2_buf_1 3.88 ps/fF: the ADLBL's output drive is 0.24 of sg13g2_buf_1's.

## Planted faults (hazard 7, issue 7)

Each a copy of the schematic with one fault (tests/cases/adlbl_*.cdl, each says what it changes): the completion NOR's ZF input cut (all three gates: MP_nor1_T, MP_nor2_F, MN_nor_T), the pass transistor's gate cut, each cut gate a floating node with 0.2 fF to VSS and a 1 GOhm leak to the stated rail; the outputs ZT and ZF exchanged inside the cell. DUT only, neighbours intact, typ. 'model' compares the cycles with the Verilog model's chain on the same bits.

| fault | result |
|---|---|
| cut NOR input ZF, floats high (leak to VDD) | DEADLOCK detected: DEADLOCK in cycle 0: rreq_rise did not happen within 5.0 ns after 1.049 ns; model disagreements: 1 (model completes, simulation deadlocks) |
| cut NOR input ZF, floats low (leak to VSS) | no hang: 8 cycles completed, function failures 0, rail-check failures 0; model disagreements: 0 |
| pass transistor gate cut, floats low (leak to VSS) | DEADLOCK detected: DEADLOCK in cycle 0: lreq_rise did not happen within 5.0 ns after 0.000 ns; model disagreements: 1 (model completes, simulation deadlocks) |
| pass transistor gate cut, floats high (leak to VDD) | no hang: 8 cycles completed, function failures 0, rail-check failures 0; model disagreements: 0 |
| outputs ZT and ZF exchanged | no hang: 8 cycles completed, function failures 8, rail-check failures 0; model disagreements: 16 (cycle 0 (bit 0): DUT output rail falling first: simulated T, model F) |

Plot: `adlbl-energy.png`.
