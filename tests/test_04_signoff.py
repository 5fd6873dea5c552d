"""Level 4: the kit's own DRC (--no_density) and LVS decks, the XOR against every kit cell, and the
abutment array, on every cell of the spec."""

import re
from pathlib import Path

import pytest

from abrail.netlists.circuit import CELL_DIR
from abrail.verification.abutment import build_array
from abrail.technology import spec
from abrail.verification.kitrun import run_cell_lvs, run_drc, run_lvs, run_lvs_netgen
from abrail.verification.xor import xor_against_kit
from conftest import CELLS


@pytest.mark.parametrize("cell", CELLS)
def test_kit_drc_clean(cell, built, build_dir):
    r = run_drc(build_dir / "cells" / f"{cell}.gds", cell, build_dir / "drc" / cell)
    assert r.errors == 0, r.by_rule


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


@pytest.mark.parametrize("cell", NETGEN_CELLS)
def test_kit_klayout_lvs_pairs_the_completion_stacks_by_guess(cell, built, build_dir, tmp_path):
    """Why the spec names netgen for the cell (its lvs_why): the kit's KLayout compare reports the layout as
    not matching, the only mismatched devices being the completion's four series PMOS (its internal nodes
    dp_T and dp_F were paired from an ambiguous group, the wrong way round); with those two nets named by
    labels on a copy, the same deck matches, so the layout is right and the compare's guess is wrong. If
    KLayout learns to pair them, this test fails and the cell can go back to the kit's deck."""
    import klayout.db as kdb

    gds = build_dir / "cells" / f"{cell}.gds"
    r = run_lvs(gds, CELL_DIR / f"{cell}.cdl", cell, tmp_path / "kl")
    assert not r.match
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(r.lvsdb))
    xref = lvs.xref()
    (cp,) = list(xref.each_circuit_pair())
    bad = sorted(dp.second().expanded_name() for dp in xref.each_device_pair(cp)
                 if str(dp.status()).split(".")[-1] != "Match")
    assert bad == ["P_DS1_F", "P_DS1_T", "P_DS2_F", "P_DS2_T"], bad
    named = label_nets(gds, cell, built[cell], ("dp_T", "dp_F"), tmp_path / "named.gds")
    assert run_lvs(named, CELL_DIR / f"{cell}.cdl", cell, tmp_path / "kl_named").match


def label_nets(gds, cell, cl, nets, out):
    """A copy of the layout with a Metal1 text label on one diffusion contact of each named net."""
    import klayout.db as kdb

    from abrail.technology.tech import TECH

    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    li = ly.layer(*TECH.L["Metal1.text"])
    for net in nets:
        t = next(t for t in cl.geometry.diff_terms if t.net == net)
        top.shapes(li).insert(kdb.DText(net, kdb.DTrans(cl.geometry.x(t.col), t.contacts[0])))
    ly.write(str(out))
    return out


@pytest.mark.parametrize("cell", NETGEN_CELLS)
def test_netgen_lvs_runs_from_relative_paths(cell, built, build_dir, monkeypatch):
    """The main job passes a relative build folder (`--build build`); Magic and netgen run in the LVS folder,
    so every path handed to them must still resolve."""
    monkeypatch.chdir(build_dir)
    r = run_lvs_netgen(Path("cells") / f"{cell}.gds", CELL_DIR / f"{cell}.cdl", cell, Path("lvs_relative") / cell)
    assert r.match, r.detail
