"""Level 16: min is not max. Every worst, least or greatest value the ADLBL and WDDL benches, their reports
and the main job's figures judge or report, taken on unequal inputs in several orders (as given, reversed,
ascending, descending, shuffled), against values worked from the definitions the reports print (NED =
(Emax-Emin)/Emax, NSD = sigma/mean, the smallest margin of each stage and kind, ...). The shared min/max
case is fed to the project's own reductions. Each check is shown failing on a copy of the code with one such
exchange planted (tests/cases/planted/*.patch, applied to a copy in a temporary folder; the product has no
switch for it). No simulator runs here: every input is made up, every reduction is the project's own.
"""

from __future__ import annotations

import importlib.util
import json
import math
import random
import re
import statistics
import sys
from pathlib import Path

import numpy as np
import pytest

import abrail.cli
import abrail.report.comparison
import abrail.report.first_release
import abrail.report.not_met
import abrail.simulation.adlbl_energy
import abrail.simulation.balance
import abrail.simulation.handshake
import abrail.simulation.wddl_bench
from abrail.errors import AbrailError
from conftest import ROOT, apply_patch, shared_case

PLANTED = Path(__file__).with_name("cases") / "planted"
NAN, INF = float("nan"), float("inf")


class _Modules:
    """The project's modules as loaded now, looked up at each use, so that a planted copy put in place of
    one (_install) is the one the checks run."""

    NAMES = {"hs": "abrail.simulation.handshake", "wb": "abrail.simulation.wddl_bench",
             "balance": "abrail.simulation.balance", "ae": "abrail.simulation.adlbl_energy", "cli": "abrail.cli",
             "not_met": "abrail.report.not_met", "first_release": "abrail.report.first_release",
             "comparison": "abrail.report.comparison"}

    def __getattr__(self, short: str):
        return sys.modules[self.NAMES[short]]


M = _Modules()


def orders(items, key) -> list[list]:
    """The items as given, reversed, ascending and descending by `key`, and one fixed shuffle."""
    items = list(items)
    shuffled = items[:]
    random.Random(16).shuffle(shuffled)
    return [items, items[::-1], sorted(items, key=key), sorted(items, key=key, reverse=True), shuffled]


# --------------------------------------------------------------------------------------------- energy

# unequal energies per cycle (fJ) with their data bits: E1 > E0 in the first set, E0 > E1 in the second
ENERGIES = [101.0, 97.5, 103.25, 99.0, 110.0, 95.0, 104.0]
ENERGY_SETS = [(ENERGIES, [1, 0, 1, 0, 1, 0, 1]), (ENERGIES, [0, 1, 0, 1, 0, 1, 0])]


def reference(e: list[float], b: list[int]) -> dict[str, float]:
    """The statistics from their definitions, with Python's statistics module."""
    e0 = statistics.fmean(x for x, y in zip(e, b) if y == 0)
    e1 = statistics.fmean(x for x, y in zip(e, b) if y == 1)
    return {"E0_fJ": e0, "E1_fJ": e1, "diff_fJ": e1 - e0, "NED": (max(e) - min(e)) / max(e),
            "NSD": statistics.pstdev(e) / statistics.fmean(e), "mean_fJ": statistics.fmean(e),
            "Emax_fJ": max(e), "Emin_fJ": min(e)}


def adlbl_result(energies, bits, supply: str):
    """An ADLBL bench result whose counted cycles carry these energies and bits; the cycles before and after
    (not counted) carry a tenth of the least and ten times the greatest energy, so counting them would
    change every statistic."""
    hs = M.hs
    lo, hi = min(energies) / 10, max(energies) * 10
    e = [lo, hi] * hs.WARMUP_CYCLES
    e = e[:hs.WARMUP_CYCLES] + list(energies) + ([hi, lo] * hs.COOLDOWN_CYCLES)[:hs.COOLDOWN_CYCLES]
    b = [k % 2 for k in range(hs.WARMUP_CYCLES)] + list(bits) + [k % 2 for k in range(hs.COOLDOWN_CYCLES)]
    cycles = [hs.Cycle(k, bit, {}, "T" if bit else "F", "T" if bit else "F", energy_fJ={supply: en})
              for k, (en, bit) in enumerate(zip(e, b))]
    return hs.BenchResult(hs.BenchConfig("typ", tuple(b)), "made-up", cycles, None, [], 0.0)


def wddl_result(energies, bits, supply: str):
    """A WDDL bench result whose cycles (all counted) carry these energies, split over the supply's parts."""
    wb = M.wb
    parts = wb.REPORT_SUPPLIES[supply]
    cycles = [wb.Cycle(k, bit, {p: en / len(parts) for p in parts}, {})
              for k, (en, bit) in enumerate(zip(energies, bits))]
    return wb.BenchResult(wb.BenchConfig("typ", tuple(bits)), "made-up", cycles, [])


def _check_energy(stats, diff_key: str) -> None:
    """stats(energies, bits) against the definitions, on every energy set in every order; NED >= 0."""
    first = reference(*ENERGY_SETS[0])
    assert first["NED"] == pytest.approx(15 / 110) and first["E1_fJ"] == pytest.approx(104.5625)
    for e, b in ENERGY_SETS:
        want = reference(e, b)
        for cyc in orders(zip(e, b), key=lambda x: x[0]):
            got = stats([x for x, _ in cyc], [y for _, y in cyc])
            assert got["NED"] >= 0, got
            for k in ("E0_fJ", "E1_fJ", "NED", "NSD", "mean_fJ", "Emax_fJ", "Emin_fJ"):
                assert got[k] == pytest.approx(want[k], rel=1e-12), (k, got[k], want[k])
            assert got[diff_key] == pytest.approx(want["diff_fJ"], rel=1e-12), got


def check_energy_balance() -> None:
    _check_energy(M.balance.energy_statistics, "diff_fJ")
    e = ENERGIES
    for cyc in orders(e, key=float):
        assert M.balance.ned(cyc) == pytest.approx((110 - 95) / 110) and M.balance.ned(cyc) >= 0
        assert M.balance.nsd(cyc) == pytest.approx(statistics.pstdev(e) / statistics.fmean(e))


def check_energy_adlbl() -> None:
    for supply in ("dut", "dut+nb"):
        _check_energy(lambda e, b: adlbl_result(e, b, supply).energy_stats(supply), "diff_fJ")


