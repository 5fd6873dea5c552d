"""Level 6: Liberty views. Every cell is built, extracted (klayout-pex) and characterized at every corner
once per session into build/test-lib; the libraries must regenerate byte-identical to lib/*.lib, hold every
timing arc the schematic has (and no other) with its sense, read in OpenSTA, hold delays that grow with
load, and agree entry by entry with an independent simulation (abrail.simulation.independent: its own decks,
settings and measurements), run once per session at the first, a middle and the last grid point and between
grid points; damaged copies of the committed libraries must fail it, naming the entry."""

from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from abrail.netlists.circuit import load_cell
from abrail.simulation import functional
from abrail.simulation.bench import extracted_cell
from abrail.simulation.characterize import LOADS_PF, SLEWS_NS
from abrail.simulation.ngspice import CORNERS
from abrail.technology import kit, spec
from abrail.technology.tech import TECH
from abrail.verification import damage
from abrail.views import liberty
from abrail.views import liberty_handshake as lh
from conftest import CELLS, ROOT, STATIC, case_tables, shared_case

BUILD_LIB = ROOT / "build" / "test-lib"
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
KIT_LIB = {"typ": "sg13g2_stdcell_typ_1p20V_25C.lib", "slow": "sg13g2_stdcell_slow_1p08V_125C.lib"}
# the corners the independent check simulates: the kit's (kit.kit_corner), not the specification's table
KIT_CORNERS = list(kit.KIT_CORNERS)


@pytest.fixture(scope="session")
def regenerated() -> dict[str, Path]:
    if BUILD_LIB.exists():
        shutil.rmtree(BUILD_LIB)
    return liberty.regenerate(BUILD_LIB)


def _kit_lib(corner: str) -> Path:
    p = kit.kit_dir() / "libs.ref/sg13g2_stdcell/lib" / KIT_LIB[corner]
    assert p.exists(), p
    return p


def test_liberty_regenerates_byte_identical(regenerated):
    assert set(regenerated) == set(CORNERS)
    assert liberty.compare_with_committed(regenerated) == []


def test_compare_catches_a_changed_library(regenerated, tmp_path):
    """The identity check can fail: one changed digit in a copy of the committed library is reported."""
    for k in CORNERS:
        src = liberty.lib_path(CORNERS[k])
        text = src.read_text()
        m = re.search(r"area : ([0-9.]+);", text)
        changed = text[:m.start(1)] + str(float(m.group(1)) + 0.48) + text[m.end(1):]
        liberty.lib_path(CORNERS[k], tmp_path).write_text(changed)
    problems = liberty.compare_with_committed({k: liberty.lib_path(CORNERS[k], tmp_path) for k in CORNERS})
    assert len(problems) == len(CORNERS)
    assert all("area" in p for p in problems)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_every_cell_present_with_spec_area(corner):
    lib = liberty.parse_liberty(liberty.lib_path(CORNERS[corner]).read_text())
    assert lib.args == [liberty.library_name(CORNERS[corner])]
    assert sorted(c.args[0] for c in lib.find("cell")) == sorted(CELLS)
    for cell in CELLS:
        area = float(lib.find("cell", cell)[0].attrs["area"])
        assert area == pytest.approx(spec.cell(cell).width_sites * TECH.site_um * TECH.row_height_um, abs=1e-4)
    for cell in STATIC:
        for arc, tables in liberty.arc_tables(lib, cell).items():
            assert set(tables) == set(liberty.TABLES), arc


def _schematic_arcs(cell: str) -> dict[tuple[str, str], str]:
    return {(a.input, a.output): "positive_unate" if a.positive_unate else "negative_unate"
            for a in functional.arcs(load_cell(cell))}


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("cell", STATIC)
def test_arcs_pins_and_leakage_follow_the_schematic(cell, corner):
    """Exactly the schematic's arcs, each with its sense; a capacitance on every input pin; one leakage
    value per input state, its `when` agreeing with the schematic's truth table."""
    lib = liberty.parse_liberty(liberty.lib_path(CORNERS[corner]).read_text())
    grp = lib.find("cell", cell)[0]
    circuit = load_cell(cell)
    ins, outs = functional.io_pins(circuit)
    senses = {(t.attrs["related_pin"], pin.args[0]): t.attrs["timing_sense"]
              for pin in grp.find("pin") for t in pin.find("timing")}
    assert senses == _schematic_arcs(cell)
    assert set(liberty.arc_tables(lib, cell)) == set(senses)  # internal power on the same arcs
    for p in ins:
        pin = grp.find("pin", p)[0]
        assert pin.attrs["direction"] == "input"
        assert 0.0005 < float(pin.attrs["capacitance"]) < 0.05, (p, pin.attrs["capacitance"])
    table = functional.truth_table(circuit)
    whens = [g.attrs["when"] for g in grp.find("leakage_power")]
    assert len(whens) == 2 ** len(ins)
    for code, when in enumerate(whens):
        lits = dict((w.lstrip("!"), 0 if w.startswith("!") else 1) for w in when.split("&"))
        assert lits == {p: (code >> (len(ins) - 1 - i)) & 1 for i, p in enumerate(ins)} | table[code]
    values = [float(g.attrs["value"]) for g in grp.find("leakage_power")]
    assert all(v > 0 for v in values)
    assert float(grp.attrs["cell_leakage_power"]) == pytest.approx(sum(values) / len(values), rel=1e-3)


def test_wddl_pair_has_two_positive_arcs_and_no_cross_arc():
    lib = liberty.parse_liberty(liberty.lib_path(CORNERS["typ"]).read_text())
    grp = lib.find("cell", "abrail_wddl_buf_1")[0]
    senses = {(t.attrs["related_pin"], pin.args[0]): t.attrs["timing_sense"]
              for pin in grp.find("pin") for t in pin.find("timing")}
    assert senses == {("AT", "ZT"): "positive_unate", ("AF", "ZF"): "positive_unate"}
    assert {p.args[0]: p.attrs.get("function") for p in grp.find("pin")} == {
        "AT": None, "AF": None, "ZT": "AT", "ZF": "AF"}


