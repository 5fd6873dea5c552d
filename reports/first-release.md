# abrail: first release

Made by `make all`; every number below comes from that run's files in the build folder, named in each section.

## What is not met

The rows of abrail requirements and the goal figures of the specification still standing (src/abrail/report/not_met.toml, computed by abrail.report.not_met from the evidence of the last test run, build/test/evidence.json, and the figures this run measured, build/figures.json):

```
Not yet met: 23
- cell.wddl_buf_2: abrail_wddl_buf_2, WDDL pair at drive 2, counted (abrail requirements, Study; CI): not built
- cell.wddl_buf_4: abrail_wddl_buf_4, WDDL pair at drive 4, counted (abrail requirements, Study; CI): not built
- cell.adlbl_buf_2: abrail_adlbl_buf_2, directional-latch buffer at drive 2, counted (abrail requirements, Study; CI): not built
- cell.adlbl_buf_4: abrail_adlbl_buf_4, directional-latch buffer at drive 4, counted (abrail requirements, Study; CI): not built
- cell.sabl_buf_1: abrail_sabl_buf_1, SABL buffer at drive 1, counted (abrail requirements, Study; CI): not built
- cell.sabl_buf_2: abrail_sabl_buf_2, SABL buffer at drive 2, counted (abrail requirements, Study; CI): not built
- cell.sabl_buf_4: abrail_sabl_buf_4, SABL buffer at drive 4, counted (abrail requirements, Study; CI): not built
- corner.fast: fast corner (mos_ff, 1.32 V, -40 C): Liberty and checks (specification: every corner the kit's Liberty ships): not built
- block.corners: the block timed at every corner the spec lists, with parasitics; SDC and limits from the spec (specification: the block timed at every corner with its parasitics): not built
- views.liberty_kit_conventions: Liberty in the kit's conventions (driver-shaped input, pin capacitance, leakage with gate current); the ADLBL's views complete (specification: Liberty in the kit's conventions): not built
- check.liberty_edges: every Liberty table type re-simulated, each gate failing just past its limit on each side and kind; check-liberty for users (specification: every check shown failing just past its limit): not built
- study.mc_0.05: Monte Carlo on rail-capacitance ratios, variance 0.05, with device mismatch, per topology (abrail requirements, Releases): not built
- study.mc_0.08: Monte Carlo on rail-capacitance ratios, variance 0.08, with device mismatch, per topology (abrail requirements, Releases): not built
- study.mc_0.1: Monte Carlo on rail-capacitance ratios, variance 0.1, with device mismatch, per topology (abrail requirements, Releases): not built
- study.gf16_inverter: a 4-bit GF(2^4) inverter built from the winning slices (abrail requirements, Releases): not built
- study.correlation: correlation analysis on the GF(2^4) inverter's own simulated current traces (abrail requirements, Releases): not built
- study.one_bench: one dual-rail energy bench for every topology, with a small protocol adapter per topology (specification: one dual-rail bench, a protocol adapter per topology): not built
- figure.buf_1_width: abrail_buf_1 at the kit's width (sg13g2_buf_1: 4 sites) (specification: abrail_buf_1 at the kit's width): 5 sites drawn, the goal is at most 4
- figure.adlbl_ned_dut: extracted ADLBL, 2..26 fF both ways, typ and slow: NED(DUT) at every point (abrail requirements, Question; specification: the ADLBL's balance goals): adlbl.ned_dut_max = 0.003798, the goal is at most 0.002
- figure.adlbl_ned_fanout: extracted ADLBL, 2..26 fF both ways, typ and slow: NED(DUT+fanout) at every point (abrail requirements, Question; specification: the ADLBL's balance goals): not measured (adlbl.ned_dut_fanout_max)
- figure.adlbl_margin: every timing margin of the ADLBL chain at slow (ps), no race of tens of ps (specification: every timing margin of the chain at slow): not measured (adlbl.min_margin_slow_ps)
- figure.bench_floor: the energy bench's floor: NED of the mirror-averaged extracted netlist (specification: the energy bench's floor): not measured (adlbl.ned_floor)
- figure.drive_ratio: drive x of every topology: delay slope over 2..26 fF within 0.8-1.25x that of sg13g2_buf_x (abrail requirements, Study; specification: drive defined against sg13g2_buf_x): not built
```

