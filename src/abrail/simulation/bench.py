"""Shared ngspice benches for one extracted cell: delay, output transition, supply energy and input charge
of one timing arc under an ideal input ramp and a chosen output load, and static leakage per input state.

A cell may have several inputs and outputs (a dual-rail pair, later gates). Its arcs come from the
schematic (abrail.simulation.functional.arcs: a switch-level evaluation of the hand-written CDL); a bench
measures one arc at a time, with the cell's other inputs held by ideal sources at the values that make the
arc sensitive and its other outputs left unloaded.

One transient deck holds several independent copies of the cell (one per load), each with its own input
source and its own VDD/VSS sources, so one ngspice process measures a whole row of a table and every copy's
supply and input charge can be integrated on its own. The input ramp is linear; its 20-80 % time is the
slew the caller asks for (Liberty's slew thresholds are 20/80 %, as in the kit's library), so the full ramp
lasts slew / 0.6. Delays are measured at 50 % of VDD, transitions 20-80 %, as the kit's Liberty states.

Every result is settled by the bench itself, in two passes. A coarse pass (one deck per row, a 10 ps largest
step, the corner's reltol) finds each copy's output edges; then each load gets a deck of its own whose
largest time step is the fastest edge that deck shows (the input's 20-80 % time or either output
transition, whichever is shorter) divided by STEPS_PER_EDGE, at reltol RELTOL, and whose hold after each
input edge lasts until the output has settled (SETTLE_EDGES output transitions after its 50 % crossing).
A step tied to the input slew alone does not settle a buffer: its output edge at a light load stays about
as fast at every input slew (with a 10 ps step its 1 fF transitions read up to 17 % high at the fastest
slew and still 0.7 % at the slowest). characterize.convergence re-runs the grid at half the step and a
tenth of the reltol and reports how far each entry moves.

Loads are either a plain capacitor to ground or `fanout` real gates: copies of the same extracted cell whose
inputs hang on the output (their own supplies, not counted in the cell's energy).

`compare` runs the same bench on our cells and on the kit's cells of the same function, both extracted with
klayout-pex from their GDS, for the report.
"""

from __future__ import annotations

import json
import math
import os
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from abrail.errors import AbrailError, ToolError
from abrail.extraction.engines import STUDY_ENGINE, extract
from abrail.layout.writer import build_cell
from abrail.netlists.circuit import CELL_DIR, Circuit, load_cell, parse_cdl
from abrail.simulation import functional
from abrail.simulation import ngspice
from abrail.simulation.ngspice import CORNERS, Corner
from abrail.technology import kit, layers, spec
from abrail.technology.tech import TECH

SLEW_LOW = 0.2  # Liberty slew_lower_threshold_pct (kit library header)
SLEW_HIGH = 0.8  # slew_upper_threshold_pct
DELAY_AT = 0.5  # input/output_threshold_pct
SETTLE_NS = 12.0  # coarse pass: hold after a ramp; the slowest output (0.3 pF, slow corner) settles within this
LEAD_NS = 0.2  # quiet time before the first edge
TMAX_NS = 0.01  # coarse pass: largest time step (it only finds the edges; its figures are never used)
STEPS_PER_EDGE = 50  # settled pass: largest time step = the deck's fastest 20-80 % edge / this
RELTOL = 1e-5  # settled pass: ngspice reltol (the corner header's is 1e-4)
SETTLE_EDGES = 10  # settled pass: hold until this many output transitions after the output's 50 % crossing
HOLD_MARGIN_NS = 0.1  # settled pass: and this much more
# ngspice 45 now and then stops a run with "timestep too small" (a step of ~1e-24 s beside a corner of the
# input's PWL or at the stop time; seen on three settled decks, each of which stops so every time it runs).
# Such a run is repeated with its largest step this much shorter, in turn; the settled figures do not depend
# on the step (that is what characterize.convergence measures).
STALL_STEP_FACTORS = (1.0, 0.97, 0.94)


