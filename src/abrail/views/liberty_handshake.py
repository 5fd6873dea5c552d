"""The ADLBL's Liberty cell: the arcs a static timing tool can use, measured in the reactive handshake bench.

A handshake cell has no Boolean function from its pins, so the combinational characterizer does not apply.
What a timing tool can use are the request-to-output arcs, measured here in the bench's chain (a real ADLBL
sender stage drives LReq, a real receiver stage and the sink load the outputs), one run per output load
with both output rails at that load and bits of both values:

* LReq rising -> ZT falling (cycles of bit 1) and LReq rising -> ZF falling (bit 0): cell_fall and
  fall_transition against the output load (a one-dimensional table: the input edge is the sender stage's
  own, its transition time is stated in the file, not swept);
* LReq rising -> RReq rising and LReq rising -> LAck falling: one value each (scalar), at the bench's own
  loads (one ADLBL receiver on RReq, one sender on LAck), from the run at the lightest output-rail load;
* pin capacitance of LReq and RAck: the charge a 0 -> VDD ramp draws with the cell idle, over VDD.

Not modelled (stated in the cell's comment): the data rails AT/AF (precharged by the cell and discharged by
the sender and the pass transistor, an inout protocol, not an arc), the precharge edges (outputs rising are
the fanout's), RAck's arcs (RAck only releases the clamp and re-arms the pull-down) and the precharge margin, the
circuit's one timing assumption (reports/adlbl-energy.md measures it in every stage).
"""

from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from abrail.errors import ToolError
from abrail.simulation import handshake as hs
from abrail.simulation import ngspice

LOADS_FF = (2.0, 4.0, 8.0, 14.0, 20.0, 26.0)
BITS = (0, 1, 1, 0, 1, 0, 0, 1)  # both values, every transition; the first WARMUP cycles are not used
TEMPLATE = "abrail_handshake_load_6"
CAP_PINS = ("LReq", "RAck")
RAMP_PS = 50


@dataclass
class HandshakeChar:
    cell: str
    corner: str
    area_um2: float
    netlist: str
    lreq_slew_ns: float
    # (related pin, pin) -> table name -> values (ns), one per LOADS_FF or a single value
    arcs: dict[tuple[str, str], dict[str, list[float]]] = field(default_factory=dict)
    pin_cap_pF: dict[str, float] = field(default_factory=dict)


def _mean(vals: list[float], what: str) -> float:
    vals = [v for v in vals if np.isfinite(v)]
    if not vals:
        raise ToolError(f"no cycle measured {what}")
    return float(np.mean(vals))


def pin_caps_pF(netlist: Path, corner: str, work: Path) -> dict[str, float]:
    """Charge drawn by a 0 -> VDD ramp on each of CAP_PINS with the cell idle (rails precharged by ideal
    sources, the other input low), over VDD."""
    c = ngspice.CORNERS[corner]
    work = Path(work).resolve()  # ngspice runs in a folder of its own: the deck's include must be absolute
    work.mkdir(parents=True, exist_ok=True)
    dut, _ = hs.prepare_netlists(netlist, work)
    out = {}
    for pin in CAP_PINS:
        level = {p: 0.0 for p in CAP_PINS}
        src = {"AT": c.vdd, "AF": c.vdd, "ZT": c.vdd, "ZF": c.vdd, **level}
        lines = [f"* {pin} input capacitance ({corner})", ngspice.corner_header(c), f".include {dut}",
                 f"vdd vdd 0 dc {c.vdd}"]
        for p, v in src.items():
            if p == pin:
                lines.append(f"v{p} n{p} 0 pwl(0 0 0.5n 0 {0.5 + RAMP_PS / 1000}n {c.vdd})")
            else:
                lines.append(f"v{p} n{p} 0 dc {v}")
        lines += ["xd nAT nAF nZT nZF nLReq lack rreq nRAck vdd 0 dut_adlbl",
                  f".meas tran q integ i(v{pin}) from=0.4n to=2n", ".tran 1p 2n", ".end"]
        res = ngspice.run("\n".join(lines) + "\n", work / pin, "cap")
        if "q" not in res:
            raise ToolError(f"{pin} capacitance not measured ({work / pin})")
        out[pin] = abs(res["q"]) / c.vdd * 1e12
    return out


