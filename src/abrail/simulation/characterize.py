"""NLDM characterization of a one-input cell from its extracted (klayout-pex) netlist.

Per corner and cell: delay and 20-80 % transition tables for both output edges, internal energy tables,
input pin capacitance and leakage per input state, on the kit's own index grid (input slew x output load,
the grid of sg13g2_inv_1 / sg13g2_buf_1 in the kit's Liberty), so our tables cover the kit's ranges.

Conventions (the kit's, checked against its sg13g2_inv_1 tables):
- internal energy of an output edge = (E_VDD + E_VSS) / 2 - C_load * VDD^2 / 2, where E_VDD is the energy
  drawn from VDD and E_VSS is VDD times the charge leaving by VSS in that edge's window. The load's share
  (C V^2 / 2 per edge) is STA's switching power; what remains is short-circuit current plus the cell's own
  nodes. Units pJ (voltage_unit x capacitive_load_unit).
- input capacitance = charge pushed into the pin over a full input swing / VDD (Miller charge included),
  rise and fall separately; `capacitance` is their mean over the whole grid, ranges are the grid's min/max.
- leakage = VDD x static VDD current per input state; cell leakage = mean over the states.

All ngspice runs of a characterization go through one thread pool (each is its own process; ngspice.run
sets num_threads=1, so they do not stall one another). Each run has its own folder: ngspice.run rewrites the
.spiceinit beside the deck, and two runs sharing a folder race on it.
"""

from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from abrail.simulation.bench import Dut, EdgeResult, Load, leakage_pW, measure_edges, pool_size, prepare_cells
from abrail.simulation.ngspice import CORNERS, Corner
from abrail.technology import spec

# The kit's TIMING_DELAY_7x7ds1 / POWER_7x7ds1 grid (sg13g2_inv_1 and sg13g2_buf_1 use it): input slew ns,
# output load pF. tests/test_06_liberty.py checks that these cover the kit Liberty's own indices.
SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


@dataclass
class CellChar:
    """Characterized cell at one corner. Tables are [slew index][load index]; time ns, energy pJ."""
    cell: str
    corner: str
    area_um2: float
    input_pin: str
    output_pin: str
    positive_unate: bool
    tables: dict[str, list[list[float]]]
    cap_rise_pF: float
    cap_fall_pF: float
    cap_rise_range_pF: tuple[float, float]
    cap_fall_range_pF: tuple[float, float]
    leakage_pW: dict[int, float]  # input state -> pW
    seconds: float = 0.0  # wall time from the pool's start until this cell's results were all in

    @property
    def cap_pF(self) -> float:
        return (self.cap_rise_pF + self.cap_fall_pF) / 2

    @property
    def cell_leakage_pW(self) -> float:
        return sum(self.leakage_pW.values()) / len(self.leakage_pW)

    @property
    def function(self) -> str:
        return f"{self.input_pin}" if self.positive_unate else f"!({self.input_pin})"


def _energy_pJ(e: EdgeResult, edge: str, vdd: float) -> float:
    load_share_fJ = e.load.cap_fF * vdd * vdd / 2
    if edge == "rise":
        half = (e.e_vdd_out_rise_fJ + e.e_vss_out_rise_fJ) / 2
    else:
        half = (e.e_vdd_out_fall_fJ + e.e_vss_out_fall_fJ) / 2
    return (half - load_share_fJ) * 1e-3


def characterize_many(jobs: list[tuple[Dut, Corner, float]], work: Path,
                      max_workers: int | None = None) -> list[CellChar]:
    """Characterize (dut, corner, area_um2) jobs; every ngspice run of every job shares one pool."""
    t0 = time.monotonic()
    loads = [Load(cap_fF=c * 1000) for c in LOADS_PF]
    with ThreadPoolExecutor(max_workers=max_workers or pool_size()) as pool:
        rows = {}
        leaks = {}
        for dut, corner, _ in jobs:
            w = work / dut.name / corner.name
            leaks[(dut.name, corner.name)] = pool.submit(leakage_pW, dut, corner, w / "leakage")
            for i, s in enumerate(SLEWS_NS):
                rows[(dut.name, corner.name, i)] = pool.submit(measure_edges, dut, corner, s, loads,
                                                          w / f"slew{i}", f"slew{i}")
        out = []
        for dut, corner, area in jobs:
            edges = [rows[(dut.name, corner.name, i)].result() for i in range(len(SLEWS_NS))]
            t = {name: [] for name in TABLES}
            for row in edges:
                t["cell_rise"].append([e.delay_out_rise_ns for e in row])
                t["cell_fall"].append([e.delay_out_fall_ns for e in row])
                t["rise_transition"].append([e.trans_out_rise_ns for e in row])
                t["fall_transition"].append([e.trans_out_fall_ns for e in row])
                t["rise_power"].append([_energy_pJ(e, "rise", corner.vdd) for e in row])
                t["fall_power"].append([_energy_pJ(e, "fall", corner.vdd) for e in row])
            c_rise = [e.q_in_rise_fC / corner.vdd * 1e-3 for row in edges for e in row]
            c_fall = [e.q_in_fall_fC / corner.vdd * 1e-3 for row in edges for e in row]
            out.append(CellChar(
                cell=dut.name, corner=corner.name, area_um2=area, input_pin=dut.input_pin,
                output_pin=dut.output_pin, positive_unate=dut.positive_unate, tables=t,
                cap_rise_pF=sum(c_rise) / len(c_rise), cap_fall_pF=sum(c_fall) / len(c_fall),
                cap_rise_range_pF=(min(c_rise), max(c_rise)), cap_fall_range_pF=(min(c_fall), max(c_fall)),
                leakage_pW=leaks[(dut.name, corner.name)].result(),
                seconds=time.monotonic() - t0))
    return out


def characterize_library(build_dir: Path, cells: list[str] | None = None, corners: list[str] | None = None,
                         max_workers: int | None = None) -> dict[str, list[CellChar]]:
    """Every cell (default spec.cell_names()) at every corner (default CORNERS): corner -> [CellChar]."""
    cells = cells or spec.cell_names()
    corners = corners or list(CORNERS)
    prepared = prepare_cells(cells, build_dir, max_workers)
    jobs = [(prepared[c][0], CORNERS[k], prepared[c][1]) for k in corners for c in cells]
    chars = characterize_many(jobs, build_dir / "char", max_workers)
    return {k: [ch for ch in chars if ch.corner == k] for k in corners}
