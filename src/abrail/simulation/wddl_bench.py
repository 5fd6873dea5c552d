"""Protocol bench and energy sweep of the WDDL buffer pair (abrail_wddl_buf_1) on its extracted netlist.

WDDL (Tiri and Verbauwhede, DATE 2004) runs in two phases. In precharge the spacer 00 enters at the inputs
and propagates through every gate; in evaluate exactly one rail of each pair rises (code word 10 for data 1,
01 for data 0). The bench drives the DUT as a real WDDL pipeline does:

    behavioural driver -> S (extracted abrail_wddl_buf_1) -> DUT (extracted) -> R (extracted) -> fixed load

* the driver is two PWL sources on S's inputs: spacer 00 in precharge, the code word of the cycle's data bit
  in evaluate, EDGE_PS edges; the data come from a fixed seed and hold every transition 0->0, 0->1, 1->0,
  1->1;
* S's outputs (the DUT's input wires) carry WIRE_fF each; the DUT's output rails carry the swept loads plus
  R's inputs; R's outputs carry WIRE_fF each;
* the DUT, S, R and the driver have separate supplies. Supply charge is integrated inside the simulator (a
  1 fF charge meter per supply), so energy uses ngspice's own integration; the driver's energy is the
  integral of v*i of its two sources.

A cycle is one evaluate followed by one precharge: cycle k runs from the driver's k-th evaluate edge to its
(k+1)-th, so every transition in it is caused by bit k (the rail that bit k raised is returned by the same
cycle's precharge). The run starts with one precharge phase (all rails at 0, the DC operating point).

Checks per cycle, on the DUT's inputs (S's outputs), the DUT's outputs and R's outputs, sampled SAMPLE_PS
before the end of each phase. Protocol: after evaluate a valid code word (one rail above HIGH_FRACTION*VDD,
the other below LOW_FRACTION*VDD, either way round); after precharge the spacer (both below
LOW_FRACTION*VDD). A failing sample names the cycle, the node, the rail (against the code word the data asks
for) and the voltage. Function: the DUT's sampled outputs (both phases) are compared with the cell's Verilog
model simulated by Icarus Verilog on the same input sequence (abrail.simulation.functional.run_model), so an
inverted but valid code word is a function failure, not a protocol failure.

`run_study(build_dir, report_dir)` builds and extracts the cell, runs the sweep at typ and slow (one DUT
output rail at LIGHT_fF, the other at each of HEAVY_fF, both ways round; the balanced point once), writes
build_dir/wddl-energy.json, report_dir/wddl-energy.md and report_dir/wddl-energy.png and returns the numbers.

    python -m abrail.simulation.wddl_bench [--build build] [--out reports] [--jobs 2]
"""

from __future__ import annotations

import argparse
import json
import random
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from abrail.errors import NetlistError, ToolError
from abrail.netlists.circuit import CELL_DIR, load_cell
from abrail.simulation import balance, functional, ngspice

CELL = "abrail_wddl_buf_1"
PINS = ["AT", "AF", "ZT", "ZF", "VDD", "VSS"]
SCHEMATIC = CELL_DIR / f"{CELL}.cdl"
ROOT = Path(__file__).resolve().parents[3]

TOPOLOGY = "WDDL"
LIGHT_fF = 2.0
HEAVY_fF = (2.0, 4.0, 8.0, 14.0, 20.0, 26.0)
WIRE_fF = 2.0            # S's output wires (the DUT's inputs) and R's output load
STUDY_CORNERS = ("typ", "slow")
CYCLES = 32              # data bits, every one counted
SEED = 2004
EDGE_PS = 50.0           # driver edges, 0-100 %
PHASE_NS = {"typ": 1.0, "slow": 1.0}   # precharge and evaluate each; one cycle = two phases
SAMPLE_PS = 20.0         # rails are sampled this long before the end of each phase
HIGH_FRACTION = 0.9
LOW_FRACTION = 0.1
TSTEP_PS = 10            # ngspice's largest time step (it refines on its own error estimate)
SUPPLIES = ("dut", "s", "r", "env")
REPORT_SUPPLIES = {"DUT": ("dut",), "DUT+neighbours": ("dut", "s", "r")}
NODES = {"dut_in": ("a_t", "a_f"), "dut_out": ("z_t", "z_f"), "recv_out": ("r_t", "r_f")}
PROBES = ["v(a_t)", "v(a_f)", "v(z_t)", "v(z_f)", "v(r_t)", "v(r_f)"] + [f"v(q_{s})" for s in SUPPLIES]


