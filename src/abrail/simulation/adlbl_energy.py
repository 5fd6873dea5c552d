"""Energy-balance sweep of the ADLBL buffer over output-load mismatch, at the typ and slow corners.

One DUT output rail carries 2 fF, the other 2, 4, 8, 14, 20 or 26 fF, both ways round (ZT heavy, ZF heavy;
2/2 is run once). Each point is one run of the reactive bench (abrail.simulation.handshake) with the same
fixed-seed random data; the points run in parallel. Per point: mean energy per data value, difference,
NED and NSD for the DUT's supply and for DUT + neighbours, the lag between the two output rails falling,
the DUT's delay, the smallest timing margin of every stage, the rail checks and the function check.

An extracted DUT is swept twice: in a chain of its own netlist (the drawn neighbours, whose own asymmetry
adds to DUT+neighbours) and between hand-written schematic neighbours. The bench's floor is measured beside
it: the extracted netlist with every capacitor averaged with its mirror image, at 2/2 fF, each corner; it
is printed beside every NED it bounds. Also: sg13g2_buf_1's delay into the same loads (what "drive 1" is
measured against) and the planted faults of the requirements (Acceptance).

    python -m abrail.simulation.adlbl_energy [--netlist X] [--jobs 2] [--out reports]

writes <out>/adlbl-energy.md and, when matplotlib is installed, <out>/adlbl-energy.png.
"""

from __future__ import annotations

import argparse
import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from abrail.errors import ToolError
from abrail.simulation import handshake as hs
from abrail.simulation import ngspice
from abrail.technology import kit, spec

ROOT = Path(__file__).resolve().parents[3]
BUILD = ROOT / "build" / "adlbl_energy"
CASES = ROOT / "tests" / "cases"
LIGHT_fF = 2.0
HEAVY_fF = (2.0, 4.0, 8.0, 14.0, 20.0, 26.0)
CORNERS = ("typ", "slow")
COUNTED_CYCLES = 32
SEED = 2008
MATPLOTLIB_PIN = "matplotlib==3.9.2"  # the plot needs it (pinned in requirements.txt)
# planted faults of the requirements (Acceptance): the completion's ZF input cut, the cut gates left floating with
# their capacitance and a leakage path to the stated level
FAULTS = {"cut completion input ZF, floats high (leak to VDD)": CASES / "adlbl_completion_cut_high.cdl",
          "cut completion input ZF, floats low (leak to VSS)": CASES / "adlbl_completion_cut_low.cdl",
          "pass transistor gate cut, floats low (leak to VSS)": CASES / "adlbl_pass_cut_low.cdl",
          "pass transistor gate cut, floats high (leak to VDD)": CASES / "adlbl_pass_cut_high.cdl",
          "outputs ZT and ZF exchanged": CASES / "adlbl_outputs_swapped.cdl"}


@dataclass(frozen=True)
class Point:
    corner: str
    heavy: str        # "ZT", "ZF" or "-" (balanced)
    load_fF: float

    @property
    def loads(self) -> tuple[float, float]:
        if self.heavy == "ZT":
            return self.load_fF, LIGHT_fF
        if self.heavy == "ZF":
            return LIGHT_fF, self.load_fF
        return LIGHT_fF, LIGHT_fF

    @property
    def label(self) -> str:
        return f"{self.corner}_{self.heavy.replace('-', 'bal')}_{self.load_fF:g}fF"


def sweep_points(corners=CORNERS) -> list[Point]:
    pts = []
    for c in corners:
        pts.append(Point(c, "-", LIGHT_fF))
        for heavy in ("ZT", "ZF"):
            pts += [Point(c, heavy, l) for l in HEAVY_fF if l != LIGHT_fF]
    return pts


def run_point(p: Point, netlist: Path, bits, work: Path, neighbours: Path | None = None) -> hs.BenchResult:
    zt, zf = p.loads
    cfg = hs.BenchConfig(p.corner, tuple(bits), zt, zf)
    return hs.run_bench(netlist, cfg, work / p.label, neighbours)


