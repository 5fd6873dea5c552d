# Our INV and BUF against the kit's, after extraction

Made by `make all` (build/views.json). Every cell, ours and the kit's, is extracted with kpex 2.5D from its GDS and simulated in the same ngspice bench: input slew 0.0966 ns, delay at 50 %, slew 20-80 %, fanout load = copies of the same extracted cell's input on the output (their own supply). Energy: VDD energy over one input rise and fall, load 2fF. Input capacitance: charge into the input over a full swing / VDD, mean of rise and fall, load 2fF. Leakage: VDD x static VDD current per input state.

Not in this comparison (the spec names no kit cell of the same function): abrail_wddl_buf_1. Their views and the routed block are checked below.

## typ (1.2 V, 25.0 C)

| cell | area um2 | load | tpLH ps | tpHL ps | slew rise ps | slew fall ps |
|---|---|---|---|---|---|---|
| abrail_inv_1 | 5.4432 | 2fF | 48.04 | 46.44 | 33.13 | 27.74 |
| abrail_inv_1 | 5.4432 | 26fF | 124.3 | 110.2 | 112.3 | 84.05 |
| abrail_inv_1 | 5.4432 | fo4 | 85.3 | 78.21 | 95.48 | 72.26 |
| sg13g2_inv_1 | 5.4432 | 2fF | 48.07 | 46.47 | 33.11 | 27.72 |
| sg13g2_inv_1 | 5.4432 | 26fF | 124.3 | 110.2 | 112.3 | 84.04 |
| sg13g2_inv_1 | 5.4432 | fo4 | 85.15 | 78.09 | 95.63 | 72.41 |
| abrail_buf_1 | 9.072 | 2fF | 86.52 | 90.25 | 20.67 | 19.22 |
| abrail_buf_1 | 9.072 | 26fF | 155.2 | 147.8 | 114.1 | 87.35 |
| abrail_buf_1 | 9.072 | fo4 | 108.4 | 109.1 | 59.54 | 43.02 |
| sg13g2_buf_1 | 7.2576 | 2fF | 87.9 | 91.75 | 21.1 | 19.64 |
| sg13g2_buf_1 | 7.2576 | 26fF | 156.7 | 149.4 | 114.6 | 87.9 |
| sg13g2_buf_1 | 7.2576 | fo4 | 109.5 | 110.5 | 62.59 | 44.04 |

| cell | energy per cycle fJ | input cap fF | leakage pW (mean) |
|---|---|---|---|
| abrail_inv_1 | 6.318 | 4.099 | 47.38 |
| sg13g2_inv_1 | 6.316 | 4.097 | 47.38 |
| abrail_buf_1 | 15.05 | 3.202 | 95.95 |
| sg13g2_buf_1 | 15.45 | 3.304 | 95.95 |

## slow (1.08 V, 125.0 C)

| cell | area um2 | load | tpLH ps | tpHL ps | slew rise ps | slew fall ps |
|---|---|---|---|---|---|---|
| abrail_inv_1 | 5.4432 | 2fF | 64.8 | 62.26 | 38.02 | 32.66 |
| abrail_inv_1 | 5.4432 | 26fF | 173.2 | 155.8 | 173.3 | 138.0 |
| abrail_inv_1 | 5.4432 | fo4 | 109.2 | 99.73 | 135.2 | 104.2 |
| sg13g2_inv_1 | 5.4432 | 2fF | 64.83 | 62.28 | 37.97 | 32.62 |
| sg13g2_inv_1 | 5.4432 | 26fF | 173.3 | 155.8 | 173.3 | 137.9 |
| sg13g2_inv_1 | 5.4432 | fo4 | 109.0 | 99.51 | 135.3 | 104.5 |
| abrail_buf_1 | 9.072 | 2fF | 117.4 | 122.3 | 30.98 | 29.55 |
| abrail_buf_1 | 9.072 | 26fF | 224.9 | 216.8 | 176.9 | 144.3 |
| abrail_buf_1 | 9.072 | fo4 | 149.7 | 151.0 | 83.65 | 66.4 |
| sg13g2_buf_1 | 7.2576 | 2fF | 119.6 | 124.6 | 31.79 | 30.39 |
| sg13g2_buf_1 | 7.2576 | 26fF | 227.3 | 219.3 | 177.8 | 145.2 |
| sg13g2_buf_1 | 7.2576 | fo4 | 151.5 | 153.0 | 86.84 | 67.93 |

