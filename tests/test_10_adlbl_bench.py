"""Level 10: the ADLBL buffer's schematic and its reactive handshake bench (abrail.simulation.handshake).

The bench runs the hand-written schematic in a chain (source -> S -> DUT -> R -> sink) at typ and slow: every
cycle must complete, every rail must pass the precharge/evaluate checks and the outputs must follow the
buffer's function, and every timing margin of every stage must hold. Planted faults show that the checks can
fail: a cut completion input left floating (high or low) must be reported as a DEADLOCK within the timeout,
and a swapped PDN must fail the function check.
"""

import math
from pathlib import Path

import pytest

from abrail.errors import NetlistError
from abrail.netlists.circuit import load_cell
from abrail.simulation import handshake as hs
from abrail.technology import spec
from conftest import CASES, ROOT, extracted_names, write_as_extracted

CELL = hs.CELL
WORK = ROOT / "build" / "adlbl_bench_test"  # not under build/test, which other sessions wipe
COUNTED = 8  # per run: enough for every transition, short enough for CI


def _mirror(net: str) -> str:
    pairs = {"AT": "AF", "sT": "sF", "ZT": "ZF"}
    pairs.update({v: k for k, v in pairs.items()})
    if net.endswith(("_T", "_F")):
        return net[:-1] + ("F" if net.endswith("_T") else "T")
    return pairs.get(net, net)


def test_schematic_is_mirror_symmetric_and_in_the_slice_rows():
    c = load_cell(CELL)
    assert c.pins == hs.PINS
    devs = {d.name: d for d in c.devices}
    for d in c.devices:
        assert 0.30 <= d.w_um <= 0.50, d.name
        assert d.l_um == 0.13, d.name
        assert d.name.endswith(("_T", "_F", "_C")), d.name
        # a centred device (_C, the pass transistor) is its own mirror image
        twin = d if d.name.endswith("_C") else devs.get(d.name[:-1] + ("F" if d.name.endswith("_T") else "T"))
        assert twin is not None, f"{d.name} has no mirror twin"
        assert (twin.kind, twin.w_um) == (d.kind, d.w_um), d.name
        # drain/source may swap in the twin (the pass transistor AT->AF / AF->AT)
        assert twin.gate == _mirror(d.gate), d.name
        assert {twin.drain, twin.source} == {_mirror(d.drain), _mirror(d.source)}, d.name


def test_converter_makes_x_lines_and_checks_ports():
    text = hs.SCHEMATIC.read_text()
    out = hs.to_ngspice(text, CELL, "dut_adlbl")
    lines = out.splitlines()
    assert lines[0] == ".subckt dut_adlbl " + " ".join(hs.PINS)
    assert lines[-1] == ".ends dut_adlbl"
    body = lines[1:-1]
    assert len(body) == len(load_cell(CELL).devices)
    assert all(ln.startswith("XM") and (" sg13_lv_nmos " in ln or " sg13_lv_pmos " in ln) for ln in body)
    # an extracted netlist comes as X-lines and capacitors: they pass unchanged
    extracted = out.replace("dut_adlbl", CELL).replace(".ends", "C1 ZT VSS 0.3f\n.ends")
    again = hs.to_ngspice(extracted, CELL, "dut_adlbl")
    assert again.splitlines()[1:-2] == body and again.splitlines()[-2] == "C1 ZT VSS 0.3f"
    with pytest.raises(NetlistError, match="ports"):
        hs.to_ngspice(text.replace("RReq RAck VDD VSS", "RAck RReq VDD VSS", 1), CELL)
    with pytest.raises(NetlistError, match="cannot simulate"):
        hs.to_ngspice(text.replace(".ENDS", "L1 ZT ZF 1n\n.ENDS"), CELL)
    with pytest.raises(NetlistError, match="no .subckt"):
        hs.to_ngspice(text, "other_cell")


@pytest.mark.parametrize("case", ["adlbl_completion_cut_high", "adlbl_completion_cut_low", "adlbl_inverting_pdn",
                                  "adlbl_pass_cut_low", "adlbl_pass_cut_high", "adlbl_outputs_swapped"])