def run_sweep(netlist: Path = hs.SCHEMATIC, corners=CORNERS, jobs: int = 2, work: Path = BUILD,
              counted: int = COUNTED_CYCLES, neighbours: Path | None = None) -> dict[Point, hs.BenchResult]:
    """Every sweep point, `jobs` ngspice runs at a time (each runs single-threaded)."""
    bits = hs.random_bits(counted, SEED)
    pts = sweep_points(corners)
    # the slow points first: they take longest
    pts.sort(key=lambda p: (p.corner != "slow", -p.load_fF))
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = {p: ex.submit(run_point, p, Path(netlist), bits, work, neighbours) for p in pts}
        out = {}
        for k, (p, f) in enumerate(futs.items(), 1):
            out[p] = f.result()
            print(f"abrail: ADLBL sweep point {k}/{len(futs)} ({p.label}) done", flush=True)
        return out


def run_floor(netlist: Path, corners=CORNERS, jobs: int = 2, work: Path = BUILD / "floor",
              counted: int = COUNTED_CYCLES) -> dict[str, hs.BenchResult]:
    """The bench's floor per corner: `netlist` (extracted) with every capacitor averaged with its mirror
    image (extraction.netcaps.mirror_averaged), in a chain of itself at 2/2 fF."""
    from abrail.extraction.netcaps import mirror_averaged
    from abrail.netlists.circuit import load_cell

    sym = mirror_averaged(load_cell(hs.CELL), Path(netlist), work / "mirror_averaged.spice")
    bits = hs.random_bits(counted, SEED)
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = {c: ex.submit(run_point, Point(c, "-", LIGHT_fF), sym, bits, work, sym) for c in corners}
        return {c: f.result() for c, f in futs.items()}


def floor_ned(floor: dict[str, hs.BenchResult]) -> dict[str, dict[str, float]]:
    """corner -> supply ('dut', 'dut+nb') -> NED of the mirror-averaged netlist."""
    return {c: {k: r.energy_stats(k)["NED"] for k in ("dut", "dut+nb")} for c, r in floor.items() if r.complete}


# --------------------------------------------------------------------------------------------- drive 1

def kit_buf1_delay_ps(corner: str, loads_fF=HEAVY_fF, work: Path = BUILD / "kit_buf1") -> dict[float, float]:
    """sg13g2_buf_1's falling-output delay (A falling 50 % to X falling 50 %, 50 ps input ramp) into each
    load, from the kit's own transistor netlist (read in place, not copied)."""
    c = ngspice.CORNERS[corner]
    spice = kit.kit_dir() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not spice.exists():
        raise ToolError(f"the kit's {spice} is missing")
    lines = [f"* sg13g2_buf_1 delay into {list(loads_fF)} fF ({corner})", ngspice.corner_header(c),
             f".include {spice}", f"vdd vdd 0 dc {c.vdd}",
             f"va a 0 pwl(0 {c.vdd} 1n {c.vdd} 1.0625n 0 3n 0)"]
    for i, load in enumerate(loads_fF):
        lines += [f"xb{i} x{i} a vdd 0 sg13g2_buf_1", f"cl{i} x{i} 0 {load}f"]
        lines.append(f".meas tran d{i} trig v(a) val={c.vdd / 2} fall=1 targ v(x{i}) val={c.vdd / 2} fall=1")
    lines += [".tran 1p 3n", ".end"]
    res = ngspice.run("\n".join(lines) + "\n", work / corner, "buf1")
    out = {}
    for i, load in enumerate(loads_fF):
        if f"d{i}" not in res:
            raise ToolError(f"sg13g2_buf_1 delay at {load} fF not measured ({work / corner})")
        out[load] = res[f"d{i}"] * 1e12
    return out


def dut_delay_curve(results: dict[Point, hs.BenchResult], corner: str) -> dict[float, float]:
    """The DUT's delay (LReq rising to the first output rail falling) with that first rail at each load:
    bit 1 of the ZT-heavy points and bit 0 of the ZF-heavy points, averaged; the balanced point at 2 fF."""
    out = {}
    for load in HEAVY_fF:
        vals = []
        for p, r in results.items():
            if p.corner != corner or not r.complete:
                continue
            if load == LIGHT_fF and p.heavy == "-":
                vals += [r.mean_of("delay_ps", 0), r.mean_of("delay_ps", 1)]
            elif p.load_fF == load and p.heavy == "ZT":
                vals.append(r.mean_of("delay_ps", 1))
            elif p.load_fF == load and p.heavy == "ZF":
                vals.append(r.mean_of("delay_ps", 0))
        if vals:
            out[load] = sum(vals) / len(vals)
    return out


