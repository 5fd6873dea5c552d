# abrail: first release

Made by `make all`; every number below comes from that run's files in the build folder, named in each section.

## What is not met

The rows of abrail requirements and the goal figures of the specification still standing (src/abrail/report/not_met.toml, computed by abrail.report.not_met from the evidence of the test suite that `make all` runs before the main job, build/test/evidence.json, and the figures the main job measured, build/figures.json):

```
Not yet met: 25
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
- check.liberty_command: check-liberty for users: the independent Liberty check as a command on any library (specification: every check shown failing just past its limit): not built
- acceptance.handshake_sabl: the SABL buffer completes its protocol without deadlock at typ and slow (abrail requirements, Acceptance): not built
- acceptance.energy_table_sabl: the SABL buffer's energy spread tabulated against mismatch (abrail requirements, Acceptance): not built
- deviation.completion_nor: the ADLBL's completion detector a NOR, as the requirements name it (abrail requirements, Study; Acceptance): deviation: the drawn ADLBL's completion is RReq = NOT C(ZT, ZF) with an LAck-gated hold-high (10 devices per slice). Why: the Acceptance paragraph asks that one completion input cut hangs the handshake; a static NOR whose cut input drifts low becomes an inverter of the other rail and the chain runs on with correct data, so a NOR cannot hang at every float level, while the C-element form hangs at both (the planted fault, floating high and low). Cost: while LAck is high and only one output rail has fallen, RReq floats low on its own capacitance for the rail lag (the bench's float check holds it under 10 % VDD in every stage)
- study.mc_0.05: Monte Carlo on rail-capacitance ratios, variance 0.05, with device mismatch, per topology (abrail requirements, Releases): not built
- study.mc_0.08: Monte Carlo on rail-capacitance ratios, variance 0.08, with device mismatch, per topology (abrail requirements, Releases): not built
- study.mc_0.1: Monte Carlo on rail-capacitance ratios, variance 0.1, with device mismatch, per topology (abrail requirements, Releases): not built
- study.gf16_inverter: a 4-bit GF(2^4) inverter built from the winning slices (abrail requirements, Releases): not built
- study.correlation: correlation analysis on the GF(2^4) inverter's own simulated current traces (abrail requirements, Releases): not built
- study.one_bench: one dual-rail energy bench for every topology, with a small protocol adapter per topology (specification: one dual-rail bench, a protocol adapter per topology): not built
- figure.buf_1_width: abrail_buf_1 at the kit's width (sg13g2_buf_1: 4 sites) (specification: abrail_buf_1 at the kit's width): 5 sites drawn, the goal is at most 4
- figure.adlbl_ned_dut: extracted ADLBL, 2..26 fF both ways, typ and slow: NED(DUT) at every point (abrail requirements, Question; specification: the ADLBL's balance goals): adlbl.ned_dut_max = 0.010809, the goal is at most 0.002
- figure.adlbl_ned_fanout: extracted ADLBL, 2..26 fF both ways, typ and slow: NED(DUT+fanout) at every point (abrail requirements, Question; specification: the ADLBL's balance goals): adlbl.ned_dut_fanout_max = 0.009835, the goal is at most 0.003
- figure.adlbl_de_equal_loads: extracted ADLBL: |dE| at 2/2 fF (fJ) (abrail requirements, Question; specification: the ADLBL's balance goals): adlbl.abs_de_2_2_fj = 1.54294, the goal is at most 0.15
- figure.drive_ratio: drive x of every topology: delay slope over 2..26 fF within 0.8-1.25x that of sg13g2_buf_x (abrail requirements, Study; specification: drive defined against sg13g2_buf_x): not built
```

## Slice numbers: spec and drawn

Frame (slice_spec.toml): row 3.78 um, site 0.48 um, Metal2 track 0.48 um, Metal1 rails 0.44 um, NWell from 1.75 um, PMOS pSD 1.8..3.6 um, ntap1/ptap1 in every slice. Drawn: measured on each GDS by `speccheck.measure_gds` (build/cells).

