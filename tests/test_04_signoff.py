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
def test_kit_klayout_lvs_agrees_but_pairs_the_c_element_halves_by_guess(cell, built, build_dir, tmp_path):
    """The kit's KLayout compare as a second opinion beside netgen, and the evidence for the spec's lvs_why:
    it matches the layout, but the internal nodes of the two C-elements' half stacks (cn_T/cn_F and
    dp_T/dp_F) come out of ambiguous groups (MatchWithWarning: paired by guess), every other net and device
    a plain match. If KLayout learns to pair them, this test fails and the cell can go back to the kit's
    deck; if its guess goes wrong, the match fails here too."""
    import klayout.db as kdb

    gds = build_dir / "cells" / f"{cell}.gds"
    r = run_lvs(gds, CELL_DIR / f"{cell}.cdl", cell, tmp_path / "kl")
    assert r.match, r.detail
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(r.lvsdb))
    xref = lvs.xref()
    (cp,) = list(xref.each_circuit_pair())
    warned = sorted(np.second().name for np in xref.each_net_pair(cp)
                    if str(np.status()).split(".")[-1] != "Match")
    assert warned == ["CN_F", "CN_T", "DP_F", "DP_T"], warned
    assert all(str(np.status()).split(".")[-1] in ("Match", "MatchWithWarning") for np in xref.each_net_pair(cp))
    assert all(str(dp.status()).split(".")[-1] == "Match" for dp in xref.each_device_pair(cp))


@pytest.mark.parametrize("cell", NETGEN_CELLS)
def test_netgen_lvs_runs_from_relative_paths(cell, built, build_dir, monkeypatch):
    """The main job passes a relative build folder (`--build build`); Magic and netgen run in the LVS folder,
    so every path handed to them must still resolve."""
    monkeypatch.chdir(build_dir)
    r = run_lvs_netgen(Path("cells") / f"{cell}.gds", CELL_DIR / f"{cell}.cdl", cell, Path("lvs_relative") / cell)
    assert r.match, r.detail
