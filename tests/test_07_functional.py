"""Level 7: the extracted netlist of every cell behaves as its hand-written Verilog model, at every corner,
and the check is shown able to fail (damaged model, damaged netlist, bad input)."""

from __future__ import annotations

import itertools
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from abrail.errors import NetlistError, ToolError
from abrail.extraction.engines import STUDY_ENGINE, extract
from abrail.layout.writer import build_cell
from abrail.netlists.circuit import CELL_DIR, SUPPLIES, load_cell, parse_cdl
from abrail.simulation import functional
from abrail.simulation.ngspice import CORNERS
from conftest import CASES, ROOT, STATIC

BUILD_FUNC = ROOT / "build" / "test-func"
CELLS_WITH_INTERNAL_NET = [c for c in STATIC if load_cell(c).nets - set(load_cell(c).pins)]


@pytest.fixture(scope="session")
def extracted() -> dict[str, Path]:
    """Every cell built and extracted (klayout-pex) once, in parallel: name -> extracted SPICE file."""
    if BUILD_FUNC.exists():
        shutil.rmtree(BUILD_FUNC)

    def one(cell: str) -> Path:
        build_cell(cell, BUILD_FUNC / "cells")
        return extract(cell, BUILD_FUNC / "cells" / f"{cell}.gds", CELL_DIR / f"{cell}.cdl",
                       load_cell(cell).pins, STUDY_ENGINE, BUILD_FUNC / "pex" / cell).path

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(STATIC, pool.map(one, STATIC)))


def _outputs(cell: str) -> list[str]:
    c = load_cell(cell)
    return [p for p in c.signal_pins() if c.directions[p] == "O"]


def _devices(text: str) -> list[list[str]]:
    return [ln.split() for ln in text.splitlines() if ln[:1] in "Xx"]


# --- the vectors ------------------------------------------------------------------------------------

@pytest.mark.parametrize("n", [1, 2, 3])
def test_vectors_cover_every_combination_and_transition(n):
    names = [f"I{i}" for i in range(n)]
    vecs = [tuple(v[p] for p in names) for v in functional.vectors_for(names)]
    combos = set(itertools.product((0, 1), repeat=n))
    assert set(vecs) == combos
    pairs = list(zip(vecs, vecs[1:]))
    assert set(pairs) == set(itertools.product(combos, combos))
    assert len(pairs) == len(combos) ** 2  # each ordered pair exactly once
    assert vecs[0] == (0,) * n


# --- the models -------------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", STATIC)
def test_model_ports_match_schematic(cell):
    model = functional.read_model(cell)
    circuit = load_cell(cell)
    functional.check_ports(model, circuit)
    assert set(model.ports) == set(circuit.pins) - set(SUPPLIES)
    assert model.outputs == _outputs(cell)


# --- the schematic's logic (switch level), the source of the characterizer's arcs -------------------

@pytest.mark.parametrize("cell", STATIC)
def test_schematic_truth_table_equals_model(cell, tmp_path):
    """Two independent descriptions agree: the switch-level evaluation of the hand-written schematic (what
    the characterizer takes its arcs and Liberty functions from) and the Verilog model in Icarus."""
    model = functional.read_model(cell)
    circuit = load_cell(cell)
    table = functional.truth_table(circuit)
    ins, _ = functional.io_pins(circuit)
    assert ins == model.inputs
    vectors = functional.vectors_for(model.inputs)
    sim = functional.run_model(model, vectors, tmp_path / "icarus")
    n = len(ins)
    for vec, got in zip(vectors, sim):
        code = sum(vec[p] << (n - 1 - i) for i, p in enumerate(ins))
        assert got == {o: str(v) for o, v in table[code].items()}, (vec, got, table[code])


def test_wddl_pair_arcs():
    """The WDDL pair: AT -> ZT and AF -> ZF, both positive unate, the other rail held at 0; no cross arc."""
    arcs = functional.arcs(load_cell("abrail_wddl_buf_1"))
    assert arcs == [functional.Arc("AT", "ZT", True, (("AF", 0),)), functional.Arc("AF", "ZF", True, (("AT", 0),))]


def _case(name: str):
    return parse_cdl((CASES / f"{name}.cdl").read_text(), name, str(CASES / f"{name}.cdl"))