@pytest.mark.parametrize("corner", list(CORNERS))
def test_units_and_grid_follow_the_kit(corner):
    """Header units and thresholds are the kit's; our index grids cover the kit's own for the reference
    cells (sg13g2_inv_1, sg13g2_buf_1)."""
    ours = liberty.parse_liberty(liberty.lib_path(CORNERS[corner]).read_text())
    theirs = liberty.parse_liberty(_kit_lib(corner).read_text())
    for key in ("time_unit", "voltage_unit", "leakage_power_unit", "current_unit", "nom_voltage",
                "nom_temperature", "input_threshold_pct_rise", "output_threshold_pct_fall",
                "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_fall"):
        number = lambda v: float(re.sub(r"[a-zA-Z]+$", "", v))  # noqa: E731 - "1ns" -> 1.0
        assert number(ours.attrs[key]) == number(theirs.attrs[key]), key
    assert ours.complex["capacitive_load_unit"] == theirs.complex["capacitive_load_unit"]
    refs = [spec.cell(c).kit_reference for c in STATIC if spec.cell(c).kit_reference]
    assert refs, "no cell has a kit reference to hold the grid against"
    for ref in refs:
        for name, t in liberty.cell_tables(theirs, ref).items():
            assert min(SLEWS_NS) <= min(t.index_1) and max(SLEWS_NS) >= max(t.index_1), (ref, name)
            assert min(LOADS_PF) <= min(t.index_2) and max(LOADS_PF) >= max(t.index_2), (ref, name)


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("cell", STATIC)
def test_delay_tables_grow_with_load(cell, corner):
    arcs = liberty.arc_tables(liberty.parse_liberty(liberty.lib_path(CORNERS[corner]).read_text()), cell)
    assert arcs
    for arc, tables in arcs.items():
        for name in DELAY_TABLES:
            t = tables[name]
            assert len(t.values) == len(SLEWS_NS) and all(len(r) == len(LOADS_PF) for r in t.values)
            for row in t.values:
                assert all(b > a for a, b in zip(row, row[1:])), (arc, name, row)
                assert all(v > 0 for v in row), (arc, name, row)


def _sta(script: str, tmp_path: Path) -> subprocess.CompletedProcess:
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    f = tmp_path / "read.tcl"
    f.write_text(script)
    return subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(f)], capture_output=True, text=True,
                          timeout=120)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_opensta_reads_the_library(corner, tmp_path):
    name = liberty.library_name(CORNERS[corner])
    script = [f"read_liberty {liberty.lib_path(CORNERS[corner])}"]
    script += [f"report_lib_cell {name}/{c}" for c in STATIC]
    script += [f'puts "AREA {c} [get_property [get_lib_cells {name}/{c}] area]"' for c in STATIC]
    r = _sta("\n".join(script) + "\n", tmp_path)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    assert "Error" not in out and "Warning" not in out, out
    for c in STATIC:
        assert f"Cell {c}" in out
        area = float(re.search(rf"AREA {c} ([0-9.]+)", out).group(1))
        assert area == pytest.approx(spec.cell(c).width_sites * TECH.site_um * TECH.row_height_um, abs=1e-4)
    assert "function=!A" in out  # the inverter
    sections = {m.group(1): m.group(0) for m in re.finditer(r"^Cell (\S+)\n(?:(?!Cell ).*\n?)*", out, re.M)}
    for c in STATIC:
        circuit = load_cell(c)
        ins, outs = functional.io_pins(circuit)
        table = functional.truth_table(circuit)
        # OpenSTA's arcs are the schematic's, e.g. the WDDL pair's AT -> ZT and AF -> ZF and no cross arc
        shown = set(re.findall(r"^ (\S+) -> (\S+)\s*$", sections[c], re.M))
        assert shown == set(_schematic_arcs(c)), (c, sections[c])
        for o in outs:  # every output whose function is one input (ZT=AT, ZF=AF; the buffer's X=A)
            f = functional.function_expr(ins, table, o)
            if f in ins:
                assert re.search(rf"^\s*{o} output function={f}\s*$", sections[c], re.M), (c, o, sections[c])


def test_opensta_rejects_a_broken_library(tmp_path):
    """The parse check can fail: a library with an unclosed group does not read."""
    text = liberty.lib_path(CORNERS["typ"]).read_text()
    broken = tmp_path / "broken.lib"
    broken.write_text(text.replace('timing_type : combinational;', 'timing_type : combinational; {', 1))
    r = _sta(f"read_liberty {broken}\n", tmp_path)
    assert r.returncode != 0 or "Error" in r.stdout + r.stderr


@pytest.mark.parametrize("corner", KIT_CORNERS)
@pytest.mark.parametrize("cell", STATIC)
def test_arc_resimulation_within_tolerance(cell, corner, independent_sims):
    """Every arc of the cell, simulated by the independent bench between grid points, within ARC_TOLERANCE
    of its own tables interpolated bilinearly (the requirement's arc re-simulation)."""
    res = _check(_committed(corner), corner, cell, independent_sims)
    between = [e for e in res.entries if "between grid points" in e.point]
    assert {(e.pin, e.table) for e in between} == {(f"{o} (from {i})", t) for i, o in _schematic_arcs(cell)
                                                   for t in DELAY_TABLES}
    assert liberty.ARC_TOLERANCE == spec.liberty_check()["between_rel"] == 0.10
    bad = [e.line() for e in between if not e.ok]
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("cell", STATIC)
def test_halved_delay_table_is_caught(cell, regenerated, tmp_path):
    damaged = tmp_path / "damaged.lib"
    good = liberty.lib_path(CORNERS["typ"]).read_text()
    damaged.write_text(damage.liberty_table_halved(good, cell, "cell_rise"))
    assert damaged.read_text() != good
    first, *others = extracted_cell(cell, BUILD_LIB).arcs
    work = BUILD_LIB / "arc-damaged" / cell
    chk = liberty.check_arc(damaged, first, CORNERS["typ"], work / f"{first.input_pin}_{first.output_pin}")
    assert not chk.ok
    lib_v, sim_v, err = chk.rows["cell_rise"]
    assert err == pytest.approx(-0.5, abs=0.1)
    assert all(abs(chk.rows[n][2]) <= liberty.ARC_TOLERANCE for n in DELAY_TABLES if n != "cell_rise")
    for dut in others:  # the damage is charged to its own arc only
        other = liberty.check_arc(damaged, dut, CORNERS["typ"], work / f"{dut.input_pin}_{dut.output_pin}")
        assert other.ok, (dut.label, other.rows)


# --- the handshake cell (the ADLBL): its arcs from the bench, in the committed libraries ---------------------