def test_fault_cases_are_the_schematic_but_for_the_fault(case):
    """The planted faults must track the schematic: same devices, only the stated nets changed."""
    good = load_cell(CELL)
    text = (CASES / f"{case}.cdl").read_text()
    bad_lines = [ln for ln in text[text.index(".SUBCKT"):].splitlines() if ln[:1] == "M"]
    good_lines = [ln for ln in hs.SCHEMATIC.read_text().splitlines() if ln[:1] == "M"]
    assert len(bad_lines) == len(good.devices) == len(good_lines)
    changed = [(g, b) for g, b in zip(good_lines, bad_lines) if g != b]
    if case.startswith("adlbl_completion_cut"):
        assert {b.split()[0] for _, b in changed} == {"MN_ds1_F", "MN_ds2_T", "MP_ds1_F", "MP_ds2_T"}
        assert all(b.split()[2] == "ZFcut" and g.split()[2] == "ZF" for g, b in changed)
        rail = "VDD" if case.endswith("high") else "VSS"
        assert f"Rleak ZFcut {rail} 1G" in text
    elif case.startswith("adlbl_pass_cut"):
        assert [(g.split()[0], g.split()[2], b.split()[2]) for g, b in changed] == [("MN_pass_C", "LAck", "LAckcut")]
        assert f"Rleak LAckcut {'VDD' if case.endswith('high') else 'VSS'} 1G" in text
    elif case == "adlbl_outputs_swapped":
        swap = {"ZT": "ZF", "ZF": "ZT"}
        assert changed and all([swap.get(w, w) for w in g.split()] == b.split() for g, b in changed)
    else:
        assert {b.split()[0] for _, b in changed} == {"MN_pdn_T", "MN_pdn_F"}


def _run(netlist: Path, corner: str, tag: str, **loads) -> hs.BenchResult:
    bits = hs.random_bits(COUNTED)
    cfg = hs.BenchConfig(corner, bits, **loads, settings="timing")
    return hs.run_bench(netlist, cfg, WORK / f"{tag}_{corner}")


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_schematic_handshake_completes_and_buffers(corner):
    r = _run(hs.SCHEMATIC, corner, "schematic", load_zt_fF=2.0, load_zf_fF=26.0)
    assert r.deadlock is None, str(r.deadlock)
    assert r.complete and len(r.cycles) == len(r.config.bits)
    assert hs.transitions([c.bit for c in r.counted]) >= hs.ALL_TRANSITIONS
    assert not r.function_failures, [(c.index, c.bit, c.first_rail, c.receiver_first) for c in r.function_failures]
    assert r.rail_checks and not r.rail_failures, r.rail_failures[:5]
    phases = {x["phase"] for x in r.rail_checks}
    assert phases == {"precharge", "evaluate", "hold", "float"}
    # every counted cycle has its energy booked on every supply
    for c in r.counted:
        assert set(c.energy_fJ) >= {"dut", "s", "r", "nb", "dut+nb", "env"}
        assert c.energy_fJ["dut"] > 0 and c.energy_fJ["r"] > 0
    # every stage's timing margin is measured; at slow each is at least the specification's
    assert {m["stage"] for m in r.margins} == set(hs.STAGES)
    if corner == "slow":
        assert not r.margin_failures(), r.margin_failures()[:3]
    # the Verilog model's chain on the same bits agrees cycle by cycle
    model = hs.run_model(r.config.bits, WORK / f"model_{corner}")
    assert not model.hung and len(model.dut) == len(r.config.bits)
    assert hs.model_mismatches(r, model) == []
    if corner == "typ":  # a model with its outputs exchanged (in all three model stages: S and the DUT invert
        # twice, so R's output is the inverted one) disagrees in every cycle
        swapped = WORK / "model_swapped" / "swapped.v"
        swapped.parent.mkdir(parents=True, exist_ok=True)
        swapped.write_text(hs.MODEL.read_text().replace("ZT = hold_zt", "ZT = hold_zf")
                           .replace("ZF = hold_zf", "ZF = hold_zt"))
        bad = hs.model_mismatches(r, hs.run_model(r.config.bits, swapped.parent, swapped))
        assert len([m for m in bad if "R output" in m]) == len(r.cycles), bad