def check_energy_wddl() -> None:
    for supply in ("DUT", "DUT+neighbours"):
        _check_energy(lambda e, b: wddl_result(e, b, supply).energy_stats(supply), "dE_fJ")


def test_energy_statistics_follow_their_definitions_in_every_order():
    check_energy_balance()


def test_adlbl_energy_statistics_in_every_order_of_the_counted_cycles():
    check_energy_adlbl()


def test_wddl_energy_statistics_in_every_order_of_the_cycles():
    check_energy_wddl()


@pytest.mark.parametrize("bad", [[], [100.0, NAN], [100.0, INF], [100.0, 0.0], [100.0, -5.0], [NAN, 100.0]],
                         ids=["empty", "nan-last", "inf", "zero", "negative", "nan-first"])
def test_a_cycle_without_a_finite_positive_energy_is_refused(bad):
    """NED and NSD of positive energies; anything else is refused in one line, in the benches too."""
    bits = [k % 2 for k in range(len(bad))]
    for fn in (M.balance.ned, M.balance.nsd, lambda e: M.balance.energy_statistics(e, bits)):
        with pytest.raises(AbrailError, match="energy statistics need"):
            fn(bad)
    if bad:
        with pytest.raises(AbrailError, match="finite positive energy"):
            adlbl_result([101.0, 99.0] + bad, [0, 1] + bits, "dut").energy_stats("dut")
        with pytest.raises(AbrailError, match="finite positive energy"):
            wddl_result([101.0, 99.0] + bad, [0, 1] + bits, "DUT").energy_stats("DUT")


def test_energy_statistics_need_both_data_values():
    with pytest.raises(AbrailError, match="none carries 0"):
        M.balance.energy_statistics([100.0, 101.0], [1, 1])
    with pytest.raises(AbrailError, match="one data bit"):
        M.balance.energy_statistics([100.0, 101.0], [1, 2])


# --------------------------------------------------------------------------------------------- margins

MARGINS = [("S", "as_t", 1430.0), ("S", "xs.sf", 1502.5), ("DUT", "a_f", 1003.0), ("DUT", "xd.st", 2210.0),
           ("DUT", "a_t", 1250.0), ("R", "z_t", 338.0), ("R", "xr.sf", 900.0)]
MIN_BY_STAGE = {"S precharge": 1430.0, "DUT precharge": 1003.0, "R precharge": 338.0}


def margin_entries(rows) -> list[dict]:
    return [{"stage": st, "kind": "precharge", "node": node, "t_ns": 1.0 + i, "margin_ps": v}
            for i, (st, node, v) in enumerate(rows)]


def margin_result(entries, cycles=()):
    hs = M.hs
    return hs.BenchResult(hs.BenchConfig("slow", (1, 0)), "made-up", list(cycles), None, [], 0.0, list(entries))


def check_margins_adlbl() -> None:
    """The smallest margin of each stage and kind, and the smallest entry, whatever the order; a NaN entry
    (no measurement), first or last, is its stage's smallest and the smallest entry."""
    for rows in orders(MARGINS, key=lambda r: r[2]):
        entries = margin_entries(rows)
        r = margin_result(entries)
        assert r.min_margins_ps() == MIN_BY_STAGE
        assert M.hs.stage_min_margins(entries) == MIN_BY_STAGE
        s = r.smallest_margin()
        assert (s["stage"], s["node"], s["margin_ps"]) == ("R", "z_t", 338.0)
        assert M.ae._min_margin(r) == "338 (R z_t)"
    for rows in (MARGINS + [("DUT", "xd.sf", NAN)], [("DUT", "xd.sf", NAN)] + MARGINS):
        r = margin_result(margin_entries(rows))
        got = r.min_margins_ps()
        assert math.isnan(got.pop("DUT precharge")) and got == {k: v for k, v in MIN_BY_STAGE.items()
                                                                if k != "DUT precharge"}
        assert r.smallest_margin()["node"] == "xd.sf" and math.isnan(r.smallest_margin()["margin_ps"])
        assert [m["node"] for m in r.margin_failures(200.0)] == ["xd.sf"]


def check_min_margin_ps() -> None:
    """BenchResult.min_margin_ps (LReq falling to RAck rising, the report's information column): the
    smallest over the cycles, whatever their order; a cycle without the edge makes it NaN."""
    hs = M.hs
    spans = [(1.0, 1.4), (3.0, 3.15), (5.0, 5.9), (7.0, 7.25)]  # ns: 400, 150, 900, 250 ps
    for sp in orders(spans, key=lambda s: s[1] - s[0]):
        cycles = [hs.Cycle(k, 1, {"lreq_fall": a, "rack_rise": b}, "T", "T") for k, (a, b) in enumerate(sp)]
        assert margin_result([], cycles).min_margin_ps("lreq_fall") == pytest.approx(150.0)
    for sp in (spans + [(9.0, NAN)], [(9.0, NAN)] + spans):
        cycles = [hs.Cycle(k, 1, {"lreq_fall": a, "rack_rise": b}, "T", "T") for k, (a, b) in enumerate(sp)]
        assert math.isnan(margin_result([], cycles).min_margin_ps("lreq_fall"))


def check_cycle_delay() -> None:
    """A cycle's delay runs to the first output rail falling, whichever rail it is; the lag is the second
    minus the first."""
    hs = M.hs
    for zt, zf in ((1.2, 1.5), (1.5, 1.2)):
        c = hs.Cycle(0, 1, {"lreq_rise": 1.0, "zt_fall": zt, "zf_fall": zf}, "T", "T")
        assert c.delay_ps == pytest.approx(200.0) and c.lag_ps == pytest.approx(300.0)


def check_corner_margins() -> None:
    """The report's "smallest over the corner's points": the margins split over two points, each way."""
    entries = margin_entries(MARGINS)
    for rows in orders(entries, key=lambda m: m["margin_ps"]):
        for cut in (2, 5):
            pts = [margin_result(rows[:cut]), margin_result(rows[cut:])]
            assert M.ae.corner_min_margins(pts) == MIN_BY_STAGE
            assert M.ae.corner_min_margins(pts[::-1]) == MIN_BY_STAGE