def matching_load_fF(dut: dict[float, float], kit_ps: dict[float, float]) -> float | None:
    """The load where the DUT's delay equals sg13g2_buf_1's (linear between sweep loads), None if the
    curves do not cross inside the sweep."""
    loads = sorted(set(dut) & set(kit_ps))
    diff = [dut[l] - kit_ps[l] for l in loads]
    for (l0, d0), (l1, d1) in zip(zip(loads, diff), zip(loads[1:], diff[1:])):
        if d0 == 0:
            return l0
        if d0 * d1 < 0:
            return l0 + (l1 - l0) * d0 / (d0 - d1)
    return None


def slope_ps_per_fF(curve: dict[float, float]) -> float:
    loads = sorted(curve)
    return float(np.polyfit(loads, [curve[l] for l in loads], 1)[0])


# --------------------------------------------------------------------------------------------- faults

def run_faults(corner: str = "typ", work: Path = BUILD / "faults", cycles: int = 6) -> dict[str, hs.BenchResult]:
    bits = hs.random_bits(cycles, SEED)[: hs.WARMUP_CYCLES + cycles]
    cfg = hs.BenchConfig(corner, bits, settings="timing")
    out = {}
    with ThreadPoolExecutor(max_workers=2) as ex:
        futs = {name: ex.submit(hs.run_bench, path, cfg, work / path.stem) for name, path in FAULTS.items()}
        for name, f in futs.items():
            out[name] = f.result()
    return out


# --------------------------------------------------------------------------------------------- report

def _fmt(v: float | None, nd: int = 2) -> str:
    return "n/a" if v is None else f"{v:.{nd}f}"


NEIGHBOURS = {"extracted": "the same extracted netlist (the drawn neighbours)",
              "schematic": "the hand-written schematic"}


def _rel(path) -> str:
    p = Path(path)
    return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)


def _min_margin(r: hs.BenchResult) -> str:
    if not r.margins:
        return "-"
    m = r.smallest_margin()
    return f"{m['margin_ps']:.0f} ({m['stage']} {m['node']})"


def corner_min_margins(results: list[hs.BenchResult]) -> dict[str, float]:
    """The smallest margin of each stage and kind over every point given (the report's "smallest over the
    corner's points")."""
    return hs.stage_min_margins([m for r in results for m in r.margins])


def rail_extremes(results: dict[str, hs.BenchResult]) -> dict[str, tuple]:
    """The rail samples the report names, over the points given (label -> result), each as (v, rail, phase,
    label): lowest_high, the lowest after precharge or hold (the side its limit judges); highest_low, the
    highest after evaluate (likewise); lowest_low, the lowest after evaluate (undershoot); highest_high, the
    highest after precharge or hold (overshoot). A sample that is not a number is every extreme of its side
    (the rail check fails it). Empty when there is no sample at all."""
    rows = [(v["v"], v["rail"], v["phase"], label) for label, r in results.items() for v in r.rail_checks]
    if not rows:
        return {}
    pre = [w for w in rows if w[2] in ("precharge", "hold")]
    ev = [w for w in rows if w[2] == "evaluate"]
    if not pre or not ev:
        raise ToolError(f"rail checks of {sorted(results)} hold no {'precharge' if not pre else 'evaluate'} sample")

    def pick(side, fn):
        return next((w for w in side if math.isnan(w[0])), None) or fn(side)

    return {"lowest_high": pick(pre, min), "highest_low": pick(ev, max), "lowest_low": pick(ev, min),
            "highest_high": pick(pre, max)}


