# Placement: solver, z3 re-check, greedy, lower bound

Made by `make all` (build/placement.json). The solver is OR-Tools CP-SAT; z3 re-checks the saved model inputs and placement independently: (a) the placement satisfies every constraint of the grid model, (b) no slice one site narrower routes under the same track count (every narrower placement is illegal or was rejected by the router at a width where it tried them all; for a cell whose spec states a weaker width claim, (b) checks that claim instead: see the z3 details). The bound counts diffusion chains from Euler trails in each row's diffusion graph.

| slice | solver sites | greedy sites | bound sites | solver / bound | z3 (a) | z3 (b) | breaks solver / greedy | M1 tracks solver / greedy | M2 stubs solver / greedy | wirelength um solver / greedy | greedy DRC / LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| abrail_inv_1 | 3 | 3 | 3 | 1.00 | pass | n/a | 0 / 0 | 2 / 2 | 0 / 0 | 2.02 / 2.02 | 0 / match |
| abrail_buf_1 | 5 | 5 | 4 | 1.25 | pass | UNSAT | 2 / 2 | 2 / 2 | 0 / 0 | 4.86 / 4.86 | 0 / match |
| abrail_wddl_buf_1 | 8 | 9 | 7 | 1.14 | pass | UNSAT | 4 / 6 | 2 / 2 | 4 / 2 | 15.2 / 12.12 | 0 / match |
| abrail_adlbl_buf_1 | 57 | 54 | 32 | 1.78 | pass | UNSAT | 13 / 29 | 7 / n/a | 71 / n/a | 510.26 / n/a | does not route |

abrail_adlbl_buf_1: the greedy placement (no floorplan) does not route: abrail_adlbl_buf_1: no placement by greedy routes under 4 middle track(s) (1 placements tried, up to 5 slots over the minimum); last failure: abrail_adlbl_buf_1: no spine routing under 4 middle tracks at 47 slots (solver: INFEASIBLE); the spacing rules at columns [29, 34, 56, 57, 58, 59, 60, 61, 62, 63] together leave no room

z3 details: abrail_inv_1: no slot count fits in 2 sites; abrail_buf_1: 1 slots: UNSAT (0 router-rejected placements excluded); 2 slots: UNSAT (4 router-rejected placements excluded);; abrail_wddl_buf_1: 1 slots: UNSAT (0 router-rejected placements excluded); 2 slots: UNSAT (0 router-rejected placements excluded); 3 slots: UNSAT (0 router-rejected placements excluded); 4 slots: UNSAT (0 router-rejected placements excluded); 5 slots: UNSAT (4 router-rejected placements excluded);; abrail_adlbl_buf_1: placement model minimum 49 slots: proved by z3; router rejected widths []; drawn at 49 slots (first width that routes)