HANDSHAKE = [c for c in CELLS if spec.is_handshake(c)]


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("cell", HANDSHAKE)
def test_handshake_cell_arcs_read_in_opensta(cell, corner, tmp_path):
    """The committed library holds the handshake cell with exactly its four request arcs, output-rail
    delays that grow with load, and capacitances on LReq and RAck; OpenSTA reads it with no warning."""
    from abrail.views import liberty_handshake as lh

    lib = liberty.parse_liberty(liberty.lib_path(CORNERS[corner]).read_text())
    grp = lib.find("cell", cell)[0]
    for pin in ("ZT", "ZF"):
        t = next(t for p in grp.find("pin", pin) for t in p.find("timing"))
        vals = [float(v) for v in re.findall(r"[0-9.]+", " ".join(t.find("cell_fall")[0].complex["values"]))]
        assert len(vals) == len(lh.LOADS_FF) and all(b > a > 0 for a, b in zip(vals, vals[1:])), (pin, vals)
    for pin in lh.CAP_PINS:
        assert 0 < float(grp.find("pin", pin)[0].attrs["capacitance"]) < 0.05
    name = liberty.library_name(CORNERS[corner])
    r = _sta(f"read_liberty {liberty.lib_path(CORNERS[corner])}\nreport_lib_cell {name}/{cell}\n", tmp_path)
    out = r.stdout + r.stderr
    assert r.returncode == 0 and "Error" not in out and "Warning" not in out, out
    assert set(re.findall(r"^ (\S+) -> (\S+)\s*$", out, re.M)) == {("LReq", "ZT"), ("LReq", "ZF"),
                                                                   ("LReq", "RReq"), ("LReq", "LAck")}, out


@pytest.mark.parametrize("corner", KIT_CORNERS)
@pytest.mark.parametrize("cell", HANDSHAKE)
def test_handshake_arc_resimulation_within_tolerance(cell, corner, independent_sims):
    """LReq -> ZT and ZF simulated by the independent ring at a load between the table's points, within 10 %
    of the committed tables interpolated there."""
    res = _check(_committed(corner), corner, cell, independent_sims)
    between = [e for e in res.entries if "between table loads" in e.point]
    assert {(e.pin, e.table) for e in between} == {(f"{o} (from LReq)", t) for o in ("ZT", "ZF")
                                                   for t in ("cell_fall", "fall_transition")}
    assert lh.CHECK_TOLERANCE == 0.10
    bad = [e.line() for e in between if not e.ok]
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("cell", HANDSHAKE)
def test_handshake_halved_delay_is_caught(cell, regenerated):
    out = damage.plant_liberty_handshake(cell, Path("unused.gds"), BUILD_LIB / "hs-damage", BUILD_LIB)
    assert out.caught, out.how
    assert "-5" in out.how  # about -50 %


# --- the independent check of every entry ---------------------------------------------------------------------

INDEPENDENT = BUILD_LIB / "independent"
STATIC_TYPES = set(liberty.TABLES) | {"capacitance", "rise_capacitance", "fall_capacitance",
                                      "rise_capacitance_range min", "rise_capacitance_range max",
                                      "fall_capacitance_range min", "fall_capacitance_range max",
                                      "leakage_power", "cell_leakage_power"}


@pytest.fixture(scope="session")
def independent_netlists(regenerated) -> dict[str, Path]:
    """The independent check's own klayout-pex extraction of every cell built from source in this session
    (never the characterizer's netlists): cell -> netlist."""
    from abrail.simulation import independent
    from abrail.simulation.bench import pool_size

    return independent.extract_cells(CELLS, BUILD_LIB / "cells", INDEPENDENT / "pex", pool_size())


@pytest.fixture(scope="session")
def independent_sims(independent_netlists) -> dict:
    """The independent simulation of every cell (its own extraction of the cells built from source in this
    session) at every kit corner, at the points of the committed tables: corner -> cell -> CellSims or
    HandshakeSims."""
    from abrail.simulation.bench import pool_size

    netlists = independent_netlists
    out = {}
    for k in KIT_CORNERS:
        text = _committed(k)
        out[k] = liberty.simulate_library(text, k, {c: netlists[c] for c in STATIC}, INDEPENDENT)
        out[k] |= {c: lh.simulate(text, k, netlists[c], INDEPENDENT / c, c, pool_size()) for c in HANDSHAKE}
    return out


def _committed(corner: str) -> str:
    return liberty.kit_lib_path(corner).read_text()


def _check(text: str, corner: str, cell: str, sims: dict) -> liberty.CheckResult:
    """One cell of a library text against the session's independent simulation."""
    if cell in HANDSHAKE:
        return lh.compare(text, corner, sims[corner][cell])
    return liberty.compare_static_cell(liberty.parse_liberty(text), corner, cell, sims[corner][cell])


def _check_all(text: str, corner: str, sims: dict) -> list[str]:
    return [f for c in CELLS for f in _check(text, corner, c, sims).findings]


@pytest.mark.parametrize("corner", KIT_CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_independent_check_passes_on_the_committed_library(cell, corner, independent_sims):
    """Every entry type of the cell (static: the four timing tables, both internal-energy tables, every input
    pin's capacitance, rise/fall capacitance and ranges, every state's leakage and the cell's; handshake: its
    four arcs' delays and transitions, their senses, the LReq slew it states, the LReq and RAck capacitances)
    within the spec's tolerance of the independent simulation, at the first, a middle and the last grid
    point and between grid points."""
    res = _check(_committed(corner), corner, cell, independent_sims)
    assert not res.findings, "\n".join(res.findings)
    types = {e.table for e in res.entries}
    if cell in HANDSHAKE:
        assert {"capacitance", "cell_fall", "fall_transition", "cell_rise", "rise_transition"} <= types
        assert {e.pin for e in res.entries} >= {"LReq", "RAck", "ZT (from LReq)", "ZF (from LReq)",
                                                  "RReq (from LReq)", "LAck (from LReq)"}
    else:
        assert types == STATIC_TYPES
        first = f"({SLEWS_NS[0]:g} ns, {LOADS_PF[0]:g} pF)"
        assert {e.table for e in res.entries if e.point == first} == set(liberty.TABLES)
        assert {e.point for e in res.entries if e.table == "cell_rise"} == {
            f"({SLEWS_NS[i]:g} ns, {LOADS_PF[j]:g} pF)" for i, j in ((0, 0), (3, 3), (6, 6))} | {
            f"({liberty.DEFAULT_ARC_POINT[0]:g} ns, {liberty.DEFAULT_ARC_POINT[1]:g} pF) between grid points"}


# damaged copies: each function changes one thing of one cell in a library text

def _cell_span(text: str, cell: str) -> tuple[int, int]:
    start = text.index(f"  cell ({cell}) {{")
    end = text.index("\n  }\n", start) + len("\n  }\n")
    return start, end


def _in_cell(text: str, cell: str, fn) -> str:
    a, b = _cell_span(text, cell)
    new = fn(text[a:b])
    assert new != text[a:b], f"the damage changed nothing in {cell}"
    return text[:a] + new + text[b:]


def _scale_attr(block: str, attr: str, factor: float) -> str:
    return re.sub(rf"(\b{attr} : )([-0-9.eE+]+);", lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.8g};",
                  block, count=1)