| slice | width sites spec / drawn | bit pitch M2 tracks spec / drawn | height um | VSS rail um | NWell bottom um | PMOS pSD um | ptap/ntap contacts | DRC | LVS | XOR vs kit | spec check |
|---|---|---|---|---|---|---|---|---|---|---|---|
| abrail_inv_1 | 3 / 3 | - / 3 | 3.78 | 0.44 | 1.75 | (1.8, 3.6) | 3/3 | 0 | match | unique | pass |
| abrail_buf_1 | 5 / 5 | - / 5 | 3.78 | 0.44 | 1.75 | (1.8, 3.6) | 5/5 | 0 | match | unique | pass |
| abrail_wddl_buf_1 | 8 / 8 | 8 / 8 | 3.78 | 0.44 | 1.75 | (1.8, 3.6) | 8/8 | 0 | match | unique | pass |
| abrail_adlbl_buf_1 | 57 / 57 | - / 57 | 3.78 | 0.44 | 1.75 | (1.8, 3.6) | 57/57 | 0 | match | unique | pass |

Abutment array with kit cells: kit DRC errors 0.

## Placement: solver, z3 re-check, greedy, bound

From build/placement.json (details: placement.md). z3 (a): the saved placement satisfies the model; (b): one site narrower is UNSAT under the same track count.

| slice | solver / greedy / bound sites | solver / bound | z3 (a) | z3 (b) | greedy DRC / LVS |
|---|---|---|---|---|---|
| abrail_adlbl_buf_1 | 57 / 54 / 32 | 1.78 | pass | UNSAT | does not route |
| abrail_buf_1 | 5 / 5 / 4 | 1.25 | pass | UNSAT | 0 / match |
| abrail_inv_1 | 3 / 3 / 3 | 1.00 | pass | n/a | 0 / match |
| abrail_wddl_buf_1 | 8 / 9 / 7 | 1.14 | pass | UNSAT | 0 / match |

## INV and BUF against the kit

From build/compare.json (both sides extracted the same way; details: inv-buf-vs-kit.md). Delays at a fan-out-of-4 load; energy per input cycle.

| corner | ours / kit | area um2 | tpHL ps | tpLH ps | energy fJ | input cap fF | leakage pW |
|---|---|---|---|---|---|---|---|
| slow | abrail_buf_1 / sg13g2_buf_1 | 9.072 / 7.2576 | 151 / 153 | 149.7 / 151.5 | 12.18 / 12.53 | 3.058 / 3.16 | 525.5 / 525.5 |
| slow | abrail_inv_1 / sg13g2_inv_1 | 5.4432 / 5.4432 | 99.73 / 99.51 | 109.2 / 109 | 5.139 / 5.134 | 3.907 / 3.905 | 301.9 / 301.9 |
| typ | abrail_buf_1 / sg13g2_buf_1 | 9.072 / 7.2576 | 109.1 / 110.5 | 108.4 / 109.5 | 15.05 / 15.45 | 3.202 / 3.304 | 95.95 / 95.95 |
| typ | abrail_inv_1 / sg13g2_inv_1 | 5.4432 / 5.4432 | 78.21 / 78.09 | 85.3 / 85.15 | 6.318 / 6.316 | 4.099 / 4.097 | 47.38 / 47.38 |

## Energy balance against output-rail mismatch

From build/wddl-energy.json (WDDL, abrail_wddl_buf_1.pex.spice) and build/adlbl_energy/adlbl-energy.json (ADLBL, abrail_adlbl_buf_1.pex.spice). One output rail 2 fF, the other 26 fF, each way round; the DUT's supply and DUT+neighbours (what a shared supply shows); the ADLBL between its own extracted neighbours and between hand-written ones. The ADLBL's floor (its extracted netlist with every capacitor averaged with its mirror image, 2/2 fF) stands beside each NED it bounds. The spread is reported and compared, never a pass mark; every point: energy-compare.png, adlbl-energy.md, wddl-energy.md.