## Slice numbers: spec and drawn

Frame (slice_spec.toml): row 3.78 um, site 0.48 um, Metal2 track 0.48 um, Metal1 rails 0.44 um, NWell from 1.75 um, PMOS pSD 1.8..3.6 um, ntap1/ptap1 in every slice. Drawn: measured on each GDS by `speccheck.measure_gds` (build/cells).

| slice | width sites spec / drawn | bit pitch M2 tracks spec / drawn | height um | VSS rail um | NWell bottom um | PMOS pSD um | ptap/ntap contacts | DRC | LVS | XOR vs kit | spec check |
|---|---|---|---|---|---|---|---|---|---|---|---|
| abrail_inv_1 | 3 / 3 | - / 3 | 3.78 | 0.44 | 1.75 | (1.8, 3.6) | 3/3 | 0 | match | unique | pass |
| abrail_buf_1 | 5 / 5 | - / 5 | 3.78 | 0.44 | 1.75 | (1.8, 3.6) | 5/5 | 0 | match | unique | pass |
| abrail_wddl_buf_1 | 8 / 8 | 8 / 8 | 3.78 | 0.44 | 1.75 | (1.8, 3.6) | 8/8 | 0 | match | unique | pass |
| abrail_adlbl_buf_1 | 52 / 52 | - / 52 | 3.78 | 0.44 | 1.75 | (1.8, 3.6) | 52/52 | 0 | match | unique | pass |

Abutment array with kit cells: kit DRC errors 0.

## Placement: solver, z3 re-check, greedy, bound

From build/placement.json (details: placement.md). z3 (a): the saved placement satisfies the model; (b): one site narrower is UNSAT under the same track count.

| slice | solver / greedy / bound sites | solver / bound | z3 (a) | z3 (b) | greedy DRC / LVS |
|---|---|---|---|---|---|
| abrail_adlbl_buf_1 | 52 / 57 / 33 | 1.58 | pass | UNSAT | does not route |
| abrail_buf_1 | 5 / 5 / 4 | 1.25 | pass | UNSAT | 0 / match |
| abrail_inv_1 | 3 / 3 / 3 | 1.00 | pass | n/a | 0 / match |
| abrail_wddl_buf_1 | 8 / 9 / 7 | 1.14 | pass | UNSAT | 0 / match |

## INV and BUF against the kit

From build/compare.json (both sides extracted the same way; details: inv-buf-vs-kit.md). Delays at a fan-out-of-4 load; energy per input cycle.

| corner | ours / kit | area um2 | tpHL ps | tpLH ps | energy fJ | input cap fF | leakage pW |
|---|---|---|---|---|---|---|---|
| slow | abrail_buf_1 / sg13g2_buf_1 | 9.072 / 7.2576 | 151.2 / 153.2 | 150.1 / 151.9 | 12.18 / 12.54 | 3.04 / 3.14 | 525.5 / 525.5 |
| slow | abrail_inv_1 / sg13g2_inv_1 | 5.4432 / 5.4432 | 99.54 / 99.32 | 109.1 / 108.9 | 5.061 / 5.056 | 3.883 / 3.881 | 301.9 / 301.9 |
| typ | abrail_buf_1 / sg13g2_buf_1 | 9.072 / 7.2576 | 109.1 / 110.5 | 108.4 / 109.5 | 14.77 / 15.16 | 3.202 / 3.303 | 95.95 / 95.95 |
| typ | abrail_inv_1 / sg13g2_inv_1 | 5.4432 / 5.4432 | 77.99 / 77.87 | 85.14 / 85 | 6.424 / 6.422 | 4.121 / 4.119 | 47.38 / 47.38 |

