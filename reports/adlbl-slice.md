# ADLBL slice (abrail_adlbl_buf_1): layout, sign-off, sense-amplifier capacitances

Made by `make all` (build/results.json, build/views.json).

## Slice

- 52 sites (24.96 um) x 3.78 um, 45 gate slots, 13 diffusion breaks; placed by cpsat under the floorplan of slice_spec.toml, routed by the spine router (placement/spine_router.py) on Metal1 and Metal2, 59 Via1, 409.32 um of wire; 1 placement(s) tried.
- Width claim: the narrowest width whose placement routes, from the floorplanned placement minimum up; the placement model's minimum is proved by z3, each narrower width's placement by the router (reports/placement.md, z3 details). Narrower widths, from the route hint's record (abrail_adlbl_buf_1.route.json): 41 slots: no spine routing under 4 middle tracks at 41 slots (solver: INFEASIBLE); the spacing rules at columns [33, 35, 47, 48, 49, 50] together leave no room; 43 slots: no spine routing under 4 middle tracks at 43 slots (solver: INFEASIBLE); the spacing rules at columns [31, 32, 33, 34, 50, 51, 52, 53, 54] together leave no room.
- Sign-off: kit DRC 0 errors; LVS (netgen) match (abrail_adlbl_buf_1: netgen: Netlists match with 17 symmetries.; Final result: Circuits match uniquely.); XOR against the kit: unique; spec check pass; abutment array DRC 0.
- Why netgen: the kit's KLayout compare cannot tell the completion NOR's two pull-up stacks apart: with the input order swapped (the mirror image of one stack is the other) their internal nodes have the same neighbours, and KLayout pairs them by guess (nT with nF) and then reports the four PMOS as mismatched; Magic with netgen (the kit's setup) pairs them by the devices and matches uniquely.

## Extracted capacitance of the sense-amplifier outputs and output rails

Total capacitance of each net (to ground and to every other net), fF; the difference is the first net minus the second, in aF and in % of the larger. The study engine is klayout-pex (2.5D); Magic is shown beside it (it double-counts same-layer sidewall coupling, toolchain notes trap 9).

| engine | sT | sF | sT-sF aF | sT-sF % | ZT | ZF | ZT-ZF aF | ZT-ZF % |
|---|---|---|---|---|---|---|---|---|
| kpex | 5.762 | 5.801 | -39.7 | 0.68 | 3.178 | 3.266 | -88.1 | 2.70 |
| magic | 9.522 | 9.623 | -100.8 | 1.05 | 5.441 | 5.529 | -88.1 | 1.59 |

The cross-coupled pair sT/sF and the output pair ZT/ZF must cross the mirror line, so their routes cannot be exact mirror images; the router minimises the primitives they use without their image. Every other net is routed mirror-symmetric.