def check_rail_extremes() -> None:
    """The report's lowest and highest rail samples, over two points, in both orders of points and samples;
    'float' samples belong to neither side."""
    hs = M.hs
    p1 = [(1.15, "a_t", "precharge"), (1.19, "z_f", "hold"), (0.02, "a_f", "evaluate"), (-0.03, "z_t", "evaluate"),
          (0.5, "lreq_r", "float")]
    p2 = [(1.10, "r_t", "precharge"), (1.25, "z_t", "precharge"), (0.09, "r_f", "evaluate"), (0.01, "z_f", "evaluate")]
    want = {"lowest_high": (1.10, "r_t", "precharge", "p2"), "highest_low": (0.09, "r_f", "evaluate", "p2"),
            "lowest_low": (-0.03, "z_t", "evaluate", "p1"), "highest_high": (1.25, "z_t", "precharge", "p2")}

    def res(samples):
        r = margin_result([])
        r.rail_checks = [{"v": v, "rail": rail, "phase": ph} for v, rail, ph in samples]
        return r

    for a, b in ((p1, p2), (p1[::-1], p2[::-1])):
        for results in ({"p1": res(a), "p2": res(b)}, {"p2": res(b), "p1": res(a)}):
            assert M.ae.rail_extremes(results) == want
    assert M.ae.rail_extremes({}) == {}
    # a sample that is not a number is both extremes of its side, first or last
    for p in ([(NAN, "z_t", "hold")] + p2, p2 + [(NAN, "z_t", "hold")]):
        x = M.ae.rail_extremes({"p1": res(p1), "p2": res(p)})
        assert math.isnan(x["lowest_high"][0]) and math.isnan(x["highest_high"][0])
        assert x["highest_low"] == want["highest_low"] and x["lowest_low"] == want["lowest_low"]


def test_smallest_margin_per_stage_and_overall_in_every_order():
    check_margins_adlbl()


def test_smallest_lreq_fall_to_rack_rise_over_cycles_in_every_order():
    check_min_margin_ps()


def test_delay_runs_to_the_first_rail_whichever_falls_first():
    check_cycle_delay()


def test_corner_margins_over_points_in_every_order():
    check_corner_margins()


def test_report_rail_extremes_in_both_orders():
    check_rail_extremes()


# --------------------------------------------------------------------------------------------- waveforms

def _pwl(t, times, values):
    return np.interp(t, times, values)


def check_timing_margins() -> None:
    """timing_margins on made-up waveforms (VDD 1.2 V): every stage's LAck falls at 2.0 ns (80 % at 2.002 ns,
    the precharge start) and rises at 5.0 ns (20 % at 5.002 ns, its end). At the DUT one input rail is
    pulled low after the start and rises through 90 % at 4.009 ns (margin 993 ps: the later of the start and
    the last rise counts); one sense node dipped before the start (its last rise at 1.009 ns: the margin is
    the whole window, 3000 ps); the other is still low at the end and rises at 5.509 ns (-507 ps). Every
    other node stays high (3000 ps). Mirrored as well (the T and F nodes exchanged)."""
    hs = M.hs
    t = np.arange(0, 10e-9, 1e-12)
    ns = 1e-9
    lack = _pwl(t, [2.0 * ns, 2.01 * ns, 5.0 * ns, 5.01 * ns], [1.2, 0.0, 0.0, 1.2])
    late = _pwl(t, [2.5 * ns, 2.51 * ns, 4.0 * ns, 4.01 * ns], [1.2, 0.0, 0.0, 1.2])
    early = _pwl(t, [0.5 * ns, 0.51 * ns, 1.0 * ns, 1.01 * ns], [1.2, 0.0, 0.0, 1.2])
    low = _pwl(t, [3.0 * ns, 3.01 * ns, 5.5 * ns, 5.51 * ns], [1.2, 0.0, 0.0, 1.2])
    cyc = hs.Cycle(0, 1, {"start": 0.0, "lack_rise": 9.0}, "T", "T")
    for mirror in (False, True):
        x = (lambda n: n.replace("_t", "_T").replace("_f", "_t").replace("_T", "_f")
             .replace(".st", ".sT").replace(".sf", ".st").replace(".sT", ".sf")) if mirror else (lambda n: n)
        v = {f"v({st['lack']})": lack for st in hs.STAGES.values()}
        for st in hs.STAGES.values():
            for node in (*st["inputs"], *st["sense"]):
                v[f"v({node})"] = np.full_like(t, 1.2)
        v[f"v({x('a_t')})"], v[f"v({x('xd.st')})"], v[f"v({x('xd.sf')})"] = late, early, low
        got = {(m["stage"], m["node"]): m["margin_ps"] for m in hs.timing_margins(hs.Waves(t, v), 1.2, [cyc])}
        want = {(s, n): 3000.0 for s, st in hs.STAGES.items() for n in (*st["inputs"], *st["sense"])}
        want.update({("DUT", x("a_t")): 993.0, ("DUT", x("xd.sf")): -507.0})
        assert got == pytest.approx(want, abs=0.5)
        r = margin_result(hs.timing_margins(hs.Waves(t, v), 1.2, [cyc]))
        assert r.min_margins_ps() == pytest.approx({"S precharge": 3000.0, "DUT precharge": -507.0,
                                                    "R precharge": 3000.0}, abs=0.5)
        assert r.smallest_margin()["node"] == x("xd.sf")


