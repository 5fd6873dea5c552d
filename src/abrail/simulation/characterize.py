"""NLDM characterization of a static combinational cell from its extracted (klayout-pex) netlist.

Per corner, cell and timing arc (input -> output, found in the schematic by abrail.simulation.functional):
delay and 20-80 % transition tables for both output edges and internal energy tables; per input pin its
capacitance; per input state the leakage. The grid is the kit's own (input slew x output load, the grid of
sg13g2_inv_1 / sg13g2_buf_1 in the kit's Liberty), so our tables cover the kit's ranges. While one arc is
measured, the cell's other inputs are held at the values that make the arc sensitive (functional.arcs).

Conventions (the kit's, checked against its sg13g2_inv_1 tables):
- internal energy of an output edge = (E_VDD + E_VSS) / 2 - C_load * VDD^2 / 2, where E_VDD is the energy
  drawn from VDD and E_VSS is VDD times the charge leaving by VSS in that edge's window. The load's share
  (C V^2 / 2 per edge) is STA's switching power; what remains is short-circuit current plus the cell's own
  nodes. Units pJ (voltage_unit x capacitive_load_unit).
- input capacitance = charge pushed into the pin over a full input swing / VDD (Miller charge included),
  rise and fall separately; `capacitance` is their mean over the whole grid (and over every arc that
  starts at the pin), ranges are the min/max over the same runs.
- leakage = VDD x static VDD current per input state (all 2^n states); cell leakage = mean over the states.

Every entry is settled by the bench (abrail.simulation.bench: a coarse pass finds the edges, then each load
is simulated with a largest step tied to the fastest edge of its deck). `convergence` measures it: the
whole grid again at half that step and a tenth of the reltol, and the largest change of every table type.

All ngspice runs of a characterization go through one thread pool (each is its own process; ngspice.run
sets num_threads=1, so they do not stall one another). Each run has its own folder: ngspice.run rewrites the
.spiceinit beside the deck, and two runs sharing a folder race on it.
"""

from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from abrail.simulation.bench import (RELTOL, STEPS_PER_EDGE, BenchCell, EdgeResult, Load, leakage_pW, measure_edges,
                                     pool_size, prepare_cells)
from abrail.simulation.ngspice import CORNERS, Corner
from abrail.technology import spec

# The kit's TIMING_DELAY_7x7ds1 / POWER_7x7ds1 grid (sg13g2_inv_1 and sg13g2_buf_1 use it): input slew ns,
# output load pF. tests/test_06_liberty.py checks that these cover the kit Liberty's own indices.
SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


@dataclass
class ArcChar:
    """One timing arc's tables, [slew index][load index]; time ns, energy pJ."""
    input_pin: str
    output_pin: str
    positive_unate: bool
    tables: dict[str, list[list[float]]]


@dataclass
class PinCap:
    """Input pin capacitance, pF."""
    rise_pF: float
    fall_pF: float
    rise_range_pF: tuple[float, float]
    fall_range_pF: tuple[float, float]

    @property
    def cap_pF(self) -> float:
        return (self.rise_pF + self.fall_pF) / 2


@dataclass
class CellChar:
    """Characterized cell at one corner."""
    cell: str
    corner: str
    area_um2: float
    inputs: list[str]
    outputs: list[str]
    functions: dict[str, str]               # output -> Liberty function
    truth: dict[int, dict[str, int]]        # input code (first input most significant) -> output values
    arcs: list[ArcChar]                     # outputs in pin order, then inputs in pin order
    pin_caps: dict[str, PinCap]             # input pin -> capacitance
    leakage_pW: dict[int, float]            # input code -> pW
    seconds: float = 0.0  # wall time from the pool's start until this cell's results were all in

    @property
    def cell_leakage_pW(self) -> float:
        return sum(self.leakage_pW.values()) / len(self.leakage_pW)


def pin_cap(rise_pF: list[float], fall_pF: list[float]) -> PinCap:
    """A pin's capacitance from every run's rise and fall values: the means, and each range as (least,
    greatest)."""
    if not rise_pF or not fall_pF:
        raise ValueError("a pin capacitance needs at least one rise and one fall value")
    return PinCap(sum(rise_pF) / len(rise_pF), sum(fall_pF) / len(fall_pF), (min(rise_pF), max(rise_pF)),
                  (min(fall_pF), max(fall_pF)))