| cell | energy per cycle fJ | input cap fF | leakage pW (mean) |
|---|---|---|---|
| abrail_inv_1 | 5.139 | 3.907 | 301.9 |
| sg13g2_inv_1 | 5.134 | 3.905 | 301.9 |
| abrail_buf_1 | 12.18 | 3.058 | 525.5 |
| sg13g2_buf_1 | 12.53 | 3.16 | 525.5 |

## Ours against the kit (typ)

| ours vs kit | area | tpLH 2 fF | tpHL 2 fF | tpLH 26 fF | tpHL 26 fF | energy | input cap |
|---|---|---|---|---|---|---|---|
| abrail_inv_1 vs sg13g2_inv_1 | +0.0 % | -0.1 % | -0.1 % | +0.0 % | +0.0 % | +0.0 % | +0.0 % |
| abrail_buf_1 vs sg13g2_buf_1 | +25.0 % | -1.6 % | -1.6 % | -1.0 % | -1.1 % | -2.6 % | -3.1 % |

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
- Every entry type of every cell (delays, transitions, internal energy, input pin capacitances with their rise/fall values and ranges, leakage per state and the cell's; the handshake cell's four arcs, their senses and its LReq and RAck capacitances) compared with an independent simulation that shares no deck, setting or measurement with the characterizer, at the first, a middle and the last grid point, each within the spec's tolerance for its type ([liberty_check]): typ 150 entries, 0 out of tolerance, largest differences: delays 0.74 %, transitions 0.42 %, internal energy 0.22 %, pin capacitances 0.19 %, leakage 0.0 %; slow 150 entries, 0 out of tolerance, largest differences: delays 0.46 %, transitions 0.29 %, internal energy 0.41 %, pin capacitances 0.28 %, leakage 0.0 %.
- Every timing arc of every cell simulated by that independent bench between grid points against its table's interpolation (bilinear; linear in load for the handshake cell; limit 10 %): abrail_inv_1 Y<-A/typ 2.07 % (ok), abrail_buf_1 X<-A/typ 0.72 % (ok), abrail_wddl_buf_1 ZT<-AT/typ 0.72 % (ok), abrail_wddl_buf_1 ZF<-AF/typ 0.72 % (ok), abrail_adlbl_buf_1 ZT<-LReq/typ 0.08 % (ok), abrail_adlbl_buf_1 ZF<-LReq/typ 0.09 % (ok), abrail_inv_1 Y<-A/slow 1.03 % (ok), abrail_buf_1 X<-A/slow 0.56 % (ok), abrail_wddl_buf_1 ZT<-AT/slow 0.52 % (ok), abrail_wddl_buf_1 ZF<-AF/slow 0.52 % (ok), abrail_adlbl_buf_1 ZT<-LReq/slow 0.05 % (ok), abrail_adlbl_buf_1 ZF<-LReq/slow 0.02 % (ok).
- LEF regenerated equals lef/abrail.lef: **True**; LEF vs GDS problems: 0; pins without a Via1 site: 0.
- Extracted netlist vs Verilog model (Icarus), same vectors: abrail_inv_1/typ agree (5 vectors), abrail_inv_1/slow agree (5 vectors), abrail_buf_1/typ agree (5 vectors), abrail_buf_1/slow agree (5 vectors), abrail_wddl_buf_1/typ agree (17 vectors), abrail_wddl_buf_1/slow agree (17 vectors).

## Routed block (OpenROAD-flow-scripts, ihp-sg13g2)

Instances of our cells in the final netlist: {'abrail_inv_1': 8, 'abrail_buf_1': 8, 'abrail_wddl_buf_1': 8, 'abrail_adlbl_buf_1': 8} (expected {'abrail_inv_1': 8, 'abrail_buf_1': 8, 'abrail_wddl_buf_1': 8, 'abrail_adlbl_buf_1': 8}); in the final GDS: {'abrail_inv_1': 8, 'abrail_buf_1': 8, 'abrail_wddl_buf_1': 8, 'abrail_adlbl_buf_1': 8}. OpenSTA read abrail_typ_1p20V_25C.lib, abrail_slow_1p08V_125C.lib; worst slack 1.331 ns. Kit DRC (--no_density) on the merged final GDS: **0** errors. LVS (netgen) against the block's CDL with our hand-written CDL: **match**.
