"""Level 6: Liberty views. Every cell is built, extracted (klayout-pex) and characterized at every corner
once per session into build/test-lib; the libraries must regenerate byte-identical to lib/*.lib, hold every
timing arc the schematic has (and no other) with its sense, read in OpenSTA, hold delays that grow with
load, and agree with a fresh simulation of every arc between grid points."""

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
from conftest import CELLS, ROOT, STATIC

BUILD_LIB = ROOT / "build" / "test-lib"
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
KIT_LIB = {"typ": "sg13g2_stdcell_typ_1p20V_25C.lib", "slow": "sg13g2_stdcell_slow_1p08V_125C.lib"}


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


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("cell", STATIC)
def test_arc_resimulation_within_tolerance(cell, corner, regenerated):
    """Every arc of the cell, re-simulated between grid points, within ARC_TOLERANCE of its own tables."""
    duts = extracted_cell(cell, BUILD_LIB).arcs
    assert {(d.input_pin, d.output_pin) for d in duts} == set(_schematic_arcs(cell))
    for dut in duts:
        chk = liberty.check_arc(liberty.lib_path(CORNERS[corner]), dut, CORNERS[corner],
                                BUILD_LIB / "arc" / cell / f"{dut.input_pin}_{dut.output_pin}" / corner)
        assert (chk.input_pin, chk.output_pin) == (dut.input_pin, dut.output_pin)
        assert set(chk.rows) == set(DELAY_TABLES)
        assert chk.ok, (dut.label, chk.rows)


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


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("cell", HANDSHAKE)
def test_handshake_arc_resimulation_within_tolerance(cell, corner, regenerated):
    """LReq -> ZT re-run in the extracted chain at a load between the table's points, within 10 % of the
    committed table interpolated there."""
    from abrail.views import liberty_handshake as lh

    netlist = BUILD_LIB / "pex" / cell / f"{cell}.pex.spice"
    chk = lh.check_arc(liberty.lib_path(CORNERS[corner]).read_text(), netlist, corner,
                       BUILD_LIB / "hs-arc" / cell / corner, neighbours=netlist)
    assert chk.ok, chk


@pytest.mark.parametrize("cell", HANDSHAKE)
def test_handshake_halved_delay_is_caught(cell, regenerated):
    out = damage.plant_liberty_handshake(cell, Path("unused.gds"), BUILD_LIB / "hs-damage", BUILD_LIB)
    assert out.caught, out.how
    assert "-5" in out.how  # about -50 %