@dataclass(frozen=True)
class Dut:
    """One timing arc of an extracted cell, ready for a bench: `.subckt <name> <pins>` in `netlist`, the
    switching input and the output it drives. `side` ties the cell's other inputs (pin, 0|1) so the arc is
    sensitive; `idle_outputs` are the cell's other outputs, left unloaded."""
    name: str
    netlist: Path
    pins: list[str]  # subckt port order
    input_pin: str
    output_pin: str
    positive_unate: bool  # output follows the input (buffer) or opposes it (inverter)
    vdd_pin: str = "VDD"
    vss_pin: str = "VSS"
    side: tuple[tuple[str, int], ...] = ()
    idle_outputs: tuple[str, ...] = ()

    @property
    def label(self) -> str:
        return f"{self.input_pin}->{self.output_pin}"


@dataclass
class BenchCell:
    """An extracted cell and everything a bench needs from its schematic: inputs and outputs in pin order,
    its truth table (input code, first input most significant -> output values) and its arcs."""
    name: str
    netlist: Path
    pins: list[str]
    inputs: list[str]
    outputs: list[str]
    truth: dict[int, dict[str, int]]
    arcs: list[Dut]
    vdd_pin: str = "VDD"
    vss_pin: str = "VSS"

    def only_arc(self) -> Dut:
        """The arc of a one-input, one-output cell (the kit comparison bench handles only those)."""
        if len(self.arcs) != 1:
            raise AbrailError(f"{self.name} has {len(self.arcs)} timing arcs "
                              f"({', '.join(a.label for a in self.arcs)}); this bench wants exactly one")
        return self.arcs[0]

    def function(self, output: str) -> str:
        return functional.function_expr(self.inputs, self.truth, output)


@dataclass(frozen=True)
class Load:
    """Output load: a capacitor (fF) plus `fanout` copies of the same cell's input."""
    cap_fF: float = 0.0
    fanout: int = 0

    def label(self) -> str:
        return f"fo{self.fanout}" if self.fanout else f"{self.cap_fF:g}fF"


@dataclass(frozen=True)
class EdgeResult:
    """One copy of the cell through one input rise and one input fall (times ns, energies fJ, charge fC).

    "out_rise" names the output edge: for an inverter the output rises on the input's falling edge.
    e_vdd_* is the energy drawn from the cell's VDD source and e_vss_* is VDD times the charge that leaves
    by its VSS pin, in the window of that output edge. q_in_* is the charge the input source pushes into
    the pin on the input's rising edge (q_in_rise) and pulls out on its falling edge (q_in_fall)."""
    load: Load
    delay_out_rise_ns: float
    delay_out_fall_ns: float
    trans_out_rise_ns: float
    trans_out_fall_ns: float
    e_vdd_out_rise_fJ: float
    e_vdd_out_fall_fJ: float
    e_vss_out_rise_fJ: float
    e_vss_out_fall_fJ: float
    q_in_rise_fC: float
    q_in_fall_fC: float

    @property
    def e_vdd_cycle_fJ(self) -> float:
        return self.e_vdd_out_rise_fJ + self.e_vdd_out_fall_fJ


def _ramp_ns(slew_ns: float) -> float:
    return slew_ns / (SLEW_HIGH - SLEW_LOW)


def _map_pins(dut: Dut | BenchCell, nets: dict[str, str]) -> str:
    missing = [p for p in dut.pins if p not in nets]
    if missing:
        raise ToolError(f"{dut.name}: bench has no net for pin(s) {missing} (pins {dut.pins})")
    return " ".join(nets[p] for p in dut.pins)


TIE_NET = {1: "vddl", 0: "0"}  # ideal nets that hold a side input (their charge is not the cell's energy)


def _arc_nets(dut: Dut, a: str, y: str, vdd: str, vss: str, idle: str) -> dict[str, str]:
    """Nets for one instance of an arc's cell: the switching input on `a`, the arc's output on `y`, side
    inputs tied, idle outputs on their own nets named `idle`_<pin>."""
    nets = {dut.input_pin: a, dut.output_pin: y, dut.vdd_pin: vdd, dut.vss_pin: vss}
    nets |= {p: TIE_NET[v] for p, v in dut.side}
    nets |= {p: f"{idle}_{p}" for p in dut.idle_outputs}
    return nets


def timeline(slew_ns: float, hold_ns: float | None = None) -> tuple[float, float, float]:
    """(input rise start, input fall start, stop), ns; each input edge is held `hold_ns` (default: the
    ramp and SETTLE_NS)."""
    hold = _ramp_ns(slew_ns) + SETTLE_NS if hold_ns is None else hold_ns
    t1 = LEAD_NS
    t2 = t1 + hold
    return t1, t2, t2 + hold