def _chain_result(lreq_fall_ns: float, rreq_fall_ns: float, bit: int):
    """hs.analyse on a made-up chain of one cycle (typ, VDD 1.2 V, timeout 5 ns, every edge 10 ps): the
    DUT's request at 1 ns, its output rail for `bit` falling at 1.3 ns and the other at 1.6 ns, R's rails
    at 1.8 and 2.1 ns likewise, the DUT's LAck falling at 2.0 ns, R's at 2.2 ns; the DUT's LReq falls at
    `lreq_fall_ns` and R's request at `rreq_fall_ns` (each within 5 ns of its own cause), R's LAck rises
    0.3 ns after R's request falls, and the DUT's LAck rises at 7.9 ns: within 5 ns of the later of its two
    causes, 5.4 ns after the earlier."""
    hs = M.hs
    t = np.arange(0, 12e-9, 1e-12)

    def wave(v0, edges):
        xs, ys, v = [0.0], [v0], v0
        for at_ns, level in edges:
            xs += [at_ns * 1e-9, (at_ns + 0.01) * 1e-9]
            ys += [v, level]
            v = level
        return _pwl(t, xs + [float(t[-1])], ys + [v])

    first, second = ("t", "f") if bit else ("f", "t")
    rise_r = rreq_fall_ns + 0.3
    v = {"v(lreq_d)": wave(0.0, [(1.0, 1.2), (lreq_fall_ns, 0.0)]),
         f"v(z_{first})": wave(1.2, [(1.3, 0.0), (8.5, 1.2)]), f"v(z_{second})": wave(1.2, [(1.6, 0.0), (8.5, 1.2)]),
         "v(lreq_r)": wave(0.0, [(1.5, 1.2), (rreq_fall_ns, 0.0)]),
         "v(lack_d)": wave(1.2, [(2.0, 0.0), (7.9, 1.2)]),
         f"v(r_{first})": wave(1.2, [(1.8, 0.0), (9.0, 1.2)]), f"v(r_{second})": wave(1.2, [(2.1, 0.0), (9.0, 1.2)]),
         "v(lack_r)": wave(1.2, [(2.2, 0.0), (rise_r, 1.2)]),
         "v(lack_s)": wave(1.2, [(0.5, 0.0), (1.2, 1.2)]),
         f"v(a_{first})": wave(1.2, [(0.8, 0.0), (1.5, 1.2)])}
    for n in ("a_t", "a_f", "lack_l", "as_t", "as_f", "xs.st", "xs.sf", "xd.st", "xd.sf", "xr.st", "xr.sf"):
        v.setdefault(f"v({n})", np.full_like(t, 1.2))
    for n in ("lreq_s", "lreq_l"):
        v[f"v({n})"] = np.zeros_like(t)
    for s in ("dut", "env", "s", "r"):
        v[f"v(q_{s})"] = t * 1e9
    return hs.analyse(hs.Waves(t, v), hs.BenchConfig("typ", (bit,), timeout_ns=5.0), "made-up")


def check_chain_causes() -> None:
    """hs.analyse waits for an event from the later of its causes: the DUT's LAck rising 0.9 ns after the
    later of (its LReq falling, R's request falling) and 5.4 ns after the earlier completes within the 5 ns
    timeout, whichever of the two is later; and the rail that fell first is the one of the bit sent, at the
    DUT and at R, with either bit."""
    for lreq_fall, rreq_fall in ((2.5, 7.0), (6.9, 2.5)):
        for bit in (1, 0):
            r = _chain_result(lreq_fall, rreq_fall, bit)
            assert r.deadlock is None and len(r.cycles) == 1, r.deadlock
            c = r.cycles[0]
            assert c.times_ns["lack_rise"] == pytest.approx(7.905, abs=1e-3)
            assert (c.first_rail, c.receiver_first) == (("T", "T") if bit else ("F", "F"))
            assert not r.function_failures and c.delay_ps == pytest.approx(300.0, abs=1)


def check_extreme() -> None:
    """Waves.extreme: the lowest and the highest value in a window, the dip before the bump and after it."""
    hs = M.hs
    t = np.arange(0, 1e-9, 1e-12)
    for dip_at, bump_at in ((0.3e-9, 0.7e-9), (0.7e-9, 0.3e-9)):
        y = np.where(np.abs(t - dip_at) < 5e-12, 0.2, np.where(np.abs(t - bump_at) < 5e-12, 1.0, 0.6))
        w = hs.Waves(t, {"v(x)": y})
        assert w.extreme("v(x)", 0.1e-9, 0.9e-9, lowest=True) == pytest.approx(0.2)
        assert w.extreme("v(x)", 0.1e-9, 0.9e-9, lowest=False) == pytest.approx(1.0)
        assert w.extreme("v(x)", 0.1e-9, 0.2e-9, lowest=True) == pytest.approx(0.6)


def check_slew() -> None:
    """Waves.slew (the handshake arcs' transition times): from the last crossing of the first threshold before
    the 50 % point to the first crossing of the second after it, on a 100 ps edge with a glitch through the
    first threshold before it and a second pass through the other threshold after it, rising and falling."""
    hs = M.hs
    from abrail.simulation.bench import SLEW_HIGH, SLEW_LOW

    t = np.arange(0, 3e-9, 1e-12)
    ns = 1e-9
    # rising: a glitch to 40 % at 0.3 ns, the edge 1.0..1.1 ns, a dip to 60 % at 1.5 ns
    up = _pwl(t, [0.25 * ns, 0.3 * ns, 0.35 * ns, 1.0 * ns, 1.1 * ns, 1.45 * ns, 1.5 * ns, 1.55 * ns],
              [0.0, 0.48, 0.0, 0.0, 1.2, 1.2, 0.72, 1.2])
    w = hs.Waves(t, {"v(up)": up, "v(down)": 1.2 - up})
    want = (SLEW_HIGH - SLEW_LOW) * 100e-12
    assert w.slew("v(up)", 1.05 * ns, True, 1.2) == pytest.approx(want, abs=0.5e-12)
    assert w.slew("v(down)", 1.05 * ns, False, 1.2) == pytest.approx(want, abs=0.5e-12)


def check_load_extremes() -> None:
    """The INV/BUF comparison's smallest and largest load, by value (not by name), in every order."""
    loads = ["fo4", "26fF", "2fF", "8fF", "14fF"]
    for ks in orders(loads, key=lambda k: k):
        assert M.comparison.load_extremes({k: {} for k in ks}) == ("2fF", "26fF")
    with pytest.raises(ValueError, match="no capacitive load"):
        M.comparison.load_extremes({"fo4": {}})