| topology | neighbours | corner | heavy rail | supply | E(0) fJ | E(1) fJ | dE fJ | NED (floor) | NSD |
|---|---|---|---|---|---|---|---|---|---|
| WDDL | extracted | slow | ZF | DUT | 44.09 | 15.52 | -28.570 | 0.6480 | 0.4487 |
| WDDL | extracted | slow | ZF | DUT+neighbours | 71.92 | 43.72 | -28.198 | 0.3921 | 0.2348 |
| WDDL | extracted | slow | ZT | DUT | 15.52 | 44.09 | +28.570 | 0.6480 | 0.5059 |
| WDDL | extracted | slow | ZT | DUT+neighbours | 43.72 | 71.92 | +28.198 | 0.3921 | 0.2496 |
| WDDL | extracted | typ | ZF | DUT | 54.83 | 19.52 | -35.305 | 0.6439 | 0.4447 |
| WDDL | extracted | typ | ZF | DUT+neighbours | 89.52 | 54.65 | -34.876 | 0.3896 | 0.2330 |
| WDDL | extracted | typ | ZT | DUT | 19.52 | 54.83 | +35.306 | 0.6440 | 0.5008 |
| WDDL | extracted | typ | ZT | DUT+neighbours | 54.65 | 89.52 | +34.875 | 0.3896 | 0.2475 |
| ADLBL | extracted | slow | ZF | DUT | 128.84 | 127.47 | -1.369 | 0.0108 (0.00013) | 0.0053 |
| ADLBL | extracted | slow | ZF | DUT+neighbours | 391.93 | 388.22 | -3.703 | 0.0096 (0.00006) | 0.0047 |
| ADLBL | extracted | slow | ZT | DUT | 128.69 | 127.60 | -1.092 | 0.0087 (0.00013) | 0.0043 |
| ADLBL | extracted | slow | ZT | DUT+neighbours | 391.65 | 388.56 | -3.089 | 0.0080 (0.00006) | 0.0040 |
| ADLBL | extracted | typ | ZF | DUT | 162.65 | 161.07 | -1.587 | 0.0100 (0.00002) | 0.0049 |
| ADLBL | extracted | typ | ZF | DUT+neighbours | 491.32 | 486.52 | -4.796 | 0.0098 (0.00006) | 0.0049 |
| ADLBL | extracted | typ | ZT | DUT | 162.57 | 161.12 | -1.453 | 0.0091 (0.00002) | 0.0045 |
| ADLBL | extracted | typ | ZT | DUT+neighbours | 490.91 | 487.02 | -3.884 | 0.0080 (0.00006) | 0.0040 |
| ADLBL | schematic | slow | ZF | DUT | 110.09 | 108.66 | -1.435 | 0.0131 (0.00013) | 0.0065 |
| ADLBL | schematic | slow | ZF | DUT+neighbours | 286.87 | 285.25 | -1.620 | 0.0057 (0.00006) | 0.0028 |
| ADLBL | schematic | slow | ZT | DUT | 109.86 | 108.82 | -1.043 | 0.0095 (0.00013) | 0.0048 |
| ADLBL | schematic | slow | ZT | DUT+neighbours | 286.48 | 285.61 | -0.874 | 0.0031 (0.00006) | 0.0015 |
| ADLBL | schematic | typ | ZF | DUT | 138.07 | 136.45 | -1.625 | 0.0119 (0.00002) | 0.0059 |
| ADLBL | schematic | typ | ZF | DUT+neighbours | 360.39 | 358.48 | -1.909 | 0.0054 (0.00006) | 0.0027 |
| ADLBL | schematic | typ | ZT | DUT | 137.92 | 136.52 | -1.399 | 0.0102 (0.00002) | 0.0051 |
| ADLBL | schematic | typ | ZT | DUT+neighbours | 360.00 | 358.84 | -1.162 | 0.0033 (0.00006) | 0.0016 |

![NED against mismatch](energy-compare.png)

## ADLBL handshake

From build/adlbl_energy/adlbl-energy.json (abrail_adlbl_buf_1.pex.spice): every sweep point of the reactive chain (sender, DUT, receiver), with its neighbours extracted and hand-written. The smallest timing margin is over every stage of the chain and every point.

