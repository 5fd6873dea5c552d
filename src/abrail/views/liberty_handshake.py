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

Every entry written here is checked against an independent simulation (`simulate` / `compare`, below: a ring
of copies of the extracted cell written by abrail.simulation.independent, its pin capacitances from decks of
their own), within the spec's [liberty_check] tolerances.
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
from abrail.technology import spec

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


# --- the independent check ----------------------------------------------------------------------------------
#
# Every entry of the handshake cell against abrail.simulation.independent (its own environment and decks, no
# setting or measurement shared with the chain bench above): the LReq -> ZT / ZF tables at the first, a middle
# and the last load of the table's index and between two loads (CHECK_LOAD_FF, linear interpolation, the
# requirement's arc re-simulation, CHECK_TOLERANCE), the LReq -> RReq / LAck scalars at the first load, every
# arc's timing sense and edge, and the LReq and RAck pin capacitances. Tolerances: the spec's [liberty_check].

_LREQ_SLEW = re.compile(r"LReq edge from a real sender stage, ([0-9.eE+-]+) ns 20-80 %")


def _load_index_fF(lib, template: str = TEMPLATE) -> list[float]:
    from abrail.errors import AbrailError

    tpl = lib.find("lu_table_template", template)
    if len(tpl) != 1 or "index_1" not in tpl[0].complex:
        raise AbrailError(f"the library has no lu_table_template {template} with an index_1")
    return [float(x) * 1000 for x in tpl[0].complex["index_1"][0].replace(",", " ").split()]


CHECK_LOAD_FF = 11.0  # between two table loads (8 and 14 fF): the check interpolates, it does not look up
CHECK_TOLERANCE = spec.liberty_check()["between_rel"]  # the requirement's arc re-simulation


@dataclass
class HandshakeSims:
    """The independent simulation of the handshake cell at one corner: pin capacitances (pF) and ring runs by
    (bit, load fF)."""
    cell: str
    corner: str
    caps: dict
    runs: dict


