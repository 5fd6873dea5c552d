# abrail

Full-custom standard cells for the IHP SG13G2 open process, built to compare dual-rail buffer topologies
(directional-latch ADLBL, WDDL, SABL) as pitch-matched bit slices. What stands today:

- cells drawn, signed off and in the routed block: `abrail_inv_1`, `abrail_buf_1` (static baseline, measured
  beside sg13g2_inv_1 / sg13g2_buf_1), `abrail_wddl_buf_1` (WDDL buffer pair, mirror-symmetric slice) and
  `abrail_adlbl_buf_1`;
- the directional-latch buffer `abrail_adlbl_buf_1` drawn as a mirror-symmetric slice (57 sites, 47 devices; its pull-down
  interlocked with its own acknowledge and its completion a C-element, so no timing race is left but the
  precharge margin, which its bench measures in every stage; the requirements name a NOR completion detector:
  the C-element is a deviation the not-met list carries with its reason, since a NOR with one input cut and
  floating low runs on, where the requirements ask that the handshake hang)
  under a floorplan stated in the spec, routed on Metal1 and Metal2 by the spine router on eight Metal2
  levels kept clear of the band about the rails where a block's power grid lands its strap vias, with a
  landing for the flow router's own Via2 kept on every pin's Metal2; signed off (kit DRC alone and in the
  abutment array, LVS with Magic and netgen, whose verdict repeats where the kit's KLayout compare's does not on this cell, XOR, spec check), extracted, its handshake and energy bench
  run on a chain of extracted cells, a Liberty cell from that bench and a LEF macro;
- planted faults on every drawn cell (spacing, contact, swapped pins, spec edge, LEF pin, Liberty delay),
  and the ADLBL's own three (pass-transistor contact, ZT/ZF exchanged, completion input cut, floating high and low) planted in its layout,
  each shown caught by its check;
- reports in `reports/`: `first-release.md` (the one-page state), `cells.md` (sign-off), `adlbl-slice.md`
  (the ADLBL slice and its sense-amplifier capacitances), `inv-buf-vs-kit.md`, `placement.md`,
  `energy-compare.md`, `wddl-energy.md`, `adlbl-energy.md`.

## Set-up on a fresh machine

```
make all     # installs the pinned Python packages, runs the test suite, then builds and signs off every cell, runs the benches, writes reports/
make test    # installs if needed, then runs the test suite (the same command CI runs)
```

Prerequisites, from this machine kind (not from a package registry): Python 3.11 as `python3` and Python 3.12
(pyenv's, for klayout-pex's venv), `PDK_ROOT` holding `ihp-sg13g2`, `PYTHON_EXE` (a Python with klayout and
docopt, for the kit's `run_drc.py` / `run_lvs.py`), `FLOW_HOME` (OpenROAD-flow-scripts) and on `PATH`
openroad, sta, yosys, magic, netgen, ngspice, klayout, iverilog and vvp. `python -m abrail.technology.kit`
checks them, one line for each that is missing; `make test` and `.ci/run` run that check first. The Python
packages are a full pinned lock (`requirements.txt`, `requirements-kpex.txt`); abrail itself is put on the
venv's path by a `.pth` file, so nothing is built for it. Measured on 2026-12-18 on 8 cores: `make install` about 1 minute, `make test` about 28 minutes, `make all` about 75 (its test suite 28, the main job 46, of which the ADLBL's two energy sweeps and its floor 31); `.ci/run` from a fresh clone of 0c102fc on 2 cores with an empty HOME, 31 minutes (721 tests, `make test` 1797 s). Build output (GDS, DRC and LVS databases) goes to
`build/`, which is never committed.

