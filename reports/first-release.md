# abrail: first release

Made by `make all`; every number below comes from that run's files in the build folder, named in each section.

Not in this release (open work, stated rather than left out):

- the ADLBL slice (layout, DRC/LVS, extraction, sense-amplifier output capacitances, extracted handshake and energy bench, LEF, the Liberty cell in the committed libraries, block): issue 4; its placement is proved (placement-only row), its bench, energy and fault rows here are schematic level
- the ADLBL planted faults in the layout, extracted and LVS'd: issue 7; the pass-gate cut, ZT/ZF exchange and NOR-input cut run on the schematic (tests/test_10_adlbl_bench.py, the table below)
- drives 2 and 4, SABL, Monte Carlo, GF(2^4) inverter and correlation analysis

## Slice numbers: spec and drawn

Frame (slice_spec.toml): row 3.78 um, site 0.48 um, Metal2 track 0.48 um, Metal1 rails 0.44 um, NWell from 1.75 um, PMOS pSD 1.8..3.6 um, ntap1/ptap1 in every slice. Drawn: measured on each GDS by `speccheck.measure_gds` (build/cells).

| slice | width sites spec / drawn | bit pitch M2 tracks spec / drawn | height um | VSS rail um | NWell bottom um | PMOS pSD um | ptap/ntap contacts | DRC | LVS | XOR vs kit | spec check |
|---|---|---|---|---|---|---|---|---|---|---|---|
| abrail_inv_1 | 3 / 3 | - / 3 | 3.78 | 0.44 | 1.75 | (1.8, 3.6) | 3/3 | 0 | match | unique | pass |
| abrail_buf_1 | 5 / 5 | - / 5 | 3.78 | 0.44 | 1.75 | (1.8, 3.6) | 5/5 | 0 | match | unique | pass |
| abrail_wddl_buf_1 | 8 / 8 | 8 / 8 | 3.78 | 0.44 | 1.75 | (1.8, 3.6) | 8/8 | 0 | match | unique | pass |

Abutment array with kit cells: kit DRC errors 0.

## Placement: solver, z3 re-check, greedy, bound

From build/placement.json (details: placement.md). z3 (a): the saved placement satisfies the model; (b): one site narrower is UNSAT under the same track count.

| slice | solver / greedy / bound sites | solver / bound | z3 (a) | z3 (b) | z3 s | greedy DRC / LVS |
|---|---|---|---|---|---|---|
| abrail_adlbl_buf_1 (placement only) | 34 / 57 / 33 | 1.03 | pass | UNSAT | 265.757 | not routed |
| abrail_buf_1 | 5 / 5 / 4 | 1.25 | pass | UNSAT | 0.035 | 0 / match |
| abrail_inv_1 | 3 / 3 / 3 | 1.00 | pass | n/a | 0.018 | 0 / match |
| abrail_wddl_buf_1 | 8 / 9 / 7 | 1.14 | pass | UNSAT | 0.173 | 0 / match |

## INV and BUF against the kit

From build/compare.json (both sides extracted the same way; details: inv-buf-vs-kit.md). Delays at a fan-out-of-4 load; energy per input cycle.

| corner | ours / kit | area um2 | tpHL ps | tpLH ps | energy fJ | input cap fF | leakage pW |
|---|---|---|---|---|---|---|---|
| slow | abrail_buf_1 / sg13g2_buf_1 | 9.072 / 7.2576 | 151.2 / 153.2 | 150.1 / 151.9 | 12.18 / 12.54 | 3.04 / 3.14 | 525.5 / 525.5 |
| slow | abrail_inv_1 / sg13g2_inv_1 | 5.4432 / 5.4432 | 99.54 / 99.32 | 109.1 / 108.9 | 5.061 / 5.056 | 3.883 / 3.881 | 301.9 / 301.9 |
| typ | abrail_buf_1 / sg13g2_buf_1 | 9.072 / 7.2576 | 109.1 / 110.5 | 108.4 / 109.5 | 14.77 / 15.16 | 3.202 / 3.303 | 95.95 / 95.95 |
| typ | abrail_inv_1 / sg13g2_inv_1 | 5.4432 / 5.4432 | 77.99 / 77.87 | 85.14 / 85 | 6.424 / 6.422 | 4.121 / 4.119 | 47.38 / 47.38 |

## Energy balance against output-rail mismatch