# --------------------------------------------------------------------------------------------- data

ALL_TRANSITIONS = {(0, 0), (0, 1), (1, 0), (1, 1)}


def transitions(bits) -> set[tuple[int, int]]:
    return {(bits[i], bits[i + 1]) for i in range(len(bits) - 1)}


def random_bits(n: int = CYCLES, seed: int = SEED) -> tuple[int, ...]:
    """`n` random bits from a fixed seed, drawn again (same generator) until every transition 0->0, 0->1,
    1->0, 1->1 occurs."""
    if n < 5:
        raise ValueError("at least 5 bits are needed to hold all four transitions")
    rng = random.Random(seed)
    while True:
        bits = tuple(rng.randint(0, 1) for _ in range(n))
        if transitions(bits) >= ALL_TRANSITIONS:
            return bits


# --------------------------------------------------------------------------------------------- netlists

def to_ngspice(text: str, rename: str, origin: str = "<text>") -> str:
    """Subcircuit CELL of a CDL or SPICE text, renamed to `rename`, in ngspice form, ports checked against
    PINS (see ngspice.subckt_to_ngspice)."""
    return ngspice.subckt_to_ngspice(text, CELL, PINS, rename, origin)


def extract_cell(work: Path) -> Path:
    """Build the cell from source into work/cell and extract it with the study engine; returns the
    extracted SPICE file."""
    from abrail.extraction import engines
    from abrail.layout.writer import build_cell

    work = Path(work).resolve()
    build_cell(CELL, work / "cell")
    gds = work / "cell" / f"{CELL}.gds"
    if not gds.exists():
        raise ToolError(f"build_cell wrote no {gds}")
    pins = load_cell(CELL).pins
    if pins != PINS:
        raise NetlistError(f"{SCHEMATIC}: pins {pins}, the bench needs {PINS}")
    return engines.extract(CELL, gds, SCHEMATIC, pins, engines.STUDY_ENGINE, work / "extract").path


# --------------------------------------------------------------------------------------------- deck

@dataclass(frozen=True)
class BenchConfig:
    corner: str = "typ"
    bits: tuple[int, ...] = ()
    load_zt_fF: float = LIGHT_fF
    load_zf_fF: float = LIGHT_fF

    @property
    def phase_ns(self) -> float:
        return PHASE_NS[self.corner]

    def evaluate_start_ns(self, k: int) -> float:
        """Driver edge that starts evaluate k (cycle k); precharge k starts one phase later."""
        return (2 * k + 1) * self.phase_ns

    @property
    def stop_ns(self) -> float:
        return self.evaluate_start_ns(len(self.bits))


def _pwl(values: list[int], cfg: BenchConfig, vdd: float) -> str:
    """Driver waveform: 0 during every precharge, `values[k]` during evaluate k; edges of EDGE_PS."""
    edge = EDGE_PS * 1e-3
    pts = ["0 0"]
    for k, v in enumerate(values):
        if v:
            t0 = cfg.evaluate_start_ns(k)
            t1 = t0 + cfg.phase_ns
            pts += [f"{t0:.4f}n 0", f"{t0 + edge:.4f}n {vdd}", f"{t1:.4f}n {vdd}", f"{t1 + edge:.4f}n 0"]
    return "pwl(" + " ".join(pts) + ")"