def transient_deck(dut: Dut, corner: Corner, slew_ns: float, loads: list[Load], hold_ns: float | None = None,
                   tmax_ns: float = TMAX_NS, reltol: float | None = None) -> str:
    """A deck with one cell copy per load; `.meas` names end in the copy's index. `hold_ns`: time from
    each input edge's start to the next (default: timeline's); `tmax_ns`: the largest time step;
    `reltol`: ngspice's reltol when not the corner header's. The run goes on half a largest step after
    the last window (nothing is read there)."""
    vdd = corner.vdd
    ramp = _ramp_ns(slew_ns)
    t1, t2, stop = timeline(slew_ns, hold_ns)
    half, lo, hi = DELAY_AT * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    # windows for the two output edges: from just before the input edge to just before the next one
    w_in_rise = (t1 - LEAD_NS / 2, t2 - LEAD_NS / 2)
    w_in_fall = (t2 - LEAD_NS / 2, stop)
    out_rise_on_in_rise = dut.positive_unate
    w_out_rise, w_out_fall = (w_in_rise, w_in_fall) if out_rise_on_in_rise else (w_in_fall, w_in_rise)
    t_out_rise = t1 if out_rise_on_in_rise else t2  # input edge that makes the output rise
    t_out_fall = t2 if out_rise_on_in_rise else t1
    in_dir_for_out_rise = "rise" if out_rise_on_in_rise else "fall"
    in_dir_for_out_fall = "fall" if out_rise_on_in_rise else "rise"

    lines = [f"* bench: {dut.name} at {corner.name}, input slew {slew_ns:g} ns, loads "
             + ", ".join(ld.label() for ld in loads),
             f".include {dut.netlist.resolve()}",
             ngspice.corner_header(corner)]
    if reltol is not None:
        lines.append(f".option reltol={reltol:g}")
    lines.append(f"vddl vddl 0 {vdd}")
    for k, ld in enumerate(loads):
        a, y = f"a{k}", f"y{k}"
        lines += [
            f"vdd{k} vdd{k} 0 {vdd}",
            f"vss{k} vss{k} 0 0",
            f"vin{k} {a} 0 pwl(0 0 {t1:.6g}n 0 {t1 + ramp:.6g}n {vdd} {t2:.6g}n {vdd} {t2 + ramp:.6g}n 0)",
            f"xdut{k} " + _map_pins(dut, _arc_nets(dut, a, y, f"vdd{k}", f"vss{k}", f"nc{k}")) + f" {dut.name}",
        ]
        if ld.cap_fF:
            lines.append(f"cl{k} {y} 0 {ld.cap_fF:.6g}f")
        for j in range(ld.fanout):
            lines.append(f"xld{k}_{j} " + _map_pins(dut, _arc_nets(dut, y, f"nc{k}_{j}", "vddl", "0",
                                                                    f"nc{k}_{j}")) + f" {dut.name}")
        lines += [
            f".meas tran dr{k} trig v({a}) val={half:.6g} {in_dir_for_out_rise}=1 td={t_out_rise:.6g}n"
            f" targ v({y}) val={half:.6g} rise=1 td={t_out_rise:.6g}n",
            f".meas tran df{k} trig v({a}) val={half:.6g} {in_dir_for_out_fall}=1 td={t_out_fall:.6g}n"
            f" targ v({y}) val={half:.6g} fall=1 td={t_out_fall:.6g}n",
            f".meas tran tr{k} trig v({y}) val={lo:.6g} rise=1 td={t_out_rise:.6g}n"
            f" targ v({y}) val={hi:.6g} rise=1 td={t_out_rise:.6g}n",
            f".meas tran tf{k} trig v({y}) val={hi:.6g} fall=1 td={t_out_fall:.6g}n"
            f" targ v({y}) val={lo:.6g} fall=1 td={t_out_fall:.6g}n",
            f".meas tran qddr{k} integ i(vdd{k}) from={w_out_rise[0]:.6g}n to={w_out_rise[1]:.6g}n",
            f".meas tran qddf{k} integ i(vdd{k}) from={w_out_fall[0]:.6g}n to={w_out_fall[1]:.6g}n",
            f".meas tran qssr{k} integ i(vss{k}) from={w_out_rise[0]:.6g}n to={w_out_rise[1]:.6g}n",
            f".meas tran qssf{k} integ i(vss{k}) from={w_out_fall[0]:.6g}n to={w_out_fall[1]:.6g}n",
            f".meas tran qinr{k} integ i(vin{k}) from={w_in_rise[0]:.6g}n to={w_in_rise[1]:.6g}n",
            f".meas tran qinf{k} integ i(vin{k}) from={w_in_fall[0]:.6g}n to={w_in_fall[1]:.6g}n",
        ]
    lines += [f".tran {min(tmax_ns, 0.001):.6g}n {stop + tmax_ns / 2:.6g}n 0 {tmax_ns:.6g}n", ".end", ""]
    return "\n".join(lines)


