"""Level 11: the WDDL buffer pair's protocol bench on its extracted netlist (abrail.simulation.wddl_bench).

The cell is built from source and extracted with the study engine; the extracted netlist is the DUT and both
neighbours. Short runs (8 cycles) at typ and slow must deliver a valid code word in every evaluate and the
spacer in every precharge, agree with the Verilog model and give finite, positive energies. Damaged copies
of the extracted DUT (the ZF output stage's pull-up removed; AT and AF swapped) must be caught.
"""

import math
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from abrail.errors import NetlistError
from abrail.simulation import wddl_bench as wb
from conftest import ROOT

WORK = ROOT / "build" / "wddl_bench_test"  # not under build/test, which other sessions wipe
SHORT = 8


def _without_zf_pullup(text: str) -> str:
    """The extracted netlist with the PMOS whose drain or source is ZF (the output stage's pull-up) removed."""
    out, removed = [], []
    for ln in text.splitlines():
        w = ln.split()
        if w and w[0][0] in "Xx" and "sg13_lv_pmos" in w and "ZF" in (w[1], w[3]):
            removed.append(ln)
            continue
        out.append(ln)
    assert len(removed) == 1, f"expected one pull-up on ZF, found {removed}"
    return "\n".join(out) + "\n"


def _inputs_swapped(text: str) -> str:
    """The ports stay in order; inside, every AT becomes AF and back: AT drives the F half, AF the T half."""
    out, swapped = [], 0
    for ln in text.splitlines():
        w = ln.split()
        if w and w[0][0] in "XxCc":
            new = [{"AT": "AF", "AF": "AT"}.get(t, t) for t in w]
            swapped += new != w
            ln = " ".join(new)
        out.append(ln)
    assert swapped >= 4
    return "\n".join(out) + "\n"


@pytest.fixture(scope="module")
def extracted() -> Path:
    if WORK.exists():
        shutil.rmtree(WORK)
    return wb.extract_cell(WORK)