def build_deck(dut_spice: Path, nb_spice: Path, cfg: BenchConfig, work: Path) -> str:
    corner = ngspice.CORNERS[cfg.corner]
    vdd = corner.vdd
    w = WIRE_fF
    meters = []
    for s in SUPPLIES:
        if s == "env":
            # the driver's energy: integral of v*i of its two sources (i flows out of the + node)
            meters.append(f"bq_env 0 q_env i=-(v(as_t)*i(vat)+v(as_f)*i(vaf))")
        else:
            meters.append(f"fq_{s} 0 q_{s} v{s} -1")
        meters += [f"cq_{s} q_{s} 0 1f", f"rq_{s} q_{s} 0 1e18"]
    meters_txt = "\n".join(meters)
    return f"""* WDDL bench: driver -> S -> DUT -> R ({cfg.corner}, ZT {cfg.load_zt_fF} fF, ZF {cfg.load_zf_fF} fF, {len(cfg.bits)} cycles)
{ngspice.corner_header(corner)}
.include {dut_spice}
.include {nb_spice}
vdut vdd_dut 0 dc {vdd}
vs vdd_s 0 dc {vdd}
vr vdd_r 0 dc {vdd}
* driver: spacer 00 in precharge, code word (AT, AF) = (d, not d) in evaluate
vat as_t 0 {_pwl(list(cfg.bits), cfg, vdd)}
vaf as_f 0 {_pwl([1 - b for b in cfg.bits], cfg, vdd)}
* the pipeline (pins AT AF ZT ZF VDD VSS)
xs as_t as_f a_t a_f vdd_s 0 nb_wddl
xd a_t a_f z_t z_f vdd_dut 0 dut_wddl
xr z_t z_f r_t r_f vdd_r 0 nb_wddl
ca_t a_t 0 {w}f
ca_f a_f 0 {w}f
cz_t z_t 0 {cfg.load_zt_fF}f
cz_f z_f 0 {cfg.load_zf_fF}f
cr_t r_t 0 {w}f
cr_f r_f 0 {w}f
* charge meters: v(q_<supply>) in volts = charge in fC (dut, s, r) or energy in fJ (env)
{meters_txt}
.ic v(q_dut)=0 v(q_s)=0 v(q_r)=0 v(q_env)=0
.tran {TSTEP_PS}p {cfg.stop_ns:.4f}n 0 {TSTEP_PS}p
.control
set wr_singlescale
set wr_vecnames
run
wrdata {work / 'wave.txt'} {' '.join(PROBES)}
.endc
.end
"""


# --------------------------------------------------------------------------------------------- analysis

class Waves(ngspice.Waves):
    """The bench's waveforms (reading: ngspice.Waves)."""

    def at(self, sig: str, t: float) -> float:
        return float(np.interp(t, self.t, self.v[sig]))

    def settle_ps(self, sig: str, t0: float, t1: float, level: float, rising: bool) -> float | None:
        """Time from t0 to the last crossing of `level` in the given direction before t1, None if none."""
        m = (self.t >= t0) & (self.t <= t1)
        t, y = self.t[m], self.v[sig][m]
        idx = np.nonzero((y[:-1] < level) & (y[1:] >= level))[0] if rising else \
            np.nonzero((y[:-1] > level) & (y[1:] <= level))[0]
        if not len(idx):
            return None
        i = idx[-1]
        tc = t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])
        return float((tc - t0) * 1e12)


@dataclass
class Check:
    cycle: int
    phase: str           # "evaluate" or "precharge"
    node: str            # dut_in, dut_out, recv_out
    rail: str            # T or F
    v: float
    want: str            # "high" (> HIGH_FRACTION VDD) or "low" (< LOW_FRACTION VDD)
    ok: bool

    def __str__(self) -> str:
        return (f"cycle {self.cycle} {self.phase}: {self.node} rail {self.rail} = {self.v:.3f} V, "
                f"expected {self.want}")


@dataclass
class Cycle:
    index: int
    bit: int
    energy_fJ: dict[str, float]
    out_v: dict[str, tuple[float, float]]   # phase -> (ZT, ZF) sampled


