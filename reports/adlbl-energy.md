# ADLBL buffer (abrail_adlbl_buf_1): handshake and energy balance

Written by `abrail.simulation.adlbl_energy.write_report`; command: `python -m abrail.simulation.adlbl_energy --netlist build/pex/kpex/abrail_adlbl_buf_1/abrail_adlbl_buf_1.pex.spice` (its wall time is printed, not written here: it differs from run to run).

DUT netlist: `build/pex/kpex/abrail_adlbl_buf_1/abrail_adlbl_buf_1.pex.spice`. Chain: behavioural source -> S -> DUT -> R -> behavioural sink; separate supplies for DUT, S, R, environment; ngspice `.option reltol=1e-5`, 2 ps largest step, one thread. 35 random bits (seed 2008), the first 2 and the last 1 not counted; the counted part holds every transition 0->0, 0->1, 1->0, 1->1. Energies in fJ per cycle; 'DUT+nb' = DUT + S + R, each over its own handshake cycle for the same bit (R precharges the DUT's outputs, so the load mismatch shows in R's supply: DUT+nb is what a shared supply shows). NED = (Emax-Emin)/Emax and NSD = sigma/mean over all counted cycles of the point. repeat-change: mean energy of cycles that repeat the previous value minus that of cycles that change it (history). lag: second output rail minus the first falling (50 %), the directional discharge's exposure; delay: DUT LReq rising to its first output rail falling. min margin: the smallest timing margin of any stage of the chain (S, DUT, R) at the point: a stage's input rails and sense nodes above 0.9 VDD before its precharge ends (the one timing assumption the circuit still makes; the specification asks for at least 200 ps at slow). LReq-fall to RAck-rise: the race the pull-down's LAck device removed, shown as information. The spread is reported and compared, never a pass mark.

Floor: the extracted netlist with every capacitor averaged with its mirror image (exactly mirror-symmetric parasitics), in a chain of itself at 2/2 fF, same bits and settings: what the bench still measures there is its own numerical error and the circuit's history, and it bounds every NED below from beneath. It is printed in each table's NED column heads.

| corner | floor NED DUT | floor NED DUT+nb | floor diff DUT fJ | floor repeat-change DUT |
|---|---|---|---|---|
| typ | 0.00002 | 0.00006 | -0.0003 | -0.0009 |
| slow | 0.00013 | 0.00006 | -0.0000 | +0.0014 |

## typ (mos_tt, 1.2 V, 25 C), neighbours: the same extracted netlist (the drawn neighbours)

