# abrail cells: sign-off

Made by `make all` from `build/results.json`; every number below comes from that run.
Width is the drawn prBoundary in 0.48 um sites; the kit column is the kit cell of the same function.

| cell | width (sites) | kit cell (sites) | DRC errors | LVS | spec check | XOR vs kit | placer | slots | M2 stubs |
|---|---|---|---|---|---|---|---|---|---|
| abrail_inv_1 | 3 | sg13g2_inv_1 (3) | 0 | match | pass | unique (closest sg13g2_inv_1 (MY), XOR 1.032 um2) | cpsat | 1 | 0 |
| abrail_buf_1 | 5 | sg13g2_buf_1 (4) | 0 | match | pass | unique (closest sg13g2_or2_1 (R0), XOR 3.150 um2) | cpsat | 3 | 0 |

Abutment array (our cells with sg13g2_inv_1, sg13g2_buf_1, sg13g2_nand2_1, sg13g2_fill_1; a normal row, a row mirrored about x sharing VDD, a normal row sharing VSS; our cells also flipped about y): kit DRC errors **0**.

- abrail_buf_1 is wider than sg13g2_buf_1: see the placement stats in build/.

## Stage times (s)

| stage | seconds |
|---|---|
| cells (parallel, 2 workers) | 10.84 |
| abutment array build | 0.01 |
| abutment array DRC | 11.02 |
| abrail_inv_1: place_route_write 0.04, drc 7.97, lvs 2.55, xor 0.15, spec 0.0 | 10.71 |
| abrail_buf_1: place_route_write 0.18, drc 7.88, lvs 2.59, xor 0.17, spec 0.0 | 10.82 |