@pytest.mark.parametrize("level, event", [("high", "rreq_rise"), ("low", "rreq_fall")])
def test_cut_completion_input_deadlocks_within_the_timeout_at_either_float_level(level, event):
    """The completion's ZF input cut: floating high, RReq never rises (its pull-up needs ZF low); floating
    low, RReq never falls (its pull-down needs ZF high). Either way the handshake hangs in the first cycle."""
    r = _run(CASES / f"adlbl_completion_cut_{level}.cdl", "typ", f"completion_cut_{level}")
    assert r.deadlock is not None, f"the cut completion input (floating {level}) did not hang the handshake"
    assert r.deadlock.cycle == 0 and r.deadlock.event == event
    assert r.deadlock.timeout_ns == r.config.timeout_ns
    # the detector fired inside the simulated time: cause + timeout <= end of the run
    assert r.deadlock.since_ns + r.deadlock.timeout_ns <= r.sim_time_ns
    assert not r.complete


def test_inverting_pdn_fails_the_function_check():
    r = _run(CASES / "adlbl_inverting_pdn.cdl", "typ", "inverting_pdn")
    assert r.deadlock is None
    assert len(r.function_failures) == len(r.cycles) > 0
    assert all(c.first_rail == ("F" if c.bit else "T") for c in r.cycles)
    bad = hs.model_mismatches(r, hs.run_model(r.config.bits, WORK / "model_inverting"))
    assert len([m for m in bad if "DUT output" in m]) == len(r.cycles)


def test_cut_pass_gate_floating_low_deadlocks():
    """The pass transistor's planted fault on the schematic: with the pass transistor's gate cut and floating low, the second
    input rail never discharges, so the sender's completion never comes: a deadlock at the DUT's LReq."""
    r = _run(CASES / "adlbl_pass_cut_low.cdl", "typ", "pass_cut_low")
    assert r.deadlock is not None and r.deadlock.cycle == 0 and r.deadlock.event == "lreq_rise"
    assert hs.model_mismatches(r, hs.run_model(r.config.bits, WORK / "model_pass")) == [
        "model completes, simulation deadlocks"]


def test_cut_pass_gate_floating_high_is_not_visible_in_the_bench():
    """The same cut floating high leaves the pass transistor always on, which still discharges the second
    rail (and only shorts the rails during precharge, when both are pulled high): the handshake and the
    function are intact. The bench cannot see this float level; LVS of the layout is the check for it."""
    r = _run(CASES / "adlbl_pass_cut_high.cdl", "typ", "pass_cut_high")
    assert r.complete and not r.function_failures


def test_outputs_exchanged_fail_function_and_model():
    """The outputs' planted fault on the schematic: ZT and ZF exchanged inside the cell."""
    r = _run(CASES / "adlbl_outputs_swapped.cdl", "typ", "outputs_swapped")
    assert r.deadlock is None and len(r.function_failures) == len(r.cycles) > 0
    bad = hs.model_mismatches(r, hs.run_model(r.config.bits, WORK / "model_swapped_out"))
    assert len([m for m in bad if "DUT output" in m]) == len(r.cycles)


def test_model_hang_against_a_completed_run_is_a_mismatch():
    r = hs.BenchResult(hs.BenchConfig("typ", (1, 0)), "x", [], None, [], 0.0)
    assert hs.model_mismatches(r, hs.ModelRun([], [], True)) == ["model hangs, simulation completes"]
    with pytest.raises(ValueError, match="1..64 bits"):
        hs.run_model(tuple([0] * 65), WORK / "model_too_long")


def test_handshake_liberty_reads_in_opensta_and_grows_with_load(tmp_path):
    import re
    import shutil
    import subprocess

    from abrail.simulation.ngspice import CORNERS
    from abrail.views import liberty, liberty_handshake as lh

    ch = lh.characterize(hs.SCHEMATIC, "typ", 10.0, WORK / "liberty")
    for pin in ("ZT", "ZF"):
        d = ch.arcs[("LReq", pin)]["cell_fall"]
        assert len(d) == len(lh.LOADS_FF) and all(b > a for a, b in zip(d, d[1:])), (pin, d)
    assert 0 < ch.arcs[("LReq", "RReq")]["cell_rise"][0] < ch.arcs[("LReq", "LAck")]["cell_fall"][0]
    assert set(ch.pin_cap_pF) == {"LReq", "RAck"} and all(0 < c < 0.02 for c in ch.pin_cap_pF.values())
    text = lh.insert_into(liberty.lib_path(CORNERS["typ"]).read_text(), [ch])
    lib = tmp_path / "with_adlbl.lib"
    lib.write_text(text)
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    name = liberty.library_name(CORNERS["typ"])
    (tmp_path / "r.tcl").write_text(f"read_liberty {lib}\nreport_lib_cell {name}/{hs.CELL}\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tmp_path / "r.tcl")], capture_output=True,
                       text=True, timeout=120)
    out = r.stdout + r.stderr
    assert r.returncode == 0 and "Error" not in out and "Warning" not in out, out
    assert set(re.findall(r"^ (\S+) -> (\S+)\s*$", out, re.M)) == {("LReq", "ZT"), ("LReq", "ZF"),
                                                                   ("LReq", "RReq"), ("LReq", "LAck")}, out


