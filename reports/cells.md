# abrail cells: sign-off

Made by `make all` from `build/results.json`; every number below comes from that run.
Width is the drawn prBoundary in 0.48 um sites; the kit column is the kit cell of the same function.

| cell | width (sites) | kit cell (sites) | DRC errors | LVS | spec check | XOR vs kit | placer | slots | M2 stubs |
|---|---|---|---|---|---|---|---|---|---|
| abrail_inv_1 | 3 | sg13g2_inv_1 (3) | 0 | match | pass | unique (closest sg13g2_inv_1 (MY), XOR 1.030 um2) | cpsat | 1 | 0 |
| abrail_buf_1 | 4 | sg13g2_buf_1 (4) | 0 | match | pass | unique (closest sg13g2_nand2_1 (R0), XOR 3.085 um2) | cpsat | 2 | 1 |

Abutment array (our cells with sg13g2_inv_1, sg13g2_buf_1, sg13g2_nand2_1, sg13g2_fill_1; a normal row, a row mirrored about x sharing VDD, a normal row sharing VSS; our cells also flipped about y): kit DRC errors **0**.

Every cell is as narrow as its kit counterpart, with ptap1/ntap1 in the cell.

## Stage times (s)

| stage | seconds |
|---|---|
| cells (parallel, 2 workers) | 18.49 |
| abutment array build | 0.02 |
| abutment array DRC | 15.85 |
| abrail_inv_1: place_route_write 0.05, drc 13.72, lvs 4.25, xor 0.29, spec 0.0 | 18.31 |
| abrail_buf_1: place_route_write 0.08, drc 13.67, lvs 4.38, xor 0.32, spec 0.0 | 18.45 |