def _first_input_pin(cell: str) -> str:
    return functional.io_pins(load_cell(cell))[0][0] if cell not in HANDSHAKE else "LReq"


def _pin_span(block: str, pin: str) -> tuple[int, int]:
    a = block.index(f"    pin ({pin}) {{")
    return a, block.index("\n    }\n", a) + len("\n    }\n")


def _damage_cap_doubled(block: str, cell: str) -> str:
    a, b = _pin_span(block, _first_input_pin(cell))
    pin = block[a:b]
    for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
        pin = _scale_attr(pin, attr, 2)
    pin = re.sub(r"(_capacitance_range \()([-0-9.eE+]+), ([-0-9.eE+]+)\)",
                 lambda m: f"{m.group(1)}{2 * float(m.group(2)):.8g}, {2 * float(m.group(3)):.8g})", pin)
    return block[:a] + pin + block[b:]


def _damage_range_exchanged(block: str, cell: str) -> str:
    a, b = _pin_span(block, _first_input_pin(cell))
    pin = re.sub(r"(rise_capacitance_range \()([-0-9.eE+]+), ([-0-9.eE+]+)\)",
                 lambda m: f"{m.group(1)}{m.group(3)}, {m.group(2)})", block[a:b], count=1)
    return block[:a] + pin + block[b:]


def _damage_transitions_exchanged(block: str, cell: str) -> str:
    a = block.index("      timing () {")
    b = block.index("\n      }\n", a)
    t = block[a:b].replace("rise_transition (", "@@ (").replace("fall_transition (", "rise_transition (")
    return block[:a] + t.replace("@@ (", "fall_transition (") + block[b:]


def _damage_sense_flipped(block: str, cell: str) -> str:
    return re.sub(r"timing_sense : (\w+);", lambda m: "timing_sense : " + (
        "positive_unate;" if m.group(1) == "negative_unate" else "negative_unate;"), block, count=1)


def _damage_power_doubled(block: str, cell: str) -> str:
    a = block.index("rise_power (")
    b = block.index("          );", a)
    vals = re.sub(r"[-0-9.]+(?:e[-+]?\d+)?", lambda m: f"{2 * float(m.group(0)):.8g}",
                  block[block.index("values (", a):b])
    return block[:block.index("values (", a)] + vals + block[b:]


def _damage_leakage_doubled(block: str, cell: str) -> str:
    a = block.index("    leakage_power () {")
    return block[:a] + _scale_attr(block[a:], "value", 2)


STATIC_DAMAGE = {  # damage -> what the finding must name
    "pin capacitance doubled": (_damage_cap_doubled, "capacitance"),
    "capacitance range min and max exchanged": (_damage_range_exchanged, "rise_capacitance_range"),
    "rise_transition exchanged with fall_transition": (_damage_transitions_exchanged, "_transition"),
    "timing_sense flipped": (_damage_sense_flipped, "timing_sense"),
    "internal power table doubled": (_damage_power_doubled, "rise_power"),
    "leakage value doubled": (_damage_leakage_doubled, "leakage_power"),
}


@pytest.mark.parametrize("corner", KIT_CORNERS)
@pytest.mark.parametrize("cell", STATIC)
@pytest.mark.parametrize("kind", list(STATIC_DAMAGE))
def test_independent_check_names_a_damaged_static_entry(kind, cell, corner, independent_sims):
    """A copy of the committed library with one entry of one cell damaged fails, every finding one line that
    names the corner, the cell and the damaged entry; every other cell of the copy still passes."""
    damage_fn, names = STATIC_DAMAGE[kind]
    text = _in_cell(_committed(corner), cell, lambda b: damage_fn(b, cell))
    findings = _check_all(text, corner, independent_sims)
    assert findings, f"{kind} in {cell} ({corner}) was not caught"
    for f in findings:
        assert "\n" not in f and f.startswith(f"{corner} {cell} ") and names in f, f
    if kind == "pin capacitance doubled":
        pin = _first_input_pin(cell)
        assert any(f.startswith(f"{corner} {cell} {pin} capacitance ") and "Liberty" in f and "independent" in f
                   for f in findings), findings
    if kind == "capacitance range min and max exchanged":
        assert any("min above max" in f for f in findings), findings


def _in_pin(block: str, pin: str, fn) -> str:
    a, b = _pin_span(block, pin)
    return block[:a] + fn(block[a:b]) + block[b:]


def _scale_values(pin_block: str, table: str, factor: float) -> str:
    return re.sub(rf'({table} \([^)]*\) {{\s*values \(")([^"]+)"',
                  lambda m: m.group(1) + ", ".join(f"{factor * float(x):.8g}" for x in m.group(2).split(",")) + '"',
                  pin_block, count=1)


HS_DAMAGE = {  # damage -> what the finding must name
    "LReq capacitance doubled": (lambda b: _in_pin(b, "LReq", lambda p: _scale_attr(p, "capacitance", 2)),
                                 "LReq capacitance"),
    "RAck capacitance doubled": (lambda b: _in_pin(b, "RAck", lambda p: _scale_attr(p, "capacitance", 2)),
                                 "RAck capacitance"),
    "ZT timing_sense flipped": (lambda b: _in_pin(b, "ZT", lambda p: p.replace("negative_unate", "positive_unate")),
                                "ZT (from LReq) timing_sense"),
    "ZT cell_fall written as cell_rise": (lambda b: _in_pin(b, "ZT", lambda p: p.replace("cell_fall (", "cell_rise (")),
                                         "ZT (from LReq): tables"),
    "ZF cell_fall doubled": (lambda b: _in_pin(b, "ZF", lambda p: _scale_values(p, "cell_fall", 2)),
                             "ZF (from LReq) cell_fall"),
    "LAck fall_transition doubled": (lambda b: _in_pin(b, "LAck", lambda p: _scale_values(p, "fall_transition", 2)),
                                     "LAck (from LReq) fall_transition"),
}