def _float_checks(first: str, bump_v: float) -> list[dict]:
    """Rail checks on made-up waveforms (VDD 1.2 V): the DUT's request rises at 5 ns, the output rail `first`
    falls at 6 ns and the other at 7 ns, and the DUT's RReq (R's LReq) bumps to `bump_v` at 6.5 ns."""
    hs = M.hs
    t = np.arange(0, 10e-9, 1e-12)

    def step(at, lo, hi):
        return np.where(t < at, lo, hi)

    v = {f"v({n})": np.full_like(t, 1.2) for n in ("lack_s", "a_t", "a_f", "r_t", "r_f", "lack_d")}
    v.update({f"v({n})": np.zeros_like(t) for n in ("lreq_s", "lack_l", "lreq_l")})
    v["v(lack_r)"] = step(2e-9, 0.0, 1.2)
    v["v(lreq_d)"] = step(5e-9, 0.0, 1.2)
    early, late = ("z_t", "z_f") if first == "T" else ("z_f", "z_t")
    v[f"v({early})"] = step(6e-9, 1.2, 0.0)
    v[f"v({late})"] = step(7e-9, 1.2, 0.0)
    v["v(lreq_r)"] = np.where(np.abs(t - 6.5e-9) < 5e-12, bump_v, step(7.5e-9, 0.0, 1.2))
    cyc = hs.Cycle(0, 1, {"start": 0.0, "lack_rise": 9.0}, first, first)
    return [c for c in hs._rail_checks(hs.Waves(t, v), 1.2, [cyc]) if c["phase"] == "float"]


def check_float_either_rail_first() -> None:
    """The float check watches RReq from the first output rail falling to the second: with either rail
    first, one check of the DUT, passing just inside its limit (0.12 V) and failing just past it."""
    for first in ("T", "F"):
        for bump, ok in ((0.119, True), (0.121, False)):
            got = _float_checks(first, bump)
            assert [(c["stage"], c["ok"]) for c in got] == [("DUT", ok)], (first, bump, got)
            assert got[0]["v"] == pytest.approx(bump)


def _wddl_waves(delays_ps, returns_ps):
    """Made-up WDDL waveforms (typ, VDD 1.2 V, bits 1 then 0): in cycle k the data rails rise
    delays_ps[k] after the evaluate edge and fall returns_ps[k] after the precharge edge, each in 10 ps;
    every supply's charge meter climbs 1 fC per ns."""
    wb = M.wb
    cfg = wb.BenchConfig("typ", (1, 0))
    t = np.arange(0, cfg.stop_ns * 1e-9 + 0.5e-12, 1e-12)
    ps = 1e-12
    edges = {"T": ([0.0], [0.0]), "F": ([0.0], [0.0])}
    for k, bit in enumerate(cfg.bits):
        te = cfg.evaluate_start_ns(k) * 1e-9
        tp = te + cfg.phase_ns * 1e-9
        xs, ys = edges["T" if bit else "F"]
        d, p = delays_ps[k] * ps, returns_ps[k] * ps
        xs += [te + d, te + d + 10 * ps, tp + p, tp + p + 10 * ps]
        ys += [0.0, 1.2, 1.2, 0.0]
    v = {}
    for rail, (xs, ys) in edges.items():
        y = _pwl(t, xs + [float(t[-1])], ys + [0.0])
        for n in ("a", "z", "r"):
            v[f"v({n}_{rail.lower()})"] = y
    for s in wb.SUPPLIES:
        v[f"v(q_{s})"] = t * 1e9
    expected = [{"ZT": "1", "ZF": "0"}, {"ZT": "0", "ZF": "0"}, {"ZT": "0", "ZF": "1"}, {"ZT": "0", "ZF": "0"}]
    return wb.analyse(wb.Waves(t, v), cfg, "made-up", expected)


def check_wddl_settle() -> None:
    """The WDDL bench's worst settling per phase: the later of the two cycles' last crossings (90 % rising
    after the evaluate edge, 10 % falling after the precharge edge, 9 ps into each 10 ps edge), either
    cycle the later one."""
    for delays, returns in (((100, 300), (250, 50)), ((300, 100), (50, 250))):
        r = _wddl_waves(delays, returns)
        assert not r.protocol_failures and not r.function_failures, r.summary()
        assert r.settle_ps == pytest.approx({"evaluate": 309.0, "precharge": 259.0}, abs=0.5)


def check_wddl_protocol() -> None:
    """protocol_summary: the lowest DUT output sample that should be high, the highest that should be low
    and the worst settling per phase, over two points, in both orders of points and samples; the DUT's
    inputs do not count."""
    wb = M.wb

    def res(highs, lows, settle):
        checks = [wb.Check(0, "evaluate", "dut_out", "T", v, "high", True) for v in highs]
        checks += [wb.Check(0, "precharge", "dut_out", "F", v, "low", True) for v in lows]
        checks += [wb.Check(0, "evaluate", "dut_in", "T", 0.5, "high", False),
                   wb.Check(0, "precharge", "dut_in", "T", 0.9, "low", False)]
        return wb.BenchResult(wb.BenchConfig("typ", (1,)), "made-up", [], checks, [], settle)

    a = ([1.19, 1.17], [0.004, 0.03], {"evaluate": 310.0, "precharge": 120.0})
    b = ([1.18, 1.195], [0.011, -0.002], {"evaluate": 280.0, "precharge": 150.0})
    pa, pb = wb.Point("typ", "ZT", 26.0), wb.Point("typ", "-", 2.0)
    for flip in (False, True):
        ra = res(a[0][::-1], a[1][::-1], a[2]) if flip else res(*a)
        rb = res(b[0][::-1], b[1][::-1], b[2]) if flip else res(*b)
        for results in ({pa: ra, pb: rb}, {pb: rb, pa: ra}):
            s = wb.protocol_summary(results, "typ")
            assert (s["dut_out_lowest_high_V"], s["dut_out_highest_low_V"]) == (1.17, 0.03)
            assert s["worst_settle_ps"] == {"evaluate": 310.0, "precharge": 150.0}


def test_stage_margins_from_waveforms_take_the_later_of_start_and_last_rise():
    check_timing_margins()


def test_chain_events_wait_for_the_later_cause_and_the_first_rail_is_the_bit():
    check_chain_causes()


def test_lowest_and_highest_in_a_window_either_order():
    check_extreme()


def test_slew_from_the_last_crossing_before_to_the_first_after():
    check_slew()


def test_comparison_smallest_and_largest_load_by_value():
    check_load_extremes()


def test_float_check_with_either_output_rail_first():
    check_float_either_rail_first()


def test_wddl_worst_settling_is_the_later_cycle_either_order():
    check_wddl_settle()


def test_wddl_protocol_extremes_over_points_in_both_orders():
    check_wddl_protocol()


# --------------------------------------------------------------------------------------------- figures and reports

