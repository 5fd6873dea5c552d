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


@pytest.mark.parametrize("cell", CELLS)
def test_z3_rerun_confirms_saved_placement(cell, built, build_dir):
    """(a) the saved placement satisfies the model; (b) nothing one site narrower routes: every narrower
    placement is illegal or was rejected by the router at a width where it tried them all."""
    from abrail.placement.problem import load, load_rejections
    from abrail.placement.z3check import check

    path = build_dir / "cells" / f"{cell}.placement.json"
    pr, pl = load(path)
    rejected, _ = load_rejections(path)
    r = check(pr, pl, rejected)
    assert r.satisfies and r.ok, r.detail


def test_z3_rerun_fails_on_tampered_files(built, build_dir):
    from abrail.placement.problem import Placement, load, load_rejections
    from abrail.placement.z3check import check

    path = build_dir / "cells" / "abrail_buf_1.placement.json"
    pr, pl = load(path)
    rejected, _ = load_rejections(path)
    # forget the router's rejections: a narrower legal placement now exists, so (b) must fail
    assert check(pr, pl, []).narrower_is_unsat is False
    # two devices in one slot: (a) must fail
    bad = Placement(pl.slots, dict(pl.where))
    bad.where["MN0"] = pl.where["MN1"]
    assert not check(pr, bad, rejected).satisfies