@dataclass
class BenchResult:
    config: BenchConfig
    netlist: str
    cycles: list[Cycle]
    checks: list[Check]
    function_failures: list[str] = field(default_factory=list)
    settle_ps: dict[str, float] = field(default_factory=dict)   # worst DUT output settle per phase
    seconds: float = 0.0

    @property
    def protocol_failures(self) -> list[Check]:
        return [c for c in self.checks if not c.ok]

    @property
    def ok(self) -> bool:
        return not self.protocol_failures and not self.function_failures

    def energy(self, supply: str) -> np.ndarray:
        parts = REPORT_SUPPLIES.get(supply, (supply,))
        return np.array([sum(c.energy_fJ[p] for p in parts) for c in self.cycles])

    def energy_stats(self, supply: str) -> dict[str, float]:
        """Mean energy per data value, their difference, NED = (Emax-Emin)/Emax and NSD = sigma/mean over
        all cycles (population sigma; balance.energy_statistics, which refuses a cycle without a finite
        positive energy)."""
        st = balance.energy_statistics(self.energy(supply), [c.bit for c in self.cycles])
        st["dE_fJ"] = st.pop("diff_fJ")
        return st

    def summary(self) -> str:
        bad = self.protocol_failures
        lines = [f"{self.config.corner} ZT {self.config.load_zt_fF:g} fF ZF {self.config.load_zf_fF:g} fF: "
                 f"{len(self.cycles)} cycles, {len(bad)}/{len(self.checks)} rail checks failed, "
                 f"{len(self.function_failures)} function mismatches"]
        lines += [f"  {c}" for c in bad[:20]] + [f"  {f}" for f in self.function_failures[:20]]
        return "\n".join(lines)


def _level(v: float, vdd: float) -> str:
    return "1" if v > HIGH_FRACTION * vdd else "0" if v < LOW_FRACTION * vdd else "X"


def model_outputs(bits: tuple[int, ...], work: Path) -> list[dict[str, str]]:
    """The Verilog model's outputs on the driver's sequence: per cycle the code word, then the spacer."""
    model = functional.read_model(CELL)
    vectors: list[dict[str, int]] = []
    for b in bits:
        vectors += [{"AT": b, "AF": 1 - b}, {"AT": 0, "AF": 0}]
    return functional.run_model(model, vectors, work / "model")


def analyse(w: Waves, cfg: BenchConfig, netlist: str, expected: list[dict[str, str]]) -> BenchResult:
    vdd = ngspice.CORNERS[cfg.corner].vdd
    phase = cfg.phase_ns * 1e-9
    sample = SAMPLE_PS * 1e-12
    cycles: list[Cycle] = []
    checks: list[Check] = []
    mismatches: list[str] = []
    settle = {"evaluate": 0.0, "precharge": 0.0}
    for k, bit in enumerate(cfg.bits):
        t_eval = cfg.evaluate_start_ns(k) * 1e-9
        t_pre = t_eval + phase
        t_end = t_pre + phase
        out_v = {}
        for ph, t0, ts in (("evaluate", t_eval, t_pre - sample), ("precharge", t_pre, t_end - sample)):
            for node, (st, sf) in NODES.items():
                vt, vf = w.at(f"v({st})", ts), w.at(f"v({sf})", ts)
                hi, lo = HIGH_FRACTION * vdd, LOW_FRACTION * vdd
                if ph == "evaluate":
                    # valid: either code word (which one is the function check's business); an invalid pair
                    # is reported against the code word the data asks for
                    valid = (vt > hi and vf < lo) or (vf > hi and vt < lo)
                    wants = ("high", "low") if bit else ("low", "high")
                else:
                    valid = vt < lo and vf < lo
                    wants = ("low", "low")
                for rail, v, want in (("T", vt, wants[0]), ("F", vf, wants[1])):
                    ok = valid or (v > hi if want == "high" else v < lo)
                    checks.append(Check(k, ph, node, rail, v, want, ok))
                if node == "dut_out":
                    out_v[ph] = (vt, vf)
            exp = expected[2 * k + (0 if ph == "evaluate" else 1)]
            got = {"ZT": _level(out_v[ph][0], vdd), "ZF": _level(out_v[ph][1], vdd)}
            for pin in ("ZT", "ZF"):
                if got[pin] != exp[pin]:
                    v = out_v[ph][0 if pin == "ZT" else 1]
                    mismatches.append(f"cycle {k} {ph} (data {bit}): {pin} model {exp[pin]}, measured "
                                      f"{got[pin]} ({v:.3f} V)")
            # worst settling of the DUT's output rails (last crossing of the 90 % / 10 % level)
            for sig in ("v(z_t)", "v(z_f)"):
                for level, rising in ((HIGH_FRACTION * vdd, True), (LOW_FRACTION * vdd, False)):
                    s = w.settle_ps(sig, t0, t0 + phase, level, rising)
                    if s is not None:
                        settle[ph] = max(settle[ph], s)
        energy = {s: (w.at(f"v(q_{s})", t_end) - w.at(f"v(q_{s})", t_eval)) * (1.0 if s == "env" else vdd)
                  for s in SUPPLIES}
        cycles.append(Cycle(k, bit, energy, out_v))
    return BenchResult(cfg, netlist, cycles, checks, mismatches, settle)


