"""Level 4: the kit's own DRC (--no_density) and LVS decks, the XOR against every kit cell, and the
abutment array, on every cell of the spec."""

import re
from pathlib import Path

import pytest

from abrail.netlists.circuit import CELL_DIR
from abrail.verification.abutment import build_array
from abrail.technology import spec
from abrail.verification.kitrun import (netgen_mos_tolerance, repeat_problem, repeated_lvs, run_cell_lvs, run_drc,
                                        run_lvs_netgen)
from abrail.verification.xor import xor_against_kit
from conftest import CELLS, case_table, shared_case


@pytest.mark.parametrize("cell", CELLS)
def test_kit_drc_clean(cell, built, build_dir):
    r = run_drc(build_dir / "cells" / f"{cell}.gds", cell, build_dir / "drc" / cell)
    assert r.errors == 0, r.by_rule
    # both decks ran, each on one thread (run_drc says why): read from the decks' own logs
    decks = {p.name: p.read_text() for p in (build_dir / "drc" / cell).glob(f"*_{cell}_*.log")}
    assert sorted(n.rsplit(f"_{cell}_", 1)[1] for n in decks) == ["main.log", "sg13g2_maximal.log"], sorted(decks)
    for name, text in decks.items():
        said = re.findall(r"will use (\d+) thread", text)
        assert said == ["1"], (name, said)


@pytest.mark.parametrize("cell", CELLS)
def test_kit_lvs_matches_hand_written_schematic(cell, built, build_dir):
    r = run_cell_lvs(build_dir / "cells" / f"{cell}.gds", CELL_DIR / f"{cell}.cdl", cell, build_dir / "lvs" / cell)
    assert r.match, r.detail


@pytest.mark.parametrize("cell", CELLS)
def test_no_kit_cell_is_equal(cell, built, build_dir):
    """No kit cell, in any orientation and alignment, comes within the specification's copy-check fraction of
    the cell: its best match, XOR fraction and margin are printed."""
    v = xor_against_kit(build_dir / "cells" / f"{cell}.gds", cell)
    print(v.line())
    assert v.compared > 50
    assert v.max_fraction == spec.copy_check()["max_xor_fraction"]
    assert v.unique and v.margin > 0, v.line()


# --- the LVS step's own edges: the port order, and W and L just past and just inside the engine's tolerance ---

def _subckt_line(text: str, cell: str) -> str:
    return re.search(rf"^\.SUBCKT {cell} .*$", text, re.M).group(0)


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_fails_on_any_two_ports_exchanged(cell, built, build_dir, tmp_path):
    """Both engines pair pins by name, so a schematic whose .SUBCKT line has two ports exchanged matches the
    layout in either; the LVS step compares the line with the cell's one order (the spec's pins) and fails
    on every pair exchanged, naming both orders."""
    text = (CELL_DIR / f"{cell}.cdl").read_text()
    line = _subckt_line(text, cell)
    order = line.split()[2:]
    assert order == list(spec.pins(cell))
    gds = build_dir / "cells" / f"{cell}.gds"
    missed = []
    for i in range(len(order)):
        for j in range(i + 1, len(order)):
            swapped = list(order)
            swapped[i], swapped[j] = swapped[j], swapped[i]
            bad = tmp_path / f"{order[i]}_{order[j]}.cdl"
            bad.write_text(text.replace(line, f".SUBCKT {cell} " + " ".join(swapped)))
            r = run_cell_lvs(gds, bad, cell, tmp_path / f"lvs_{order[i]}_{order[j]}")
            if r.match or " ".join(swapped) not in r.detail or " ".join(order) not in r.detail:
                missed.append(f"{order[i]}<->{order[j]}: {r.detail}")
    assert not missed, missed