_STALL = "Timestep too small"


def run_deck(make_deck, tmax_ns: float, work: Path, name: str) -> dict[str, float]:
    """ngspice.run on make_deck(tmax_ns); a run that stops with "timestep too small" is run again with
    make_deck(tmax_ns x the next of STALL_STEP_FACTORS). Any other failure is raised as it is."""
    for k, f in enumerate(STALL_STEP_FACTORS):
        try:
            return ngspice.run(make_deck(float(f"{tmax_ns * f:.6g}")), work, name)
        except ToolError:
            log = Path(work).resolve() / f"{name}.log"
            if k == len(STALL_STEP_FACTORS) - 1 or not log.exists() or _STALL not in log.read_text():
                raise
    raise AssertionError("unreachable")


def _need(res: dict[str, float], key: str, where: str) -> float:
    if key not in res:
        raise ToolError(f"{where}: ngspice measurement {key} failed (no crossing?); see the deck's log")
    return res[key]


def _edges(res: dict[str, float], loads: list[Load], vdd: float, where: str) -> list[EdgeResult]:
    out = []
    for k, ld in enumerate(loads):
        g = lambda key: _need(res, f"{key}{k}", where)  # noqa: E731 - short local reader
        # ngspice reports a source's current flowing into its + node from the circuit as negative when the
        # source delivers charge: VDD and the input source deliver, VSS (0 V, + at the cell) receives.
        out.append(EdgeResult(
            load=ld,
            delay_out_rise_ns=g("dr") * 1e9, delay_out_fall_ns=g("df") * 1e9,
            trans_out_rise_ns=g("tr") * 1e9, trans_out_fall_ns=g("tf") * 1e9,
            e_vdd_out_rise_fJ=-g("qddr") * vdd * 1e15, e_vdd_out_fall_fJ=-g("qddf") * vdd * 1e15,
            e_vss_out_rise_fJ=g("qssr") * vdd * 1e15, e_vss_out_fall_fJ=g("qssf") * vdd * 1e15,
            q_in_rise_fC=-g("qinr") * 1e15, q_in_fall_fC=g("qinf") * 1e15,
        ))
    return out


def _round_down(x: float, digits: int = 2) -> float:
    """`x` cut to `digits` significant digits (a step or a hold read from a measurement: a last-digit change
    of the measurement does not change the deck)."""
    e = 10.0 ** (math.floor(math.log10(x)) - digits + 1)
    return math.floor(x / e) * e


def settled_deck_settings(slew_ns: float, coarse: EdgeResult, steps_per_edge: int = STEPS_PER_EDGE
                          ) -> tuple[float, float]:
    """(hold ns, largest time step ns) of the settled deck of one load, from that load's coarse edges: the
    step is the fastest edge the deck shows (input slew, output rise or fall transition) / steps_per_edge,
    never above TMAX_NS; the hold lasts the ramp and until SETTLE_EDGES output transitions after the
    output's later 50 % crossing, plus HOLD_MARGIN_NS, rounded up to 0.1 ns."""
    ramp = _ramp_ns(slew_ns)
    fastest = min(slew_ns, coarse.trans_out_rise_ns, coarse.trans_out_fall_ns)
    if not fastest > 0:
        raise ToolError(f"the coarse pass measured an edge of {fastest} ns: no time step follows from it")
    tmax = min(TMAX_NS, _round_down(fastest / steps_per_edge))
    out_done = (ramp / 2 + max(0.0, coarse.delay_out_rise_ns, coarse.delay_out_fall_ns)
                + SETTLE_EDGES * max(coarse.trans_out_rise_ns, coarse.trans_out_fall_ns))
    hold = math.ceil((max(ramp, out_done) + HOLD_MARGIN_NS) * 10) / 10
    return hold, tmax


