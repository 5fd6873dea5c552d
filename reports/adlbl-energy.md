# ADLBL buffer (abrail_adlbl_buf_1): handshake and energy balance

Written by `abrail.simulation.adlbl_energy.write_report`; command: `python -m abrail.simulation.adlbl_energy` (315 s wall).

Netlist: `src/abrail/netlists/cells/abrail_adlbl_buf_1.cdl` as DUT; neighbours: the hand-written schematic. Chain: behavioural source -> S -> DUT -> R -> behavioural sink; separate supplies for DUT, S, R, environment. 35 random bits (seed 2008), the first 2 and the last 1 not counted; the counted part holds every transition 0->0, 0->1, 1->0, 1->1. Energies in fJ per cycle; 'DUT+nb' = DUT + S + R, each over its own handshake cycle for the same bit. NED = (Emax-Emin)/Emax and NSD = sigma/mean over all counted cycles of the point. repeat-change: mean energy of cycles that repeat the previous value minus that of cycles that change it (history, hazard 4). lag: second output rail minus the first falling (50 %); delay: DUT LReq rising to its first output rail falling.

## typ (mos_tt, 1.2 V, 25 C)

| heavy rail | load fF | complete | cycle ns | rail checks failed | function fails | E0 DUT | E1 DUT | diff DUT | NED DUT | NSD DUT | E0 DUT+nb | E1 DUT+nb | diff DUT+nb | NED DUT+nb | NSD DUT+nb | repeat-change DUT | repeat-change DUT+nb | lag ps (0/1) | delay ps (0/1) | min LReq-fall to RAck-rise ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| - | 2 | yes | 1.660 | 0/484 | 0 | 82.80 | 82.80 | -0.001 | 0.0005 | 0.0001 | 231.17 | 231.17 | -0.002 | 0.0004 | 0.0001 | +0.000 | +0.007 | 126/126 | 147/147 | 572 |
| ZF | 4 | yes | 1.700 | 0/484 | 0 | 82.78 | 82.75 | -0.029 | 0.0009 | 0.0002 | 234.15 | 234.11 | -0.032 | 0.0005 | 0.0001 | -0.005 | -0.011 | 133/155 | 170/147 | 570 |
| ZF | 8 | yes | 1.779 | 0/484 | 0 | 82.74 | 82.70 | -0.046 | 0.0013 | 0.0004 | 240.02 | 239.97 | -0.049 | 0.0007 | 0.0002 | +0.010 | +0.009 | 147/212 | 211/148 | 567 |
| ZF | 14 | yes | 1.892 | 0/484 | 0 | 82.70 | 82.67 | -0.030 | 0.0009 | 0.0003 | 248.70 | 248.63 | -0.064 | 0.0005 | 0.0002 | +0.005 | +0.003 | 167/295 | 272/148 | 566 |
| ZF | 20 | yes | 1.996 | 0/484 | 0 | 82.64 | 82.70 | +0.063 | 0.0012 | 0.0004 | 257.14 | 257.12 | -0.027 | 0.0004 | 0.0001 | +0.007 | +0.006 | 186/370 | 327/148 | 567 |
| ZF | 26 | yes | 2.087 | 0/484 | 0 | 82.59 | 82.76 | +0.164 | 0.0023 | 0.0010 | 265.12 | 265.08 | -0.048 | 0.0008 | 0.0002 | +0.009 | -0.015 | 204/434 | 377/148 | 570 |
| ZT | 4 | yes | 1.700 | 0/484 | 0 | 82.75 | 82.78 | +0.026 | 0.0008 | 0.0002 | 234.11 | 234.14 | +0.029 | 0.0006 | 0.0001 | +0.002 | +0.009 | 155/133 | 147/170 | 573 |
| ZT | 8 | yes | 1.778 | 0/484 | 0 | 82.68 | 82.75 | +0.070 | 0.0016 | 0.0005 | 239.94 | 240.02 | +0.080 | 0.0008 | 0.0002 | +0.001 | +0.006 | 212/147 | 148/211 | 569 |
| ZT | 14 | yes | 1.889 | 0/484 | 0 | 82.67 | 82.69 | +0.019 | 0.0008 | 0.0002 | 248.64 | 248.68 | +0.043 | 0.0005 | 0.0001 | -0.002 | -0.003 | 295/167 | 148/272 | 571 |
| ZT | 20 | yes | 1.992 | 0/484 | 0 | 82.69 | 82.64 | -0.055 | 0.0011 | 0.0003 | 257.11 | 257.15 | +0.036 | 0.0004 | 0.0001 | +0.008 | +0.016 | 370/186 | 148/327 | 568 |
| ZT | 26 | yes | 2.084 | 0/484 | 0 | 82.76 | 82.60 | -0.160 | 0.0022 | 0.0010 | 265.09 | 265.15 | +0.065 | 0.0009 | 0.0002 | +0.006 | +0.046 | 435/204 | 148/377 | 568 |

Rail checks (hazard 5, one-sided so over/undershoot pass, hazard 9): 5324 samples; lowest after precharge/hold 1.170 V (z_t, typ_ZT_26fF; limit 1.080 V), highest after evaluate -0.009 V (z_t, typ_ZT_26fF; limit 0.120 V), lowest after evaluate (undershoot) -0.049 V, highest after precharge (overshoot) 1.233 V.