def test_handshake_liberty_refuses_a_faulty_netlist():
    from abrail.errors import ToolError
    from abrail.views import liberty_handshake as lh

    with pytest.raises(ToolError, match="did not complete correctly"):
        lh.characterize(CASES / "adlbl_inverting_pdn.cdl", "typ", 10.0, WORK / "liberty_bad")


# --- the drawn slice: its extracted netlist in a chain of itself ---------------------------------------------

@pytest.fixture(scope="module")
def extracted_adlbl(built, build_dir):
    from abrail.extraction.engines import STUDY_ENGINE, extract
    from abrail.netlists.circuit import CELL_DIR

    return extract(CELL, build_dir / "cells" / f"{CELL}.gds", CELL_DIR / f"{CELL}.cdl", hs.PINS, STUDY_ENGINE,
                   build_dir / "bench_pex" / CELL).path


def _side_by_side(run, keys=("typ", "slow")) -> dict:
    """run(key) for each key, two at a time (each ngspice run is single-threaded; CI has two cores)."""
    from concurrent.futures import ThreadPoolExecutor

    with ThreadPoolExecutor(max_workers=2) as ex:
        futs = {k: ex.submit(run, k) for k in keys}
        return {k: f.result() for k, f in futs.items()}


@pytest.fixture(scope="module")
def extracted_chains(extracted_adlbl):
    bits = hs.random_bits(32)
    sink = hs.SINK_DELAY_PS / spec.handshake_bench()["fast_sink_factor"]
    return _side_by_side(lambda corner: hs.run_bench(
        extracted_adlbl, hs.BenchConfig(corner, bits, 2.0, 26.0, sink_delay_ps=sink, settings="timing"), WORK / f"extracted_{corner}",
        neighbour_netlist=extracted_adlbl))


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_extracted_chain_completes_32_random_cycles_and_agrees_with_the_model(corner, extracted_chains,
                                                                            record_figure):
    """The bench on the drawn cell: sender, DUT and receiver are the extracted slice; 32 counted random bits
    with every transition, one output rail 2 fF and the other 26 fF, and a sink that acknowledges faster than
    the default by the specification's fast_sink_factor; every cycle completes with no deadlock, every rail and hold check passes (no spurious
    discharge in any stage), the outputs follow the buffer and agree with the Verilog model, and at slow
    every stage's timing margin is at least the specification's."""
    r = extracted_chains[corner]
    bits = r.config.bits
    assert r.deadlock is None, str(r.deadlock)
    assert r.complete and len(r.cycles) == len(bits)
    assert hs.transitions([c.bit for c in r.counted]) >= hs.ALL_TRANSITIONS and len(r.counted) == 32
    assert not r.function_failures and not r.rail_failures, (r.function_failures[:3], r.rail_failures[:3])
    model = hs.run_model(bits, WORK / f"extracted_model_{corner}")
    assert hs.model_mismatches(r, model) == []
    assert {m["stage"] for m in r.margins} == set(hs.STAGES)
    if corner == "slow":
        record_figure("adlbl.min_margin_slow_ps", round(r.smallest_margin()["margin_ps"], 1))
        assert not r.margin_failures(), r.margin_failures()[:3]