def measure_edges(dut: Dut, corner: Corner, slew_ns: float, loads: list[Load], work: Path,
                  name: str = "bench", steps_per_edge: int = STEPS_PER_EDGE, reltol: float = RELTOL
                  ) -> list[EdgeResult]:
    """One EdgeResult per load, in order, settled: a coarse deck of every load finds the edges, then each
    load is simulated in a deck of its own with the step and hold its edges need (settled_deck_settings).
    `steps_per_edge` and `reltol` are for the convergence measurement (finer: twice the steps, a tenth of
    the reltol)."""
    vdd = corner.vdd
    res = run_deck(lambda t: transient_deck(dut, corner, slew_ns, loads, tmax_ns=t), TMAX_NS, work, f"{name}_coarse")
    coarse = _edges(res, loads, vdd, f"{dut.name} {corner.name} slew {slew_ns:g} ns ({work / name}_coarse.sp)")
    out = []
    for k, (ld, c) in enumerate(zip(loads, coarse)):
        hold, tmax = settled_deck_settings(slew_ns, c, steps_per_edge)
        one = run_deck(lambda t: transient_deck(dut, corner, slew_ns, [ld], hold_ns=hold, tmax_ns=t, reltol=reltol),
                       tmax, work, f"{name}_{k}")
        out += _edges(one, [ld], vdd, f"{dut.name} {corner.name} slew {slew_ns:g} ns ({work / name}_{k}.sp)")
    return out


def leakage_deck(cell: BenchCell, corner: Corner) -> str:
    """One copy of the cell per input state (code s: first input most significant), each with its own VDD
    source; a DC sweep of a dummy source (connected to nothing) gives every copy's static VDD current."""
    vdd = corner.vdd
    n = len(cell.inputs)
    lines = [f"* leakage: {cell.name} at {corner.name}, {2 ** n} input states",
             f".include {cell.netlist.resolve()}",
             ngspice.corner_header(corner),
             f"vhi hi 0 {vdd}",
             "vdummy dummy 0 0"]
    for s in range(2 ** n):
        nets = {cell.vdd_pin: f"vdd{s}", cell.vss_pin: "0"}
        nets |= {p: "hi" if (s >> (n - 1 - i)) & 1 else "0" for i, p in enumerate(cell.inputs)}
        nets |= {p: f"y{s}_{p}" for p in cell.outputs}
        lines += [f"vdd{s} vdd{s} 0 {vdd}", f"xdut{s} " + _map_pins(cell, nets) + f" {cell.name}"]
    lines.append(".dc vdummy 0 1 1")  # two points: `find ... at=` needs an interval
    lines += [f".meas dc ilk{s} find i(vdd{s}) at=0" for s in range(2 ** n)]
    return "\n".join(lines + [".end", ""])


def leakage_pW(cell: BenchCell, corner: Corner, work: Path) -> dict[int, float]:
    """Static power drawn from VDD (pW) in every input state: input code -> pW."""
    res = ngspice.run(leakage_deck(cell, corner), work, "leakage")
    where = f"{cell.name} {corner.name} leakage ({work}/leakage.sp)"
    return {s: -_need(res, f"ilk{s}", where) * corner.vdd * 1e12 for s in range(2 ** len(cell.inputs))}


# --- cells ready for a bench -----------------------------------------------------------------------

def bench_cell_of(name: str, netlist: Path, circuit: Circuit) -> BenchCell:
    """A BenchCell from the extracted `netlist` and the schematic `circuit`: the truth table and the arcs
    (with their sense and sensitizing side inputs) from functional.arcs, a switch-level evaluation of the
    schematic, so any static combinational cell works and anything else fails with a clear message."""
    ins, outs = functional.io_pins(circuit)
    table = functional.truth_table(circuit)
    duts = [Dut(name, netlist, list(circuit.pins), a.input, a.output, a.positive_unate, side=a.side,
                idle_outputs=tuple(o for o in outs if o != a.output))
            for a in functional.arcs(circuit, table)]
    return BenchCell(name, netlist, list(circuit.pins), ins, outs, table, duts)