# --------------------------------------------------------------------------------------------- running

def run_bench(dut_netlist: Path, cfg: BenchConfig, work: Path, neighbour_netlist: Path) -> BenchResult:
    """Simulate the pipeline with `dut_netlist` as the DUT and `neighbour_netlist` as S and R; check every
    cycle and book its energy. Protocol and function failures are recorded in the result (not raised);
    a simulation that fails to run raises ToolError."""
    if not cfg.bits:
        raise ValueError("the bench needs a data sequence (BenchConfig.bits)")
    if cfg.corner not in ngspice.CORNERS:
        raise ValueError(f"unknown corner {cfg.corner}; use one of {list(ngspice.CORNERS)}")
    t0 = time.time()
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for p in (Path(dut_netlist), Path(neighbour_netlist)):
        if not p.exists():
            raise NetlistError(f"no netlist {p}")
    dut = work / "dut.spice"
    dut.write_text(to_ngspice(Path(dut_netlist).read_text(), "dut_wddl", str(dut_netlist)))
    nb = work / "neighbours.spice"
    nb.write_text(to_ngspice(Path(neighbour_netlist).read_text(), "nb_wddl", str(neighbour_netlist)))
    expected = model_outputs(cfg.bits, work)
    wave = work / "wave.txt"
    if wave.exists():
        wave.unlink()
    ngspice.run(build_deck(dut, nb, cfg, work), work, "wddl", timeout_s=600)
    result = analyse(Waves.read(wave), cfg, str(dut_netlist), expected)
    wave.unlink()  # large; the result keeps what the report needs
    result.seconds = time.time() - t0
    return result


@dataclass(frozen=True)
class Point:
    corner: str
    heavy: str        # "ZT", "ZF" or "-" (balanced)
    heavy_fF: float

    @property
    def loads(self) -> tuple[float, float]:
        if self.heavy == "ZT":
            return self.heavy_fF, LIGHT_fF
        if self.heavy == "ZF":
            return LIGHT_fF, self.heavy_fF
        return LIGHT_fF, LIGHT_fF

    @property
    def label(self) -> str:
        return f"{self.corner}_{self.heavy.replace('-', 'bal')}_{self.heavy_fF:g}fF"


def sweep_points(corners=STUDY_CORNERS) -> list[Point]:
    pts = []
    for c in corners:
        pts.append(Point(c, "-", LIGHT_fF))
        for heavy in ("ZT", "ZF"):
            pts += [Point(c, heavy, h) for h in HEAVY_fF if h != LIGHT_fF]
    return pts