## Energy balance against output-rail mismatch

From build/wddl-energy.json (WDDL, abrail_wddl_buf_1.pex.spice) and build/adlbl_energy/adlbl-energy.json (ADLBL, abrail_adlbl_buf_1.pex.spice). One output rail 2 fF, the other 26 fF (ZT heavy), DUT supply; plot of every point: energy-compare.png.

| topology | corner | E(0) fJ | E(1) fJ | dE fJ | NED | NSD |
|---|---|---|---|---|---|---|
| WDDL | typ | 19.52 | 54.83 | +35.306 | 0.6440 | 0.5008 |
| WDDL | slow | 15.52 | 44.09 | +28.570 | 0.6480 | 0.5059 |
| ADLBL | slow | 114.35 | 114.63 | +0.284 | 0.0031 | 0.0012 |
| ADLBL | typ | 144.45 | 144.83 | +0.384 | 0.0034 | 0.0013 |

![NED against mismatch](energy-compare.png)

## ADLBL handshake

From build/adlbl_energy/adlbl-energy.json (abrail_adlbl_buf_1.pex.spice): every sweep point of the reactive chain (sender, DUT, receiver).

| corner | points | complete | deadlocks | cycles per point | function failures | rail-level failures | cycles disagreeing with the Verilog model |
|---|---|---|---|---|---|---|---|
| slow | 11 | 11 | 0 | 35..35 | 0 | 0 | 0 |
| typ | 11 | 11 | 0 | 35..35 | 0 | 0 | 0 |

## ADLBL slice: sense-amplifier outputs and output rails, extracted

From build/views.json (details and the slice: adlbl-slice.md). Total capacitance of each net, fF; difference first minus second, aF and % of the larger.

| slice | engine | sT | sF | sT-sF aF (%) | ZT | ZF | ZT-ZF aF (%) |
|---|---|---|---|---|---|---|---|
| abrail_adlbl_buf_1 | kpex | 5.762 | 5.801 | -39.7 (0.68) | 3.178 | 3.266 | -88.1 (2.70) |
| abrail_adlbl_buf_1 | magic | 9.522 | 9.623 | -100.8 (1.05) | 5.441 | 5.529 | -88.1 (1.59) |

## Planted faults