**What is not met.** `src/abrail/report/not_met.toml` holds every row of abrail requirements (cells x drives,
corners, views, the block, Monte Carlo, the GF(2^4) inverter, the correlation analysis, the planted faults)
and every goal figure of the specification, each with its limit and its source. Each row's status is computed from the last test run's
evidence (`build/test/evidence.json`, which `make all` makes first, and the main job's figures in `build/figures.json`; a figure that is not a finite number is not measured); the test run, `.ci/run` and `make all` print the rows still standing
under `Not yet met: N`, and `make release` refuses while N > 0.

## The flow, by folder (`src/abrail/`)

| folder | what it does |
|---|---|
| `technology/` | `kit.py` (paths into `$PDK_ROOT`; the kit's corners, stated and read back from the kit's own files), `layers.py` (layer map read from the kit's `sg13g2.lyp`), `rules.py` (rule values read from the kit's DRC rule files, by the kit's rule names), `tech.py` (the `TECH` object every generator reads through), `slice_spec.toml` (the slice numbers and the corners, stated once) |
| `netlists/` | `cells/*.cdl`: schematics written by hand, the LVS references; `circuit.py` reads them strictly |
| `placement/` | `problem.py` (the grid model, floorplan included), `limits.py` (solver limits in counted units: CP-SAT deterministic time, z3 rlimit; "unknown" is an error), `cpsat.py` (solver placer), `greedy.py` (greedy placer), `z3check.py` (independent re-check), `router.py` (CP-SAT track router: one Metal1 trunk per net), `grid_router.py` (the Metal1/Metal2 grid: levels, columns, primitives, spacing argument), `spine_router.py` (CP-SAT router on that grid with doglegs anywhere, for the ADLBL), `route_hints/` (the spine router's committed solutions, see below) |
| `layout/` | `geometry.py` (diffusion, contacts, gates, frame), `writer.py` (`create_cell_layout`: netlist to GDS), `patch.py` (same-net notches and minimum-area islands closed with the net's own metal) |
| `verification/` | `kitrun.py` (kit DRC/LVS, and Magic+netgen LVS for a cell whose spec names it; every kit DRC deck runs on one thread, as KLayout's threaded DRC has been reported to crash at random on this kit's decks, and a runner that does not finish, or is killed, is an error carrying its own error lines, never a clean DRC or a match; both engines pair pins by name, so a cell's LVS first compares its schematic's `.SUBCKT` port order with the spec's and fails on any other order; tests also show each engine failing one device's W or L just past its tolerance: the KLayout deck's compare is exact, the netgen setup's 1 % is read from the kit's file), `ports.py` (a cell's ports in spec, schematic, Verilog, Liberty and LEF, name by name and direction by direction, and in the spec's order in the positional views: the `.SUBCKT` line and the Verilog header), `block.py` (the routed block), `adlbl_faults.py` (the ADLBL's planted faults in its layout), `xor.py` (copy check against every kit cell: a copy is within the spec's `[copy_check]` fraction of XOR area on Activ, GatPoly and Metal1, at any orientation and any translation: the least XOR over every translation on the manufacturing grid, found by branch and bound, KLayout's XOR at that place reported), `speccheck.py` (GDS against the spec; slice numbers measured on the GDS), `abutment.py`, `damage.py` (planted faults and the damage suite) |
| `extraction/` | `engines.py`: Magic (kit magicrc) and klayout-pex 2.5D, wrapped in the schematic's pin order and read back against the extractor's own file; `netcaps.py` (capacitance of schematic nets, internal ones found by their place in the circuit) |
| `simulation/` | `ngspice.py` (runner, the spec's corners typ/slow; a deck that is not a kit corner is refused), `bench.py` (delay, slew, energy, input cap, leakage; every figure settled: a largest step tied to the fastest edge of each deck), `characterize.py` (NLDM; `python -m abrail.simulation.characterize` measures how settled it is), `independent.py` (an independent bench for the Liberty check: its own decks, settings, measurements and klayout-pex extraction; the reader that traces every wrapped netlist to the extractor's file), `functional.py` (extracted netlist vs Verilog model in Icarus, switch-level arcs), `wddl_bench.py` (WDDL precharge/evaluate pipeline and energy sweep), `balance.py` (the energy statistics both benches report: E0, E1, NED, NSD; a cycle without a finite positive energy is refused), `handshake.py` + `adlbl_energy.py` (ADLBL reactive handshake chain and energy sweep; `adlbl_chain_tb.v` runs the same chain on the Verilog model) |
| `views/` | `lef.py` (LEF from the GDS: a pin's PORT is its net's Metal1, Via1 and Metal2; LEF-vs-GDS check both ways, every LEF shape on its GDS metal and all GDS metal in its pin's PORT or an OBS, and pin-access checks), `liberty.py` (Liberty writer, regeneration, the independent check of every entry), `liberty_handshake.py` (the ADLBL's handshake arcs from its bench, and their independent check), `verilog/` (models) |
| `report/` | `not_met.toml` and `not_met.py` (the one list of what is not met), and the reports: `first_release.py`, `cells.py`, `comparison.py`, `placement.py`, `energy_compare.py` |

The ADLBL's routing model takes minutes to solve on one core, and its time varies; a solution whose drawing
would leave a metal island under the minimum area that no patch can lengthen is passed over and the search
goes on. `python -m abrail.cli
route-hint abrail_adlbl_buf_1` solves it anew with several workers and commits the solution with the record
of the narrower widths it rejected (`src/abrail/placement/route_hints/`); every build starts CP-SAT from that
solution with the decisions fixed, so the solver re-checks every rule of the model in seconds and the layout is
the same on every machine. A hint that no longer fits the placement is an error that names the command.

`python -m abrail.cli check-copy GDS CELL` runs the copy check on any GDS: one line with the best-matching kit
cell, orientation, where it lies (its shift from our boundary's lower-left corner), XOR fraction and margin to the
spec's limit; exit 1 when the cell is a copy, 2 on bad input. The best match is the least XOR over every kit
cell, the four orientations and every translation, so a copy is found wherever it sits, specks or other drawing
beside it included (a copy with much drawing of its own beside it is not one: the fraction is of our drawn area).
It compares Manhattan shapes on one 5 nm grid: a shape on Activ, GatPoly or Metal1 that is not Manhattan,
corners on two different grids (a cell moved off the grid as a whole is compared on its own), or a cell over
2^24 grid squares a layer (419 um2) exits 2 with one line. The ADLBL takes 6.2 to 6.6 s on two cores (two runs of
`check-copy` on `build/cells/abrail_adlbl_buf_1.gds` as `python -m abrail.cli cell abrail_adlbl_buf_1 --build
build` writes it).

Committed views: `lef/abrail.lef`, `lib/abrail_{typ_1p20V_25C,slow_1p08V_125C}.lib`. After a cell changes,
`make views` regenerates them; CI fails when the committed ones differ from what the source gives. The
characterizer settles its own figures: a coarse pass finds each load's edges, then each load is simulated with
a largest time step of its deck's fastest edge / 50 (input slew or output transition, whichever is shorter; a
buffer's light-load output edge stays fast at every input slew), reltol 1e-5, and a hold until its output has
settled. `python -m abrail.simulation.characterize` measures how settled: the whole grid of every cell at both
corners again at half that step and reltol 1e-6; on 2026-12-18 no delay or transition entry moved by more than
0.033 %, no internal energy by more than 0.41 %, no pin capacitance by more than 0.061 %. CI also compares
every Liberty entry type of every cell at typ and slow (delays, transitions, internal energy, input pin
capacitance with its rise/fall values and ranges, leakage per state and the cell's; the ADLBL's four request
arcs, their senses and its LReq and RAck capacitances) with an independent simulation that shares no deck,
setting or measurement with the characterizer, at the first, a middle and the last grid point and between grid
points (the 10 % arc re-simulation of *abrail requirements*, CI), each within the tolerance the spec states
for its type (`[liberty_check]`, with the reasons); a failure is one line naming the corner, cell, pin, table,
point and both values. Nor does it share the characterizer's corner or netlist: it simulates each library on
the kit's corner of that name as `technology/kit.py` states it and reads it back, at every use, from the kit's
own files (the MOS section by `cornerMOSlv.lib`'s corner naming scheme, the supply and temperature from the
kit's standard-cell library of that corner; the library's name and nominal conditions must be the same), and
on its own klayout-pex extraction of the cells built from source; a spec corner (`[corners]`, what the
characterizer and every bench use) that differs from the kit's is a finding of every cell. Every ngspice deck
the characterizer and the benches run must be one of the kit's corners (`ngspice.run` refuses a deck that
puts one corner's process section with another's supply or temperature), and every parasitic netlist a bench
simulates is read back against the extractor's own file, device by device and capacitor by capacitor, when it
is written. Tests compare the spec's corners, the kit's and the committed libraries with the shared case
c-corners and reproduce its known answers for abrail_buf_1 on each of its decks; they show a library checked
against a simulation on another corner's process section, and against every parasitic capacitor halved,
failing at every delay and transition entry (static cells: at every grid point for the section, at the first
grid point for the capacitors, where every energy entry and pin capacitance fails too; the ADLBL: every
entry); and two deliberate test bugs applied to a copy of the source (`tests/cases/planted_independent/`: the
spec's slow corner on the typical section; the wrapper halving every capacitor) each failing the checks
listed for them. Not compared with an independent simulation: the energy study's figures (a row of the
not-met list); what they stand on, the deck's corner and the extracted netlist, is checked as above.
The routed block lives in `block/` (config, constraints, Verilog generated from the spec's cell list; a
chain's first inout pin is pulled low by a kit tri-state driver kept dont_touch, as a fanin stage would);
`python -m abrail.verification.block` runs it alone, and it fails when an input or inout pin of our cells has
no driver (no cell output, no top-level input) in the flow's final netlist.

Tests are numbered by level in `tests/` (technology, netlists, placement, layout, sign-off, damage);
inputs the project wrote itself are in `tests/cases/` (`tests/cases/planted/`: min/max and sign exchanges that
`tests/test_16_extremes.py` applies to copies of the code, each failing the checks listed for it;
`tests/cases/planted_independent/`: a corner and a netlist error that `tests/test_17_corners_and_parasitics.py`
applies to a copy of the source).
