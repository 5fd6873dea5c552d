# abrail cells: sign-off

Made by `make all` from `build/results.json`; every number below comes from that run.
Width is the drawn prBoundary in 0.48 um sites; the kit column is the kit cell of the same function.

| cell | width (sites) | kit cell (sites) | DRC errors | LVS | spec check | XOR vs kit | placer | slots | M2 stubs |
|---|---|---|---|---|---|---|---|---|---|
| abrail_inv_1 | 3 | sg13g2_inv_1 (3) | 0 | match | pass | unique (closest sg13g2_inv_1 (MY, shifted -0.005/0 um), XOR 0.995 um2 = 18.6 % of drawn, margin +8.6 points) | cpsat | 1 | 0 |
| abrail_buf_1 | 5 | sg13g2_buf_1 (4) | 0 | match | pass | unique (closest sg13g2_or2_1 (R0, shifted 0.015/0 um), XOR 3.039 um2 = 32.2 % of drawn, margin +22.2 points) | cpsat | 3 | 0 |
| abrail_wddl_buf_1 | 8 | - | 0 | match | pass | unique (closest sg13g2_or2_2 (R0, shifted -0.035/0 um), XOR 8.195 um2 = 53.8 % of drawn, margin +43.8 points) | cpsat | 6 | 4 |
| abrail_adlbl_buf_1 | 57 | sg13g2_buf_1 (4) | 0 | match | pass | unique (closest sg13g2_and4_1 (R180, shifted 7.92/0 um), XOR 90.191 um2 = 96.2 % of drawn, margin +86.2 points) | cpsat | 49 | 71 |

Abutment array (our cells with sg13g2_inv_1, sg13g2_buf_1, sg13g2_nand2_1, sg13g2_fill_1; a normal row, a row mirrored about x sharing VDD, a normal row sharing VSS; our cells also flipped about y): kit DRC errors **0**.

- abrail_buf_1 is 1 site(s) wider than sg13g2_buf_1: 4 sites place and route, but only with a Metal2 stub over pin A that leaves a block router no Via1 site (ORFS stopped with DRT-0073); with a Via1 site reserved on every pin, every 4-site placement fails to route in two middle tracks (z3 re-check: all four were tried).
- abrail_adlbl_buf_1 is 53 site(s) wider than sg13g2_buf_1: no kit cell has its function: sg13g2_buf_1 is only its delay reference; it holds 47 devices (a latch, a pass transistor, two precharged outputs with a four-deep pull-down, a completion C-element and a handshake C-element, each half mirrored), and its floorplan leaves routing slots for the 8 nets that cross the mirror line.