| heavy rail | load fF | complete | cycle ns | rail checks failed | function fails | E0 DUT | E1 DUT | diff DUT | NED DUT (floor 0.00002) | NSD DUT | E0 DUT+nb | E1 DUT+nb | diff DUT+nb | NED DUT+nb (floor 0.00006) | NSD DUT+nb | repeat-change DUT | repeat-change DUT+nb | lag ps (0/1) | delay ps (0/1) | min margin ps (where) | LReq-fall to RAck-rise ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| - | 2 | yes | 4.123 | 0/729 | 0 | 164.12 | 162.58 | -1.543 | 0.0095 | 0.0047 | 457.26 | 452.86 | -4.400 | 0.0097 | 0.0048 | +0.002 | +0.004 | 434/439 | 364/367 | 392 (R xr.sf) | 1134 |
| ZF | 4 | yes | 4.173 | 0/729 | 0 | 164.03 | 162.52 | -1.512 | 0.0094 | 0.0046 | 460.23 | 455.82 | -4.411 | 0.0097 | 0.0048 | +0.003 | +0.005 | 440/477 | 393/367 | 392 (R xr.sf) | 1138 |
| ZF | 8 | yes | 4.275 | 0/729 | 0 | 163.83 | 162.35 | -1.480 | 0.0092 | 0.0045 | 466.12 | 461.69 | -4.428 | 0.0096 | 0.0048 | +0.003 | +0.004 | 456/547 | 446/367 | 391 (R xr.sf) | 1146 |
| ZF | 14 | yes | 4.428 | 0/729 | 0 | 163.48 | 161.99 | -1.489 | 0.0092 | 0.0046 | 474.75 | 470.25 | -4.496 | 0.0095 | 0.0048 | +0.005 | +0.003 | 482/646 | 523/367 | 382 (R z_f) | 1160 |
| ZF | 20 | yes | 4.577 | 0/749 | 0 | 163.08 | 161.55 | -1.531 | 0.0095 | 0.0047 | 483.12 | 478.49 | -4.629 | 0.0096 | 0.0048 | +0.004 | +0.003 | 507/740 | 599/367 | 352 (R z_f) | 1177 |
| ZF | 26 | yes | 4.722 | 0/729 | 0 | 162.65 | 161.07 | -1.587 | 0.0100 | 0.0049 | 491.32 | 486.52 | -4.796 | 0.0098 | 0.0049 | +0.006 | +0.006 | 531/833 | 674/367 | 339 (R z_f) | 1196 |
| ZT | 4 | yes | 4.173 | 0/729 | 0 | 164.06 | 162.49 | -1.571 | 0.0097 | 0.0048 | 460.23 | 455.84 | -4.389 | 0.0096 | 0.0048 | +0.003 | +0.004 | 475/446 | 364/396 | 395 (R xr.sf) | 1137 |
| ZT | 8 | yes | 4.275 | 0/729 | 0 | 163.88 | 162.28 | -1.595 | 0.0098 | 0.0049 | 466.10 | 461.74 | -4.357 | 0.0094 | 0.0047 | +0.004 | +0.002 | 553/461 | 364/450 | 401 (R xr.st) | 1144 |
| ZT | 14 | yes | 4.428 | 0/729 | 0 | 163.51 | 161.94 | -1.572 | 0.0098 | 0.0048 | 474.64 | 470.40 | -4.248 | 0.0090 | 0.0045 | +0.003 | +0.004 | 659/486 | 364/527 | 383 (R z_t) | 1159 |
| ZT | 20 | yes | 4.577 | 0/731 | 0 | 163.06 | 161.54 | -1.522 | 0.0095 | 0.0047 | 482.88 | 478.80 | -4.082 | 0.0085 | 0.0042 | +0.003 | +0.002 | 757/511 | 364/604 | 353 (R z_t) | 1178 |
| ZT | 26 | yes | 4.721 | 0/729 | 0 | 162.57 | 161.12 | -1.453 | 0.0091 | 0.0045 | 490.91 | 487.02 | -3.884 | 0.0080 | 0.0040 | +0.007 | +0.007 | 851/534 | 364/680 | 338 (R z_t) | 1199 |