def _figure_rows() -> list[dict]:
    """Rows of an ADLBL row file: the extracted chain's (which count for the NED and |dE| figures) and the
    schematic-neighbour chain's (larger, which must not)."""
    ext = [("DUT", 2.0, 0.0006, -0.012), ("DUT", 26.0, 0.0049, 0.61), ("DUT", 26.0, 0.0031, -0.4),
           ("DUT", 2.0, 0.0009, 0.008), ("DUT+neighbours", 26.0, 0.009, 2.0), ("DUT+neighbours", 2.0, 0.0042, 0.1)]
    rows = [{"neighbours": "extracted", "supply": s, "heavy_fF": h, "NED": n, "dE_fJ": d} for s, h, n, d in ext]
    return rows + [{**r, "neighbours": "schematic", "NED": 0.5, "dE_fJ": 9.0} for r in rows]


FIGURE_POINTS = [{"corner": "slow", "min_margin_ps": 540.0}, {"corner": "slow", "min_margin_ps": 199.9},
                 {"corner": "slow", "min_margin_ps": 1250.0}, {"corner": "typ", "min_margin_ps": 10.0}]
FLOOR = {"typ": {"dut": 0.00002, "dut+nb": 0.00006}, "slow": {"dut": 0.00013, "dut+nb": 0.0}}
FIGURES = {"adlbl.ned_dut_max": 0.0049, "adlbl.ned_dut_fanout_max": 0.009, "adlbl.abs_de_2_2_fj": 0.012,
           "adlbl.min_margin_slow_ps": 199.9, "adlbl.ned_floor": 0.00013}


def check_figures() -> None:
    """The main job's figures (cli.main_job_figures) from the row file, its rows, points and floor in every
    order: the largest NEDs and |dE|, the smallest margin at slow, the floor's largest NED."""
    for rows in orders(_figure_rows(), key=lambda r: r["NED"]):
        for pts in orders(FIGURE_POINTS, key=lambda p: p["min_margin_ps"]):
            floors = (FLOOR, dict(reversed(FLOOR.items())), {c: dict(reversed(v.items())) for c, v in FLOOR.items()})
            for floor in floors:
                assert M.cli.main_job_figures({"rows": rows, "points": pts, "floor": floor}) == FIGURES
    for pts in (FIGURE_POINTS + [{"corner": "slow", "min_margin_ps": None}],
                [{"corner": "slow", "min_margin_ps": None}] + FIGURE_POINTS):
        assert M.cli.main_job_figures({"rows": _figure_rows(), "points": pts, "floor": FLOOR})[
            "adlbl.min_margin_slow_ps"] == -INF
    for pts in (FIGURE_POINTS + [{"corner": "slow", "min_margin_ps": NAN}],
                [{"corner": "slow", "min_margin_ps": NAN}] + FIGURE_POINTS):
        assert math.isnan(M.cli.main_job_figures({"rows": _figure_rows(), "points": pts, "floor": FLOOR})[
            "adlbl.min_margin_slow_ps"])


def check_not_met_figures() -> None:
    """A figure row with a maximum stands above it and is met below it; one with a minimum the other way
    round; a figure that is not a finite number stands on either."""
    nm = M.not_met
    row_max = {"id": "x", "what": "x", "source": "t", "probe": "figure", "figure": "f", "max": 0.002}
    row_min = {"id": "y", "what": "y", "source": "t", "probe": "figure", "figure": "g", "min": 200.0}
    for lo, hi in ((0.0005, 0.0108), (0.0019, 0.0021)):
        assert nm.evaluate(row_max, nm.Evidence({}, {"f": lo})).met
        assert nm.evaluate(row_max, nm.Evidence({}, {"f": hi})).why == f"f = {hi:g}, the goal is at most 0.002"
    for lo, hi in ((-507.0, 338.0), (199.9, 200.1)):
        assert nm.evaluate(row_min, nm.Evidence({}, {"g": hi})).met
        assert nm.evaluate(row_min, nm.Evidence({}, {"g": lo})).why == f"g = {lo:g}, the goal is at least 200"
    for v in (NAN, INF, -INF, "0.001", None):
        for row, key in ((row_max, "f"), (row_min, "g")):
            assert not nm.evaluate(row, nm.Evidence({}, {key: v})).met, (row, v)


def _release_points(margins_cycles, nb="extracted", corner="slow") -> list[dict]:
    return [{"neighbours": nb, "corner": corner, "complete": m is not None, "deadlock": None if m is not None else
             "DEADLOCK", "cycles": c, "function_failures": 0, "rail_failures": 0, "model_mismatches": 0,
             "min_margin_ps": m} for m, c in margins_cycles]


def _release_row(points, nb="extracted", corner="slow") -> list[str]:
    lines = M.first_release._handshake({"netlist": "x.pex.spice", "points": points})
    row = next(ln for ln in lines if ln.startswith(f"| {nb} | {corner} |"))
    return [c.strip() for c in row.strip("|").split("|")]


def check_first_release_handshake() -> None:
    """The first-release handshake table: the smallest margin and the least..greatest cycle count of a
    sweep's points, in every order; a point without a margin (deadlocked) does not count for the margin, a
    NaN margin shows as nan; another sweep's and another corner's points do not count."""
    own = [(540.0, 35), (212.4, 33), (1200.0, 35), (None, 20)]
    other = _release_points([(5.0, 99)], nb="schematic") + _release_points([(7.0, 1)], corner="typ")
    for mc in orders(own, key=lambda x: x[1]):
        row = _release_row(_release_points(mc) + other)
        assert row[5] == "20..35" and row[-1] == "212", row
        row = _release_row(other + _release_points(mc))
        assert row[5] == "20..35" and row[-1] == "212", row
    for mc in (own + [(NAN, 35)], [(NAN, 35)] + own):
        assert _release_row(_release_points(mc))[-1] == "nan"


def test_main_job_figures_from_rows_points_and_floor_in_every_order():
    check_figures()


@pytest.mark.parametrize("where, value", [("NED", -0.0049), ("NED", NAN), ("NED", INF), ("dE_fJ", NAN),
                                          ("floor", -1e-5), ("floor", NAN)])