def characterize(netlist: Path, corner: str, area_um2: float, work: Path, jobs: int = 2,
                 neighbours: Path | None = None) -> HandshakeChar:
    """`neighbours`: the netlist of the chain's sender and receiver stages (default: the schematic)."""
    cfgs = {load: hs.BenchConfig(corner, BITS, load, load, settings="timing") for load in LOADS_FF}
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = {load: ex.submit(hs.run_bench, netlist, cfg, work / f"{corner}_{load:g}fF", neighbours)
                for load, cfg in cfgs.items()}
        runs = {load: f.result() for load, f in futs.items()}
    for load, r in runs.items():
        if not r.complete or r.function_failures:
            raise ToolError(f"{netlist}: the handshake bench at {corner}, {load:g} fF did not complete "
                            f"correctly ({r.deadlock or 'function failure'}); no Liberty from it")
    used = {load: [c for c in r.cycles if c.index >= hs.WARMUP_CYCLES] for load, r in runs.items()}
    ch = HandshakeChar(hs.CELL, corner, area_um2, str(netlist), _mean(
        [c.slews_ns["lreq_rise"] for cs in used.values() for c in cs], "the LReq slew"))
    for pin, event, bit in (("ZT", "zt_fall", 1), ("ZF", "zf_fall", 0)):
        delay, slew = [], []
        for load in LOADS_FF:
            cs = [c for c in used[load] if c.bit == bit]
            delay.append(_mean([c.times_ns[event] - c.times_ns["lreq_rise"] for c in cs], f"{pin} at {load}"))
            slew.append(_mean([c.slews_ns[event] for c in cs], f"{pin} slew at {load}"))
        ch.arcs[("LReq", pin)] = {"cell_fall": delay, "fall_transition": slew}
    light = used[LOADS_FF[0]]
    for pin, event, kind in (("RReq", "rreq_rise", "rise"), ("LAck", "lack_fall", "fall")):
        ch.arcs[("LReq", pin)] = {
            f"cell_{kind}": [_mean([c.times_ns[event] - c.times_ns["lreq_rise"] for c in light], pin)],
            f"{kind}_transition": [_mean([c.slews_ns[event] for c in light], f"{pin} slew")]}
    ch.pin_cap_pF = pin_caps_pF(netlist, corner, work / f"{corner}_caps")
    return ch


def characterize_cell(cell: str, build_dir: Path, corners: list[str], jobs: int = 2) -> dict[str, HandshakeChar]:
    """Build the cell from source, extract it with the study engine and characterize it at each corner in a
    chain of its own extracted netlist (sender, cell, receiver): corner -> HandshakeChar."""
    from abrail.extraction.engines import STUDY_ENGINE, extract
    from abrail.layout.writer import build_cell
    from abrail.netlists.circuit import CELL_DIR, load_cell
    from abrail.technology import spec
    from abrail.technology.tech import TECH

    if cell != hs.CELL:
        raise ToolError(f"{cell}: the handshake bench knows only {hs.CELL}")
    build_dir = Path(build_dir).resolve()
    build_cell(cell, build_dir / "cells")
    ex = extract(cell, build_dir / "cells" / f"{cell}.gds", CELL_DIR / f"{cell}.cdl", list(load_cell(cell).pins),
                 STUDY_ENGINE, build_dir / "pex" / cell)
    area = round(spec.cell(cell).width_sites * TECH.site_um * TECH.row_height_um, 6)
    return {k: characterize(ex.path, k, area, build_dir / "handshake" / cell, jobs, neighbours=ex.path)
            for k in corners}


def _n(v: float) -> str:
    s = f"{v:.5g}"
    return "0" if s in ("-0", "0") else s


def template_lines() -> list[str]:
    return [f"  lu_table_template ({TEMPLATE}) {{",
            "    variable_1 : total_output_net_capacitance;",
            f'    index_1 ("{", ".join(_n(l / 1000) for l in LOADS_FF)}");',
            "  }"]