def _energy_pJ(e: EdgeResult, edge: str, vdd: float) -> float:
    load_share_fJ = e.load.cap_fF * vdd * vdd / 2
    if edge == "rise":
        half = (e.e_vdd_out_rise_fJ + e.e_vss_out_rise_fJ) / 2
    else:
        half = (e.e_vdd_out_fall_fJ + e.e_vss_out_fall_fJ) / 2
    return (half - load_share_fJ) * 1e-3


def _arc_tables(edges: list[list[EdgeResult]], vdd: float) -> dict[str, list[list[float]]]:
    t = {name: [] for name in TABLES}
    for row in edges:
        t["cell_rise"].append([e.delay_out_rise_ns for e in row])
        t["cell_fall"].append([e.delay_out_fall_ns for e in row])
        t["rise_transition"].append([e.trans_out_rise_ns for e in row])
        t["fall_transition"].append([e.trans_out_fall_ns for e in row])
        t["rise_power"].append([_energy_pJ(e, "rise", vdd) for e in row])
        t["fall_power"].append([_energy_pJ(e, "fall", vdd) for e in row])
    return t


def characterize_many(jobs: list[tuple[BenchCell, Corner, float]], work: Path,
                      max_workers: int | None = None, steps_per_edge: int = STEPS_PER_EDGE,
                      reltol: float = RELTOL) -> list[CellChar]:
    """Characterize (cell, corner, area_um2) jobs: every arc of every cell at every slew, and the leakage
    of every cell; every ngspice run of every job shares one pool. `steps_per_edge` and `reltol` are the
    settled pass's (bench.measure_edges); other values only for the convergence measurement."""
    t0 = time.monotonic()
    loads = [Load(cap_fF=c * 1000) for c in LOADS_PF]
    with ThreadPoolExecutor(max_workers=max_workers or pool_size()) as pool:
        rows = {}
        leaks = {}
        for cell, corner, _ in jobs:
            w = work / cell.name / corner.name
            leaks[(cell.name, corner.name)] = pool.submit(leakage_pW, cell, corner, w / "leakage")
            for dut in cell.arcs:
                wa = w / f"{dut.input_pin}_{dut.output_pin}"
                for i, s in enumerate(SLEWS_NS):
                    rows[(cell.name, corner.name, dut.label, i)] = pool.submit(
                        measure_edges, dut, corner, s, loads, wa / f"slew{i}", f"slew{i}", steps_per_edge, reltol)
        out = []
        for cell, corner, area in jobs:
            arcs = []
            caps: dict[str, tuple[list[float], list[float]]] = {p: ([], []) for p in cell.inputs}
            for dut in cell.arcs:
                edges = [rows[(cell.name, corner.name, dut.label, i)].result() for i in range(len(SLEWS_NS))]
                arcs.append(ArcChar(dut.input_pin, dut.output_pin, dut.positive_unate,
                                    _arc_tables(edges, corner.vdd)))
                caps[dut.input_pin][0].extend(e.q_in_rise_fC / corner.vdd * 1e-3 for row in edges for e in row)
                caps[dut.input_pin][1].extend(e.q_in_fall_fC / corner.vdd * 1e-3 for row in edges for e in row)
            pin_caps = {p: pin_cap(r, f) for p, (r, f) in caps.items()}
            out.append(CellChar(
                cell=cell.name, corner=corner.name, area_um2=area, inputs=list(cell.inputs),
                outputs=list(cell.outputs), functions={o: cell.function(o) for o in cell.outputs},
                truth=cell.truth, arcs=arcs, pin_caps=pin_caps,
                leakage_pW=leaks[(cell.name, corner.name)].result(),
                seconds=time.monotonic() - t0))
    return out