@pytest.fixture(scope="module")
def runs(extracted) -> dict:
    """Every short run of this module, two ngspice processes at a time, each in its own folder."""
    bits = wb.random_bits(SHORT)
    nets = {"good": extracted}
    text = extracted.read_text()
    for name, damage in (("no_zf_pullup", _without_zf_pullup), ("swapped", _inputs_swapped)):
        p = WORK / f"dut_{name}.spice"
        p.write_text(damage(text))
        nets[name] = p
    jobs = {("good", "typ"): wb.BenchConfig("typ", bits, wb.LIGHT_fF, 26.0),
            ("good", "slow"): wb.BenchConfig("slow", bits, 26.0, wb.LIGHT_fF),
            ("no_zf_pullup", "typ"): wb.BenchConfig("typ", bits),
            ("swapped", "typ"): wb.BenchConfig("typ", bits)}
    with ThreadPoolExecutor(max_workers=2) as ex:
        futs = {k: ex.submit(wb.run_bench, nets[k[0]], cfg, WORK / f"{k[0]}_{k[1]}", extracted)
                for k, cfg in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


def test_random_bits_are_fixed_and_hold_every_transition():
    a, b = wb.random_bits(wb.CYCLES), wb.random_bits(wb.CYCLES)
    assert a == b and len(a) == wb.CYCLES >= 32
    assert wb.transitions(a) == wb.ALL_TRANSITIONS
    assert wb.transitions(wb.random_bits(SHORT)) == wb.ALL_TRANSITIONS
    assert wb.random_bits(SHORT, 1) != wb.random_bits(SHORT, 2)


def test_converter_checks_ports_and_lines(extracted):
    text = extracted.read_text()
    out = wb.to_ngspice(text, "dut_wddl")
    assert out.splitlines()[0] == ".subckt dut_wddl " + " ".join(wb.PINS)
    assert out.splitlines()[-1] == ".ends dut_wddl"
    with pytest.raises(NetlistError, match="ports"):
        wb.to_ngspice(text.replace("AT AF ZT ZF VDD VSS", "AT AF ZF ZT VDD VSS", 1), "x")
    with pytest.raises(NetlistError, match="cannot simulate"):
        wb.to_ngspice(text.replace(".ends", "L1 ZT ZF 1n\n.ends", 1), "x")
    with pytest.raises(NetlistError, match="no .subckt"):
        wb.to_ngspice(text.replace("abrail_wddl_buf_1", "other"), "x")
    # the hand-written schematic (M lines) converts too
    sch = wb.to_ngspice(wb.SCHEMATIC.read_text(), "sch")
    assert sum(ln.startswith("XM") for ln in sch.splitlines()) == 8


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_protocol_completes_with_valid_code_words_and_spacers(runs, corner):
    r = runs["good", corner]
    assert len(r.cycles) == SHORT
    # 2 phases x 3 nodes x 2 rails per cycle
    assert len(r.checks) == SHORT * 12
    assert not r.protocol_failures, r.summary()
    assert not r.function_failures, r.summary()
    vdd = wb.ngspice.CORNERS[corner].vdd
    for c in r.cycles:
        zt, zf = c.out_v["evaluate"]
        assert (zt > 0.9 * vdd and zf < 0.1 * vdd) if c.bit else (zf > 0.9 * vdd and zt < 0.1 * vdd)
        assert max(c.out_v["precharge"]) < 0.1 * vdd
    # the outputs settle well inside each phase
    assert max(r.settle_ps.values()) < 0.8 * r.config.phase_ns * 1000


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_energy_is_finite_positive_and_follows_the_heavy_rail(runs, corner):
    r = runs["good", corner]
    heavy_is_t = r.config.load_zt_fF > r.config.load_zf_fF
    for supply in ("DUT", "DUT+neighbours", "env"):
        st = r.energy_stats(supply)
        for k in ("E0_fJ", "E1_fJ", "mean_fJ"):
            assert math.isfinite(st[k]) and st[k] > 0, (supply, st)
        assert 0 <= st["NED"] <= 1 and 0 <= st["NSD"] <= 1, (supply, st)
    d = r.energy_stats("DUT")
    # 24 fF more on one rail: about 24 fF * VDD^2 more energy for the data that raises it
    vdd = wb.ngspice.CORNERS[corner].vdd
    expect = (r.config.load_zt_fF - r.config.load_zf_fF) * vdd ** 2
    assert d["dE_fJ"] == pytest.approx(expect, rel=0.15), d
    assert (d["dE_fJ"] > 0) == heavy_is_t
    # the same per data value in every cycle (no history in a precharged WDDL gate)
    for bit in (0, 1):
        e = [c.energy_fJ["dut"] for c in r.cycles if c.bit == bit]
        assert max(e) - min(e) < 0.01 * max(e)


def test_missing_pullup_on_zf_is_a_protocol_failure(runs):
    r = runs["no_zf_pullup", "typ"]
    assert not r.ok
    bad = r.protocol_failures
    assert bad, r.summary()
    zero_cycles = {c.index for c in r.cycles if c.bit == 0}
    # every data-0 evaluate finds ZF low at the DUT's outputs, and it is named
    named = {(c.cycle, c.node, c.rail, c.phase) for c in bad}
    for k in zero_cycles:
        assert (k, "dut_out", "F", "evaluate") in named, r.summary()
    assert all(c.v < 0.9 * 1.2 for c in bad if c.node == "dut_out" and c.want == "high")
    # no data-1 cycle fails: the T half is intact
    assert not [c for c in bad if c.cycle not in zero_cycles], r.summary()
    assert r.function_failures
    assert "cycle" in r.summary() and " V" in r.summary()


def test_swapped_inputs_are_a_function_failure(runs):
    r = runs["swapped", "typ"]
    assert not r.ok
    assert len(r.function_failures) == 2 * SHORT  # ZT and ZF wrong in every evaluate
    assert all("evaluate" in f for f in r.function_failures)
    # the code words themselves are valid (one rail high, one low), only inverted: not a protocol failure
    assert not r.protocol_failures, r.summary()
    for c in r.cycles:
        zt, zf = c.out_v["evaluate"]
        assert (zt < zf) if c.bit else (zt > zf)