def test_arcs_of_a_gate_pair_need_their_side_inputs():
    """A WDDL AND pair (tests/cases/wddl_and2_pair.cdl): the side inputs are set so each arc is sensitive
    (BT = 1 for AT -> ZT, BF = 0 for AF -> ZF), and no arc crosses the rails."""
    c = _case("wddl_and2_pair")
    arcs = {(a.input, a.output): a for a in functional.arcs(c)}
    assert set(arcs) == {("AT", "ZT"), ("BT", "ZT"), ("AF", "ZF"), ("BF", "ZF")}
    assert all(a.positive_unate for a in arcs.values())
    assert dict(arcs["AT", "ZT"].side)["BT"] == 1 and dict(arcs["BT", "ZT"].side)["AT"] == 1
    assert dict(arcs["AF", "ZF"].side)["BF"] == 0 and dict(arcs["BF", "ZF"].side)["AF"] == 0
    table = functional.truth_table(c)
    for code, outs in table.items():
        at, af, bt, bf = ((code >> (3 - i)) & 1 for i in range(4))
        assert outs == {"ZT": at & bt, "ZF": af | bf}, code


@pytest.mark.parametrize("case, message", [("wddl_bad_xor", "non-unate"),
                                           ("wddl_bad_floating", "driven to no full level"),
                                           ("wddl_bad_ratioed", "pulled to both VDD and VSS")])
def test_cells_the_characterizer_cannot_handle_are_clear_errors(case, message):
    with pytest.raises(NetlistError, match=message):
        functional.arcs(_case(case))


def test_cell_with_bidirectional_pins_is_a_clear_error():
    """A cell whose signal pins are not all I or O (e.g. the ADLBL's precharged rails) is refused by name."""
    c = _case("wddl_and2_pair")
    c.directions = dict(c.directions, AT="B")
    with pytest.raises(NetlistError, match="not PININFO I or O"):
        functional.arcs(c)


# --- the check itself -------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("cell", STATIC)
def test_extracted_netlist_matches_model(cell, corner, extracted):
    r = functional.functional_check(cell, extracted[cell], corner, BUILD_FUNC / "check" / cell)
    n_in = len(r.inputs)
    assert len(r.vectors) == 4 ** n_in + 1
    assert r.ok, r.summary()
    for row_v, row_exp in zip(r.measured_v, r.expected):
        for p, v in row_v.items():
            # a matched sample sits inside the logic band of its expected value
            assert (v > 0.8 * r.vdd_v) if row_exp[p] == "1" else (v < 0.2 * r.vdd_v), (p, v)


# --- damage: the check must fail --------------------------------------------------------------------

@pytest.mark.parametrize("cell", STATIC)
def test_inverted_model_is_a_mismatch(cell, extracted, tmp_path):
    text = functional.read_model(cell).path.read_text()
    damaged, count = re.subn(r"assign\s+(\w+)\s*=\s*([^;]+);", r"assign \1 = ~(\2);", text)
    assert count == len(_outputs(cell))
    model = tmp_path / f"{cell}.v"
    model.write_text(damaged)
    r = functional.functional_check(cell, extracted[cell], "typ", tmp_path / "w", model_path=model)
    assert not r.ok
    assert len(r.mismatches) == len(r.vectors) * len(r.outputs)  # every sample is wrong
    m = r.mismatches[0]
    assert f"vector {m.index}" in str(m) and f"expected {m.expected}" in str(m) and f"measured {m.measured}" in str(m)


@pytest.mark.parametrize("cell", [c for c in STATIC if len(_outputs(c)) > 1])
def test_swapped_rails_in_model_is_a_mismatch(cell, extracted, tmp_path):
    """Damage for a multi-output cell: the model's outputs take each other's expression (for the WDDL pair
    ZT = AF, ZF = AT). Caught exactly on the vectors where the two expressions differ."""
    text = functional.read_model(cell).path.read_text()
    assigns = re.findall(r"assign\s+(\w+)\s*=\s*([^;]+);", text)
    lhs, rhs = [a for a, _ in assigns], [b for _, b in assigns]
    assert len(set(rhs)) > 1
    rotated = dict(zip(lhs, rhs[1:] + rhs[:1]))
    damaged = re.sub(r"assign\s+(\w+)\s*=\s*([^;]+);", lambda m: f"assign {m.group(1)} = {rotated[m.group(1)]};",
                     text)
    model = tmp_path / f"{cell}.v"
    model.write_text(damaged)
    r = functional.functional_check(cell, extracted[cell], "typ", tmp_path / "w", model_path=model)
    assert not r.ok
    good = functional.functional_check(cell, extracted[cell], "typ", tmp_path / "g")
    differ = {(k, o) for k in range(len(r.vectors)) for o in r.outputs if r.expected[k][o] != good.expected[k][o]}
    assert differ and {(m.index, m.output) for m in r.mismatches} == differ