def characterize_library(build_dir: Path, cells: list[str] | None = None, corners: list[str] | None = None,
                         max_workers: int | None = None) -> dict[str, list[CellChar]]:
    """Every combinational cell (default spec.static_cells()) at every corner (default CORNERS): corner -> [CellChar]."""
    cells = cells or spec.static_cells()
    corners = corners or list(CORNERS)
    prepared = prepare_cells(cells, build_dir, max_workers)
    jobs = [(prepared[c][0], CORNERS[k], prepared[c][1]) for k in corners for c in cells]
    chars = characterize_many(jobs, build_dir / "char", max_workers)
    return {k: [ch for ch in chars if ch.corner == k] for k in corners}


def _pin_cap_entries(ch: CellChar) -> dict[tuple[str, str], float]:
    out = {}
    for p, c in ch.pin_caps.items():
        out |= {(p, "capacitance"): c.cap_pF, (p, "rise_capacitance"): c.rise_pF, (p, "fall_capacitance"): c.fall_pF,
                (p, "rise_capacitance_range min"): c.rise_range_pF[0], (p, "rise_capacitance_range max"): c.rise_range_pF[1],
                (p, "fall_capacitance_range min"): c.fall_range_pF[0], (p, "fall_capacitance_range max"): c.fall_range_pF[1]}
    return out


def convergence(build_dir: Path, cells: list[str] | None = None, corners: list[str] | None = None,
                max_workers: int | None = None) -> dict:
    """The settling of the characterization, measured: every cell at every corner characterized with the
    settled pass's step and reltol and again with half the step (twice STEPS_PER_EDGE) and a tenth of the
    reltol; per cell, corner and entry type the largest relative change over the grid (tables), the pins
    (capacitances) or the states (leakage), with where it occurs. Returns {"rows": [...], "seconds": {...}}."""
    cells = cells or spec.static_cells()
    corners = corners or list(CORNERS)
    prepared = prepare_cells(cells, build_dir, max_workers)
    jobs = [(prepared[c][0], CORNERS[k], prepared[c][1]) for k in corners for c in cells]
    t0 = time.monotonic()
    base = characterize_many(jobs, build_dir / "char", max_workers)
    t1 = time.monotonic()
    fine = characterize_many(jobs, build_dir / "char-fine", max_workers, 2 * STEPS_PER_EDGE, RELTOL / 10)
    t2 = time.monotonic()
    rows = []
    for a, b in zip(base, fine):
        worst: dict[str, tuple[float, str]] = {}

        def note(kind: str, x: float, y: float, where: str) -> None:
            d = abs(x - y) / abs(y) if y else abs(x - y)
            if kind not in worst or d > worst[kind][0]:
                worst[kind] = (d, where)

        for arc_a, arc_b in zip(a.arcs, b.arcs):
            for name in TABLES:
                for i, (ra, rb) in enumerate(zip(arc_a.tables[name], arc_b.tables[name])):
                    for j, (x, y) in enumerate(zip(ra, rb)):
                        note(name, x, y, f"{arc_a.input_pin}->{arc_a.output_pin} ({SLEWS_NS[i]}, {LOADS_PF[j]})")
        ca, cb = _pin_cap_entries(a), _pin_cap_entries(b)
        for key in ca:
            note("pin capacitance", ca[key], cb[key], f"{key[0]} {key[1]}")
        for s_, v in a.leakage_pW.items():
            note("leakage", v, b.leakage_pW[s_], f"state {s_}")
        for kind, (d, where) in worst.items():
            rows.append({"cell": a.cell, "corner": a.corner, "entry": kind, "max_rel": d, "where": where})
    return {"rows": rows, "seconds": {"settled": round(t1 - t0, 1), "finer": round(t2 - t1, 1)}}


if __name__ == "__main__":
    import argparse
    import json

    ap = argparse.ArgumentParser(description="Measure how settled the characterization is (convergence).")
    ap.add_argument("--build", type=Path, default=Path("build/convergence"))
    args = ap.parse_args()
    out = convergence(args.build)
    args.build.mkdir(parents=True, exist_ok=True)
    (args.build / "convergence.json").write_text(json.dumps(out, indent=1) + "\n")
    for r in out["rows"]:
        print(f"{r['cell']} {r['corner']} {r['entry']}: {100 * r['max_rel']:.4f} % at {r['where']}")
    print("seconds:", out["seconds"])