def cell_lines(ch: HandshakeChar) -> list[str]:
    """The cell group (pins in the schematic's order, fixed number format: the text is deterministic)."""
    L = [f"  cell ({ch.cell}) {{",
         f"    /* four-phase dual-rail handshake cell, measured in the reactive chain of abrail.simulation."
         f"handshake; LReq edge from a real sender stage, {_n(ch.lreq_slew_ns)} ns 20-80 %. Not modelled: "
         "the data rails AT/AF (an inout precharge/discharge protocol), the precharge edges, RAck's arcs, "
         "and the precharge margin, the one timing assumption (measured by the bench in every stage). */",
         f"    area : {ch.area_um2:.8g};"]

    def table(name: str, vals: list[float]) -> list[str]:
        if len(vals) == 1:
            return [f"        {name} (scalar) {{", f'          values ("{_n(vals[0])}");', "        }"]
        return [f"        {name} ({TEMPLATE}) {{", f'          values ("{", ".join(_n(v) for v in vals)}");',
                "        }"]

    for pin in hs.PINS:
        if pin in ("VDD", "VSS"):  # supplies: no pin group, as for the library's other cells
            continue
        arcs = {rel: t for (rel, p), t in ch.arcs.items() if p == pin}
        direction = "inout" if pin in ("AT", "AF") else ("input" if pin in CAP_PINS else "output")
        L += [f"    pin ({pin}) {{", f"      direction : {direction};"]
        if pin in ch.pin_cap_pF:
            L.append(f"      capacitance : {_n(ch.pin_cap_pF[pin])};")
        for rel, tabs in sorted(arcs.items()):
            sense = "positive_unate" if any(k.startswith("cell_rise") for k in tabs) else "negative_unate"
            L += ["      timing () {", f'        related_pin : "{rel}";', f"        timing_sense : {sense};",
                  "        timing_type : combinational;"]
            for name in sorted(tabs):
                L += table(name, tabs[name])
            L.append("      }")
        L.append("    }")
    return L + ["  }"]


def insert_into(lib_text: str, chars: list[HandshakeChar]) -> str:
    """A library text with the handshake template (after the last template) and the cells (before the
    library's closing brace) added."""
    if not chars:
        return lib_text
    head, sep, rest = lib_text.partition("  cell (")
    if not sep:
        raise ToolError("the library has no cell group to place the handshake cells beside")
    body = rest.rstrip()
    if not body.endswith("}"):
        raise ToolError("the library text does not end with its closing brace")
    cells = [ln for ch in sorted(chars, key=lambda c: c.cell) for ln in cell_lines(ch)]
    return head + "\n".join(template_lines()) + "\n" + sep + body[:-1].rstrip("\n") + "\n" + "\n".join(cells) + "\n}\n"


CHECK_LOAD_FF = 11.0  # between two table loads (8 and 14 fF): the check interpolates, it does not look up
CHECK_TOLERANCE = 0.10


@dataclass
class ArcCheck:
    pin: str
    load_fF: float
    lib_ns: float
    sim_ns: float

    @property
    def error(self) -> float:
        return self.lib_ns / self.sim_ns - 1

    @property
    def ok(self) -> bool:
        return abs(self.error) <= CHECK_TOLERANCE


def check_arc(lib_text: str, netlist: Path, corner: str, work: Path, pin: str = "ZT",
              load_fF: float = CHECK_LOAD_FF, neighbours: Path | None = None) -> ArcCheck:
    """Re-simulate the LReq -> `pin` falling delay at a load between the table's points, in the same chain,
    and compare it with the cell_fall table of `lib_text` interpolated linearly at that load."""
    from abrail.views import liberty

    lib = liberty.parse_liberty(lib_text)
    grp = lib.find("cell", hs.CELL)
    if not grp:
        raise ToolError(f"the library has no cell {hs.CELL}")
    timing = [t for p in grp[0].find("pin", pin) for t in p.find("timing")
              if t.attrs.get("related_pin", "").strip('"') == "LReq"]
    if not timing:
        raise ToolError(f"{hs.CELL}: no LReq -> {pin} arc in the library")
    table = timing[0].find("cell_fall")[0]
    vals = [float(v) for v in re.findall(r"-?\d+\.?\d*(?:e-?\d+)?", " ".join(table.complex["values"]))]
    lib_ns = float(np.interp(load_fF, LOADS_FF, vals))
    bit, event = (1, "zt_fall") if pin == "ZT" else (0, "zf_fall")
    r = hs.run_bench(netlist, hs.BenchConfig(corner, BITS, load_fF, load_fF, settings="timing"), work, neighbours)
    if not r.complete or r.function_failures:
        raise ToolError(f"{netlist}: the check run at {corner}, {load_fF:g} fF did not complete correctly")
    cs = [c for c in r.cycles if c.index >= hs.WARMUP_CYCLES and c.bit == bit]
    sim_ns = _mean([c.times_ns[event] - c.times_ns["lreq_rise"] for c in cs], f"{pin} at {load_fF}")
    return ArcCheck(pin, load_fF, lib_ns, sim_ns)