@pytest.mark.parametrize("corner", KIT_CORNERS)
@pytest.mark.parametrize("cell", HANDSHAKE)
@pytest.mark.parametrize("kind", list(HS_DAMAGE))
def test_independent_check_names_a_damaged_handshake_entry(kind, cell, corner, independent_sims):
    """The handshake cell's entries, damaged one at a time in a copy of the committed library: caught, each
    finding one line naming the corner, the cell and the entry."""
    damage_fn, names = HS_DAMAGE[kind]
    text = _in_cell(_committed(corner), cell, damage_fn)
    findings = _check_all(text, corner, independent_sims)
    assert findings, f"{kind} in {cell} ({corner}) was not caught"
    for f in findings:
        assert "\n" not in f and f.startswith(f"{corner} {cell} ") and names in f, f


# every gate has an edge: one entry of the first grid point moved to just past its tolerance fails alone, on
# either side; moved to just inside it, it passes

def _set_first_value(block: str, arc_output: str, table: str, value: float) -> str:
    """values[0][0] of `table` in the first timing/internal_power group of output pin `arc_output`."""
    a, b = _pin_span(block, arc_output)
    pin = block[a:b]
    i = pin.index(f"{table} (")
    j = pin.index('"', pin.index("values (", i)) + 1
    k = pin.index(",", j)
    return block[:a] + pin[:j] + f"{value:.9g}" + pin[k:] + block[b:]


def _first_point_entry(corner: str, cell: str, table: str, sims) -> liberty.Entry:
    first = f"({SLEWS_NS[0]:g} ns, {LOADS_PF[0]:g} pF)"
    res = _check(_committed(corner), corner, cell, sims)
    arc_in, arc_out = sorted(_schematic_arcs(cell))[0]
    (e,) = [e for e in res.entries if e.table == table and e.point == first and e.pin == f"{arc_out} (from {arc_in})"]
    return e


@pytest.mark.parametrize("corner", KIT_CORNERS)
@pytest.mark.parametrize("table", list(liberty.TABLES))
@pytest.mark.parametrize("cell", STATIC)
def test_first_grid_point_tolerance_has_an_edge(cell, table, corner, independent_sims):
    e = _first_point_entry(corner, cell, table, independent_sims)
    arc_out = e.pin.split(" ")[0]
    for side in (+1, -1):
        for factor, caught in ((1.02, True), (0.98, False)):
            value = e.sim + side * factor * e.allowed
            text = _in_cell(_committed(corner), cell, lambda b: _set_first_value(b, arc_out, table, value))
            findings = _check_all(text, corner, independent_sims)
            if caught:
                assert len(findings) == 1, (side, factor, findings)
                assert findings[0].startswith(f"{corner} {cell} {e.pin} {table} at {e.point}:"), findings
            else:
                assert findings == [], (side, factor, findings)


@pytest.mark.parametrize("corner", KIT_CORNERS)
@pytest.mark.parametrize("cell", STATIC)
def test_capacitance_and_leakage_tolerance_have_an_edge(cell, corner, independent_sims):
    res = _check(_committed(corner), corner, cell, independent_sims)
    pin = _first_input_pin(cell)
    (cap,) = [e for e in res.entries if e.pin == pin and e.table == "capacitance"]
    leak = [e for e in res.entries if e.table == "leakage_power"][0]
    for side in (+1, -1):
        for factor, caught in ((1.02, True), (0.98, False)):
            def set_cap(b):
                return _in_pin(b, pin, lambda p: re.sub(r"(\n      capacitance : )[^;]+;",
                                                        lambda m: f"{m.group(1)}{cap.sim + side * factor * cap.allowed:.9g};", p))

            def set_leak(b):
                i = b.index("    leakage_power () {")
                return b[:i] + re.sub(r"(value : )[^;]+;", lambda m: f"{m.group(1)}{leak.sim + side * factor * leak.allowed:.9g};",
                                      b[i:], count=1)

            for fn, what in ((set_cap, f"{pin} capacitance "), (set_leak, "- leakage_power ")):
                findings = _check_all(_in_cell(_committed(corner), cell, fn), corner, independent_sims)
                if caught:
                    assert len(findings) == 1 and f"{corner} {cell} {what}" in findings[0], (side, factor, findings)
                else:
                    assert findings == [], (side, factor, findings)


# the shared case: the first grid point of every static cell, simulated settled outside the project

def _case_rows() -> list[dict]:
    text = (shared_case("c-liberty-fast-corner") / "README.md").read_text()
    return _parse_case_table(text)


def _parse_case_table(text: str) -> list[dict]:
    """The case's table (corner | cell | arc | table | expected ns | ...); a row that does not read is an
    error naming it."""
    rows = []
    head = None
    for ln in text.splitlines():
        if not ln.startswith("|"):
            continue
        cols = [c.strip() for c in ln.strip().strip("|").split("|")]
        if head is None:
            head = cols
            continue
        if set(ln.replace("|", "").strip()) <= {"-", " "}:
            continue
        row = dict(zip(head, cols))
        try:
            i, o = row["arc"].split("->")
            rows.append({"corner": row["corner"], "cell": row["cell"], "input": i, "output": o, "table": row["table"],
                         "expected_ns": float(row["expected ns"])})
        except (KeyError, ValueError):
            raise AssertionError(f"shared case: unreadable row {ln!r}") from None
    if not rows:
        raise AssertionError("shared case: no table rows")
    return rows


def test_committed_first_grid_point_equals_the_shared_case():
    """Each entry of the case's table (input slew 0.0186 ns, load 0.001 pF) against the committed Liberty,
    within the spec's tolerance for its table; one line per entry that is off."""
    tol = spec.liberty_check()
    rows = _case_rows()
    assert len(rows) == 24 and {r["corner"] for r in rows} == set(CORNERS)
    bad = []
    for r in rows:
        lib = liberty.parse_liberty(_committed(r["corner"]))
        t = liberty.cell_tables(lib, r["cell"], r["input"], r["output"])[r["table"]]
        assert (t.index_1[0], t.index_2[0]) == (0.0186, 0.001)
        kind = "delay" if r["table"].startswith("cell_") else "transition"
        allowed = tol[f"{kind}_rel"] * r["expected_ns"] + tol[f"{kind}_abs_ns"]
        v = t.values[0][0]
        if abs(v - r["expected_ns"]) > allowed:
            bad.append(f"{r['corner']} {r['cell']} {r['input']}->{r['output']} {r['table']} at (0.0186 ns, 0.001 pF): "
                       f"committed {v:g} ns, the case {r['expected_ns']:g} ns ({100 * (v / r['expected_ns'] - 1):+.2f} %; "
                       f"allowed {allowed * 1e3:.3g} ps)")
    assert not bad, "\n".join(bad)


