# abrail cells: sign-off

Made by `make all` from `build/results.json`; every number below comes from that run.
Width is the drawn prBoundary in 0.48 um sites; the kit column is the kit cell of the same function.

| cell | width (sites) | kit cell (sites) | DRC errors | LVS | spec check | XOR vs kit | placer | slots | M2 stubs |
|---|---|---|---|---|---|---|---|---|---|
| abrail_inv_1 | 3 | sg13g2_inv_1 (3) | 0 | match | pass | unique (closest sg13g2_inv_1 (MY), XOR 1.032 um2) | cpsat | 1 | 0 |
| abrail_buf_1 | 5 | sg13g2_buf_1 (4) | 0 | match | pass | unique (closest sg13g2_or2_1 (R0), XOR 3.150 um2) | cpsat | 3 | 0 |
| abrail_wddl_buf_1 | 8 | - | 0 | match | pass | unique (closest sg13g2_or2_2 (R0), XOR 8.657 um2) | cpsat | 6 | 4 |

Abutment array (our cells with sg13g2_inv_1, sg13g2_buf_1, sg13g2_nand2_1, sg13g2_fill_1; a normal row, a row mirrored about x sharing VDD, a normal row sharing VSS; our cells also flipped about y): kit DRC errors **0**.

- abrail_buf_1 is 1 site(s) wider than sg13g2_buf_1: 4 sites place and route, but only with a Metal2 stub over pin A that leaves a block router no Via1 site (ORFS stopped with DRT-0073); with a Via1 site reserved on every pin, every 4-site placement fails to route in two middle tracks (z3 re-check: all four were tried).

## Stage times (s)

| stage | seconds |
|---|---|
| cells (parallel, 3 workers) | 19.57 |
| abutment array build | 0.03 |
| abutment array DRC | 18.94 |
| abrail_inv_1: place_route_write 0.06, drc 14.09, lvs 4.45, xor 0.26, spec 0.0 | 18.86 |
| abrail_buf_1: place_route_write 0.33, drc 14.17, lvs 4.46, xor 0.3, spec 0.0 | 19.26 |
| abrail_wddl_buf_1: place_route_write 0.73, drc 14.16, lvs 4.32, xor 0.34, spec 0.0 | 19.55 |