def test_main_job_figures_refuse_a_ned_below_zero_or_a_value_not_finite(where, value):
    """A NED is (Emax-Emin)/Emax of positive energies: a negative one (min and max exchanged) or one that is
    not a number never reaches the not-met list as a figure that reads met."""
    rows, floor = _figure_rows(), {c: dict(v) for c, v in FLOOR.items()}
    if where == "floor":
        floor["slow"]["dut"] = value
    else:
        rows[0][where] = value
    with pytest.raises(AbrailError, match="the ADLBL row file gives adlbl"):
        M.cli.main_job_figures({"rows": rows, "points": FIGURE_POINTS, "floor": floor})


def test_not_met_figure_rows_on_both_sides_of_max_and_min():
    check_not_met_figures()


def test_first_release_handshake_extremes_in_every_order():
    check_first_release_handshake()


# --------------------------------------------------------------------------------------------- the shared case

CASE_SECTIONS = ("energy_per_cycle_fJ", "margins_ps")


def _case_orders(section: dict) -> dict:
    got = {k: v for k, v in section.items() if k not in ("why", "expected")}
    assert len(got) >= 2, f"a case gives its inputs in at least two orders, this one {sorted(got)}"
    return got


def _case_energy(section: dict) -> None:
    exp = section["expected"]
    alias = {"diff_fJ": "dE_fJ", "dE_fJ": "diff_fJ"}
    for name, o in _case_orders(section).items():
        e, b = o["energy_fJ"], o["bits"]
        stats = {"balance": M.balance.energy_statistics(e, b)}
        for s in ("dut", "dut+nb"):
            stats[f"ADLBL {s}"] = adlbl_result(e, b, s).energy_stats(s)
        for s in ("DUT", "DUT+neighbours"):
            stats[f"WDDL {s}"] = wddl_result(e, b, s).energy_stats(s)
        for who, st in stats.items():
            assert st["NED"] >= 0, (name, who, st)
            for key, want in exp.items():
                k = key if key in st else alias.get(key, key)
                assert k in st, f"no reduction gives {key}"
                assert st[k] == pytest.approx(want, rel=1e-6, abs=1e-9), (name, who, key, st[k], want)


