"""The directional-latch buffer's planted faults in its layout: each is planted in a copy of the
built GDS, shown to fail LVS against the hand-written schematic, then extracted with the study engine and
run in the handshake bench (in a chain of the good extracted cell) to show what the fault does:

1. the pass transistor's gate contact removed (its only connection to LAck): its gate floats; the extracted
   netlist leaves it at its parasitic capacitance with a 1 GOhm leak to VSS (it drifts low), so the
   directional discharge of the second rail stops and the handshake must deadlock;
2. the ZT and ZF pin labels exchanged: the cell works but its outputs are named the other way round: every
   cycle is a function failure and disagrees with the Verilog model;
3. one completion input cut: the contacts of the four gates that ZF drives in the completion (MN_ds1_F,
   MN_ds2_T, MP_ds1_F, MP_ds2_T) removed; the cut gates float, and the handshake must deadlock at either
   float level, so the fault is run twice: with a 1 GOhm leak to VDD (the gates stay high: RReq never
   rises) and to VSS (they drift low: RReq never falls).

A floating gate is found in the extracted netlist as a net that touches only MOS gates and no pin.
"""

from __future__ import annotations

from pathlib import Path

from abrail.errors import AbrailError
from abrail.extraction.engines import STUDY_ENGINE, extract
from abrail.layout import geometry
from abrail.netlists.circuit import CELL_DIR, load_cell
from abrail.placement.problem import load
from abrail.simulation import handshake as hs
from abrail.simulation.ngspice import join_continuations
from abrail.technology.tech import TECH
from abrail.verification.damage import Outcome, gate_contacts_removed, pin_labels_swapped
from abrail.verification.kitrun import run_cell_lvs

CELL = hs.CELL
LEAK_OHM = "1G"
BITS = (0, 1, 1, 0, 0, 1, 0, 1)  # warm-up and both values; a deadlock shows in the first cycles


def _gate_point(geo: geometry.Geometry, device: str) -> tuple[float, float]:
    """A point on the device's gate poly, over its channel."""
    d = geo.problem.device(device)
    slot = geo.placement.where[device][0]
    lo, hi = ((TECH.n_bottom_um, TECH.n_bottom_um + d.w_um) if d.kind == "n"
              else (TECH.p_top_um - d.w_um, TECH.p_top_um))
    return geo.x(2 * slot + 1), round((lo + hi) / 2, 4)


def _geometry(build_cells: Path) -> geometry.Geometry:
    pr, pl = load(build_cells / f"{CELL}.placement.json")
    return geometry.build(pr, pl)


def floating_gates(netlist: Path) -> list[str]:
    """Nets of the extracted subcircuit that only MOS gates touch (no diffusion, no pin)."""
    pins: list[str] = []
    gate: dict[str, int] = {}
    other: set[str] = set()
    for ln in join_continuations(netlist.read_text()):
        w = ln.split()
        if not w:
            continue
        if w[0].lower() == ".subckt":
            pins = w[2:]
        elif w[0][0] in "XxMm" and any("sg13_lv_" in t for t in w):
            d, g, s, b = w[1:5]
            gate[g] = gate.get(g, 0) + 1
            other.update((d, s, b))
    return sorted(n for n in gate if n not in other and n not in pins)


def with_leaks(netlist: Path, nets: list[str], to: str, out: Path) -> Path:
    """The extracted netlist with a LEAK_OHM resistor from each floating net to `to` (VDD or VSS)."""
    if not nets:
        raise AbrailError(f"{netlist}: no floating gate to give a leak")
    lines = netlist.read_text().splitlines()
    end = max(i for i, ln in enumerate(lines) if ln.lower().startswith(".ends"))
    leaks = [f"Rleak{i} {n} {to} {LEAK_OHM}" for i, n in enumerate(nets)]
    out.write_text("\n".join(lines[:end] + [f"* planted fault: floating gate(s) leak to {to}"] + leaks
                             + lines[end:]) + "\n")
    return out


def _bench(netlist: Path, good: Path, work: Path) -> hs.BenchResult:
    return hs.run_bench(netlist, hs.BenchConfig("typ", BITS, settings="timing"), work, neighbour_netlist=good)