From build/wddl-energy.json (WDDL, abrail_wddl_buf_1.pex.spice) and build/adlbl_energy/adlbl-energy.json (ADLBL, abrail_adlbl_buf_1.cdl). One output rail 2 fF, the other 26 fF (ZT heavy), DUT supply; plot of every point: energy-compare.png.

| topology | corner | E(0) fJ | E(1) fJ | dE fJ | NED | NSD |
|---|---|---|---|---|---|---|
| WDDL | typ | 19.52 | 54.83 | +35.306 | 0.6440 | 0.5008 |
| WDDL | slow | 15.52 | 44.09 | +28.570 | 0.6480 | 0.5059 |
| ADLBL | slow | 65.33 | 65.26 | -0.071 | 0.0013 | 0.0005 |
| ADLBL | typ | 82.76 | 82.60 | -0.160 | 0.0022 | 0.0010 |

![NED against mismatch](energy-compare.png)

## ADLBL handshake

From build/adlbl_energy/adlbl-energy.json (abrail_adlbl_buf_1.cdl): every sweep point of the reactive chain (sender, DUT, receiver).

| corner | points | complete | deadlocks | cycles per point | function failures | rail-level failures | cycles disagreeing with the Verilog model |
|---|---|---|---|---|---|---|---|
| slow | 11 | 11 | 0 | 35..35 | 0 | 0 | 0 |
| typ | 11 | 11 | 0 | 35..35 | 0 | 0 | 0 |

## Planted faults

Each damage is planted in a copy (`abrail.verification.damage.run_generic`, the same functions tests/test_05_damage.py, test_06 and test_08 run in CI); a damage that goes uncaught fails the main job.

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
| Liberty delay halved | abrail_inv_1 | arc re-simulation | yes | A->Y cell_rise: Liberty 0.1289 ns vs simulated 0.2579 ns (-50%) |
| Liberty delay halved | abrail_buf_1 | arc re-simulation | yes | A->X cell_rise: Liberty 0.1339 ns vs simulated 0.2693 ns (-50%) |
| Liberty delay halved | abrail_wddl_buf_1 | arc re-simulation | yes | AT->ZT cell_rise: Liberty 0.1414 ns vs simulated 0.2845 ns (-50%) |
| cut NOR input ZF, floats high (leak to VDD) | abrail_adlbl_buf_1 schematic (adlbl_nor_cut_high.cdl) | handshake bench: deadlock detector, function, Verilog model | yes | deadlock detected: DEADLOCK in cycle 0: rreq_rise did not happen within 5.0 ns after 1.049 ns |
| cut NOR input ZF, floats low (leak to VSS) | abrail_adlbl_buf_1 schematic (adlbl_nor_cut_low.cdl) | handshake bench: deadlock detector, function, Verilog model | no (not visible to this check, as expected) | 8 cycles, function failures 0, model disagreements 0; the NOR becomes an inverter of the other rail and the chain keeps running with correct data (hazard 7); only LVS of a layout can see the cut (the ADLBL layout is not drawn yet) |
| pass transistor gate cut, floats low (leak to VSS) | abrail_adlbl_buf_1 schematic (adlbl_pass_cut_low.cdl) | handshake bench: deadlock detector, function, Verilog model | yes | deadlock detected: DEADLOCK in cycle 0: lreq_rise did not happen within 5.0 ns after 0.000 ns |
| pass transistor gate cut, floats high (leak to VDD) | abrail_adlbl_buf_1 schematic (adlbl_pass_cut_high.cdl) | handshake bench: deadlock detector, function, Verilog model | no (not visible to this check, as expected) | 8 cycles, function failures 0, model disagreements 0; the pass transistor stays on, which still discharges the second rail; LVS of the layout sees the cut |
| outputs ZT and ZF exchanged | abrail_adlbl_buf_1 schematic (adlbl_outputs_swapped.cdl) | handshake bench: deadlock detector, function, Verilog model | yes | 8 cycles, function failures 8, model disagreements 16 |

## Main-job stage times

Wall seconds of each stage of `make all` in this run.

| stage | seconds |
|---|---|
| cells: build, DRC, LVS, XOR, spec, abutment | 39 |
| views: extraction, functional, Liberty, LEF, block | 154 |
| placement study: z3, greedy, bound | 314 |
| WDDL bench and energy sweep | 42 |
| ADLBL handshake bench and energy sweep | 316 |
| planted faults | 27 |
| total | 891 |

CI (`.ci/run`: install, then `make test`) prints its own stage table at the end of its log.