def _case_margins(section: dict) -> None:
    exp = dict(section["expected"])
    small = exp.pop("smallest")
    for name, rows in _case_orders(section).items():
        entries = [{"stage": r["stage"], "kind": r["kind"], "node": r.get("node", f"n{i}"), "t_ns": float(i),
                    "margin_ps": r["margin_ps"]} for i, r in enumerate(rows)]
        r = margin_result(entries)
        assert r.min_margins_ps() == pytest.approx(exp), (name, r.min_margins_ps())
        s = r.smallest_margin()
        for k, v in small.items():
            assert s[k] == (pytest.approx(v) if isinstance(v, float) else v), (name, k, s)
        # the same entries as the points of a corner (first half, the rest): the report's smallest per stage,
        # the main job's figure and the first-release column
        cut = max(1, len(entries) // 2)
        pts = [margin_result(entries[:cut]), margin_result(entries[cut:])]
        assert M.ae.corner_min_margins(pts) == pytest.approx(exp), name
        mins = [p.smallest_margin()["margin_ps"] if p.margins else None for p in pts]
        figs = M.cli.main_job_figures({"rows": _figure_rows(), "floor": FLOOR,
                                       "points": [{"corner": "slow", "min_margin_ps": m} for m in mins]})
        assert figs["adlbl.min_margin_slow_ps"] == pytest.approx(round(small["margin_ps"], 1)), name
        assert _release_row(_release_points([(m, 8) for m in mins]))[-1] == f"{small['margin_ps']:.0f}", name


def load_case() -> dict:
    return json.loads((shared_case("c-min-max") / "cases.json").read_text())


def check_shared_case(case: dict) -> None:
    unknown = set(case) - set(CASE_SECTIONS)
    assert not unknown, f"the case holds sections no reduction here is fed: {sorted(unknown)}"
    assert case, "the case holds no section"
    for name, section in case.items():
        {"energy_per_cycle_fJ": _case_energy, "margins_ps": _case_margins}[name](section)


def test_shared_min_max_case_through_the_project_reductions():
    """The shared min/max case: energies with their bits in two orders through both benches' energy
    statistics (NED, Emax, Emin as the case expects), margins in two orders through the per-stage smallest
    margins, the smallest entry, the corner's smallest over points, the main job's figure and the
    first-release column."""
    check_shared_case(load_case())


# --------------------------------------------------------------------------------------------- planted bugs

def _target(patch: str) -> str:
    return re.search(r"^\+\+\+ b/(\S+)", patch, flags=re.M).group(1)


def _module_name(target: str) -> str:
    return target.removeprefix("src/").removesuffix(".py").replace("/", ".")


def _install(monkeypatch, tmp_path: Path, target: str, patch: str) -> None:
    """Copy the module `target` (a path in the checkout) into tmp_path, apply `patch`, load the copy and put
    it in the place of the module for the rest of the test: in sys.modules and wherever an abrail module
    holds the module or a function taken from it."""
    name = _module_name(target)
    copy = tmp_path / target  # the same depth below tmp_path as below the checkout (paths made from __file__)
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(apply_patch((ROOT / target).read_text(), patch))
    spec = importlib.util.spec_from_file_location(name, copy)
    bad = importlib.util.module_from_spec(spec)
    orig = sys.modules[name]
    monkeypatch.setitem(sys.modules, name, bad)
    spec.loader.exec_module(bad)
    for mname, mod in list(sys.modules.items()):
        if not mname.startswith("abrail") or mod is None or mod is bad:
            continue
        for attr, val in list(vars(mod).items()):
            if val is orig:
                monkeypatch.setattr(mod, attr, bad)
            elif callable(val) and getattr(orig, getattr(val, "__name__", ""), None) is val \
                    and getattr(val, "__module__", None) == name:
                monkeypatch.setattr(mod, attr, getattr(bad, val.__name__))


# each planted exchange and the checks that must fail on it
PLANTS = {
    "balance_ned_sign.patch": [check_energy_balance, check_energy_adlbl, check_energy_wddl,
                               lambda: check_shared_case(load_case())],
    "balance_e0_e1_exchanged.patch": [check_energy_balance, check_energy_adlbl, check_energy_wddl],
    "balance_smallest_is_largest.patch": [check_min_margin_ps, check_figures, check_first_release_handshake],
    "balance_largest_is_smallest.patch": [check_wddl_protocol],
    "handshake_stage_largest_margin.patch": [check_margins_adlbl, check_corner_margins, check_timing_margins,
                                             lambda: check_shared_case(load_case())],
    "handshake_largest_margin_entry.patch": [check_margins_adlbl, lambda: check_shared_case(load_case())],
    "handshake_margin_from_earlier_edge.patch": [check_timing_margins],
    "handshake_extreme_exchanged.patch": [check_extreme, check_float_either_rail_first],
    "handshake_delay_to_second_rail.patch": [check_cycle_delay],
    "handshake_float_from_second_rail.patch": [check_float_either_rail_first],
    "adlbl_energy_rail_extremes_exchanged.patch": [check_rail_extremes],
    "cli_ned_smallest.patch": [check_figures],
    "not_met_max_exchanged.patch": [check_not_met_figures],
    "first_release_largest_margin.patch": [check_first_release_handshake],
    "wddl_settle_least.patch": [check_wddl_settle],
    "handshake_slew_from_first_and_last.patch": [check_slew],
    "handshake_event_after_earlier_cause.patch": [check_chain_causes],
    "handshake_first_rail_exchanged.patch": [check_chain_causes],
    "comparison_loads_exchanged.patch": [check_load_extremes],
}


def test_every_planted_patch_is_listed_and_says_it_is_a_test_bug():
    files = sorted(p.name for p in PLANTED.glob("*.patch"))
    assert files == sorted(PLANTS)
    for f in files:
        first = (PLANTED / f).read_text().splitlines()[0]
        assert first.startswith("Deliberate test bug:"), f


@pytest.mark.parametrize("patch", sorted(PLANTS))
def test_planted_exchange_fails_its_checks(patch, tmp_path, monkeypatch):
    """Each planted exchange (a copy of the module with one min/max, sign or first/second exchanged) fails
    every check listed for it; the same checks pass on the project's code (the tests above)."""
    text = (PLANTED / patch).read_text()
    _install(monkeypatch, tmp_path, _target(text), text)
    for check in PLANTS[patch]:
        with pytest.raises(AssertionError):
            check()


ALL_CHECKS = [check_energy_balance, check_energy_adlbl, check_energy_wddl, check_margins_adlbl, check_min_margin_ps,
              check_cycle_delay, check_corner_margins, check_rail_extremes, check_timing_margins, check_extreme,
              check_float_either_rail_first, check_wddl_settle, check_wddl_protocol, check_figures,
              check_not_met_figures, check_first_release_handshake, check_slew, check_load_extremes, check_chain_causes,
              lambda: check_shared_case(load_case())]


@pytest.mark.parametrize("target", sorted({_target((PLANTED / p).read_text()) for p in PLANTS}))
def test_an_unchanged_copy_passes_every_check(target, tmp_path, monkeypatch):
    """The control: a copy loaded the same way with no patch passes every check, so what fails above is the
    planted exchange and nothing else of the copying."""
    _install(monkeypatch, tmp_path, target, "")
    assert sys.modules[_module_name(target)].__file__ == str(tmp_path / target)
    for check in ALL_CHECKS:
        check()


# --- the reports' largest differences: sense-amplifier pairs, the Liberty check by table and by kind ----------

def test_pair_difference_takes_the_larger_net_as_the_percentage_base_in_either_order():
    """sT 6.670 / sF 6.947 fF: -277 aF, 3.99 % of the larger; named the other way round +277 aF and the same
    3.99 % (a smaller base would give 4.15 %)."""
    from abrail import flow

    assert flow.pair_difference(6.670, 6.947) == (-277.0, 3.99)
    assert flow.pair_difference(6.947, 6.670) == (277.0, 3.99)
    assert flow.pair_difference(4.0, 4.0) == (0.0, 0.0)


def _entry(table, point, lib, sim, cell="c", pin="Y (from A)"):
    from abrail.views.liberty import Entry

    return Entry("typ", cell, pin, table, point, lib, sim, "ns", 0.01 * abs(sim), "1 %")


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_worst_liberty_difference_per_table_and_per_arc_is_the_largest(order):
    """Unequal differences of one table (1 %, 4 %, 2 %) give 4 % in either order; the between-grid points of
    one arc give their largest and are ok only when each is; a NaN difference is the largest."""
    from abrail import flow

    entries = [_entry("cell_rise", "first", 1.01, 1.0), _entry("cell_rise", "middle", 1.04, 1.0),
               _entry("cell_rise", "last", 0.98, 1.0), _entry("cell_fall", "first", 1.001, 1.0),
               _entry("cell_rise", "between 1", 1.03, 1.0), _entry("cell_rise", "between 2", 1.005, 1.0)]
    if order == "reversed":
        entries = entries[::-1]
    worst, arcs = flow.worst_differences(entries, "typ")
    assert worst == {"cell_rise": 4.0, "cell_fall": 0.1, "between grid points": 3.0}
    (arc,) = arcs.values()
    assert arc["worst_pct"] == 3.0 and arc["ok"] is False
    nan = entries + [_entry("cell_fall", "last", float("nan"), 1.0)]
    assert math.isnan(flow.worst_differences(nan if order == "as given" else nan[::-1], "typ")[0]["cell_fall"])


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_report_groups_the_largest_difference_of_each_kind(order):
    from abrail.report.comparison import _grouped

    worst = {"cell_rise": 0.4, "cell_fall": 0.02, "rise_transition": 0.01, "fall_transition": 0.3,
             "rise_power": 0.1, "fall_power": 0.42, "capacitance": 0.07, "leakage_power": 0.001,
             "between grid points": 2.07}
    items = list(worst.items()) if order == "as given" else list(worst.items())[::-1]
    assert _grouped(dict(items)) == {"delays": 0.4, "transitions": 0.3, "internal energy": 0.42,
                                     "pin capacitances": 0.07, "leakage": 0.001}


def test_liberty_grid_indices_ascend_so_their_first_and_last_are_least_and_greatest():
    """The writer takes min/max capacitance and max transition as the first and last grid values."""
    from abrail.simulation.characterize import LOADS_PF, SLEWS_NS

    assert list(LOADS_PF) == sorted(set(LOADS_PF)) and list(SLEWS_NS) == sorted(set(SLEWS_NS))
