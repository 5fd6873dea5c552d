# WDDL buffer pair (abrail_wddl_buf_1): protocol and energy balance

Written by `abrail.simulation.wddl_bench.run_study`; command: `make all` (2 parallel ngspice runs).

## Method

Extracted netlist (kpex) of the cell built from source, used as DUT and as both neighbours. Pipeline: behavioural driver (two PWL sources, spacer 00 in precharge, code word (AT, AF) = (d, not d) in evaluate, 50 ps edges) -> S -> DUT -> R; S's outputs and R's outputs carry 2 fF each, the DUT's output rails carry the swept load plus R's inputs. One rail at 2 fF, the other at 2, 4, 8, 14, 20, 26 fF, both ways round (2/2 run once). Separate supplies for DUT, S, R and driver; each supply's charge is integrated in the simulator. 32 random bits (seed 2004; all four transitions 0->0, 0->1, 1->0, 1->1 occur; 14 ones), every cycle counted. A cycle is one evaluate then one precharge (2 ns at typ, 2 ns at slow), so all its transitions come from its own bit. Energies in fJ per cycle; DUT+neighbours = DUT + S + R. NED = (Emax-Emin)/Emax, NSD = sigma/mean over all cycles of the point (NSD depends on the share of ones, so ZT-heavy and ZF-heavy differ in NSD but not in NED).

Protocol check at the DUT's inputs, the DUT's outputs and R's outputs, 20 ps before the end of each phase: after evaluate a code word (one rail > 90% VDD and the other < 10% VDD), after precharge both < 10% VDD. The DUT's sampled outputs are compared with the Verilog model (Icarus Verilog) on the same sequence (ZT = d, ZF = not d; spacer 00).

## typ (mos_tt, 1.2 V, 25 C)

| load_heavy_rail | heavy_fF | E0_fJ DUT | E1_fJ DUT | dE_fJ DUT | NED DUT | NSD DUT | E0_fJ DUT+neighbours | E1_fJ DUT+neighbours | dE_fJ DUT+neighbours | NED DUT+neighbours | NSD DUT+neighbours |
|---|---|---|---|---|---|---|---|---|---|---|---|
| - | 2 | 19.52 | 19.52 | +0.000 | 0.0004 | 0.0001 | 54.65 | 54.65 | -0.001 | 0.0002 | 0.0000 |
| ZF | 4 | 22.57 | 19.52 | -3.048 | 0.1351 | 0.0712 | 57.62 | 54.65 | -2.971 | 0.0517 | 0.0262 |
| ZF | 8 | 28.56 | 19.52 | -9.034 | 0.3164 | 0.1821 | 63.49 | 54.65 | -8.839 | 0.1394 | 0.0735 |
| ZF | 14 | 37.38 | 19.52 | -17.859 | 0.4777 | 0.2996 | 72.19 | 54.65 | -17.540 | 0.2431 | 0.1349 |
| ZF | 20 | 46.13 | 19.52 | -26.601 | 0.5767 | 0.3826 | 80.86 | 54.65 | -26.211 | 0.3243 | 0.1874 |
| ZF | 26 | 54.83 | 19.52 | -35.305 | 0.6439 | 0.4447 | 89.52 | 54.65 | -34.876 | 0.3896 | 0.2330 |
| ZT | 4 | 19.52 | 22.57 | +3.048 | 0.1353 | 0.0725 | 54.65 | 57.62 | +2.970 | 0.0516 | 0.0263 |
| ZT | 8 | 19.52 | 28.56 | +9.034 | 0.3166 | 0.1909 | 54.65 | 63.49 | +8.837 | 0.1392 | 0.0749 |
| ZT | 14 | 19.52 | 37.38 | +17.859 | 0.4779 | 0.3241 | 54.65 | 72.19 | +17.538 | 0.2430 | 0.1396 |
| ZT | 20 | 19.52 | 46.13 | +26.602 | 0.5769 | 0.4235 | 54.65 | 80.86 | +26.209 | 0.3242 | 0.1967 |
| ZT | 26 | 19.52 | 54.83 | +35.306 | 0.6440 | 0.5008 | 54.65 | 89.52 | +34.875 | 0.3896 | 0.2475 |

Protocol: 11 points, 352 cycles, 4224 rail samples, 0 failed; function mismatches against the Verilog model: 0. DUT outputs: lowest high 1.200 V (limit 1.080), highest low 0.000 V (limit 0.120); worst settling of a DUT output to 90 %/10 % after the driver edge: evaluate 363 ps, precharge 321 ps (phase 1000 ps).

## slow (mos_ss, 1.08 V, 125 C)

| load_heavy_rail | heavy_fF | E0_fJ DUT | E1_fJ DUT | dE_fJ DUT | NED DUT | NSD DUT | E0_fJ DUT+neighbours | E1_fJ DUT+neighbours | dE_fJ DUT+neighbours | NED DUT+neighbours | NSD DUT+neighbours |
|---|---|---|---|---|---|---|---|---|---|---|---|
| - | 2 | 15.52 | 15.52 | +0.000 | 0.0000 | 0.0000 | 43.72 | 43.72 | +0.000 | 0.0000 | 0.0000 |
| ZF | 4 | 17.99 | 15.52 | -2.468 | 0.1372 | 0.0724 | 46.12 | 43.72 | -2.405 | 0.0522 | 0.0265 |
| ZF | 8 | 22.83 | 15.52 | -7.308 | 0.3201 | 0.1847 | 50.86 | 43.72 | -7.147 | 0.1405 | 0.0743 |
| ZF | 14 | 29.97 | 15.52 | -14.449 | 0.4821 | 0.3031 | 57.90 | 43.72 | -14.185 | 0.2450 | 0.1361 |
| ZF | 20 | 37.04 | 15.52 | -21.525 | 0.5811 | 0.3865 | 64.91 | 43.72 | -21.194 | 0.3265 | 0.1890 |
| ZF | 26 | 44.09 | 15.52 | -28.570 | 0.6480 | 0.4487 | 71.92 | 43.72 | -28.198 | 0.3921 | 0.2348 |
| ZT | 4 | 15.52 | 17.99 | +2.468 | 0.1372 | 0.0737 | 43.72 | 46.12 | +2.405 | 0.0522 | 0.0267 |
| ZT | 8 | 15.52 | 22.83 | +7.308 | 0.3201 | 0.1937 | 43.72 | 50.86 | +7.147 | 0.1405 | 0.0757 |
| ZT | 14 | 15.52 | 29.97 | +14.449 | 0.4821 | 0.3282 | 43.72 | 57.90 | +14.185 | 0.2450 | 0.1410 |
| ZT | 20 | 15.52 | 37.04 | +21.525 | 0.5811 | 0.4282 | 43.72 | 64.91 | +21.194 | 0.3265 | 0.1984 |
| ZT | 26 | 15.52 | 44.09 | +28.570 | 0.6480 | 0.5059 | 43.72 | 71.92 | +28.198 | 0.3921 | 0.2496 |

Protocol: 11 points, 352 cycles, 4224 rail samples, 0 failed; function mismatches against the Verilog model: 0. DUT outputs: lowest high 1.080 V (limit 0.972), highest low 0.000 V (limit 0.108); worst settling of a DUT output to 90 %/10 % after the driver edge: evaluate 547 ps, precharge 493 ps (phase 1000 ps).

Plot: `wddl-energy.png` (NED and NSD against heavy/light load ratio).