@pytest.mark.parametrize("kind", ["pmos", "nmos"])
@pytest.mark.parametrize("cell", STATIC)
def test_output_pull_up_or_down_removed_fails(cell, kind, extracted, tmp_path):
    """Remove every transistor of one type that touches an output (the pull-up or the pull-down)."""
    outs = set(_outputs(cell))
    text = extracted[cell].read_text()
    removed = [w[0] for w in _devices(text) if w[5] == f"sg13_lv_{kind}" and outs & {w[1], w[3]}]
    assert removed
    damaged = "\n".join(ln for ln in text.splitlines() if (ln.split() or [""])[0] not in removed)
    bad = tmp_path / f"{cell}.spice"
    bad.write_text(damaged + "\n")
    r = functional.functional_check(cell, bad, "typ", tmp_path / "w")
    assert not r.ok, f"removing {removed} went unnoticed"
    assert all(m.expected == ("1" if kind == "pmos" else "0") for m in r.mismatches), r.summary()


@pytest.mark.parametrize("cell", CELLS_WITH_INTERNAL_NET)
def test_output_swapped_with_internal_node_fails(cell, extracted, tmp_path):
    """Swap the output port with the internal net that drives the output stage's gates."""
    out = _outputs(cell)[0]
    text = extracted[cell].read_text()
    pins = set(load_cell(cell).pins)
    gates = {w[2] for w in _devices(text) if out in (w[1], w[3]) and w[2] not in pins}
    assert len(gates) == 1, gates
    internal = gates.pop()
    swap = {out: internal, internal: out}
    damaged = [" ".join(swap.get(t, t) for t in ln.split()) if not ln.startswith((".subckt", "*")) else ln
               for ln in text.splitlines()]
    bad = tmp_path / f"{cell}.spice"
    bad.write_text("\n".join(damaged) + "\n")
    r = functional.functional_check(cell, bad, "typ", tmp_path / "w")
    assert not r.ok


# --- bad input: clear errors ------------------------------------------------------------------------

def test_missing_model_is_a_clear_error(extracted, tmp_path):
    with pytest.raises(NetlistError, match="no Verilog model"):
        functional.functional_check(STATIC[0], extracted[STATIC[0]], "typ", tmp_path, model_path=tmp_path / "none.v")


@pytest.mark.parametrize("case, message", [("functional_port_renamed.v", "differ from the schematic pins"),
                                           ("functional_direction_swapped.v", "directions differ"),
                                           ("functional_bus_port.v", "bus port")])
def test_model_port_mismatch_is_a_clear_error(case, message, extracted):
    with pytest.raises(NetlistError, match=message):
        functional.functional_check("abrail_inv_1", extracted["abrail_inv_1"], "typ", BUILD_FUNC / "bad",
                                    model_path=CASES / case)


def test_model_that_does_not_compile_is_a_tool_error(extracted):
    with pytest.raises(ToolError, match="iverilog failed"):
        functional.functional_check("abrail_inv_1", extracted["abrail_inv_1"], "typ", BUILD_FUNC / "bad",
                                    model_path=CASES / "functional_syntax_error.v")


def test_netlist_ngspice_cannot_run_is_a_tool_error(extracted, tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(extracted["abrail_inv_1"].read_text().replace("sg13_lv_pmos", "sg13_lv_no_such_model"))
    with pytest.raises(ToolError, match="ngspice failed"):
        functional.functional_check("abrail_inv_1", bad, "typ", tmp_path / "w")


def test_netlist_without_the_cell_is_a_tool_error(extracted, tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(extracted["abrail_inv_1"].read_text().replace(".subckt abrail_inv_1", ".subckt other"))
    with pytest.raises(ToolError, match="no `.subckt abrail_inv_1`"):
        functional.functional_check("abrail_inv_1", bad, "typ", tmp_path / "w")


def test_logic_thresholds_make_mid_levels_an_x():
    vdd_v = CORNERS["typ"].vdd
    assert functional.logic_level(0.81 * vdd_v, vdd_v) == "1"
    assert functional.logic_level(0.19 * vdd_v, vdd_v) == "0"
    assert functional.logic_level(0.79 * vdd_v, vdd_v) == "X"
    assert functional.logic_level(0.21 * vdd_v, vdd_v) == "X"


def test_model_x_output_is_a_mismatch(extracted):
    r = functional.functional_check("abrail_inv_1", extracted["abrail_inv_1"], "typ", BUILD_FUNC / "bad",
                                    model_path=CASES / "functional_x_model.v")
    assert not r.ok
    assert {m.index for m in r.mismatches} == {k for k, v in enumerate(r.vectors) if v["A"] == 1}
    assert all(m.expected == "x" for m in r.mismatches)
