"""Level 13: the first-release report reads the slice numbers from the drawn GDS and refuses to write a
section from a run that did not happen."""

import pytest

from abrail.errors import AbrailError
from abrail.report import first_release
from abrail.technology import spec
from abrail.verification import damage
from abrail.verification.speccheck import measure_gds
from conftest import CELLS


@pytest.mark.parametrize("cell", CELLS)
def test_measured_slice_numbers_equal_the_spec(cell, built, build_dir):
    m = measure_gds(build_dir / "cells" / f"{cell}.gds", cell)
    f, s = spec.frame(), spec.load()["cells"][cell]
    assert m["width_sites"] == s["width_sites"]
    assert m["row_height_um"] == f["row_height_um"]
    assert m["vss_rail_width_um"] == f["rail_width_um"]
    assert m["nwell_bottom_um"] == f["nwell_bottom_um"]
    assert m["pmos_psd_um"] == (f["pmos_psd_bottom_um"], f["pmos_psd_top_um"])
    assert m["ptap_contacts"] >= 1 and m["ntap_contacts"] >= 1


def test_measurement_sees_a_moved_nwell_edge(built, build_dir):
    cell = CELLS[0]
    bad, _ = damage.nwell_edge_moved(build_dir / "cells" / f"{cell}.gds", cell, build_dir / "report" / "nw.gds")
    m = measure_gds(bad, cell)
    assert m["nwell_bottom_um"] == pytest.approx(spec.frame()["nwell_bottom_um"] - 0.05)


def test_report_without_the_main_job_is_a_clear_error(tmp_path):
    with pytest.raises(AbrailError, match="results.json is missing"):
        first_release.render(tmp_path, "make all", [], tmp_path / "adlbl.json", "Not yet met: 0")


def test_uncaught_damage_is_marked(tmp_path):
    row = damage.Outcome("x", "abrail_inv_1", "kit DRC", False, "no error")
    assert "**NO**" in "\n".join(first_release._damage([row]))


def test_adlbl_fault_rows_expect_the_bench_to_see_all_but_the_stated_one():
    rows = first_release.adlbl_fault_rows({"faults": [
        {"fault": "cut completion input ZF, floats low (leak to VSS)", "netlist": "x.cdl", "deadlock": None,
         "cycles": 8, "function_failures": 0, "model_mismatches": []},
        {"fault": "pass transistor gate cut, floats high (leak to VDD)", "netlist": "y.cdl", "deadlock": None,
         "cycles": 8, "function_failures": 0, "model_mismatches": []}]})
    assert [(r.caught, r.expect_caught, r.as_expected) for r in rows] == [(False, True, False), (False, False, True)]
    text = "\n".join(first_release._damage(rows))
    assert "**NO**" in text and "not visible to this check, as expected" in text


def test_make_all_runs_the_test_suite_before_the_main_job_and_names_itself():
    """The release page's not-met list is computed from the test suite's evidence: `make all`, the command
    the page names, runs the suite first and then the main job, which writes that name on every report;
    `make cells` (the main job alone) names itself."""
    import re

    from conftest import ROOT

    text = (ROOT / "Makefile").read_text()
    recipe = re.search(r"^all:.*\n((?:\t.*\n)+)", text, re.M).group(1)
    assert recipe.index("pytest") < recipe.index("abrail.cli all")
    assert '--made-by "make all"' in recipe
    cells = re.search(r"^cells:.*\n((?:\t.*\n)+)", text, re.M).group(1)
    assert '--made-by "make cells"' in cells and "pytest" not in cells
