# Our INV and BUF against the kit's, after extraction

Made by `make all` (build/views.json). Every cell, ours and the kit's, is extracted with kpex 2.5D from its GDS and simulated in the same ngspice bench: input slew 0.0966 ns, delay at 50 %, slew 20-80 %, fanout load = copies of the same extracted cell's input on the output (their own supply). Energy: VDD energy over one input rise and fall, load 2fF. Input capacitance: charge into the input over a full swing / VDD, mean of rise and fall, load 2fF. Leakage: VDD x static VDD current per input state.

Not in this comparison (the spec names no kit cell of the same function): abrail_wddl_buf_1. Their views and the routed block are checked below.

## typ (1.2 V, 25.0 C)

| cell | area um2 | load | tpLH ps | tpHL ps | slew rise ps | slew fall ps |
|---|---|---|---|---|---|---|
| abrail_inv_1 | 5.4432 | 2fF | 47.55 | 45.83 | 35.14 | 30.16 |
| abrail_inv_1 | 5.4432 | 26fF | 123.9 | 109.9 | 112.7 | 84.58 |
| abrail_inv_1 | 5.4432 | fo4 | 85.14 | 77.99 | 96.49 | 71.88 |
| sg13g2_inv_1 | 5.4432 | 2fF | 47.58 | 45.86 | 35.12 | 30.14 |
| sg13g2_inv_1 | 5.4432 | 26fF | 124.0 | 109.9 | 112.7 | 84.56 |
| sg13g2_inv_1 | 5.4432 | fo4 | 85.0 | 77.87 | 96.65 | 72.07 |
| abrail_buf_1 | 9.072 | 2fF | 86.24 | 89.99 | 22.47 | 20.91 |
| abrail_buf_1 | 9.072 | 26fF | 154.8 | 147.5 | 114.4 | 87.71 |
| abrail_buf_1 | 9.072 | fo4 | 108.4 | 109.1 | 59.97 | 44.58 |
| sg13g2_buf_1 | 7.2576 | 2fF | 87.66 | 91.51 | 22.68 | 21.05 |
| sg13g2_buf_1 | 7.2576 | 26fF | 156.4 | 149.2 | 114.7 | 88.26 |
| sg13g2_buf_1 | 7.2576 | fo4 | 109.5 | 110.5 | 62.6 | 45.62 |

| cell | energy per cycle fJ | input cap fF | leakage pW (mean) |
|---|---|---|---|
| abrail_inv_1 | 6.424 | 4.121 | 47.38 |
| sg13g2_inv_1 | 6.422 | 4.119 | 47.38 |
| abrail_buf_1 | 14.77 | 3.202 | 95.95 |
| sg13g2_buf_1 | 15.16 | 3.303 | 95.95 |

## slow (1.08 V, 125.0 C)

| cell | area um2 | load | tpLH ps | tpHL ps | slew rise ps | slew fall ps |
|---|---|---|---|---|---|---|
| abrail_inv_1 | 5.4432 | 2fF | 64.43 | 61.64 | 39.29 | 34.15 |
| abrail_inv_1 | 5.4432 | 26fF | 172.8 | 155.3 | 173.5 | 138.2 |
| abrail_inv_1 | 5.4432 | fo4 | 109.1 | 99.54 | 135.9 | 103.4 |
| sg13g2_inv_1 | 5.4432 | 2fF | 64.46 | 61.66 | 39.23 | 34.11 |
| sg13g2_inv_1 | 5.4432 | 26fF | 172.9 | 155.4 | 173.5 | 138.2 |
| sg13g2_inv_1 | 5.4432 | fo4 | 108.9 | 99.32 | 136.1 | 103.7 |
| abrail_buf_1 | 9.072 | 2fF | 118.0 | 122.5 | 32.34 | 30.93 |
| abrail_buf_1 | 9.072 | 26fF | 224.9 | 216.7 | 177.0 | 144.3 |
| abrail_buf_1 | 9.072 | fo4 | 150.1 | 151.2 | 84.05 | 67.17 |
| sg13g2_buf_1 | 7.2576 | 2fF | 120.2 | 124.8 | 33.26 | 31.81 |
| sg13g2_buf_1 | 7.2576 | 26fF | 227.4 | 219.3 | 177.9 | 145.3 |
| sg13g2_buf_1 | 7.2576 | fo4 | 151.9 | 153.2 | 86.88 | 68.64 |

| cell | energy per cycle fJ | input cap fF | leakage pW (mean) |
|---|---|---|---|
| abrail_inv_1 | 5.061 | 3.883 | 301.9 |
| sg13g2_inv_1 | 5.056 | 3.881 | 301.9 |
| abrail_buf_1 | 12.18 | 3.04 | 525.5 |
| sg13g2_buf_1 | 12.54 | 3.14 | 525.5 |

## Ours against the kit (typ)