def boundary_area_um2(gds: Path, cell: str) -> tuple[float, float]:
    """(width, height) in um of the cell's prBoundary (189/4) box in `gds`."""
    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(cell):
        raise AbrailError(f"{gds} has no cell {cell}")
    c = ly.cell(cell)
    li = ly.find_layer(*layers.layer("prBoundary.boundary").pair)
    box = db.Region(c.begin_shapes_rec(li)).bbox() if li is not None else db.Box()
    if box.empty():
        raise AbrailError(f"{cell} in {gds} has no prBoundary.boundary shape: cannot read its area")
    return box.width() * ly.dbu, box.height() * ly.dbu


def prepare_cell(cell: str, build_dir: Path) -> tuple[BenchCell, float]:
    """Build `cell` from source into build_dir/cells, extract it with the study engine, and return its
    BenchCell and its area (boundary width x row height, checked against the spec's width)."""
    build_cell(cell, build_dir / "cells")
    gds = build_dir / "cells" / f"{cell}.gds"
    circuit = load_cell(cell)
    ex = extract(cell, gds, CELL_DIR / f"{cell}.cdl", list(circuit.pins), STUDY_ENGINE, build_dir / "pex" / cell)
    width_um, height_um = boundary_area_um2(gds, cell)
    want_um = spec.cell(cell).width_sites * TECH.site_um
    if abs(width_um - want_um) > 1e-6 or abs(height_um - TECH.row_height_um) > 1e-6:
        raise AbrailError(f"{cell}: boundary {width_um} x {height_um} um, the spec wants {want_um} x "
                          f"{TECH.row_height_um} um")
    return bench_cell_of(cell, ex.path, circuit), round(width_um * height_um, 6)


def extracted_cell(cell: str, build_dir: Path) -> BenchCell:
    """The BenchCell of our `cell` already extracted by prepare_cell into build_dir (no rebuild); its
    `arcs` are the Duts of every timing arc."""
    path = build_dir / "pex" / cell / f"{cell}.pex.spice"
    if not path.exists():
        raise AbrailError(f"{path} is missing: characterize (or prepare_cell) {cell} into {build_dir} first")
    return bench_cell_of(cell, path, load_cell(cell))


def prepare_kit_cell(cell: str, build_dir: Path) -> tuple[BenchCell, float]:
    """Extract the kit's `cell` from the kit GDS/CDL (run-time copies stay in build_dir/pex) the same way
    as ours; its area from its prBoundary in the kit GDS."""
    circuit = parse_cdl(kit.stdcell_cdl().read_text(), cell, str(kit.stdcell_cdl()))
    ex = extract(cell, kit.stdcell_gds(), kit.stdcell_cdl(), list(circuit.pins), STUDY_ENGINE,
                 build_dir / "pex" / cell)
    width_um, height_um = boundary_area_um2(kit.stdcell_gds(), cell)
    return bench_cell_of(cell, ex.path, circuit), round(width_um * height_um, 6)


