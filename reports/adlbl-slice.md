# ADLBL slice (abrail_adlbl_buf_1): layout, sign-off, sense-amplifier capacitances

Made by `make all` (build/results.json, build/views.json).

## Slice

- 57 sites (27.36 um) x 3.78 um, 49 gate slots, 13 diffusion breaks; placed by cpsat under the floorplan of slice_spec.toml, routed by the spine router (placement/spine_router.py) on Metal1 and Metal2, 71 Via1, 510.26 um of wire; 1 placement(s) tried.
- Width claim: the narrowest width whose placement routes, from the floorplanned placement minimum up; the placement model's minimum is proved by z3, each narrower width's placement by the router (reports/placement.md, z3 details). Narrower widths, from the route hint's record (abrail_adlbl_buf_1.route.json): none tried.
- Sign-off: kit DRC 0 errors; LVS (netgen) match (abrail_adlbl_buf_1: netgen: Netlists match with 10 symmetries.; Final result: Circuits match uniquely.); XOR against the kit: unique; spec check pass; abutment array DRC 0.
- Why netgen: the kit's KLayout compare gives no repeatable verdict on this cell: on the GDS built from source and the committed schematic (kit run_lvs.py, deep mode, 2026-12-18) it matched in 4 of 12 runs started together on two cores and in 1 of 6 runs one after another; the runs that do not match pair the completion's internal nodes dp_T and dp_F, which have the same neighbours (the two series PMOS stacks are mirror images with the input order swapped), with other layout nets and report the four PMOS of those stacks as mismatched. A verdict that changes between runs cannot gate. Magic with netgen (the kit's setup) gave a unique match in 12 of 12 runs started together, and CI repeats it so on every landing.

## Extracted capacitance of the sense-amplifier outputs and output rails

Total capacitance of each net (to ground and to every other net), fF; the difference is the first net minus the second, in aF and in % of the larger. The study engine is klayout-pex (2.5D); Magic is shown beside it (it double-counts same-layer sidewall coupling, toolchain notes trap 9).

| engine | sT | sF | sT-sF aF | sT-sF % | ZT | ZF | ZT-ZF aF | ZT-ZF % |
|---|---|---|---|---|---|---|---|---|
| kpex | 6.670 | 6.947 | -277.5 | 3.99 | 4.687 | 4.597 | +90.2 | 1.92 |
| magic | 10.724 | 11.316 | -591.5 | 5.23 | 7.584 | 7.466 | +117.7 | 1.55 |

The cross-coupled pair sT/sF and the output pair ZT/ZF must cross the mirror line, so their routes cannot be exact mirror images; the router minimises the primitives they use without their image. Every other net is routed mirror-symmetric.