def test_a_garbled_case_table_is_an_error():
    good = "| corner | cell | arc | table | expected ns |\n|---|---|---|---|---|\n| typ | c | A->Y | cell_rise | 0.02 |\n"
    assert _parse_case_table(good)[0]["expected_ns"] == 0.02
    for bad in (good.replace("0.02", "0.0x2"), good.replace("A->Y", "AY"), "no table here\n"):
        with pytest.raises(AssertionError, match="shared case"):
            _parse_case_table(bad)


# --- the corners and the parasitic netlist the independent check simulates -------------------------------------
# Its corner is the kit's (kit.kit_corner, read back from the kit's files), never the specification's table the
# characterizer used; its netlist is its own klayout-pex extraction (independent_netlists), never the
# characterizer's. Each is compared with the shared case c-corners (the corners as the kit defines them, with
# known answers for abrail_buf_1), and each kind of error is shown failing the check.

_DECK = re.compile(r"(\w+): (mos_\w+), (\d+(?:\.\d+)?) V, (-?\d+(?:\.\d+)?) C")


def _corner_case():
    """c-corners: its corners (name -> (library, section, VDD V, temperature C)) and its known answers (deck
    -> (Condition, X rising delay ns, X falling delay ns)); a row that does not read fails the test."""
    from abrail.simulation.independent import Condition

    corners_t, answers_t = case_tables("c-corners")
    try:
        corners = {r["corner"]: (r["library"], r["section"], float(r["VDD V"]), float(r["temperature C"]))
                   for r in corners_t}
        answers = {}
        for r in answers_t:
            m = _DECK.fullmatch(r["deck"])
            answers[m.group(1)] = (Condition(m.group(2), float(m.group(3)), float(m.group(4))),
                                   float(r["X rising delay ns"]), float(r["X falling delay ns"]))
    except (KeyError, ValueError, AttributeError) as e:
        pytest.fail(f"abrail: shared case c-corners: a row that does not read ({type(e).__name__}: {e})")
    return corners, answers


def test_every_corner_simulated_is_the_kit_corner_of_the_shared_case():
    """The specification's corners (the characterizer's and every bench's: ngspice.CORNERS, and the header
    each deck gets from them, which ngspice.run checks), abrail's statement of the kit's corners read back
    from the kit's files (kit.kit_corner: what the independent check simulates), the library names, and the
    nominal conditions of the committed libraries are each the c-corners row of the same corner; one line per
    difference."""
    from abrail.errors import AbrailError
    from abrail.simulation import ngspice

    corners, _ = _corner_case()
    bad = []
    if set(CORNERS) != set(corners) or set(kit.KIT_CORNERS) != set(corners):
        bad.append(f"corners: the specification's {sorted(CORNERS)}, the kit statement's {sorted(kit.KIT_CORNERS)}, "
                   f"the case's {sorted(corners)}")
    for k, (library, section, vdd, temp) in corners.items():
        want = (section, vdd, temp)
        if k in CORNERS:
            c = CORNERS[k]
            if (c.lib_section, c.vdd, c.temp_c) != want:
                bad.append(f"{k}: the specification's corner is {(c.lib_section, c.vdd, c.temp_c)}, the case's {want}")
            if liberty.library_name(c) != library:
                bad.append(f"{k}: the characterizer names its library {liberty.library_name(c)}, the case {library}")
            try:
                dc = ngspice.deck_corner(ngspice.corner_header(c), f"a {k} deck")
                if (dc.name, dc.section, dc.vdd, dc.temp_c) != (k, *want):
                    bad.append(f"{k}: a {k} deck's header is the kit's {dc.line()}, the case's {want}")
            except AbrailError as e:
                bad.append(f"{k}: {e}")
        if k in kit.KIT_CORNERS:
            try:
                kc = kit.kit_corner(k)
                cond = liberty.condition_of(liberty.parse_liberty(liberty.kit_lib_path(k).read_text()), k)
            except (AbrailError, OSError) as e:
                bad.append(f"{k}: {e}")
                continue
            if (kc.section, kc.vdd, kc.temp_c) != want:
                bad.append(f"{k}: the kit's corner as abrail states it is {kc.line()}, the case's {want}")
            if liberty.kit_lib_path(k).stem != library:
                bad.append(f"{k}: the independent check reads {liberty.kit_lib_path(k).name}, the case's library is {library}")
            if (cond.section, cond.vdd, cond.temp_c) != want:
                bad.append(f"{k}: the independent check simulates the committed library on {cond}, the case's {want}")
    assert not bad, "\n".join(bad)


def test_the_independent_bench_gives_the_shared_case_answers_on_every_deck(independent_netlists):
    """abrail_buf_1 (the check's own extraction of the cell built from source) in the independent bench on
    each deck of c-corners (typ, slow, and slow's supply and temperature on the typical section), input ramp
    0.3294 ns 20-80 %, 64.8 fF on X: each X delay within the specification's delay tolerance of the case's
    answer; and the condition the check simulates each committed library on is that corner's deck."""
    from concurrent.futures import ThreadPoolExecutor

    from abrail.simulation import independent
    from abrail.simulation.bench import pool_size

    _, answers = _corner_case()
    assert set(answers) == set(kit.KIT_CORNERS) | {"wrong"}, sorted(answers)
    for k in kit.KIT_CORNERS:
        cond = liberty.condition_of(liberty.parse_liberty(_committed(k)), k)
        assert cond == answers[k][0], (k, cond, answers[k][0])
    tol = spec.liberty_check()
    cell = "abrail_buf_1"
    pins = list(load_cell(cell).pins)
    with ThreadPoolExecutor(max_workers=pool_size()) as ex:
        runs = {(deck, r): ex.submit(independent.static_edge, independent_netlists[cell], cell, pins, "A", "X", {},
                                     cond, 0.3294, 0.0648, r, INDEPENDENT / "c-corners" / f"{deck}_{'rise' if r else 'fall'}")
                for deck, (cond, _, _) in answers.items() for r in (True, False)}
        got = {k: f.result() for k, f in runs.items()}
    bad = []
    for (deck, r), e in got.items():
        want = answers[deck][1 if r else 2]
        allowed = tol["delay_rel"] * want + tol["delay_abs_ns"]
        if e.output_rising != r or abs(e.delay_ns - want) > allowed:
            bad.append(f"{deck} X {'rising' if r else 'falling'}: the independent bench {e.delay_ns:.5g} ns "
                       f"(output {'rising' if e.output_rising else 'falling'}), the case {want:.5g} ns (allowed "
                       f"{allowed * 1e3:.3g} ps)")
    assert not bad, "\n".join(bad)