def test_mirror_averaged_extraction_is_the_bench_floor(extracted_adlbl, record_figure):
    """The bench's own floor: the extracted cell with every capacitor averaged with its mirror image is
    exactly mirror-symmetric, so what the energy bench still measures on it (equal 2/2 fF loads, the chain
    of that netlist, 32 counted cycles) is numerical error and the circuit's history. NED of the DUT and of
    DUT+fanout must be at most the specification's floor at typ and slow."""
    from abrail.extraction.netcaps import extracted_mirror, mirror_averaged, read_extracted
    from abrail.placement.problem import Problem
    from abrail.layout.writer import mirror_pairs

    sym = mirror_averaged(load_cell(CELL), extracted_adlbl, WORK / "floor" / "mirror_averaged.spice")
    ex = read_extracted(sym, CELL)
    good = load_cell(CELL)
    mirror = extracted_mirror(good, ex, Problem.from_circuit(good, 1, mirror_pairs(good)).net_mirror())
    caps = {}
    for a, b, c in ex.caps_fF:
        caps[frozenset((a, b))] = caps.get(frozenset((a, b)), 0.0) + c
    assert all(abs(c - caps.get(frozenset(mirror.get(n, n) for n in k), 0.0)) <= 1e-9 * max(c, 1e-6)
               for k, c in caps.items())
    runs = _side_by_side(lambda corner: hs.run_bench(sym, hs.BenchConfig(corner, hs.random_bits(32)),
                                                     WORK / f"floor_{corner}", neighbour_netlist=sym))
    neds = {}
    for corner, r in runs.items():
        assert r.complete and not r.function_failures and not r.rail_failures
        for supply in ("dut", "dut+nb"):
            neds[corner, supply] = r.energy_stats(supply)["NED"]
    # a NED is (Emax-Emin)/Emax of positive energies: one that is negative or not a number is a broken
    # reduction, never a floor of zero
    assert all(math.isfinite(v) and v >= 0 for v in neds.values()), neds
    worst = max(neds.values())
    record_figure("adlbl.ned_floor", round(worst, 6))
    assert worst <= spec.handshake_bench()["floor_ned_max"], neds


def test_pin_capacitance_runs_from_a_relative_folder(monkeypatch):
    """The main job passes relative build folders; ngspice runs elsewhere, so the deck's include must hold."""
    from abrail.views import liberty_handshake as lh

    WORK.mkdir(parents=True, exist_ok=True)
    monkeypatch.chdir(WORK)
    caps = lh.pin_caps_pF(hs.SCHEMATIC, "typ", Path("relative_caps"))
    assert set(caps) == set(lh.CAP_PINS) and all(0 < c < 0.05 for c in caps.values())


def _margins(values: dict[str, float]) -> hs.BenchResult:
    r = hs.BenchResult(hs.BenchConfig("slow", (1, 0)), "x", [], None, [], 0.0)
    r.margins = [{"stage": st, "kind": "precharge", "node": "n", "t_ns": 1.0, "margin_ps": v}
                 for st, v in values.items()]
    return r


@pytest.mark.parametrize("stage", sorted(hs.STAGES))
def test_margin_gate_fails_one_stage_just_past_the_limit_while_the_others_pass(stage):
    """The margin gate at the specification's limit: every stage just inside passes; one stage just past it
    (the others well inside) fails, and only that stage is named; exactly at the limit passes."""
    limit = spec.handshake_bench()["min_margin_ps"]
    inside = {st: limit + 0.1 for st in hs.STAGES}
    assert _margins(inside).margin_failures() == []
    assert _margins({**inside, stage: limit}).margin_failures() == []
    bad = _margins({**{st: 10 * limit for st in hs.STAGES}, stage: limit - 0.1}).margin_failures()
    assert [m["stage"] for m in bad] == [stage]
    assert _margins({**inside, stage: float("nan")}).margin_failures() != []  # no measurement is no margin
    assert _margins({**inside, stage: -limit}).smallest_margin()["stage"] == stage


def test_fast_sink_chain_has_every_margin_and_no_spurious_discharge_on_the_schematic():
    """The schematic chain at slow with 26 fF on one output rail and a receiver acknowledging faster than
    the default sink by the specification's fast_sink_factor: every cycle completes, every stage's outputs hold high until its next request
    (no spurious discharge), and every timing margin of every stage is at least the specification's."""
    limit = spec.handshake_bench()
    runs = _side_by_side(lambda loads: hs.run_bench(hs.SCHEMATIC, hs.BenchConfig(
        "slow", hs.random_bits(COUNTED), *loads, sink_delay_ps=hs.SINK_DELAY_PS / limit["fast_sink_factor"], settings="timing"),
        WORK / f"fast_sink_{loads[0]:g}_{loads[1]:g}"), ((2.0, 26.0), (26.0, 2.0)))
    for r in runs.values():
        assert r.complete and not r.function_failures and not r.rail_failures, r.rail_failures[:3]
        assert {c["stage"] for c in r.rail_checks if c["phase"] == "hold"} == set(hs.STAGES)
        assert {m["stage"] for m in r.margins} == set(hs.STAGES)
        assert not r.margin_failures(), r.margin_failures()[:3]