def write_report(sweeps: dict[str, dict[Point, hs.BenchResult]], kit_delay: dict[str, dict[float, float]],
                 faults: dict[str, hs.BenchResult], out_md: Path, command: str, runtime_s: float,
                 floor: dict[str, hs.BenchResult] | None = None, png: Path | None = None) -> None:
    """`sweeps`: neighbours ('extracted' or 'schematic') -> the sweep's results."""
    L: list[str] = ["# ADLBL buffer (abrail_adlbl_buf_1): handshake and energy balance", "",
                    f"Written by `abrail.simulation.adlbl_energy.write_report`; command: `{command}` "
                    "(its wall time is printed, not written here: it differs from run to run).", ""]
    print(f"abrail: ADLBL energy study took {runtime_s:.0f} s wall", flush=True)
    any_r = next(iter(next(iter(sweeps.values())).values()))
    fl = floor_ned(floor) if floor else {}
    L += [f"DUT netlist: `{_rel(any_r.netlist)}`. Chain: behavioural source -> S -> DUT -> R -> behavioural sink; "
          f"separate supplies for DUT, S, R, environment; ngspice `{hs.SETTINGS['energy'][0]}`, "
          f"{hs.SETTINGS['energy'][1]} ps largest step, one thread. {len(any_r.config.bits)} random bits "
          f"(seed {SEED}), the first {hs.WARMUP_CYCLES} and the last {hs.COOLDOWN_CYCLES} not counted; the counted part holds every transition "
          f"0->0, 0->1, 1->0, 1->1. Energies in fJ per cycle; 'DUT+nb' = DUT + S + R, each over its own "
          f"handshake cycle for the same bit (R precharges the DUT's outputs, so the load mismatch shows in R's "
          f"supply: DUT+nb is what a shared supply shows). NED = (Emax-Emin)/Emax and NSD = sigma/mean over all counted "
          f"cycles of the point. repeat-change: mean energy of cycles that repeat the previous value minus that of "
          f"cycles that change it (history). lag: second output rail minus the first falling (50 %), the "
          f"directional discharge's exposure; delay: DUT LReq rising to its first output rail falling. "
          f"min margin: the smallest timing margin of any stage of the chain (S, DUT, R) at the point: a stage's "
          f"input rails and sense nodes above {hs.HIGH_FRACTION:g} VDD before its precharge ends (the one timing "
          f"assumption the circuit still makes; the specification asks for at least "
          f"{spec.handshake_bench()['min_margin_ps']:g} ps at slow). LReq-fall to RAck-rise: the race the "
          f"pull-down's LAck device removed, shown as information. The spread is reported and compared, never a "
          f"pass mark.", ""]
    if fl:
        L += ["Floor: the extracted netlist with every capacitor averaged with its mirror image (exactly "
              "mirror-symmetric parasitics), in a chain of itself at 2/2 fF, same bits and settings: what the "
              "bench still measures there is its own numerical error and the circuit's history, and it bounds "
              "every NED below from beneath. It is printed in each table's NED column heads.", "",
              "| corner | floor NED DUT | floor NED DUT+nb | floor diff DUT fJ | floor repeat-change DUT |",
              "|---|---|---|---|---|"]
        for c, r in floor.items():
            if r.complete:
                d = r.energy_stats("dut")
                L.append(f"| {c} | {fl[c]['dut']:.5f} | {fl[c]['dut+nb']:.5f} | {d['diff_fJ']:+.4f} | "
                         f"{r.history_fJ('dut'):+.4f} |")
            else:
                L.append(f"| {c} | NO: {r.deadlock} | | | |")
        L.append("")
    for nb, results in sweeps.items():
        for corner in CORNERS:
            pts = sorted((p for p in results if p.corner == corner), key=lambda p: (p.heavy != "-", p.heavy, p.load_fF))
            if not pts:
                continue
            c = ngspice.CORNERS[corner]
            f = fl.get(corner, {})
            fd = f" (floor {f['dut']:.5f})" if f else ""
            fn = f" (floor {f['dut+nb']:.5f})" if f else ""
            L += [f"## {corner} ({c.lib_section}, {c.vdd} V, {c.temp_c:g} C), neighbours: {NEIGHBOURS[nb]}", ""]
            L += ["| heavy rail | load fF | complete | cycle ns | rail checks failed | function fails | "
                  f"E0 DUT | E1 DUT | diff DUT | NED DUT{fd} | NSD DUT | E0 DUT+nb | E1 DUT+nb | diff DUT+nb | "
                  f"NED DUT+nb{fn} | NSD DUT+nb | repeat-change DUT | repeat-change DUT+nb | lag ps (0/1) | "
                  "delay ps (0/1) | min margin ps (where) | LReq-fall to RAck-rise ps |",
                  "|" + "---|" * 22]
            for p in pts:
                r = results[p]
                if not r.complete:
                    L.append(f"| {p.heavy} | {p.load_fF:g} | NO: {r.deadlock} |" + " |" * 19)
                    continue
                d, n = r.energy_stats("dut"), r.energy_stats("dut+nb")
                L.append(f"| {p.heavy} | {p.load_fF:g} | yes | {r.cycle_time_ns():.3f} | "
                         f"{len(r.rail_failures)}/{len(r.rail_checks)} | {len(r.function_failures)} | "
                         f"{d['E0_fJ']:.2f} | {d['E1_fJ']:.2f} | {d['diff_fJ']:+.3f} | {d['NED']:.4f} | {d['NSD']:.4f} | "
                         f"{n['E0_fJ']:.2f} | {n['E1_fJ']:.2f} | {n['diff_fJ']:+.3f} | {n['NED']:.4f} | {n['NSD']:.4f} | "
                         f"{r.history_fJ('dut'):+.3f} | {r.history_fJ('dut+nb'):+.3f} | "
                         f"{r.mean_of('lag_ps', 0):.0f}/{r.mean_of('lag_ps', 1):.0f} | "
                         f"{r.mean_of('delay_ps', 0):.0f}/{r.mean_of('delay_ps', 1):.0f} | {_min_margin(r)} | "
                         f"{r.min_margin_ps('lreq_fall'):.0f} |")
            L.append("")
            x = rail_extremes({p.label: results[p] for p in pts})
            if x:
                L += [f"Rail checks (one-sided, so over- and undershoot pass; 'hold' on every stage's outputs "
                      f"until its next request, so a spurious discharge shows): "
                      f"{sum(len(results[p].rail_checks) for p in pts)} samples; lowest after precharge/hold "
                      f"{x['lowest_high'][0]:.3f} V ({x['lowest_high'][1]}, {x['lowest_high'][3]}; limit "
                      f"{hs.HIGH_FRACTION * c.vdd:.3f} V), highest after evaluate {x['highest_low'][0]:.3f} V "
                      f"({x['highest_low'][1]}, {x['highest_low'][3]}; limit {hs.LOW_FRACTION * c.vdd:.3f} V), "
                      f"lowest after evaluate (undershoot) {x['lowest_low'][0]:.3f} V, highest after precharge "
                      f"(overshoot) {x['highest_high'][0]:.3f} V.", ""]
            margins = corner_min_margins([results[p] for p in pts])
            if margins:
                L += ["Timing margins, smallest over the corner's points: " + ", ".join(
                      f"{k} {v:.0f} ps" for k, v in sorted(margins.items())) + ".", ""]
            dut = dut_delay_curve(results, corner)
            kd = kit_delay.get(corner, {})
            if dut and kd and nb == next(iter(sweeps)):
                L += ["Drive: DUT delay (LReq rising to its first output rail falling, that rail at the load; R's input "
                      "is on it too) against sg13g2_buf_1 (A falling to X falling, 50 ps input ramp, same capacitor):", "",
                      "| load fF | " + " | ".join(f"{l:g}" for l in sorted(dut)) + " |",
                      "|---|" + "---|" * len(dut),
                      "| ADLBL ps | " + " | ".join(f"{dut[l]:.0f}" for l in sorted(dut)) + " |",
                      "| sg13g2_buf_1 ps | " + " | ".join(f"{kd[l]:.0f}" for l in sorted(dut) if l in kd) + " |", ""]
                m = matching_load_fF(dut, kd)
                sd, sk = slope_ps_per_fF(dut), slope_ps_per_fF(kd)
                L += [(f"Equal delay at {_fmt(m, 1)} fF. " if m is not None else
                       "The curves do not cross inside 2..26 fF. ")
                      + f"Least-squares slopes: ADLBL {sd:.2f} ps/fF, sg13g2_buf_1 {sk:.2f} ps/fF: the ADLBL's output "
                      f"drive is {sk / sd:.2f} of sg13g2_buf_1's.", ""]
    if len(sweeps) == 2:
        L += ["## The neighbours' share", "",
              "The same DUT between drawn (extracted) and hand-written neighbours: the difference is what the "
              "neighbours' own layout asymmetry adds to DUT+nb (and, through their timing, to the DUT).", "",
              "| corner | heavy rail | load fF | diff DUT (extr./sch.) | diff DUT+nb (extr./sch.) | "
              "NED DUT+nb (extr./sch.) |", "|---|---|---|---|---|---|"]
        ex, sc = sweeps["extracted"], sweeps["schematic"]
        for p in sorted(set(ex) & set(sc), key=lambda p: (p.corner, p.heavy != "-", p.heavy, p.load_fF)):
            if not (ex[p].complete and sc[p].complete):
                continue
            a, b = ex[p], sc[p]
            L.append(f"| {p.corner} | {p.heavy} | {p.load_fF:g} | {a.energy_stats('dut')['diff_fJ']:+.3f} / "
                     f"{b.energy_stats('dut')['diff_fJ']:+.3f} | {a.energy_stats('dut+nb')['diff_fJ']:+.3f} / "
                     f"{b.energy_stats('dut+nb')['diff_fJ']:+.3f} | {a.energy_stats('dut+nb')['NED']:.4f} / "
                     f"{b.energy_stats('dut+nb')['NED']:.4f} |")
        L.append("")
    if faults:
        L += ["## Planted faults", "",
              "Each a copy of the schematic with one fault (tests/cases/adlbl_*.cdl, each says what it changes): "
              "the completion's ZF input cut (all four gates: MN_ds1_F, MN_ds2_T, MP_ds1_F, MP_ds2_T), the pass "
              "transistor's gate cut, each cut gate a floating node with 0.2 fF to VSS and a 1 GOhm leak to the "
              "stated rail; the outputs ZT and ZF exchanged inside the cell. DUT only, neighbours intact, typ. "
              "'model' compares the cycles with the Verilog model's chain on the same bits.", "",
              "| fault | result |", "|---|---|"]
        for name, r in faults.items():
            res = (f"DEADLOCK detected: {r.deadlock}" if r.deadlock else
                   f"no hang: {len(r.cycles)} cycles completed, function failures {len(r.function_failures)}, "
                   f"rail-check failures {len(r.rail_failures)}")
            mm = hs.model_mismatches(r, hs.run_model(r.config.bits, BUILD / "faults" / "model"))
            L.append(f"| {name} | {res}; model disagreements: {len(mm)}{' (' + mm[0] + ')' if mm else ''} |")
        L.append("")
    if png is not None:
        L += [f"Plot: `{png.name}`.", ""]
    else:
        L += [f"No plot: matplotlib is not importable (proposed pin `{MATPLOTLIB_PIN}`).", ""]
    out_md.parent.mkdir(parents=True, exist_ok=True)
    out_md.write_text("\n".join(L))