def run_sweep(netlist: Path, work: Path, corners=STUDY_CORNERS, jobs: int = 2, cycles: int = CYCLES,
              seed: int = SEED) -> dict[Point, BenchResult]:
    """Every sweep point, `jobs` ngspice runs at a time (each single-threaded, each in its own folder); the
    extracted netlist is DUT, S and R."""
    bits = random_bits(cycles, seed)
    pts = sweep_points(corners)
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = {p: ex.submit(run_bench, netlist, BenchConfig(p.corner, bits, *p.loads), work / p.label, netlist)
                for p in pts}
        out = {}
        for k, (p, f) in enumerate(futs.items(), 1):
            out[p] = f.result()
            print(f"abrail: WDDL sweep point {k}/{len(futs)} ({p.label}) done", flush=True)
        return out


# --------------------------------------------------------------------------------------------- study

def rows(results: dict[Point, BenchResult]) -> list[dict]:
    """One row per point and supply, with the column names shared with the ADLBL bench."""
    out = []
    for p, r in results.items():
        for supply in REPORT_SUPPLIES:
            st = r.energy_stats(supply)
            out.append({"topology": TOPOLOGY, "corner": p.corner, "load_heavy_rail": p.heavy,
                        "heavy_fF": p.heavy_fF, "light_fF": LIGHT_fF, "ratio": p.heavy_fF / LIGHT_fF,
                        "supply": supply, "E0_fJ": st["E0_fJ"], "E1_fJ": st["E1_fJ"], "dE_fJ": st["dE_fJ"],
                        "NED": st["NED"], "NSD": st["NSD"]})
    return out


def protocol_summary(results: dict[Point, BenchResult], corner: str) -> dict:
    pts = [p for p in results if p.corner == corner]
    checks = [c for p in pts for c in results[p].checks]
    fails = [f"{p.label}: {c}" for p in pts for c in results[p].protocol_failures]
    func = [f"{p.label}: {f}" for p in pts for f in results[p].function_failures]
    vdd = ngspice.CORNERS[corner].vdd
    ev_hi = [c.v for c in checks if c.node == "dut_out" and c.want == "high"]
    lo = [c.v for c in checks if c.node == "dut_out" and c.want == "low"]
    return {"points": len(pts), "cycles": sum(len(results[p].cycles) for p in pts), "samples": len(checks),
            "protocol_failures": fails, "function_failures": func,
            "dut_out_lowest_high_V": balance.smallest(ev_hi), "dut_out_highest_low_V": balance.largest(lo),
            "high_limit_V": HIGH_FRACTION * vdd, "low_limit_V": LOW_FRACTION * vdd,
            "worst_settle_ps": {ph: balance.largest(results[p].settle_ps[ph] for p in pts)
                                for ph in ("evaluate", "precharge")},
            "phase_ns": PHASE_NS[corner], "cycle_ns": 2 * PHASE_NS[corner]}


