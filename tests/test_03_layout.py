"""Level 3: the layout writer. Same source, same bytes; the slice numbers hold on every drawn GDS."""

import pytest

from abrail.layout.writer import build_cell
from abrail.technology import spec
from abrail.verification.speccheck import check_gds
from conftest import CELLS


@pytest.mark.parametrize("cell", CELLS)
def test_two_builds_give_identical_gds(cell, tmp_path):
    a = build_cell(cell, tmp_path / "a")
    b = build_cell(cell, tmp_path / "b")
    assert (tmp_path / "a" / f"{cell}.gds").read_bytes() == (tmp_path / "b" / f"{cell}.gds").read_bytes()
    assert a.placement.where == b.placement.where


@pytest.mark.parametrize("cell", CELLS)
def test_drawn_gds_holds_the_spec(cell, built, build_dir):
    assert check_gds(build_dir / "cells" / f"{cell}.gds", cell) == []
    assert built[cell].sites == spec.cell(cell).width_sites