def simulate(lib_text: str, corner: str, netlist: Path, work: Path, cell: str = hs.CELL,
             max_workers: int = 2) -> HandshakeSims:
    """The independent runs the check needs: LReq and RAck capacitances, and a ring run for each bit at the
    first, a middle and the last load of the library's handshake table index and at CHECK_LOAD_FF."""
    from abrail.simulation import independent
    from abrail.views import liberty

    lib = liberty.parse_liberty(lib_text)
    cond = liberty.condition_of(lib, corner)
    loads = _load_index_fF(lib)
    points = sorted({loads[0], loads[len(loads) // 2], loads[-1], CHECK_LOAD_FF})
    work = Path(work).resolve()
    with ThreadPoolExecutor(max_workers=max_workers) as ex:
        caps = {pin: ex.submit(independent.handshake_pin_cap_pF, netlist, cell, pin, other, cond, corner,
                               work / corner / f"cap_{pin}")
                for pin, other in (("LReq", "RAck"), ("RAck", "LReq"))}
        runs = {(bit, load): ex.submit(independent.handshake_eval, netlist, cell, cond, corner, bit, load,
                                       work / corner / f"bit{bit}_{load:g}fF")
                for load in points for bit in (0, 1)}
        return HandshakeSims(cell, corner, {k: f.result() for k, f in caps.items()},
                             {k: f.result() for k, f in runs.items()})


def independent_check(lib_text: str, corner: str, netlist: Path, work: Path, cell: str = hs.CELL,
                      max_workers: int = 2):
    """simulate, then compare."""
    return compare(lib_text, corner, simulate(lib_text, corner, netlist, work, cell, max_workers))


def compare(lib_text: str, corner: str, sims: HandshakeSims):
    """The handshake cell's entries in `lib_text` against its independent simulation `sims`; a
    liberty.CheckResult whose findings are one line each (a specification corner that is not the kit's,
    liberty.corner_findings, is one). A library that does not parse, or lacks the cell, its table template
    or the LReq slew its comment states, is an error (AbrailError)."""
    from abrail.views import liberty

    res = _compare(lib_text, corner, sims)
    res.findings += liberty.corner_findings(corner)
    return res


def _compare(lib_text: str, corner: str, sims: HandshakeSims):
    """compare without the corner comparison."""
    from abrail.errors import AbrailError
    from abrail.views import liberty

    cell = sims.cell
    if sims.corner != corner:
        raise AbrailError(f"simulations at {sims.corner} given to check the {corner} library")
    tol = spec.liberty_check()
    lib = liberty.parse_liberty(lib_text)
    liberty.condition_of(lib, corner)
    grp = liberty._lib_cell(lib, cell)
    m = re.search(rf"cell \({cell}\) {{\s*/\*[^*]*?" + _LREQ_SLEW.pattern, lib_text)
    if not m:
        raise AbrailError(f"{corner} {cell}: the cell's comment states no LReq slew ('LReq edge from a real sender "
                          "stage, X ns 20-80 %')")
    lreq_slew = float(m.group(1))
    loads = _load_index_fF(lib)
    points = sorted({loads[0], loads[len(loads) // 2], loads[-1], CHECK_LOAD_FF})
    if any((b, x) not in sims.runs for b in (0, 1) for x in points):
        raise AbrailError(f"{corner} {cell}: the table's loads {loads} are not the ones simulated")
    runs, caps = sims.runs, sims.caps
    res = liberty.CheckResult(corner, [], [])
    for pin in CAP_PINS:
        pg = grp.find("pin", pin)
        if len(pg) != 1:
            res.findings.append(f"{corner} {cell} {pin}: {len(pg)} pin groups, one is needed")
            continue
        res.add(liberty.Entry(corner, cell, pin, "capacitance", "idle, the other input low",
                              liberty._number(pg[0], "capacitance", f"{corner} {cell} {pin}"), caps[pin], "pF",
                              tol["handshake_capacitance_rel"] * caps[pin], liberty._pct(tol["handshake_capacitance_rel"])))
    # the LReq edge the tables are measured with, as the cell's comment states it
    sim = sum(x.outputs["LReq"][2] for x in runs.values()) / len(runs)
    res.add(liberty.Entry(corner, cell, "LReq", "input transition (stated in the cell's comment)", "every run",
                          lreq_slew, sim, "ns", tol["handshake_transition_rel"] * sim,
                          liberty._pct(tol["handshake_transition_rel"])))
    # (output, the bit whose cycle measures it, loads)
    for out, bit, at in (("ZT", 1, points), ("ZF", 0, points), ("RReq", None, [loads[0]]), ("LAck", None, [loads[0]])):
        timing = [t for p in grp.find("pin", out) for t in p.find("timing") if t.attrs.get("related_pin") == "LReq"]
        if len(timing) != 1:
            res.findings.append(f"{corner} {cell} {out}: {len(timing)} timing groups related to LReq, one is needed")
            continue
        t = timing[0]
        bits = (bit,) if bit is not None else (0, 1)
        dirs = {runs[(b, load)].outputs[out][0] for b in bits for load in at}
        if len(dirs) != 1:
            res.findings.append(f"{corner} {cell} {out}: the output moves both ways on LReq rising")
            continue
        rising = dirs.pop()
        edge = "rise" if rising else "fall"
        sense = "positive_unate" if rising else "negative_unate"
        if t.attrs.get("timing_sense") != sense:
            res.findings.append(f"{corner} {cell} {out} (from LReq) timing_sense: Liberty {t.attrs.get('timing_sense')}, "
                                f"independent simulation {sense} (the output {'rises' if rising else 'falls'} on LReq "
                                "rising)")
        names = {g.kind for g in t.groups}
        want = {f"cell_{edge}", f"{edge}_transition"}
        if names != want:
            res.findings.append(f"{corner} {cell} {out} (from LReq): tables {', '.join(sorted(names))}; the output "
                                f"{'rises' if rising else 'falls'} on LReq rising: {', '.join(sorted(want))}")
            continue
        for name, k, rel in ((f"cell_{edge}", 1, "handshake_delay_rel"), (f"{edge}_transition", 2, "handshake_transition_rel")):
            try:
                vals = [float(v) for v in " ".join(t.find(name)[0].complex.get("values", [])).replace(",", " ").split()]
            except ValueError:
                raise AbrailError(f"{corner} {cell} {out} {name}: values that are not numbers") from None
            if len(vals) not in (1, len(loads)) or (len(vals) == 1 and bit is not None):
                res.findings.append(f"{corner} {cell} {out} {name}: {len(vals)} values, the index has {len(loads)}")
                continue
            for load in at:
                sim = sum(runs[(b, load)].outputs[out][k] for b in bits) / len(bits)
                if load == CHECK_LOAD_FF and len(vals) > 1:
                    lib_v = float(np.interp(load, loads, vals))
                    res.add(liberty.Entry(corner, cell, f"{out} (from LReq)", name, f"{load:g} fF between table loads",
                                          lib_v, sim, "ns", CHECK_TOLERANCE * abs(sim), liberty._pct(CHECK_TOLERANCE)))
                    continue
                lib_v = vals[loads.index(load)] if len(vals) > 1 else vals[0]
                res.add(liberty.Entry(corner, cell, f"{out} (from LReq)", name, f"{load:g} fF", lib_v, sim, "ns",
                                      tol[rel] * abs(sim), liberty._pct(tol[rel])))
    return res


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
    """The requirement's arc re-simulation: the LReq -> `pin` falling delay at a load between the table's
    points, simulated by the independent ring (abrail.simulation.independent.handshake_eval: the cell
    between copies of its own extracted netlist; `neighbours` is not used, the ring's copies are the
    cell's), against the cell_fall table of `lib_text` interpolated linearly at that load."""
    from abrail.simulation import independent
    from abrail.views import liberty

    lib = liberty.parse_liberty(lib_text)
    cond = liberty.condition_of(lib, corner)
    grp = lib.find("cell", hs.CELL)
    if not grp:
        raise ToolError(f"the library has no cell {hs.CELL}")
    timing = [t for p in grp[0].find("pin", pin) for t in p.find("timing")
              if t.attrs.get("related_pin", "").strip('"') == "LReq"]
    if not timing or not timing[0].find("cell_fall"):
        raise ToolError(f"{hs.CELL}: no LReq -> {pin} cell_fall table in the library")
    table = timing[0].find("cell_fall")[0]
    vals = [float(v) for v in re.findall(r"-?\d+\.?\d*(?:e-?\d+)?", " ".join(table.complex["values"]))]
    lib_ns = float(np.interp(load_fF, _load_index_fF(lib), vals))
    bit = 1 if pin == "ZT" else 0
    r = independent.handshake_eval(netlist, hs.CELL, cond, corner, bit, load_fF, Path(work).resolve())
    return ArcCheck(pin, load_fF, lib_ns, r.outputs[pin][1])