def write_report(data: dict, out_md: Path, png: Path | None) -> None:
    L = ["# WDDL buffer pair (abrail_wddl_buf_1): protocol and energy balance", "",
         f"Written by `abrail.simulation.wddl_bench.run_study`; command: `{data['command']}` "
         f"({data['jobs']} parallel ngspice runs).", "",
         "## Method", "",
         f"Extracted netlist ({data['engine']}) of the cell built from source, used as DUT and as both neighbours. "
         "Pipeline: behavioural driver (two PWL sources, spacer 00 in precharge, code word (AT, AF) = (d, not d) "
         f"in evaluate, {EDGE_PS:g} ps edges) -> S -> DUT -> R; S's outputs and R's outputs carry {WIRE_fF:g} fF "
         f"each, the DUT's output rails carry the swept load plus R's inputs. One rail at {LIGHT_fF:g} fF, the "
         f"other at {', '.join(f'{h:g}' for h in HEAVY_fF)} fF, both ways round (2/2 run once). Separate supplies "
         "for DUT, S, R and driver; each supply's charge is integrated in the simulator. "
         f"{len(data['bits'])} random bits (seed {data['seed']}; all four transitions 0->0, 0->1, 1->0, 1->1 "
         f"occur; {sum(data['bits'])} ones), every cycle counted. A cycle is one evaluate then one precharge ({data['cycle_ns']['typ']:g} ns "
         f"at typ, {data['cycle_ns']['slow']:g} ns at slow), so all its transitions come from its own bit. "
         "Energies in fJ per cycle; DUT+neighbours = DUT + S + R. NED = (Emax-Emin)/Emax, NSD = sigma/mean over "
         "all cycles of the point (NSD depends on the share of ones, so ZT-heavy and ZF-heavy differ in NSD "
         "but not in NED).", "",
         f"Protocol check at the DUT's inputs, the DUT's outputs and R's outputs, {SAMPLE_PS:g} ps before the end of "
         f"each phase: after evaluate a code word (one rail > {HIGH_FRACTION:.0%} VDD and the other < {LOW_FRACTION:.0%} VDD), "
         f"after precharge both < {LOW_FRACTION:.0%} VDD. The DUT's sampled outputs are compared with the Verilog "
         "model (Icarus Verilog) on the same sequence (ZT = d, ZF = not d; spacer 00).", ""]
    for corner in data["corners"]:
        c = ngspice.CORNERS[corner]
        pr = data["protocol"][corner]
        L += [f"## {corner} ({c.lib_section}, {c.vdd} V, {c.temp_c:g} C)", "",
              "| load_heavy_rail | heavy_fF | E0_fJ DUT | E1_fJ DUT | dE_fJ DUT | NED DUT | NSD DUT | "
              "E0_fJ DUT+neighbours | E1_fJ DUT+neighbours | dE_fJ DUT+neighbours | NED DUT+neighbours | "
              "NSD DUT+neighbours |", "|" + "---|" * 12]
        rs = [r for r in data["rows"] if r["corner"] == corner]
        keys = sorted({(r["load_heavy_rail"], r["heavy_fF"]) for r in rs}, key=lambda k: (k[0] != "-", k))
        for heavy, h in keys:
            d = next(r for r in rs if (r["load_heavy_rail"], r["heavy_fF"], r["supply"]) == (heavy, h, "DUT"))
            n = next(r for r in rs if (r["load_heavy_rail"], r["heavy_fF"], r["supply"]) ==
                     (heavy, h, "DUT+neighbours"))
            L.append(f"| {heavy} | {h:g} | {d['E0_fJ']:.2f} | {d['E1_fJ']:.2f} | {d['dE_fJ']:+.3f} | "
                     f"{d['NED']:.4f} | {d['NSD']:.4f} | {n['E0_fJ']:.2f} | {n['E1_fJ']:.2f} | "
                     f"{n['dE_fJ']:+.3f} | {n['NED']:.4f} | {n['NSD']:.4f} |")
        nf, ff = len(pr["protocol_failures"]), len(pr["function_failures"])
        L += ["", f"Protocol: {pr['points']} points, {pr['cycles']} cycles, {pr['samples']} rail samples, "
              f"{nf} failed; function mismatches against the Verilog model: {ff}. DUT outputs: lowest high "
              f"{pr['dut_out_lowest_high_V']:.3f} V (limit {pr['high_limit_V']:.3f}), highest low "
              f"{pr['dut_out_highest_low_V']:.3f} V (limit {pr['low_limit_V']:.3f}); worst settling of a DUT output "
              f"to 90 %/10 % after the driver edge: evaluate {pr['worst_settle_ps']['evaluate']:.0f} ps, precharge "
              f"{pr['worst_settle_ps']['precharge']:.0f} ps (phase {pr['phase_ns'] * 1000:.0f} ps)."]
        L += [f"- {f}" for f in (pr["protocol_failures"] + pr["function_failures"])[:20]]
        L.append("")
    if png is not None:
        L += [f"Plot: `{png.name}` (NED and NSD against heavy/light load ratio).", ""]
    out_md.parent.mkdir(parents=True, exist_ok=True)
    out_md.write_text("\n".join(L))