def pool_size() -> int:
    """Worker threads: the CPUs this process may run on (a CI runner's 2 cores, not the host's count)."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:  # platforms without affinity
        return max(1, os.cpu_count() or 1)


def prepare_cells(cells: list[str], build_dir: Path, max_workers: int | None = None,
                  kit_cells: list[str] = ()) -> dict[str, tuple[BenchCell, float]]:
    """Build and extract our `cells` and extract `kit_cells`, in parallel: name -> (Dut, area um2)."""
    with ThreadPoolExecutor(max_workers=max_workers or pool_size()) as pool:
        futs = {c: pool.submit(prepare_cell, c, build_dir) for c in cells}
        futs |= {c: pool.submit(prepare_kit_cell, c, build_dir) for c in kit_cells}
        return {c: f.result() for c, f in futs.items()}


# --- comparison with the kit ------------------------------------------------------------------------

COMPARE_SLEW_NS = 0.0966  # input slew of the comparison: a point of the kit's own Liberty grid
COMPARE_LOADS = (Load(cap_fF=2.0), Load(cap_fF=26.0), Load(fanout=4))
ENERGY_LOAD = Load(cap_fF=2.0)


def _sig(v: float, digits: int = 4) -> float:
    return float(f"{v:.{digits}g}")


def bench_cell(cell: BenchCell, area_um2: float, corner: Corner, work: Path, pool: ThreadPoolExecutor):
    """Submit the comparison bench of one one-arc cell at one corner; returns a callable that collects the
    dict."""
    dut = cell.only_arc()
    edges_f = pool.submit(measure_edges, dut, corner, COMPARE_SLEW_NS, list(COMPARE_LOADS), work / "edges")
    leak_f = pool.submit(leakage_pW, cell, corner, work / "leakage")

    def collect() -> dict:
        edges = edges_f.result()
        leak = leak_f.result()
        row: dict = {"area_um2": _sig(area_um2, 6), "loads": {}}
        for e in edges:
            row["loads"][e.load.label()] = {
                "tpLH_ps": _sig(e.delay_out_rise_ns * 1e3), "tpHL_ps": _sig(e.delay_out_fall_ns * 1e3),
                "slew_rise_ps": _sig(e.trans_out_rise_ns * 1e3), "slew_fall_ps": _sig(e.trans_out_fall_ns * 1e3),
            }
        e2 = next(e for e in edges if e.load == ENERGY_LOAD)
        row["energy_per_cycle_fJ"] = _sig(e2.e_vdd_cycle_fJ)
        row["input_cap_fF"] = _sig((e2.q_in_rise_fC + e2.q_in_fall_fC) / 2 / corner.vdd)
        row["leakage_pW"] = {f"{dut.input_pin}={s}": _sig(v) for s, v in leak.items()}
        row["leakage_mean_pW"] = _sig(sum(leak.values()) / len(leak))
        return row
    return collect


def compare(build_dir: Path, max_workers: int | None = None) -> dict:
    """Our cells against the kit's cells of the same function, same bench, typ and slow; writes
    build_dir/compare.json and returns the same dict. Only cells with a kit_reference in the spec are
    compared (the kit has no cell of a dual-rail pair's function); the others are listed under
    "not_compared" and left out of the bench."""
    t0 = time.monotonic()
    names = spec.static_cells()
    pairs = {c: spec.cell(c).kit_reference for c in names if spec.cell(c).kit_reference}
    not_compared = [c for c in names if c not in pairs]
    ours = list(pairs)
    if not ours:
        raise AbrailError("no cell of the spec has a kit_reference: there is nothing to compare with the kit")
    work = build_dir / "compare"
    prepared = prepare_cells(ours, work, max_workers, kit_cells=sorted(set(pairs.values())))
    t_prep = time.monotonic() - t0
    with ThreadPoolExecutor(max_workers=max_workers or pool_size()) as pool:
        pending = {(k, c): bench_cell(prepared[c][0], prepared[c][1], CORNERS[k], work / "bench" / c / k, pool)
                   for k in CORNERS for c in prepared}
        results = {key: collect() for key, collect in pending.items()}
    out = {
        "method": {
            "extraction": STUDY_ENGINE,
            "input_slew_ns": COMPARE_SLEW_NS,
            "slew_thresholds_pct": [SLEW_LOW * 100, SLEW_HIGH * 100],
            "delay_threshold_pct": DELAY_AT * 100,
            "loads": [ld.label() for ld in COMPARE_LOADS],
            "fanout_load": "copies of the same extracted cell's input on the output (their own supply)",
            "energy": f"VDD energy over one input rise and fall, load {ENERGY_LOAD.label()}",
            "input_cap": f"charge into the input over a full swing / VDD, mean of rise and fall, load "
                         f"{ENERGY_LOAD.label()}",
            "leakage": "VDD x static VDD current per input state",
        },
        "pairs": pairs,
        "not_compared": not_compared,
        "corners": {k: {"vdd_v": CORNERS[k].vdd, "temp_c": CORNERS[k].temp_c,
                        "cells": {c: results[(k, c)] for c in prepared}} for k in CORNERS},
        "seconds": {"prepare": round(t_prep, 1), "total": round(time.monotonic() - t0, 1)},
    }
    build_dir.mkdir(parents=True, exist_ok=True)
    (build_dir / "compare.json").write_text(json.dumps(out, indent=1, sort_keys=True) + "\n")
    return out