def _lvs(bad: Path, work: Path) -> tuple[bool, str]:
    r = run_cell_lvs(bad, CELL_DIR / f"{CELL}.cdl", CELL, work)
    return not r.match, "LVS " + ("match" if r.match else "mismatch")


def _extract(gds: Path, work: Path) -> Path:
    return extract(CELL, gds, CELL_DIR / f"{CELL}.cdl", list(load_cell(CELL).pins), STUDY_ENGINE, work).path


def _cut_gates(gds: Path, build_cells: Path, good: Path, work: Path, devices: tuple[str, ...], leak_to: str,
               tag: str, name: str) -> list[Outcome]:
    """Remove the gate contacts of `devices` in a copy; LVS it; extract it, give every floating gate a leak
    to `leak_to`, and run it in the chain; the bench row is caught when the handshake deadlocks."""
    geo = _geometry(build_cells)
    bad, done = gds, []
    for i, dev in enumerate(devices):
        x, y = _gate_point(geo, dev)
        bad, what = gate_contacts_removed(bad, CELL, work / f"{tag}_{i}.gds", x, y)
        done.append(f"{dev}: {what}")
    lvs_caught, lvs_how = _lvs(bad, work / f"{tag}_lvs")
    ex = _extract(bad, work / f"{tag}_pex")
    fl = floating_gates(ex)
    r = _bench(with_leaks(ex, fl, leak_to, work / f"{tag}_leak.spice"), good, work / f"{tag}_bench")
    return [Outcome(name, CELL, "netgen LVS", lvs_caught, "; ".join(done) + f"; {lvs_how}"),
            Outcome(name, CELL, "extracted handshake bench (deadlock detector)", r.deadlock is not None,
                    f"floating gate(s) {fl} leak to {leak_to}; "
                    + (f"deadlock: {r.deadlock}" if r.deadlock else f"{len(r.cycles)} cycles completed"))]


def plant_pass_contact(gds: Path, build_cells: Path, good: Path, work: Path) -> list[Outcome]:
    return _cut_gates(gds, build_cells, good, work, ("MN_pass_C",), "VSS", "pass_cut",
                      "pass transistor's only contact removed")


def plant_outputs_exchanged(gds: Path, good: Path, work: Path) -> list[Outcome]:
    bad, what = pin_labels_swapped(gds, CELL, work / "zt_zf.gds", ("ZT", "ZF"))
    lvs_caught, lvs_how = _lvs(bad, work / "zt_zf_lvs")
    ex = _extract(bad, work / "zt_zf_pex")
    r = _bench(ex, good, work / "zt_zf_bench")
    model = hs.model_mismatches(r, hs.run_model(r.config.bits, work / "zt_zf_model"))
    counted = [c for c in r.cycles if c.index >= hs.WARMUP_CYCLES]
    name = "ZT and ZF outputs exchanged"
    return [Outcome(name, CELL, "netgen LVS", lvs_caught, f"{what}; {lvs_how}"),
            Outcome(name, CELL, "extracted bench vs Verilog model", r.complete and len(model) > 0
                    and len(r.function_failures) >= len(counted),
                    f"{len(r.function_failures)} function failures, {len(model)} disagreements with the model "
                    f"over {len(r.cycles)} cycles")]


COMPLETION_ZF_GATES = ("MN_ds1_F", "MN_ds2_T", "MP_ds1_F", "MP_ds2_T")  # the gates ZF drives in the completion


def plant_completion_input_cut(gds: Path, build_cells: Path, good: Path, work: Path) -> list[Outcome]:
    out = []
    for leak, level in (("VDD", "high"), ("VSS", "low")):
        out += _cut_gates(gds, build_cells, good, work, COMPLETION_ZF_GATES, leak, f"completion_cut_{level}",
                          f"one completion input (ZF) cut, floating {level}")
    return out


def run_all(gds: Path, build_cells: Path, good: Path, work: Path) -> list[Outcome]:
    """The three ADLBL layout faults: LVS and the extracted bench each, as Outcome rows."""
    work.mkdir(parents=True, exist_ok=True)
    return (plant_pass_contact(gds, build_cells, good, work) + plant_outputs_exchanged(gds, good, work)
            + plant_completion_input_cut(gds, build_cells, good, work))

