# Placement: solver, z3 re-check, greedy, lower bound

Made by `make all` (build/placement.json). The solver is OR-Tools CP-SAT; z3 re-checks the saved model inputs and placement independently: (a) the placement satisfies every constraint of the grid model, (b) no slice one site narrower routes under the same track count (every narrower placement is illegal or was rejected by the router at a width where it tried them all). The bound counts diffusion chains from Euler trails in each row's diffusion graph.

| slice | solver sites | greedy sites | bound sites | solver / bound | z3 (a) | z3 (b) | z3 s | breaks solver / greedy | M1 tracks solver / greedy | M2 stubs solver / greedy | wirelength um solver / greedy | place+route s solver / greedy | greedy DRC / LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| abrail_inv_1 | 3 | 3 | 3 | 1.00 | pass | n/a | 0.018 | 0 / 0 | 2 / 2 | 0 / 0 | 2.02 / 2.02 | 0.041 / 0.025 | 0 / match |
| abrail_buf_1 | 5 | 5 | 4 | 1.25 | pass | UNSAT | 0.035 | 2 / 2 | 2 / 2 | 0 / 0 | 4.86 / 4.86 | 0.312 / 0.045 | 0 / match |
| abrail_wddl_buf_1 | 8 | 9 | 7 | 1.14 | pass | UNSAT | 0.173 | 4 / 6 | 2 / 2 | 4 / 2 | 15.2 / 12.12 | 0.707 / 0.084 | 0 / match |
| abrail_adlbl_buf_1 | 34 | 57 | 33 | 1.03 | pass | UNSAT | 265.757 | 9 / 25 | n/a / n/a | n/a / n/a | n/a / n/a | 31.345 / 0.001 | not routed |

abrail_adlbl_buf_1: placement only, not routed (the slice does not route yet under the mirror symmetry (issue 4): 8 nets cross the slice centre); its z3 (b) proves the placement model alone (no narrower legal mirrored placement), no router took part; times are placement only.

z3 details: abrail_inv_1: no slot count fits in 2 sites; abrail_buf_1: 1 slots: UNSAT (0 router-rejected placements excluded); 2 slots: UNSAT (4 router-rejected placements excluded);; abrail_wddl_buf_1: 1 slots: UNSAT (0 router-rejected placements excluded); 2 slots: UNSAT (0 router-rejected placements excluded); 3 slots: UNSAT (0 router-rejected placements excluded); 4 slots: UNSAT (0 router-rejected placements excluded); 5 slots: UNSAT (4 router-rejected placements excluded);; abrail_adlbl_buf_1: placement model only: 1 slots: UNSAT (0 router-rejected placements excluded); 2 slots: UNSAT (0 router-rejected placements excluded); 3 slots: UNSAT (0 router-rejected placements excluded); 4 slots: UNSAT (0 router-rejected placements excluded); 5 slots: UNSAT (0 router-rejected placements excluded); 6 slots: UNSAT (0 router-rejected placements excluded); 7 slots: UNSAT (0 router-rejected placements excluded); 8 slots: UNSAT (0 router-rejected placements excluded); 9 slots: UNSAT (0 router-rejected placements excluded); 10 slots: UNSAT (0 router-rejected placements excluded); 11 slots: UNSAT (0 router-rejected placements excluded); 12 slots: UNSAT (0 router-rejected placements excluded); 13 slots: UNSAT (0 router-rejected placements excluded); 14 slots: UNSAT (0 router-rejected placements excluded); 15 slots: UNSAT (0 router-rejected placements excluded); 16 slots: UNSAT (0 router-rejected placements excluded); 17 slots: UNSAT (0 router-rejected placements excluded); 18 slots: UNSAT (0 router-rejected placements excluded); 19 slots: UNSAT (0 router-rejected placements excluded); 20 slots: UNSAT (0 router-rejected placements excluded); 21 slots: UNSAT (0 router-rejected placements excluded); 22 slots: UNSAT (0 router-rejected placements excluded); 23 slots: UNSAT (0 router-rejected placements excluded); 24 slots: UNSAT (0 router-rejected placements excluded); 25 slots: UNSAT (0 router-rejected placements excluded); 26 slots: UNSAT (0 router-rejected placements excluded); 27 slots: UNSAT (0 router-rejected placements excluded); 28 slots: UNSAT (0 router-rejected placements excluded);