Each damage is planted in a copy (`abrail.verification.damage.run_generic` and, for the ADLBL's own faults in its layout, `abrail.verification.adlbl_faults.run_all`: the same functions tests/test_05_damage.py, test_06 and test_08 run in CI); a damage that goes uncaught fails the main job.

| damage | cell | check | caught | how |
|---|---|---|---|---|
| Metal1 space one grid step under M1.b | abrail_inv_1 | kit DRC | yes | Metal1 grown by 0.065 um at (0.91,2.205;1.07,2.27): space 0.175 um; M1.b errors: 1 |
| only contact of a node removed | abrail_inv_1 | kit LVS | yes | removed the only contact of the gate poly at (0.91,1.82;1.07,1.98); LVS mismatch |
| two pins swapped | abrail_inv_1 | kit LVS | yes | pin labels A and Y exchanged; LVS mismatch |
| NWell edge off the spec | abrail_inv_1 | spec check | yes | NWell grown by 0.05 um in y; NWell edges: NWell drawn as ['(-0.24,1.7;-0.24,4.22;1.68,4.22;1.68,1.7)'], spec ['(-0.24,1.75;1.68,4.17)'] |
| LEF pin moved off its layout shape | abrail_inv_1 | LEF-vs-GDS | yes | pin A moved by 2 sites; abrail_inv_1.A: LEF shape (1815,1795;2245,2005) is off the GDS Metal1 of net A by 0.0903 um2 |
| Metal1 space one grid step under M1.b | abrail_buf_1 | kit DRC | yes | Metal1 grown by 0.045 um at (1.525,1.325;1.575,1.37): space 0.175 um; M1.b errors: 1 |
| only contact of a node removed | abrail_buf_1 | kit LVS | yes | removed the only contact of the gate poly at (0.31,1.82;0.47,1.98); LVS mismatch |
| two pins swapped | abrail_buf_1 | kit LVS | yes | pin labels A and X exchanged; LVS mismatch |
| NWell edge off the spec | abrail_buf_1 | spec check | yes | NWell grown by 0.05 um in y; NWell edges: NWell drawn as ['(-0.24,1.7;-0.24,4.22;2.64,4.22;2.64,1.7)'], spec ['(-0.24,1.75;2.64,4.17)'] |
| LEF pin moved off its layout shape | abrail_buf_1 | LEF-vs-GDS | yes | pin A moved by 2 sites; abrail_buf_1.A: LEF shape (1055,1795;1485,2005) is off the GDS Metal1 of net A by 0.0903 um2 |
| Metal1 space one grid step under M1.b | abrail_wddl_buf_1 | kit DRC | yes | Metal1 grown by 0.015 um at (2.315,1.78;2.605,1.795): space 0.175 um; M1.b errors: 2 |
| only contact of a node removed | abrail_wddl_buf_1 | kit LVS | yes | removed the only contact of the gate poly at (0.22,1.82;0.38,1.98); LVS mismatch |
| two pins swapped | abrail_wddl_buf_1 | kit LVS | yes | pin labels AT and AF exchanged; LVS mismatch |
| NWell edge off the spec | abrail_wddl_buf_1 | spec check | yes | NWell grown by 0.05 um in y; NWell edges: NWell drawn as ['(-0.24,1.7;-0.24,4.22;4.08,4.22;4.08,1.7)'], spec ['(-0.24,1.75;4.08,4.17)'] |
| LEF pin moved off its layout shape | abrail_wddl_buf_1 | LEF-vs-GDS | yes | pin AT moved by 2 sites; abrail_wddl_buf_1.AT: LEF shape (1100,1795;1530,2005) is off the GDS Metal1 of net AT by 0.0903 um2 |
| Metal1 space one grid step under M1.b | abrail_adlbl_buf_1 | kit DRC | yes | Metal1 grown by 0.005 um at (10.64,2.4;10.645,2.61): space 0.175 um; M1.b errors: 1 |
| only contact of a node removed | abrail_adlbl_buf_1 | netgen LVS | yes | removed the only contact of the gate poly at (0.52,1.195;0.68,1.355); LVS mismatch |
| two pins swapped | abrail_adlbl_buf_1 | netgen LVS | yes | pin labels LReq and RAck exchanged; LVS mismatch |
| NWell edge off the spec | abrail_adlbl_buf_1 | spec check | yes | NWell grown by 0.05 um in y; NWell edges: NWell drawn as ['(-0.24,1.7;-0.24,4.22;25.2,4.22;25.2,1.7)'], spec ['(-0.24,1.75;25.2,4.17)'] |
| LEF pin moved off its layout shape | abrail_adlbl_buf_1 | LEF-vs-GDS | yes | pin AT moved by 2 sites; abrail_adlbl_buf_1.AT: LEF shape (1685,2810;1975,3020) is off the GDS Metal1 of net AT by 0.0609 um2 |
| Liberty delay halved | abrail_inv_1 | arc re-simulation | yes | A->Y cell_rise: Liberty 0.1289 ns vs simulated 0.2579 ns (-50%) |
| Liberty delay halved | abrail_buf_1 | arc re-simulation | yes | A->X cell_rise: Liberty 0.1339 ns vs simulated 0.2693 ns (-50%) |
| Liberty delay halved | abrail_wddl_buf_1 | arc re-simulation | yes | AT->ZT cell_rise: Liberty 0.1414 ns vs simulated 0.2845 ns (-50%) |
| Liberty delay halved | abrail_adlbl_buf_1 | arc re-simulation | yes | LReq->ZT cell_fall at 11 fF: Liberty 0.1728 ns vs simulated 0.3456 ns (-50%) |
| pass transistor's only contact removed | abrail_adlbl_buf_1 | netgen LVS | yes | MN_pass_C: removed 1 contact(s) of the gate poly at (12.48, 0.73): ['(12.4,1.605;12.56,1.765)']; LVS mismatch |
| pass transistor's only contact removed | abrail_adlbl_buf_1 | extracted handshake bench (deadlock detector) | yes | floating gate(s) ['int_17'] leak to VSS; deadlock: DEADLOCK in cycle 0: lreq_rise did not happen within 5.0 ns after 0.000 ns |
| ZT and ZF outputs exchanged | abrail_adlbl_buf_1 | netgen LVS | yes | pin labels ZT and ZF exchanged; LVS mismatch |
| ZT and ZF outputs exchanged | abrail_adlbl_buf_1 | extracted bench vs Verilog model | yes | 8 function failures, 16 disagreements with the model over 8 cycles |
| one completion-NOR input (ZF) cut | abrail_adlbl_buf_1 | netgen LVS | yes | MP_nor1_T: removed 1 contact(s) of the gate poly at (8.16, 3.05): ['(8.08,1.195;8.24,1.355)']; MP_nor2_F: removed 1 contact(s) of the gate poly at (16.26, 3.05): ['(16.18,2.015;16.34,2.175)']; MN_nor_T: removed 1 contact(s) of the gate poly at (7.62, 0.63): ['(7.54,1.195;7.7,1.355)']; LVS mismatch |
| one completion-NOR input (ZF) cut | abrail_adlbl_buf_1 | extracted handshake bench (deadlock detector) | yes | floating gate(s) ['int_17', 'int_20', 'int_25'] leak to VDD; deadlock: DEADLOCK in cycle 0: rreq_rise did not happen within 5.0 ns after 1.533 ns |
| cut NOR input ZF, floats high (leak to VDD) | abrail_adlbl_buf_1 schematic (adlbl_nor_cut_high.cdl) | handshake bench: deadlock detector, function, Verilog model | yes | deadlock detected: DEADLOCK in cycle 0: rreq_rise did not happen within 5.0 ns after 1.049 ns |
| cut NOR input ZF, floats low (leak to VSS) | abrail_adlbl_buf_1 schematic (adlbl_nor_cut_low.cdl) | handshake bench: deadlock detector, function, Verilog model | no (not visible to this check, as expected) | 8 cycles, function failures 0, model disagreements 0; the NOR becomes an inverter of the other rail and the chain keeps running with correct data; LVS of the layout sees the cut (the layout rows above) |
| pass transistor gate cut, floats low (leak to VSS) | abrail_adlbl_buf_1 schematic (adlbl_pass_cut_low.cdl) | handshake bench: deadlock detector, function, Verilog model | yes | deadlock detected: DEADLOCK in cycle 0: lreq_rise did not happen within 5.0 ns after 0.000 ns |
| pass transistor gate cut, floats high (leak to VDD) | abrail_adlbl_buf_1 schematic (adlbl_pass_cut_high.cdl) | handshake bench: deadlock detector, function, Verilog model | no (not visible to this check, as expected) | 8 cycles, function failures 0, model disagreements 0; the pass transistor stays on, which still discharges the second rail; LVS of the layout sees the cut |
| outputs ZT and ZF exchanged | abrail_adlbl_buf_1 schematic (adlbl_outputs_swapped.cdl) | handshake bench: deadlock detector, function, Verilog model | yes | 8 cycles, function failures 8, model disagreements 16 |

Stage times are printed by the main job and by CI, never written here (they differ from run to run).
