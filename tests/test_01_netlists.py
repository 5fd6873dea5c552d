"""Level 1: hand-written schematics are read strictly; bad netlists fail with the line named."""

import pytest

from abrail.errors import NetlistError
from abrail.netlists.circuit import load_cell
from abrail.technology import spec
from conftest import CASES


@pytest.mark.parametrize("cell", spec.cell_names())
def test_every_spec_cell_has_a_schematic(cell):
    c = load_cell(cell)
    assert c.name == cell
    assert {"VDD", "VSS"} <= set(c.pins)
    assert all(d.model in ("sg13_lv_nmos", "sg13_lv_pmos") for d in c.devices)


def test_buffer_reads_sizes_in_um():
    c = load_cell("abrail_buf_1")
    sizes = {d.name: (d.kind, d.w_um, d.l_um) for d in c.devices}
    assert sizes["MN1"] == ("n", 0.74, 0.13)
    assert sizes["MP0"] == ("p", 0.84, 0.13)


@pytest.mark.parametrize("case,message", [
    ("bad_model", "sg13_hv_nmos"),
    ("bad_no_width", "no w="),
    ("bad_floating_pin", "pin B .* touches no device"),
    ("bad_bulk", "bulk VDD"),
])
def test_bad_netlists_fail_clearly(case, message):
    with pytest.raises(NetlistError, match=message):
        load_cell(case, CASES / f"{case}.cdl")


def test_missing_schematic_is_an_error(tmp_path):
    with pytest.raises(NetlistError, match="no hand-written schematic"):
        load_cell("nothing", tmp_path / "nothing.cdl")