Drive: DUT delay (LReq rising to its first output rail falling, that rail at the load; R's input is on it too) against sg13g2_buf_1 (A falling to X falling, 50 ps input ramp, same capacitor):

| load fF | 2 | 4 | 8 | 14 | 20 | 26 |
|---|---|---|---|---|---|---|
| ADLBL ps | 147 | 170 | 211 | 272 | 327 | 377 |
| sg13g2_buf_1 ps | 61 | 66 | 77 | 91 | 104 | 117 |

The curves do not cross inside 2..26 fF. Least-squares slopes: ADLBL 9.60 ps/fF, sg13g2_buf_1 2.35 ps/fF: the ADLBL's output drive is 0.24 of sg13g2_buf_1's.

## slow (mos_ss, 1.08 V, 125 C)

| heavy rail | load fF | complete | cycle ns | rail checks failed | function fails | E0 DUT | E1 DUT | diff DUT | NED DUT | NSD DUT | E0 DUT+nb | E1 DUT+nb | diff DUT+nb | NED DUT+nb | NSD DUT+nb | repeat-change DUT | repeat-change DUT+nb | lag ps (0/1) | delay ps (0/1) | min LReq-fall to RAck-rise ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| - | 2 | yes | 2.701 | 0/486 | 0 | 65.34 | 65.34 | -0.002 | 0.0002 | 0.0001 | 182.31 | 182.32 | +0.004 | 0.0001 | 0.0000 | +0.000 | +0.006 | 214/214 | 242/242 | 779 |
| ZF | 4 | yes | 2.770 | 0/486 | 0 | 65.33 | 65.31 | -0.020 | 0.0005 | 0.0002 | 184.77 | 184.75 | -0.020 | 0.0003 | 0.0001 | -0.001 | +0.006 | 227/262 | 279/243 | 785 |
| ZF | 8 | yes | 2.903 | 0/486 | 0 | 65.33 | 65.29 | -0.044 | 0.0008 | 0.0003 | 189.56 | 189.49 | -0.070 | 0.0006 | 0.0002 | +0.001 | +0.009 | 253/357 | 348/243 | 789 |
| ZF | 14 | yes | 3.091 | 0/486 | 0 | 65.31 | 65.28 | -0.034 | 0.0007 | 0.0003 | 196.35 | 196.22 | -0.132 | 0.0014 | 0.0004 | +0.002 | +0.011 | 290/492 | 444/243 | 787 |
| ZF | 20 | yes | 3.255 | 0/486 | 0 | 65.28 | 65.29 | +0.013 | 0.0005 | 0.0001 | 202.59 | 202.44 | -0.158 | 0.0017 | 0.0005 | +0.004 | +0.014 | 325/602 | 526/244 | 793 |
| ZF | 26 | yes | 3.386 | 0/486 | 0 | 65.26 | 65.33 | +0.073 | 0.0013 | 0.0006 | 208.07 | 207.81 | -0.253 | 0.0024 | 0.0007 | +0.009 | -0.046 | 359/681 | 584/244 | 803 |
| ZT | 4 | yes | 2.769 | 0/486 | 0 | 65.31 | 65.34 | +0.023 | 0.0005 | 0.0002 | 184.75 | 184.77 | +0.018 | 0.0002 | 0.0001 | +0.001 | +0.000 | 262/227 | 243/279 | 783 |
| ZT | 8 | yes | 2.901 | 0/486 | 0 | 65.29 | 65.33 | +0.045 | 0.0008 | 0.0003 | 189.50 | 189.56 | +0.059 | 0.0008 | 0.0002 | -0.002 | +0.014 | 357/253 | 243/348 | 785 |
| ZT | 14 | yes | 3.087 | 0/486 | 0 | 65.27 | 65.31 | +0.036 | 0.0007 | 0.0003 | 196.20 | 196.34 | +0.140 | 0.0015 | 0.0004 | +0.002 | -0.008 | 492/290 | 243/444 | 786 |
| ZT | 20 | yes | 3.250 | 0/486 | 0 | 65.29 | 65.28 | -0.009 | 0.0004 | 0.0001 | 202.43 | 202.59 | +0.162 | 0.0016 | 0.0005 | +0.008 | -0.030 | 602/325 | 244/526 | 798 |
| ZT | 26 | yes | 3.380 | 0/486 | 0 | 65.33 | 65.26 | -0.071 | 0.0013 | 0.0005 | 207.80 | 208.04 | +0.243 | 0.0025 | 0.0007 | +0.006 | -0.016 | 682/359 | 244/585 | 807 |

Rail checks (hazard 5, one-sided so over/undershoot pass, hazard 9): 5346 samples; lowest after precharge/hold 0.990 V (z_t, slow_ZT_26fF; limit 0.972 V), highest after evaluate -0.008 V (z_t, slow_ZT_26fF; limit 0.108 V), lowest after evaluate (undershoot) -0.021 V, highest after precharge (overshoot) 1.109 V.

Drive: DUT delay (LReq rising to its first output rail falling, that rail at the load; R's input is on it too) against sg13g2_buf_1 (A falling to X falling, 50 ps input ramp, same capacitor):

| load fF | 2 | 4 | 8 | 14 | 20 | 26 |
|---|---|---|---|---|---|---|
| ADLBL ps | 242 | 279 | 348 | 444 | 526 | 585 |
| sg13g2_buf_1 ps | 87 | 97 | 113 | 136 | 159 | 181 |

The curves do not cross inside 2..26 fF. Least-squares slopes: ADLBL 14.50 ps/fF, sg13g2_buf_1 3.88 ps/fF: the ADLBL's output drive is 0.27 of sg13g2_buf_1's.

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