def _device_edit(text: str, prop: str, factor: float = 1.0, step_um: float = 0.0) -> tuple[str, str, float, float]:
    """`text` with the first device's W or L (prop "w" / "l") scaled by `factor` and moved by `step_um`;
    the device line's name, the old and the new value (um)."""
    line = next(ln for ln in text.splitlines() if ln[:1] == "M")
    old = float(re.search(rf"\b{prop}=([0-9.]+)u", line).group(1))
    new = round(old * factor + step_um, 7)
    return text.replace(line, re.sub(rf"\b{prop}=[0-9.]+u", f"{prop}={new:.7g}u", line)), line.split()[0], old, new


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_fails_just_past_the_engines_tolerance(cell, built, build_dir, tmp_path):
    """One device's W or L changed in a copy of the schematic, on each side. The kit's KLayout deck sets no
    MOS tolerance (its compare is exact): one grid step (5 nm) up or down fails. The kit's netgen setup
    states a relative tolerance per property (read from the file): 1.2 times it past the drawn value fails,
    0.8 times it inside matches."""
    text = (CELL_DIR / f"{cell}.cdl").read_text()
    gds = build_dir / "cells" / f"{cell}.gds"
    model = next(ln for ln in text.splitlines() if ln[:1] == "M").split()[5]
    wrong = []
    for prop in ("w", "l"):
        if spec.lvs_engine(cell) == "netgen":
            tol = netgen_mos_tolerance(model)[prop]
            cases = [(1 + 1.2 * tol, 0.0, False), (1 - 1.2 * tol, 0.0, False),
                     (1 + 0.8 * tol, 0.0, True), (1 - 0.8 * tol, 0.0, True)]
        else:
            cases = [(1.0, 0.005, False), (1.0, -0.005, False)]
        for k, (factor, step, expect) in enumerate(cases):
            bad_text, dev, old, new = _device_edit(text, prop, factor, step)
            bad = tmp_path / f"{prop}{k}.cdl"
            bad.write_text(bad_text)
            r = run_cell_lvs(gds, bad, cell, tmp_path / f"lvs_{prop}{k}")
            if r.match != expect:
                wrong.append(f"{dev} {prop} {old:g} -> {new:g} um: match={r.match}, expected {expect}: {r.detail}")
    assert not wrong, wrong


def test_lvs_cases_of_ports_and_tolerance_give_their_stated_verdicts(built, build_dir):
    """Every schematic of the shared case c-lvs-ports-and-tolerance (its README's table: file, cell, change,
    expected) through the project's LVS entry against the cell built from source; one line per verdict
    that differs from the table's."""
    case = shared_case("c-lvs-ports-and-tolerance")
    rows = case_table("c-lvs-ports-and-tolerance")
    assert sorted(r["file"] for r in rows) == sorted(p.name for p in case.glob("*.cdl")), "a schematic without a row"
    wrong = []
    for file, cell, expected in ((r["file"], r["cell"], r["expected"]) for r in rows):
        assert expected in ("match", "mismatch"), f"{file}: expected verdict {expected!r}"
        assert cell in CELLS, f"{file}: {cell} is not a cell of the spec"
        r = run_cell_lvs(build_dir / "cells" / f"{cell}.gds", case / file, cell, build_dir / "lvs_case" / file)
        if r.match != (expected == "match"):
            wrong.append(f"{file} ({cell}): {'match' if r.match else 'mismatch'}, the case states {expected}: {r.detail}")
    assert not wrong, wrong


_LYRDB_ITEM = """ <items>
  <item>
   <tags/>
   <category>'M1.b'</category>
   <cell>c</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <values>
    <value>edge-pair: (0,0;0,1)|(1,1;1,0)</value>
   </values>
  </item>
 </items>
"""


def _lyrdb(categories: str = "<categories><category><name>M1.b</name></category></categories>",
           items: str = _LYRDB_ITEM) -> str:
    return f"<?xml version='1.0' encoding='utf-8'?>\n<report-database>\n{categories}\n{items}</report-database>\n"


def test_drc_report_is_read_strictly(tmp_path):
    """The DRC count of a report: one M1.b item is one error, an empty <items> section is zero; a report
    without its <items> or <categories> section, cut off mid-file, with an item of no category or of a
    category the report does not declare, or no report at all, is an error naming what is wrong, never zero."""
    from abrail.errors import ToolError
    from abrail.verification.kitrun import count_reports

    def write(name, text):
        (tmp_path / name).write_text(text)
        return tmp_path / name

    assert count_reports([write("one.lyrdb", _lyrdb())]) == {"M1.b": 1}
    assert count_reports([write("one.lyrdb", _lyrdb()), write("two.lyrdb", _lyrdb())]) == {"M1.b": 2}
    assert count_reports([write("none.lyrdb", _lyrdb(items="<items>\n</items>\n"))]) == {}
    bad = {"no <items> section": _lyrdb(items=""),
           "no <categories> section": _lyrdb(categories=""),
           "not a readable": _lyrdb()[:200],
           "an item without a category": _lyrdb(items=_LYRDB_ITEM.replace("'M1.b'", "")),
           "does not declare": _lyrdb(items=_LYRDB_ITEM.replace("M1.b", "M9.z"))}
    for why, text in bad.items():
        with pytest.raises(ToolError, match=why):
            count_reports([write("one.lyrdb", _lyrdb()), write("bad.lyrdb", text)])
    with pytest.raises(ToolError, match="no DRC report"):
        count_reports([])