| neighbours | corner | points | complete | deadlocks | cycles per point | function failures | rail-level failures | cycles disagreeing with the Verilog model | smallest timing margin ps |
|---|---|---|---|---|---|---|---|---|---|
| extracted | slow | 11 | 11 | 0 | 35..35 | 0 | 0 | 0 | 561 |
| extracted | typ | 11 | 11 | 0 | 35..35 | 0 | 0 | 0 | 338 |
| schematic | slow | 11 | 11 | 0 | 35..35 | 0 | 0 | 0 | 365 |
| schematic | typ | 11 | 11 | 0 | 35..35 | 0 | 0 | 0 | 217 |

## ADLBL slice: sense-amplifier outputs and output rails, extracted

From build/views.json (details and the slice: adlbl-slice.md). Total capacitance of each net, fF; difference first minus second, aF and % of the larger.

| slice | engine | sT | sF | sT-sF aF (%) | ZT | ZF | ZT-ZF aF (%) |
|---|---|---|---|---|---|---|---|
| abrail_adlbl_buf_1 | kpex | 6.670 | 6.947 | -277.5 (3.99) | 4.687 | 4.597 | +90.2 (1.92) |
| abrail_adlbl_buf_1 | magic | 10.724 | 11.316 | -591.5 (5.23) | 7.584 | 7.466 | +117.7 (1.55) |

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
| Metal1 space one grid step under M1.b | abrail_adlbl_buf_1 | kit DRC | yes | Metal1 grown by 0.005 um at (24.33,1.17;24.335,1.38): space 0.175 um; M1.b errors: 1 |
| only contact of a node removed | abrail_adlbl_buf_1 | netgen LVS | yes | removed the only contact of the gate poly at (0.64,2.425;0.8,2.585); LVS mismatch |
| two pins swapped | abrail_adlbl_buf_1 | netgen LVS | yes | pin labels LReq and RAck exchanged; LVS mismatch |
| NWell edge off the spec | abrail_adlbl_buf_1 | spec check | yes | NWell grown by 0.05 um in y; NWell edges: NWell drawn as ['(-0.24,1.7;-0.24,4.22;27.6,4.22;27.6,1.7)'], spec ['(-0.24,1.75;27.6,4.17)'] |
| LEF pin moved off its layout shape | abrail_adlbl_buf_1 | LEF-vs-GDS | yes | pin AT moved by 2 sites; abrail_adlbl_buf_1.AT: LEF shape (1265,760;1555,970) is off the GDS Metal1 of net AT by 0.0609 um2 |
| Liberty delay halved | abrail_inv_1 | arc re-simulation | yes | A->Y cell_rise: Liberty 0.1289 ns vs simulated 0.258 ns (-50%) |
| Liberty delay halved | abrail_buf_1 | arc re-simulation | yes | A->X cell_rise: Liberty 0.1338 ns vs simulated 0.2691 ns (-50%) |
| Liberty delay halved | abrail_wddl_buf_1 | arc re-simulation | yes | AT->ZT cell_rise: Liberty 0.1413 ns vs simulated 0.2842 ns (-50%) |
| Liberty delay halved | abrail_adlbl_buf_1 | arc re-simulation | yes | LReq->ZT cell_fall at 11 fF: Liberty 0.2441 ns vs simulated 0.4886 ns (-50%) |
| pass transistor's only contact removed | abrail_adlbl_buf_1 | netgen LVS | yes | MN_pass_C: removed 1 contact(s) of the gate poly at (13.68, 0.73): ['(13.6,2.425;13.76,2.585)']; LVS mismatch |
| pass transistor's only contact removed | abrail_adlbl_buf_1 | extracted handshake bench (deadlock detector) | yes | floating gate(s) ['int_19'] leak to VSS; deadlock: DEADLOCK in cycle 0: lreq_rise did not happen within 5.0 ns after 0.000 ns |
| ZT and ZF outputs exchanged | abrail_adlbl_buf_1 | netgen LVS | yes | pin labels ZT and ZF exchanged; LVS mismatch |
| ZT and ZF outputs exchanged | abrail_adlbl_buf_1 | extracted bench vs Verilog model | yes | 8 function failures, 16 disagreements with the model over 8 cycles |
| one completion input (ZF) cut, floating high | abrail_adlbl_buf_1 | netgen LVS | yes | MN_ds1_F: removed 1 contact(s) of the gate poly at (20.16, 0.63): ['(20.08,2.015;20.24,2.175)']; MN_ds2_T: removed 1 contact(s) of the gate poly at (6.66, 0.63): ['(6.58,1.605;6.74,1.765)']; MP_ds1_F: removed 1 contact(s) of the gate poly at (19.08, 3.05): ['(19,1.605;19.16,1.765)']; MP_ds2_T: removed 1 contact(s) of the gate poly at (8.82, 3.05): ['(8.74,1.195;8.9,1.355)']; LVS mismatch |
| one completion input (ZF) cut, floating high | abrail_adlbl_buf_1 | extracted handshake bench (deadlock detector) | yes | floating gate(s) ['int_17', 'int_19', 'int_23', 'int_25'] leak to VDD; deadlock: DEADLOCK in cycle 0: rreq_rise did not happen within 5.0 ns after 1.742 ns |
| one completion input (ZF) cut, floating low | abrail_adlbl_buf_1 | netgen LVS | yes | MN_ds1_F: removed 1 contact(s) of the gate poly at (20.16, 0.63): ['(20.08,2.015;20.24,2.175)']; MN_ds2_T: removed 1 contact(s) of the gate poly at (6.66, 0.63): ['(6.58,1.605;6.74,1.765)']; MP_ds1_F: removed 1 contact(s) of the gate poly at (19.08, 3.05): ['(19,1.605;19.16,1.765)']; MP_ds2_T: removed 1 contact(s) of the gate poly at (8.82, 3.05): ['(8.74,1.195;8.9,1.355)']; LVS mismatch |
| one completion input (ZF) cut, floating low | abrail_adlbl_buf_1 | extracted handshake bench (deadlock detector) | yes | floating gate(s) ['int_17', 'int_19', 'int_23', 'int_25'] leak to VSS; deadlock: DEADLOCK in cycle 0: rreq_fall did not happen within 5.0 ns after 3.745 ns |
| cut completion input ZF, floats high (leak to VDD) | abrail_adlbl_buf_1 schematic (adlbl_completion_cut_high.cdl) | handshake bench: deadlock detector, function, Verilog model | yes | deadlock detected: DEADLOCK in cycle 0: rreq_rise did not happen within 5.0 ns after 0.996 ns |
| cut completion input ZF, floats low (leak to VSS) | abrail_adlbl_buf_1 schematic (adlbl_completion_cut_low.cdl) | handshake bench: deadlock detector, function, Verilog model | yes | deadlock detected: DEADLOCK in cycle 0: rreq_fall did not happen within 5.0 ns after 1.923 ns |
| pass transistor gate cut, floats low (leak to VSS) | abrail_adlbl_buf_1 schematic (adlbl_pass_cut_low.cdl) | handshake bench: deadlock detector, function, Verilog model | yes | deadlock detected: DEADLOCK in cycle 0: lreq_rise did not happen within 5.0 ns after 0.000 ns |
| pass transistor gate cut, floats high (leak to VDD) | abrail_adlbl_buf_1 schematic (adlbl_pass_cut_high.cdl) | handshake bench: deadlock detector, function, Verilog model | no (not visible to this check, as expected) | 8 cycles, function failures 0, model disagreements 0; the pass transistor stays on, which still discharges the second rail; LVS of the layout sees the cut |
| outputs ZT and ZF exchanged | abrail_adlbl_buf_1 schematic (adlbl_outputs_swapped.cdl) | handshake bench: deadlock detector, function, Verilog model | yes | 8 cycles, function failures 8, model disagreements 16 |

Stage times are printed by the main job and by CI, never written here (they differ from run to run).