def plot(results: dict[Point, hs.BenchResult], png: Path) -> Path | None:
    """NSD and |E1-E0| against the heavy load, DUT and DUT+nb, per corner and orientation. Returns None
    when matplotlib is not installed (it is not a dependency yet: see MATPLOTLIB_PIN)."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        return None
    png.parent.mkdir(parents=True, exist_ok=True)
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    for corner in CORNERS:
        for heavy, style in (("ZT", "-o"), ("ZF", "--s")):
            pts = sorted([p for p in results if p.corner == corner and (p.heavy == heavy or p.heavy == "-")
                          and results[p].complete], key=lambda p: p.load_fF)
            if not pts:
                continue
            x = [p.load_fF for p in pts]
            for ax, key in zip(axes, ("dut", "dut+nb")):
                # the table's numbers (3 decimals), so the picture is the same whenever the table is
                ax.plot(x, [round(abs(results[p].energy_stats(key)["diff_fJ"]), 3) for p in pts], style,
                        label=f"{corner} {heavy} heavy", ms=3)
    for ax, title in zip(axes, ("DUT supply", "DUT + neighbours")):
        ax.set_title(title)
        ax.set_xlabel("heavy rail load (fF), other rail 2 fF")
        ax.set_ylabel("|E(1) - E(0)| per cycle (fJ)")
        ax.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)
    return png


def write_rows(sweeps: dict[str, dict[Point, hs.BenchResult]], path: Path, netlist: str,
               faults: dict | None = None, floor: dict[str, hs.BenchResult] | None = None) -> Path:
    """The energy table as rows with the column names the WDDL bench uses, so the two topologies can sit in
    one table (report/energy_compare.py); each row names its neighbours. Also every point's checks and
    smallest margin, the floor per corner, and the planted faults."""
    import json

    rows, points = [], []
    for nb, results in sweeps.items():
        for p, r in sorted(results.items(), key=lambda kv: (kv[0].corner, kv[0].heavy, kv[0].load_fF)):
            points.append({"neighbours": nb, "corner": p.corner, "load_heavy_rail": p.heavy, "heavy_fF": p.load_fF,
                           "complete": r.complete, "cycles": len(r.cycles), "bits": len(r.config.bits),
                           "deadlock": None if r.deadlock is None else str(r.deadlock),
                           "function_failures": len(r.function_failures), "rail_failures": len(r.rail_failures),
                           "min_margin_ps": r.smallest_margin()["margin_ps"] if r.margins else None,
                           "model_mismatches": len(hs.model_mismatches(r, hs.run_model(r.config.bits,
                                                                                        path.parent / "model")))})
            if not r.complete:
                continue
            for supply, key in (("DUT", "dut"), ("DUT+neighbours", "dut+nb")):
                st = r.energy_stats(key)
                rows.append({"topology": "ADLBL", "neighbours": nb, "corner": p.corner, "load_heavy_rail": p.heavy,
                             "heavy_fF": p.load_fF, "light_fF": LIGHT_fF, "supply": supply, "E0_fJ": st["E0_fJ"],
                             "E1_fJ": st["E1_fJ"], "dE_fJ": st["diff_fJ"], "NED": st["NED"], "NSD": st["NSD"]})
    path.parent.mkdir(parents=True, exist_ok=True)
    planted = [{"fault": name, "netlist": str(Path(r.netlist).name), "deadlock": None if r.deadlock is None else str(r.deadlock),
                "cycles": len(r.cycles), "function_failures": len(r.function_failures),
                "model_mismatches": hs.model_mismatches(r, hs.run_model(r.config.bits, path.parent / "model"))}
               for name, r in (faults or {}).items()]
    path.write_text(json.dumps({"netlist": netlist, "rows": rows, "points": points, "faults": planted,
                                "floor": floor_ned(floor) if floor else {}}, indent=1) + "\n")
    return path


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", type=Path, default=hs.SCHEMATIC, help="DUT netlist (CDL or extracted SPICE)")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--out", type=Path, default=ROOT / "reports")
    args = ap.parse_args(argv)
    t0 = time.time()
    extracted = Path(args.netlist) != hs.SCHEMATIC
    sweeps = {"extracted": run_sweep(args.netlist, jobs=args.jobs, neighbours=args.netlist)} if extracted else {}
    sweeps["schematic"] = run_sweep(args.netlist, jobs=args.jobs, work=BUILD / "schematic_neighbours")
    floor = run_floor(args.netlist, jobs=args.jobs) if extracted else None
    kit_delay = {c: kit_buf1_delay_ps(c) for c in CORNERS}
    faults = run_faults()
    png = plot(next(iter(sweeps.values())), args.out / "adlbl-energy.png")
    cmd = "python -m abrail.simulation.adlbl_energy" + (f" --netlist {_rel(args.netlist)}" if extracted else "")
    write_report(sweeps, kit_delay, faults, args.out / "adlbl-energy.md", cmd, time.time() - t0, floor, png)
    write_rows(sweeps, BUILD / "adlbl-energy.json", str(args.netlist), faults, floor)
    bad = [f"{nb} {p.label}" for nb, res in sweeps.items() for p, r in res.items()
           if not r.complete or r.function_failures]
    print(f"wrote {args.out / 'adlbl-energy.md'} in {time.time() - t0:.0f} s"
          + (f"; FAILED points: {bad}" if bad else ""))
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