Rail checks (one-sided, so over- and undershoot pass; 'hold' on every stage's outputs until its next request, so a spurious discharge shows): 8041 samples; lowest after precharge/hold 1.198 V (z_f, typ_ZF_26fF; limit 1.080 V), highest after evaluate -0.008 V (r_t, typ_bal_2fF; limit 0.120 V), lowest after evaluate (undershoot) -0.033 V, highest after precharge (overshoot) 1.276 V.

Timing margins, smallest over the corner's points: DUT precharge 1003 ps, R precharge 338 ps, S precharge 1430 ps.

Drive: DUT delay (LReq rising to its first output rail falling, that rail at the load; R's input is on it too) against sg13g2_buf_1 (A falling to X falling, 50 ps input ramp, same capacitor):

| load fF | 2 | 4 | 8 | 14 | 20 | 26 |
|---|---|---|---|---|---|---|
| ADLBL ps | 366 | 394 | 448 | 525 | 602 | 677 |
| sg13g2_buf_1 ps | 61 | 66 | 77 | 91 | 104 | 117 |

The curves do not cross inside 2..26 fF. Least-squares slopes: ADLBL 12.94 ps/fF, sg13g2_buf_1 2.35 ps/fF: the ADLBL's output drive is 0.18 of sg13g2_buf_1's.

## slow (mos_ss, 1.08 V, 125 C), neighbours: the same extracted netlist (the drawn neighbours)

| heavy rail | load fF | complete | cycle ns | rail checks failed | function fails | E0 DUT | E1 DUT | diff DUT | NED DUT (floor 0.00013) | NSD DUT | E0 DUT+nb | E1 DUT+nb | diff DUT+nb | NED DUT+nb (floor 0.00006) | NSD DUT+nb | repeat-change DUT | repeat-change DUT+nb | lag ps (0/1) | delay ps (0/1) | min margin ps (where) | LReq-fall to RAck-rise ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| - | 2 | yes | 6.852 | 0/729 | 0 | 130.47 | 129.25 | -1.226 | 0.0096 | 0.0047 | 365.42 | 362.08 | -3.342 | 0.0093 | 0.0046 | +0.003 | +0.001 | 734/746 | 609/613 | 565 (R xr.sf) | 1812 |
| ZF | 4 | yes | 6.934 | 0/729 | 0 | 130.33 | 129.12 | -1.212 | 0.0094 | 0.0047 | 367.69 | 364.34 | -3.344 | 0.0092 | 0.0046 | +0.002 | +0.000 | 747/810 | 656/612 | 567 (R xr.sf) | 1820 |
| ZF | 8 | yes | 7.100 | 0/729 | 0 | 130.05 | 128.83 | -1.219 | 0.0096 | 0.0047 | 372.17 | 368.79 | -3.382 | 0.0092 | 0.0046 | +0.002 | +0.000 | 777/929 | 745/612 | 573 (R xr.sf) | 1838 |
| ZF | 14 | yes | 7.345 | 0/729 | 0 | 129.63 | 128.37 | -1.262 | 0.0099 | 0.0049 | 378.80 | 375.32 | -3.473 | 0.0093 | 0.0046 | +0.003 | +0.002 | 825/1095 | 873/612 | 587 (R xr.sf) | 1871 |
| ZF | 20 | yes | 7.585 | 0/729 | 0 | 129.22 | 127.91 | -1.317 | 0.0103 | 0.0051 | 385.37 | 381.78 | -3.592 | 0.0094 | 0.0047 | -0.000 | -0.004 | 872/1254 | 1000/612 | 588 (R z_f) | 1905 |
| ZF | 26 | yes | 7.820 | 0/729 | 0 | 128.84 | 127.47 | -1.369 | 0.0108 | 0.0053 | 391.93 | 388.22 | -3.703 | 0.0096 | 0.0047 | +0.003 | +0.000 | 917/1410 | 1126/612 | 562 (R z_f) | 1942 |
| ZT | 4 | yes | 6.934 | 0/729 | 0 | 130.34 | 129.10 | -1.234 | 0.0097 | 0.0048 | 367.69 | 364.35 | -3.339 | 0.0092 | 0.0046 | -0.001 | -0.004 | 803/758 | 609/660 | 573 (R xr.sf) | 1818 |
| ZT | 8 | yes | 7.100 | 0/729 | 0 | 130.06 | 128.82 | -1.237 | 0.0097 | 0.0048 | 372.16 | 368.83 | -3.327 | 0.0090 | 0.0045 | +0.003 | +0.002 | 935/788 | 608/749 | 580 (R xr.st) | 1835 |
| ZT | 14 | yes | 7.345 | 0/729 | 0 | 129.59 | 128.40 | -1.195 | 0.0094 | 0.0046 | 378.71 | 375.46 | -3.257 | 0.0087 | 0.0043 | +0.003 | +0.001 | 1116/835 | 608/878 | 591 (R xr.st) | 1869 |
| ZT | 20 | yes | 7.584 | 0/729 | 0 | 129.13 | 127.99 | -1.135 | 0.0089 | 0.0044 | 385.19 | 382.03 | -3.161 | 0.0083 | 0.0041 | +0.005 | +0.004 | 1282/880 | 608/1007 | 588 (R z_t) | 1907 |
| ZT | 26 | yes | 7.818 | 0/729 | 0 | 128.69 | 127.60 | -1.092 | 0.0087 | 0.0043 | 391.65 | 388.56 | -3.089 | 0.0080 | 0.0040 | +0.004 | +0.002 | 1440/924 | 608/1134 | 561 (R z_t) | 1947 |

Rail checks (one-sided, so over- and undershoot pass; 'hold' on every stage's outputs until its next request, so a spurious discharge shows): 8019 samples; lowest after precharge/hold 1.080 V (r_f, slow_ZT_26fF; limit 0.972 V), highest after evaluate -0.014 V (z_f, slow_ZF_26fF; limit 0.108 V), lowest after evaluate (undershoot) -0.033 V, highest after precharge (overshoot) 1.126 V.

Timing margins, smallest over the corner's points: DUT precharge 1685 ps, R precharge 561 ps, S precharge 2403 ps.

Drive: DUT delay (LReq rising to its first output rail falling, that rail at the load; R's input is on it too) against sg13g2_buf_1 (A falling to X falling, 50 ps input ramp, same capacitor):

| load fF | 2 | 4 | 8 | 14 | 20 | 26 |
|---|---|---|---|---|---|---|
| ADLBL ps | 611 | 658 | 747 | 876 | 1003 | 1130 |
| sg13g2_buf_1 ps | 87 | 97 | 113 | 136 | 159 | 181 |

The curves do not cross inside 2..26 fF. Least-squares slopes: ADLBL 21.57 ps/fF, sg13g2_buf_1 3.88 ps/fF: the ADLBL's output drive is 0.18 of sg13g2_buf_1's.

## typ (mos_tt, 1.2 V, 25 C), neighbours: the hand-written schematic

| heavy rail | load fF | complete | cycle ns | rail checks failed | function fails | E0 DUT | E1 DUT | diff DUT | NED DUT (floor 0.00002) | NSD DUT | E0 DUT+nb | E1 DUT+nb | diff DUT+nb | NED DUT+nb (floor 0.00006) | NSD DUT+nb | repeat-change DUT | repeat-change DUT+nb | lag ps (0/1) | delay ps (0/1) | min margin ps (where) | LReq-fall to RAck-rise ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| - | 2 | yes | 2.968 | 0/729 | 0 | 138.97 | 137.45 | -1.518 | 0.0110 | 0.0055 | 324.96 | 323.41 | -1.548 | 0.0048 | 0.0024 | +0.000 | -0.002 | 287/283 | 300/300 | 345 (R z_t) | 662 |
| ZF | 4 | yes | 3.019 | 0/729 | 0 | 138.91 | 137.39 | -1.525 | 0.0113 | 0.0055 | 328.00 | 326.45 | -1.544 | 0.0049 | 0.0024 | +0.002 | +0.001 | 296/319 | 326/300 | 332 (R z_f) | 662 |
| ZF | 8 | yes | 3.122 | 0/729 | 0 | 138.78 | 137.23 | -1.550 | 0.0114 | 0.0056 | 334.08 | 332.53 | -1.546 | 0.0047 | 0.0023 | -0.000 | -0.000 | 314/390 | 378/300 | 306 (R z_f) | 666 |
| ZF | 14 | yes | 3.275 | 0/729 | 0 | 138.55 | 136.97 | -1.579 | 0.0117 | 0.0057 | 343.14 | 341.57 | -1.571 | 0.0047 | 0.0023 | +0.003 | +0.003 | 342/488 | 455/300 | 272 (R z_f) | 675 |
| ZF | 20 | yes | 3.423 | 0/729 | 0 | 138.31 | 136.71 | -1.601 | 0.0119 | 0.0058 | 352.02 | 350.24 | -1.778 | 0.0052 | 0.0025 | +0.001 | -0.001 | 369/581 | 530/301 | 242 (R z_f) | 686 |
| ZF | 26 | yes | 3.566 | 0/729 | 0 | 138.07 | 136.45 | -1.625 | 0.0119 | 0.0059 | 360.39 | 358.48 | -1.909 | 0.0054 | 0.0027 | +0.001 | -0.001 | 394/672 | 603/301 | 217 (R z_f) | 714 |
| ZT | 4 | yes | 3.019 | 0/729 | 0 | 138.90 | 137.39 | -1.517 | 0.0111 | 0.0055 | 328.00 | 326.45 | -1.552 | 0.0049 | 0.0024 | +0.004 | +0.005 | 323/292 | 300/327 | 331 (R z_t) | 664 |
| ZT | 8 | yes | 3.121 | 0/729 | 0 | 138.74 | 137.25 | -1.490 | 0.0109 | 0.0054 | 334.08 | 332.54 | -1.547 | 0.0047 | 0.0023 | +0.002 | +0.003 | 394/310 | 300/379 | 306 (R z_t) | 668 |
| ZT | 14 | yes | 3.273 | 0/729 | 0 | 138.47 | 137.01 | -1.456 | 0.0107 | 0.0053 | 343.11 | 341.60 | -1.509 | 0.0045 | 0.0022 | -0.003 | -0.008 | 492/338 | 300/455 | 272 (R z_t) | 678 |
| ZT | 20 | yes | 3.421 | 0/729 | 0 | 138.20 | 136.77 | -1.431 | 0.0105 | 0.0052 | 351.76 | 350.47 | -1.294 | 0.0039 | 0.0018 | +0.001 | +0.001 | 585/364 | 300/530 | 242 (R z_t) | 690 |
| ZT | 26 | yes | 3.563 | 0/729 | 0 | 137.92 | 136.52 | -1.399 | 0.0102 | 0.0051 | 360.00 | 358.84 | -1.162 | 0.0033 | 0.0016 | +0.002 | -0.002 | 676/390 | 300/604 | 217 (R z_t) | 719 |

Rail checks (one-sided, so over- and undershoot pass; 'hold' on every stage's outputs until its next request, so a spurious discharge shows): 8019 samples; lowest after precharge/hold 1.197 V (z_f, typ_ZF_26fF; limit 1.080 V), highest after evaluate -0.008 V (r_t, typ_ZF_26fF; limit 0.120 V), lowest after evaluate (undershoot) -0.063 V, highest after precharge (overshoot) 1.271 V.

Timing margins, smallest over the corner's points: DUT precharge 554 ps, R precharge 217 ps, S precharge 1147 ps.

## slow (mos_ss, 1.08 V, 125 C), neighbours: the hand-written schematic

| heavy rail | load fF | complete | cycle ns | rail checks failed | function fails | E0 DUT | E1 DUT | diff DUT | NED DUT (floor 0.00013) | NSD DUT | E0 DUT+nb | E1 DUT+nb | diff DUT+nb | NED DUT+nb (floor 0.00006) | NSD DUT+nb | repeat-change DUT | repeat-change DUT+nb | lag ps (0/1) | delay ps (0/1) | min margin ps (where) | LReq-fall to RAck-rise ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| - | 2 | yes | 4.936 | 0/729 | 0 | 111.02 | 109.78 | -1.247 | 0.0113 | 0.0056 | 259.46 | 258.20 | -1.259 | 0.0049 | 0.0024 | +0.001 | -0.000 | 487/480 | 503/502 | 502 (R z_t) | 1011 |
| ZF | 4 | yes | 5.022 | 0/729 | 0 | 110.97 | 109.70 | -1.263 | 0.0114 | 0.0057 | 261.88 | 260.61 | -1.273 | 0.0049 | 0.0024 | +0.001 | -0.000 | 504/540 | 547/502 | 486 (R z_f) | 1017 |
| ZF | 8 | yes | 5.195 | 0/729 | 0 | 110.83 | 109.53 | -1.298 | 0.0118 | 0.0059 | 266.63 | 265.31 | -1.320 | 0.0050 | 0.0025 | +0.001 | +0.000 | 539/659 | 633/502 | 455 (R z_f) | 1033 |
| ZF | 14 | yes | 5.450 | 0/729 | 0 | 110.58 | 109.23 | -1.356 | 0.0123 | 0.0062 | 273.52 | 272.09 | -1.427 | 0.0053 | 0.0026 | +0.001 | -0.000 | 590/824 | 760/502 | 419 (R z_f) | 1064 |
| ZF | 20 | yes | 5.696 | 0/729 | 0 | 110.33 | 108.93 | -1.403 | 0.0127 | 0.0064 | 280.24 | 278.71 | -1.526 | 0.0055 | 0.0027 | +0.001 | -0.002 | 639/980 | 885/502 | 390 (R z_f) | 1097 |
| ZF | 26 | yes | 5.933 | 0/729 | 0 | 110.09 | 108.66 | -1.435 | 0.0131 | 0.0065 | 286.87 | 285.25 | -1.620 | 0.0057 | 0.0028 | +0.001 | -0.002 | 685/1132 | 1007/502 | 365 (R z_f) | 1132 |
| ZT | 4 | yes | 5.021 | 0/729 | 0 | 110.95 | 109.72 | -1.232 | 0.0111 | 0.0056 | 261.86 | 260.62 | -1.243 | 0.0048 | 0.0024 | +0.001 | -0.000 | 547/497 | 502/546 | 484 (R z_t) | 1018 |
| ZT | 8 | yes | 5.193 | 0/729 | 0 | 110.76 | 109.57 | -1.196 | 0.0108 | 0.0054 | 266.56 | 265.37 | -1.193 | 0.0045 | 0.0022 | +0.001 | -0.000 | 666/531 | 502/633 | 454 (R z_t) | 1037 |
| ZT | 14 | yes | 5.447 | 0/729 | 0 | 110.45 | 109.32 | -1.134 | 0.0103 | 0.0052 | 273.34 | 272.25 | -1.082 | 0.0040 | 0.0020 | +0.001 | +0.002 | 832/582 | 502/760 | 418 (R z_t) | 1071 |
| ZT | 20 | yes | 5.692 | 0/729 | 0 | 110.14 | 109.06 | -1.081 | 0.0098 | 0.0049 | 279.95 | 278.97 | -0.973 | 0.0035 | 0.0017 | +0.000 | -0.002 | 988/631 | 502/885 | 389 (R z_t) | 1106 |
| ZT | 26 | yes | 5.928 | 0/729 | 0 | 109.86 | 108.82 | -1.043 | 0.0095 | 0.0048 | 286.48 | 285.61 | -0.874 | 0.0031 | 0.0015 | +0.000 | -0.001 | 1141/678 | 502/1008 | 365 (R z_t) | 1142 |

Rail checks (one-sided, so over- and undershoot pass; 'hold' on every stage's outputs until its next request, so a spurious discharge shows): 8019 samples; lowest after precharge/hold 1.078 V (z_f, slow_ZF_26fF; limit 0.972 V), highest after evaluate -0.008 V (r_t, slow_bal_2fF; limit 0.108 V), lowest after evaluate (undershoot) -0.053 V, highest after precharge (overshoot) 1.142 V.

Timing margins, smallest over the corner's points: DUT precharge 936 ps, R precharge 365 ps, S precharge 1916 ps.

## The neighbours' share

The same DUT between drawn (extracted) and hand-written neighbours: the difference is what the neighbours' own layout asymmetry adds to DUT+nb (and, through their timing, to the DUT).

| corner | heavy rail | load fF | diff DUT (extr./sch.) | diff DUT+nb (extr./sch.) | NED DUT+nb (extr./sch.) |
|---|---|---|---|---|---|
| slow | - | 2 | -1.226 / -1.247 | -3.342 / -1.259 | 0.0093 / 0.0049 |
| slow | ZF | 4 | -1.212 / -1.263 | -3.344 / -1.273 | 0.0092 / 0.0049 |
| slow | ZF | 8 | -1.219 / -1.298 | -3.382 / -1.320 | 0.0092 / 0.0050 |
| slow | ZF | 14 | -1.262 / -1.356 | -3.473 / -1.427 | 0.0093 / 0.0053 |
| slow | ZF | 20 | -1.317 / -1.403 | -3.592 / -1.526 | 0.0094 / 0.0055 |
| slow | ZF | 26 | -1.369 / -1.435 | -3.703 / -1.620 | 0.0096 / 0.0057 |
| slow | ZT | 4 | -1.234 / -1.232 | -3.339 / -1.243 | 0.0092 / 0.0048 |
| slow | ZT | 8 | -1.237 / -1.196 | -3.327 / -1.193 | 0.0090 / 0.0045 |
| slow | ZT | 14 | -1.195 / -1.134 | -3.257 / -1.082 | 0.0087 / 0.0040 |
| slow | ZT | 20 | -1.135 / -1.081 | -3.161 / -0.973 | 0.0083 / 0.0035 |
| slow | ZT | 26 | -1.092 / -1.043 | -3.089 / -0.874 | 0.0080 / 0.0031 |
| typ | - | 2 | -1.543 / -1.518 | -4.400 / -1.548 | 0.0097 / 0.0048 |
| typ | ZF | 4 | -1.512 / -1.525 | -4.411 / -1.544 | 0.0097 / 0.0049 |
| typ | ZF | 8 | -1.480 / -1.550 | -4.428 / -1.546 | 0.0096 / 0.0047 |
| typ | ZF | 14 | -1.489 / -1.579 | -4.496 / -1.571 | 0.0095 / 0.0047 |
| typ | ZF | 20 | -1.531 / -1.601 | -4.629 / -1.778 | 0.0096 / 0.0052 |
| typ | ZF | 26 | -1.587 / -1.625 | -4.796 / -1.909 | 0.0098 / 0.0054 |
| typ | ZT | 4 | -1.571 / -1.517 | -4.389 / -1.552 | 0.0096 / 0.0049 |
| typ | ZT | 8 | -1.595 / -1.490 | -4.357 / -1.547 | 0.0094 / 0.0047 |
| typ | ZT | 14 | -1.572 / -1.456 | -4.248 / -1.509 | 0.0090 / 0.0045 |
| typ | ZT | 20 | -1.522 / -1.431 | -4.082 / -1.294 | 0.0085 / 0.0039 |
| typ | ZT | 26 | -1.453 / -1.399 | -3.884 / -1.162 | 0.0080 / 0.0033 |

## Planted faults

Each a copy of the schematic with one fault (tests/cases/adlbl_*.cdl, each says what it changes): the completion's ZF input cut (all four gates: MN_ds1_F, MN_ds2_T, MP_ds1_F, MP_ds2_T), the pass transistor's gate cut, each cut gate a floating node with 0.2 fF to VSS and a 1 GOhm leak to the stated rail; the outputs ZT and ZF exchanged inside the cell. DUT only, neighbours intact, typ. 'model' compares the cycles with the Verilog model's chain on the same bits.

| fault | result |
|---|---|
| cut completion input ZF, floats high (leak to VDD) | DEADLOCK detected: DEADLOCK in cycle 0: rreq_rise did not happen within 5.0 ns after 0.996 ns; model disagreements: 1 (model completes, simulation deadlocks) |
| cut completion input ZF, floats low (leak to VSS) | DEADLOCK detected: DEADLOCK in cycle 0: rreq_fall did not happen within 5.0 ns after 1.923 ns; model disagreements: 1 (model completes, simulation deadlocks) |
| pass transistor gate cut, floats low (leak to VSS) | DEADLOCK detected: DEADLOCK in cycle 0: lreq_rise did not happen within 5.0 ns after 0.000 ns; model disagreements: 1 (model completes, simulation deadlocks) |
| pass transistor gate cut, floats high (leak to VDD) | no hang: 8 cycles completed, function failures 0, rail-check failures 0; model disagreements: 0 |
| outputs ZT and ZF exchanged | no hang: 8 cycles completed, function failures 8, rail-check failures 0; model disagreements: 16 (cycle 0 (bit 0): DUT output rail falling first: simulated T, model F) |

Plot: `adlbl-energy.png`.