def test_abutment_array_drc_clean(built, build_dir):
    gds = build_array({c: build_dir / "cells" / f"{c}.gds" for c in CELLS}, build_dir / "abut" / "array.gds")
    r = run_drc(gds, "abrail_abut_array", build_dir / "drc" / "array")
    assert r.errors == 0, r.by_rule


# --- netgen for the cells whose spec names it (the ADLBL), and the evidence for why -------------------------

NETGEN_CELLS = [c for c in CELLS if spec.lvs_engine(c) == "netgen"]


@pytest.mark.parametrize("cell", NETGEN_CELLS)
def test_netgen_lvs_fails_on_a_wrong_schematic(cell, built, build_dir, tmp_path):
    """The netgen verdict can fail: one device's W changed in a copy of the schematic is a property error;
    one device's gate moved to another net is a topology mismatch."""
    text = (CELL_DIR / f"{cell}.cdl").read_text()
    first = next(ln for ln in text.splitlines() if ln.startswith("M"))
    wrong_w = tmp_path / "wrong_w.cdl"
    wrong_w.write_text(text.replace(first, re.sub(r"w=[0-9.]+u", "w=0.40u", first)))
    r = run_lvs_netgen(build_dir / "cells" / f"{cell}.gds", wrong_w, cell, tmp_path / "w")
    assert not r.match, r.detail
    fields = first.split()
    wrong_g = tmp_path / "wrong_gate.cdl"
    wrong_g.write_text(text.replace(first, " ".join(fields[:2] + ["RAck"] + fields[3:])))
    r = run_lvs_netgen(build_dir / "cells" / f"{cell}.gds", wrong_g, cell, tmp_path / "g")
    assert not r.match, r.detail


REPEATS = 12  # runs started together


def test_repeats_are_those_the_shared_case_states():
    """The shared case c-lvs-repeatable (no files: the cell built from source and its schematic) states how
    many runs start together; the repeat test below runs that many."""
    words = {"ten": 10, "eleven": 11, "twelve": 12, "sixteen": 16, "twenty": 20}
    text = (shared_case("c-lvs-repeatable") / "README.md").read_text()
    m = re.search(r"\b(\w+) times at once", text)
    assert m and words.get(m.group(1).lower()) == REPEATS, m and m.group(0)


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_verdict_is_the_same_in_runs_started_together(cell, built, build_dir, tmp_path):
    """A gate's verdict depends on its inputs only: the cell's LVS, with the engine its spec names, on the
    same GDS and schematic, twelve runs started together (each in its own folder), gives twelve matches. The
    kit's KLayout compare on the ADLBL fails this (its verdict changes from run to run: the spec's lvs_why),
    which is why that cell's gate is netgen."""
    runs = repeated_lvs(build_dir / "cells" / f"{cell}.gds", CELL_DIR / f"{cell}.cdl", cell, tmp_path, REPEATS)
    assert len(runs) == REPEATS
    assert not repeat_problem(cell, runs), f"{spec.lvs_engine(cell)}: {repeat_problem(cell, runs)}"


def test_repeat_check_fails_when_one_run_differs(tmp_path):
    """The repeat check on made-up runs: eleven matches and one mismatch fail, as do twelve mismatches and no
    run at all; twelve matches pass."""
    from abrail.verification.kitrun import LvsResult

    def fake(verdicts):
        it = iter(verdicts)
        return lambda gds, cdl, cell, run_dir: LvsResult(next(it), "made-up")

    one_off = [True] * 11 + [False]
    runs = repeated_lvs(tmp_path / "x.gds", tmp_path / "x.cdl", "c", tmp_path, REPEATS, lvs=fake(one_off))
    assert sorted(r.match for r in runs) == sorted(one_off)
    assert repeat_problem("c", runs).startswith("c: 11 of 12 LVS runs on the same inputs match")
    assert repeat_problem("c", [LvsResult(False, "x")] * REPEATS)
    assert repeat_problem("c", [])
    assert repeat_problem("c", [LvsResult(True, "x")] * REPEATS) == ""


@pytest.mark.parametrize("cell", NETGEN_CELLS)
def test_netgen_lvs_runs_from_relative_paths(cell, built, build_dir, monkeypatch):
    """The main job passes a relative build folder (`--build build`); Magic and netgen run in the LVS folder,
    so every path handed to them must still resolve."""
    monkeypatch.chdir(build_dir)
    r = run_lvs_netgen(Path("cells") / f"{cell}.gds", CELL_DIR / f"{cell}.cdl", cell, Path("lvs_relative") / cell)
    assert r.match, r.detail