def _resimulated(sims, netlist: Path, cond) -> "liberty.CellSims":
    """`sims` (one static cell at one corner) with every edge simulated again by the independent bench on
    `netlist` and `cond`; the leakage kept."""
    from concurrent.futures import ThreadPoolExecutor

    from abrail.simulation import independent
    from abrail.simulation.bench import pool_size

    circuit = load_cell(sims.cell)
    pins = list(circuit.pins)
    side = {(a.input, a.output): dict(a.side) for a in functional.arcs(circuit)}
    work = INDEPENDENT / "moved" / netlist.stem / f"{cond.section}_{cond.vdd:g}V_{cond.temp_c:g}C" / sims.cell
    with ThreadPoolExecutor(max_workers=pool_size()) as ex:
        futs = {key: ex.submit(independent.static_edge, netlist, sims.cell, pins, key[0], key[1], side[key[:2]], cond,
                               key[2], key[3], key[4],
                               work / f"{key[0]}_{key[1]}" / f"{key[2]:g}_{key[3]:g}_{'r' if key[4] else 'f'}")
                for key in sims.edges}
        return liberty.CellSims(sims.cell, sims.corner, {k: f.result() for k, f in futs.items()}, sims.leakage)


def _grid_entries(lib_text: str, cell: str, tables) -> list[str]:
    """The line prefixes of `tables` at the grid points the check simulates, for every arc of `cell`."""
    lib = liberty.parse_liberty(lib_text)
    out = []
    for (i, o), arc in liberty.arc_tables(lib, cell).items():
        ref = arc["cell_rise"]
        for a, b in liberty.grid_points(ref):
            out += [f"{o} (from {i}) {t} at ({ref.index_1[a]:g} ns, {ref.index_2[b]:g} pF):" for t in tables]
    return out


@pytest.mark.parametrize("corner", KIT_CORNERS)
@pytest.mark.parametrize("cell", STATIC)
def test_a_corner_on_another_rows_section_fails_every_delay_and_transition(cell, corner, independent_sims,
                                                                          independent_netlists):
    """A library and a simulation on different rows of c-corners disagree beyond the tolerance: the committed
    library of `corner` against the independent bench run on the other corner's process section at this
    corner's supply and temperature (for slow, the case's third deck): every delay and transition entry at
    every grid point checked, of every arc, is a finding."""
    from abrail.simulation.independent import Condition

    kc = kit.kit_corner(corner)
    other = next(kit.kit_corner(k).section for k in KIT_CORNERS if k != corner)
    sims = independent_sims[corner][cell]
    moved = _resimulated(sims, independent_netlists[cell], Condition(other, kc.vdd, kc.temp_c))
    text = _committed(corner)
    findings = liberty.compare_static_cell(liberty.parse_liberty(text), corner, cell, moved).findings
    want = [f"{corner} {cell} {p}" for p in _grid_entries(text, cell, DELAY_TABLES)]
    missing = [w for w in want if not any(f.startswith(w) for f in findings)]
    assert want and not missing, "not found:\n" + "\n".join(missing)


def _halved_copy(own: Path, cell: str) -> Path:
    """A copy (made here, not the product's) of the check's own netlist `own` with every capacitor at half its
    value; it must differ from `own`."""
    lines = []
    for ln in own.read_text().splitlines():
        w = ln.split()
        lines.append(" ".join(w[:3] + [f"{float(w[3]) / 2!r}"]) if w and w[0][0] in "Cc" and len(w) == 4 else ln)
    halved = INDEPENDENT / "halved" / f"{cell}.halved.spice"
    halved.parent.mkdir(parents=True, exist_ok=True)
    halved.write_text("\n".join(lines) + "\n")
    assert halved.read_text() != own.read_text()
    return halved


@pytest.mark.parametrize("cell", STATIC)
def test_every_parasitic_capacitor_halved_fails_the_first_grid_point_and_the_pin_capacitances(cell, independent_sims,
                                                                                              independent_netlists):
    """What a characterizer fed a netlist with every parasitic capacitor at half the extractor's value looks
    like to the check: the committed typ library against the independent bench on a copy of the check's own
    netlist with every capacitor halved (a copy made here, not the product's): at the first grid point, where
    the cell's own capacitances weigh most, every delay, transition and internal-energy entry of every arc
    is a finding, and so is every input pin's capacitance."""
    halved = _halved_copy(independent_netlists[cell], cell)
    sims = independent_sims["typ"][cell]
    moved = _resimulated(sims, halved, liberty.condition_of(liberty.parse_liberty(_committed("typ")), "typ"))
    text = _committed("typ")
    findings = liberty.compare_static_cell(liberty.parse_liberty(text), "typ", cell, moved).findings
    first = [p for p in _grid_entries(text, cell, liberty.TABLES) if f"at ({SLEWS_NS[0]:g} ns, {LOADS_PF[0]:g} pF):" in p]
    ins, _ = functional.io_pins(load_cell(cell))
    want = [f"typ {cell} {p}" for p in first] + [f"typ {cell} {p} capacitance " for p in ins]
    missing = [w for w in want if not any(f.startswith(w) for f in findings)]
    assert first and not missing, "not found:\n" + "\n".join(missing)


def _hs_resimulated(sims, netlist: Path, cond, tag: str) -> "lh.HandshakeSims":
    """`sims` (the handshake cell at one corner) with its pin capacitances and every ring run simulated again
    by the independent bench on `netlist` and `cond`."""
    from concurrent.futures import ThreadPoolExecutor

    from abrail.simulation import independent
    from abrail.simulation.bench import pool_size

    work = INDEPENDENT / "moved-hs" / tag / sims.cell
    with ThreadPoolExecutor(max_workers=pool_size()) as ex:
        caps = {pin: ex.submit(independent.handshake_pin_cap_pF, netlist, sims.cell, pin, other, cond, sims.corner,
                               work / f"cap_{pin}") for pin, other in (("LReq", "RAck"), ("RAck", "LReq"))}
        runs = {(bit, load): ex.submit(independent.handshake_eval, netlist, sims.cell, cond, sims.corner, bit, load,
                                       work / f"bit{bit}_{load:g}fF") for bit, load in sims.runs}
        return lh.HandshakeSims(sims.cell, sims.corner, {k: f.result() for k, f in caps.items()},
                                {k: f.result() for k, f in runs.items()})


