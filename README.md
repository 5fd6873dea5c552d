# abrail

Full-custom standard cells for the IHP SG13G2 open process, built to compare dual-rail buffer topologies
(directional-latch ADLBL, WDDL, SABL) as pitch-matched bit slices. What stands today:

- cells drawn, signed off and in the routed block: `abrail_inv_1`, `abrail_buf_1` (static baseline, measured
  beside sg13g2_inv_1 / sg13g2_buf_1) and `abrail_wddl_buf_1` (WDDL buffer pair, mirror-symmetric slice);
- the directional-latch buffer `abrail_adlbl_buf_1` as a hand-written schematic with its reactive handshake
  bench, energy sweep and Verilog model (the bench's cycles are compared with the model's chain on the same
  bits) and a Liberty cell writer for its handshake arcs; schematic level: its slice is placed and the
  placement proved (placement-only row of the placement study) but does not route yet;
- planted faults on every drawn cell (spacing, contact, swapped pins, spec edge, LEF pin, Liberty delay),
  each shown caught by its check;
- reports in `reports/`: `first-release.md` (the one-page state: slice numbers spec vs drawn, sign-off,
  solver/greedy/bound, INV/BUF vs kit, energy balance, handshake, planted faults, stage times), `cells.md`
  (sign-off), `inv-buf-vs-kit.md` (extracted comparison with the kit), `placement.md` (solver vs greedy vs
  bound, z3 re-check), `energy-compare.md`, `wddl-energy.md`, `adlbl-energy.md`.

## Set-up on a fresh machine

```
make all     # installs the pinned Python packages into .venv, builds every cell, signs each off, writes reports/cells.md
make test    # installs if needed, then runs the test suite (the same command CI runs)
```

Needs what this machine kind provides: `PDK_ROOT` holding `ihp-sg13g2`, `PYTHON_EXE` (a Python with klayout
and docopt, for the kit's `run_drc.py` / `run_lvs.py`) and Python 3.11 as `python3`. A missing kit is a clear
error. Build output (GDS, DRC and LVS databases) goes to `build/`, which is never committed.

## The flow, by folder (`src/abrail/`)

| folder | what it does |
|---|---|
| `technology/` | `kit.py` (paths into `$PDK_ROOT`), `layers.py` (layer map read from the kit's `sg13g2.lyp`), `rules.py` (rule values read from the kit's DRC rule files, by the kit's rule names), `tech.py` (the `TECH` object every generator reads through), `slice_spec.toml` (the slice numbers, stated once) |
| `netlists/` | `cells/*.cdl`: schematics written by hand, the LVS references; `circuit.py` reads them strictly |
| `placement/` | `problem.py` (the grid model), `cpsat.py` (solver placer), `greedy.py` (greedy placer), `z3check.py` (independent re-check), `router.py` (CP-SAT track router) |
| `layout/` | `geometry.py` (diffusion, contacts, gates, frame), `writer.py` (`create_cell_layout`: netlist to GDS) |
| `verification/` | `kitrun.py` (kit DRC/LVS), `xor.py` (copy check against every kit cell), `speccheck.py` (GDS against the spec; slice numbers measured on the GDS), `abutment.py`, `damage.py` (planted faults and the damage suite) |
| `extraction/` | `engines.py`: Magic (kit magicrc) and klayout-pex 2.5D, wrapped in the schematic's pin order; `netcaps.py` (capacitance of schematic nets, internal ones found by their place in the circuit) |
| `simulation/` | `ngspice.py` (runner, corners typ/slow), `bench.py` (delay, slew, energy, input cap, leakage), `characterize.py` (NLDM), `functional.py` (extracted netlist vs Verilog model in Icarus, switch-level arcs), `wddl_bench.py` (WDDL precharge/evaluate pipeline and energy sweep), `handshake.py` + `adlbl_energy.py` (ADLBL reactive handshake chain and energy sweep; `adlbl_chain_tb.v` runs the same chain on the Verilog model) |
| `views/` | `lef.py` (LEF from the GDS, LEF-vs-GDS and pin-access checks), `liberty.py` (Liberty writer, regeneration and arc checks), `liberty_handshake.py` (the ADLBL's handshake arcs from its bench), `verilog/` (models) |
| `report/` | writes the reports: `first_release.py`, `cells.py`, `comparison.py`, `placement.py`, `energy_compare.py` |

Committed views: `lef/abrail.lef`, `lib/abrail_{typ_1p20V_25C,slow_1p08V_125C}.lib`. After a cell changes,
`make views` regenerates them; CI fails when the committed ones differ from what the source gives.
The routed block lives in `block/` (config, constraints, Verilog generated from the spec's cell list);
`python -m abrail.verification.block` runs it alone.

Tests are numbered by level in `tests/` (technology, netlists, placement, layout, sign-off, damage);
inputs the project wrote itself are in `tests/cases/`.