def _synthetic(dip_v: float, bump_v: float) -> list[dict]:
    """Rail checks on made-up waveforms (typ, VDD 1.2 V): the DUT's outputs precharged until R's LAck rises
    at 2 ns, a dip to `dip_v` at 3.5 ns before the DUT's next request (5 ns), ZT falling at 6 ns and ZF at
    7 ns, and the DUT's RReq (R's LReq) bumping to `bump_v` at 6.5 ns while only ZT is low."""
    import numpy as np

    t = np.arange(0, 10e-9, 1e-12)

    def step(at, lo, hi):
        return np.where(t < at, lo, hi)

    v = {f"v({n})": np.full_like(t, 1.2) for n in ("lack_s", "a_t", "a_f", "as_t", "as_f", "r_t", "r_f", "lack_d")}
    v.update({f"v({n})": np.zeros_like(t) for n in ("lreq_s", "lack_l", "lreq_l")})
    v["v(lack_r)"] = step(2e-9, 0.0, 1.2)
    v["v(lreq_d)"] = step(5e-9, 0.0, 1.2)
    v["v(z_t)"] = np.where(np.abs(t - 3.5e-9) < 5e-12, dip_v, step(6e-9, 1.2, 0.0))
    v["v(z_f)"] = step(7e-9, 1.2, 0.0)
    v["v(lreq_r)"] = np.where(np.abs(t - 6.5e-9) < 5e-12, bump_v, step(7.5e-9, 0.0, 1.2))
    cyc = hs.Cycle(0, 1, {"start": 0.0, "lack_rise": 9.0}, "T", "T")
    return hs._rail_checks(hs.Waves(t, v), 1.2, [cyc])


@pytest.mark.parametrize("phase, inside, past", [("hold", (1.081, 0.0), (1.079, 0.0)),
                                                 ("float", (1.2, 0.119), (1.2, 0.121))])
def test_hold_and_float_checks_fail_just_past_their_limits(phase, inside, past):
    """'hold': a stage's outputs above 90 % VDD until its pull-down may fire; 'float': its RReq below 10 %
    VDD while only one output rail has fallen. Just inside each limit passes, just past fails, and only
    that check of the DUT fails."""
    good = [c for c in _synthetic(*inside) if c["phase"] == phase]
    bad = [c for c in _synthetic(*past) if c["phase"] == phase]
    assert good and all(c["ok"] for c in good) and all(c["stage"] == "DUT" for c in good)
    assert [c["ok"] for c in bad].count(False) == 1
    assert all(c["ok"] for c in _synthetic(*past) if c["phase"] != phase)


def test_sense_nodes_of_an_extracted_netlist_are_found_beside_the_input_pins(tmp_path):
    """An extractor names only pins: the bench finds sT and sF as the one non-pin net an NMOS joins to AT
    (AF); a netlist where two such nets sit beside AT is refused in one line naming them."""
    c = load_cell(CELL)
    name = extracted_names(c)
    path = write_as_extracted(c, tmp_path / "x.spice", name)
    text = hs.to_ngspice(path.read_text(), CELL, "dut_adlbl")
    named = hs.name_sense_nodes(text, path)
    assert named.split() == text.replace(name["sT"] + " ", "sT ").replace(name["sF"] + " ", "sF ").split()
    write_as_extracted(c, path, name, ["Xextra stray LAck AT VSS sg13_lv_nmos w=0.3u l=0.13u"])
    with pytest.raises(NetlistError, match=r"sT is not one net beside AT .*stray"):
        hs.name_sense_nodes(hs.to_ngspice(path.read_text(), CELL, "dut_adlbl"), path)


def test_unknown_bench_settings_are_refused_in_one_line(tmp_path):
    with pytest.raises(ValueError, match=r"unknown bench settings 'fast'; use one of \['energy', 'timing'\]"):
        hs.build_deck(tmp_path / "d.spice", tmp_path / "n.spice", hs.BenchConfig("typ", (1, 0), settings="fast"),
                      tmp_path)