@pytest.mark.parametrize("corner", KIT_CORNERS)
@pytest.mark.parametrize("cell", HANDSHAKE)
def test_a_handshake_corner_on_another_rows_section_fails_every_table_entry(cell, corner, independent_sims,
                                                                           independent_netlists):
    """The handshake cell's committed library of `corner` against the independent ring on the other corner's
    process section at this corner's supply and temperature: every delay and transition entry at the
    table's loads is a finding."""
    from abrail.simulation.independent import Condition

    kc = kit.kit_corner(corner)
    other = next(kit.kit_corner(k).section for k in KIT_CORNERS if k != corner)
    moved = _hs_resimulated(independent_sims[corner][cell], independent_netlists[cell],
                            Condition(other, kc.vdd, kc.temp_c), f"{corner}-on-{other}")
    res = lh.compare(_committed(corner), corner, moved)
    table = [e for e in res.entries if e.table in DELAY_TABLES and "between" not in e.point]
    assert len(table) >= 12 and all(e.line() in res.findings for e in table), \
        "\n".join(e.line() for e in table if e.line() not in res.findings)


@pytest.mark.parametrize("cell", HANDSHAKE)
def test_every_parasitic_capacitor_halved_fails_every_handshake_entry(cell, independent_sims, independent_netlists):
    """The handshake cell's committed typ library against the independent ring on a copy of the check's own
    netlist with every capacitor halved (a copy made here): every entry (delays, transitions, the LReq slew,
    the pin capacitances) is a finding."""
    halved = _halved_copy(independent_netlists[cell], cell)
    cond = liberty.condition_of(liberty.parse_liberty(_committed("typ")), "typ")
    moved = _hs_resimulated(independent_sims["typ"][cell], halved, cond, "halved")
    res = lh.compare(_committed("typ"), "typ", moved)
    assert len(res.entries) >= 20 and all(e.line() in res.findings for e in res.entries), \
        "\n".join(e.line() for e in res.entries if e.line() not in res.findings)


# a missing or garbled library or table is an error, never a pass

def test_a_missing_or_garbled_library_is_an_error(independent_sims):
    from abrail.errors import AbrailError

    text = _committed("typ")
    sims = independent_sims["typ"]
    static = {c: sims[c] for c in STATIC}
    with pytest.raises(AbrailError):
        liberty.compare_library("", "typ", static)
    a, b = _cell_span(text, STATIC[0])
    garbled = text[:a] + re.sub(r'(values \( \\\n\s*")([0-9.]+)', r"\g<1>0.0x\2", text[a:b], count=1) + text[b:]
    assert garbled != text
    with pytest.raises(AbrailError, match="not numbers"):  # one number of one table garbled
        liberty.compare_library(garbled, "typ", static)
    with pytest.raises(AbrailError, match=STATIC[0]):  # a cell left out
        liberty.compare_library(text[:a] + text[b:], "typ", static)
    with pytest.raises(AbrailError, match="named"):  # the slow library checked as typ
        liberty.compare_library(_committed("slow"), "typ", static)
    # a table left out is a finding, not a pass
    a, b = _cell_span(text, STATIC[0])
    block = text[a:b]
    i = block.index("        fall_power (")
    j = block.index("        }\n", i) + len("        }\n")
    findings = liberty.compare_library(text[:a] + block[:i] + block[j:] + text[b:], "typ", static).findings
    assert findings and all(f"{STATIC[0]}" in f and "fall_power" in f for f in findings), findings
    for cell in HANDSHAKE:
        with pytest.raises(AbrailError, match="LReq slew"):
            lh.compare(text.replace("LReq edge from a real sender stage", "LReq edge"), "typ", sims[cell])
        with pytest.raises(AbrailError, match="not numbers"):
            a, b = _cell_span(text, cell)
            lh.compare(text[:a] + _in_pin(text[a:b], "ZT", lambda p: re.sub(r'values \("([0-9.]+)', r'values ("x\1', p,
                                                                               count=1)) + text[b:], "typ", sims[cell])


def test_a_missing_netlist_is_an_error(tmp_path):
    from abrail.errors import AbrailError, ToolError

    with pytest.raises(AbrailError, match="no extracted netlist"):
        liberty.simulate_library(_committed("typ"), "typ", {}, tmp_path)
    with pytest.raises((AbrailError, ToolError, OSError)):
        liberty.simulate_library(_committed("typ"), "typ", {c: tmp_path / "none.spice" for c in STATIC}, tmp_path)


# min is not max: the capacitance ranges as characterized and as written

def test_capacitance_ranges_are_min_then_max_in_either_order():
    from abrail.simulation.characterize import CellChar, pin_cap

    for rise, fall in (([0.003, 0.001, 0.002], [0.006, 0.004, 0.005]), ([0.001, 0.003, 0.002], [0.004, 0.006, 0.005])):
        c = pin_cap(rise, fall)
        assert c.rise_range_pF == (0.001, 0.003) and c.fall_range_pF == (0.004, 0.006)
        ch = CellChar("x", "typ", 1.0, ["A"], ["Y"], {"Y": "!A"}, {0: {"Y": 1}, 1: {"Y": 0}}, [], {"A": c}, {0: 1.0, 1: 2.0})
        lines = "\n".join(liberty._cell(ch))
        assert "rise_capacitance_range (0.001, 0.003);" in lines and "fall_capacitance_range (0.004, 0.006);" in lines


def test_settled_deck_follows_the_fastest_edge():
    """The characterizer's settled step is the deck's fastest edge / STEPS_PER_EDGE (the input's slew, or
    an output edge when that is faster, as a buffer's is at a light load and any slew), and its hold
    outlasts the output's settling."""
    from abrail.simulation import bench

    def edge(tr, tf, d=0.05):
        return bench.EdgeResult(bench.Load(1.0), d, d, tr, tf, 0, 0, 0, 0, 0, 0)

    hold, tmax = bench.settled_deck_settings(2.5074, edge(0.02, 0.015, 1.0))  # slow input, fast output
    assert tmax == pytest.approx(0.015 / bench.STEPS_PER_EDGE, rel=0.1) and tmax <= 0.015 / bench.STEPS_PER_EDGE
    assert hold >= 2.5074 / 0.6 / 2 + 1.0 + bench.SETTLE_EDGES * 0.02
    hold, tmax = bench.settled_deck_settings(0.0186, edge(0.5, 0.4))  # fast input, slow output
    assert tmax <= 0.0186 / bench.STEPS_PER_EDGE and hold >= 0.05 + bench.SETTLE_EDGES * 0.5
    hold, tmax = bench.settled_deck_settings(2.5074, edge(3.0, 2.0))  # slow everything: the coarse step's cap
    assert tmax == bench.TMAX_NS