def plot(data: dict, png: Path) -> Path:
    """NED and NSD against the mismatch ratio, for both supplies, both ways round, typ and slow."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    colours = {("typ", "DUT"): "C0", ("typ", "DUT+neighbours"): "C1",
               ("slow", "DUT"): "C2", ("slow", "DUT+neighbours"): "C3"}
    for ax, metric in zip(axes, ("NED", "NSD")):
        for corner in data["corners"]:
            for supply in REPORT_SUPPLIES:
                for heavy, marker, fill in (("ZT", "o", "full"), ("ZF", "s", "none")):
                    rs = sorted((r for r in data["rows"] if r["corner"] == corner and r["supply"] == supply
                                 and r["load_heavy_rail"] in (heavy, "-")), key=lambda r: r["ratio"])
                    ax.plot([r["ratio"] for r in rs], [r[metric] for r in rs], marker=marker, fillstyle=fill,
                            ls="-" if corner == "typ" else ":", ms=4 if corner == "typ" else 6, lw=1,
                            color=colours[corner, supply], label=f"{corner} {supply} {heavy} heavy")
        ax.set_xlabel("load ratio heavy/light")
        ax.set_ylabel(metric)
        ax.grid(alpha=0.3)
    axes[0].legend(fontsize=5.5)
    fig.suptitle("abrail_wddl_buf_1 (extracted): energy imbalance vs output-load mismatch", fontsize=8)
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png)
    plt.close(fig)
    return png


def run_study(build_dir: Path, report_dir: Path, *, jobs: int = 2, corners=STUDY_CORNERS,
              command: str = "python -m abrail.simulation.wddl_bench") -> dict:
    """Build and extract the cell, run the sweep at every corner, write build_dir/wddl-energy.json,
    report_dir/wddl-energy.md and report_dir/wddl-energy.png; return the numbers. Raises ToolError if
    any cycle fails the protocol or the function check (after writing the report, which lists them)."""
    t0 = time.time()
    build_dir, report_dir = Path(build_dir).resolve(), Path(report_dir).resolve()
    work = build_dir / "wddl_energy"
    netlist = extract_cell(work)
    t_extract = time.time() - t0
    results = run_sweep(netlist, work / "runs", corners, jobs)
    data = {"cell": CELL, "topology": TOPOLOGY, "engine": "kpex", "netlist": str(netlist), "seed": SEED,
            "bits": list(random_bits(CYCLES, SEED)), "corners": list(corners), "jobs": jobs, "command": command,
            "cycle_ns": {c: 2 * PHASE_NS[c] for c in corners}, "light_fF": LIGHT_fF, "heavy_fF": list(HEAVY_fF),
            "rows": rows(results), "protocol": {c: protocol_summary(results, c) for c in corners},
            "run_seconds": {p.label: round(r.seconds, 2) for p, r in results.items()},
            "extract_s": round(t_extract, 1)}
    data["runtime_s"] = round(time.time() - t0, 1)
    png = plot(data, report_dir / "wddl-energy.png")
    data["runtime_s"] = round(time.time() - t0, 1)
    write_report(data, report_dir / "wddl-energy.md", png)
    (build_dir / "wddl-energy.json").write_text(json.dumps(data, indent=1))
    bad = [p.label for p, r in results.items() if not r.ok]
    if bad:
        raise ToolError(f"WDDL protocol or function check failed at {bad}; see {report_dir / 'wddl-energy.md'}")
    return data


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", type=Path, default=ROOT / "build")
    ap.add_argument("--out", type=Path, default=ROOT / "reports")
    ap.add_argument("--jobs", type=int, default=2)
    args = ap.parse_args(argv)
    cmd = "python -m abrail.simulation.wddl_bench" + (f" --jobs {args.jobs}" if args.jobs != 2 else "")
    data = run_study(args.build, args.out, jobs=args.jobs, command=cmd)
    print(f"wrote {args.out / 'wddl-energy.md'} in {data['runtime_s']:.0f} s")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