| ours vs kit | area | tpLH 2 fF | tpHL 2 fF | tpLH 26 fF | tpHL 26 fF | energy | input cap |
|---|---|---|---|---|---|---|---|
| abrail_inv_1 vs sg13g2_inv_1 | +0.0 % | -0.1 % | -0.1 % | -0.1 % | +0.0 % | +0.0 % | +0.0 % |
| abrail_buf_1 vs sg13g2_buf_1 | +25.0 % | -1.6 % | -1.7 % | -1.0 % | -1.1 % | -2.6 % | -3.1 % |

What costs the difference where it exceeds 5 %: abrail_inv_1 uses the kit's device widths and is within a few tenths of a percent. abrail_buf_1 is one site wider than sg13g2_buf_1 (the second gate contact and a Via1 site for the block router on pin A do not fit two middle tracks in four sites); its devices have the kit's widths, so any delay or energy difference beyond that comes from the drawing (diffusion sharing, wiring capacitance) and the table above gives it.

## Extraction engines: output-net capacitance (fF)

| cell | output | Magic total | Magic coupling | klayout-pex total | klayout-pex coupling |
|---|---|---|---|---|---|
| abrail_inv_1 | Y | 0.4137 | 0.0504 | 0.3123 | 0.0454 |
| sg13g2_inv_1 | Y | 0.4652 | 0.0724 | 0.3324 | 0.0575 |
| abrail_buf_1 | X | 0.4359 | 0.0948 | 0.3148 | 0.0683 |
| sg13g2_buf_1 | X | 0.5317 | 0.2455 | 0.3632 | 0.1503 |
| abrail_wddl_buf_1 | ZT | 0.7492 | 0.4524 | 0.473 | 0.2727 |
| abrail_wddl_buf_1 | ZF | 0.7492 | 0.4524 | 0.473 | 0.2727 |
| abrail_adlbl_buf_1 | ZT | 7.5837 | 6.5544 | 4.6872 | 3.7574 |
| abrail_adlbl_buf_1 | ZF | 7.466 | 6.4401 | 4.597 | 3.6793 |
| abrail_adlbl_buf_1 | LAck | 15.8835 | 13.0997 | 9.9702 | 7.4751 |
| abrail_adlbl_buf_1 | RReq | 10.5817 | 9.0449 | 6.7677 | 5.3789 |

The study simulates the klayout-pex 2.5D netlists: Magic 8.3.629 double-counts same-layer sidewall coupling (toolchain note, trap 9), which shows above as Magic's larger totals on every output, ours and the kit's alike.

## Views and checks

- Liberty regenerated from source equals lib/*.lib byte for byte: **True**.
- Every timing arc of every cell re-simulated between grid points against its table's bilinear interpolation (limit 10 %): abrail_inv_1 A->Y/typ 2.0 % (ok), abrail_inv_1 A->Y/slow 1.03 % (ok), abrail_buf_1 A->X/typ 0.74 % (ok), abrail_buf_1 A->X/slow 0.6 % (ok), abrail_wddl_buf_1 AT->ZT/typ 0.74 % (ok), abrail_wddl_buf_1 AT->ZT/slow 0.54 % (ok), abrail_wddl_buf_1 AF->ZF/typ 0.74 % (ok), abrail_wddl_buf_1 AF->ZF/slow 0.54 % (ok), abrail_adlbl_buf_1 LReq->ZT (handshake, 11 fF)/typ 0.04 % (ok), abrail_adlbl_buf_1 LReq->ZT (handshake, 11 fF)/slow 0.03 % (ok).
- LEF regenerated equals lef/abrail.lef: **True**; LEF vs GDS problems: 0; pins without a Via1 site: 0.
- Extracted netlist vs Verilog model (Icarus), same vectors: abrail_inv_1/typ agree (5 vectors), abrail_inv_1/slow agree (5 vectors), abrail_buf_1/typ agree (5 vectors), abrail_buf_1/slow agree (5 vectors), abrail_wddl_buf_1/typ agree (17 vectors), abrail_wddl_buf_1/slow agree (17 vectors).

## Routed block (OpenROAD-flow-scripts, ihp-sg13g2)

Instances of our cells in the final netlist: {'abrail_inv_1': 8, 'abrail_buf_1': 8, 'abrail_wddl_buf_1': 8, 'abrail_adlbl_buf_1': 8} (expected {'abrail_inv_1': 8, 'abrail_buf_1': 8, 'abrail_wddl_buf_1': 8, 'abrail_adlbl_buf_1': 8}); in the final GDS: {'abrail_inv_1': 8, 'abrail_buf_1': 8, 'abrail_wddl_buf_1': 8, 'abrail_adlbl_buf_1': 8}. OpenSTA read abrail_typ_1p20V_25C.lib, abrail_slow_1p08V_125C.lib; worst slack 1.3286 ns. Kit DRC (--no_density) on the merged final GDS: **0** errors. LVS (netgen) against the block's CDL with our hand-written CDL: **match**.
