"""Level 4: the kit's own DRC (--no_density) and LVS decks, the XOR against every kit cell, and the
abutment array, on every cell of the spec."""

import pytest

from abrail.netlists.circuit import CELL_DIR
from abrail.verification.abutment import build_array
from abrail.verification.kitrun import run_drc, run_lvs
from abrail.verification.xor import xor_against_kit
from conftest import CELLS


@pytest.mark.parametrize("cell", CELLS)
def test_kit_drc_clean(cell, built, build_dir):
    r = run_drc(build_dir / "cells" / f"{cell}.gds", cell, build_dir / "drc" / cell)
    assert r.errors == 0, r.by_rule


@pytest.mark.parametrize("cell", CELLS)
def test_kit_lvs_matches_hand_written_schematic(cell, built, build_dir):
    r = run_lvs(build_dir / "cells" / f"{cell}.gds", CELL_DIR / f"{cell}.cdl", cell, build_dir / "lvs" / cell)
    assert r.match, r.detail


@pytest.mark.parametrize("cell", CELLS)
def test_no_kit_cell_is_equal(cell, built, build_dir):
    v = xor_against_kit(build_dir / "cells" / f"{cell}.gds", cell)
    assert v.compared > 50
    assert v.unique, v.equal_to


def test_abutment_array_drc_clean(built, build_dir):
    gds = build_array({c: build_dir / "cells" / f"{c}.gds" for c in CELLS}, build_dir / "abut" / "array.gds")
    r = run_drc(gds, "abrail_abut_array", build_dir / "drc" / "array")
    assert r.errors == 0, r.by_rule
