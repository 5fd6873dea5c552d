"""Level 15: the one list of what is not met (abrail.report.not_met and its rows). Every row's status comes
from the run's evidence; a met row comes back when its cause is removed; a release refuses while rows stand."""

import pytest

from abrail.report import not_met
from abrail.technology import spec

ROWS = not_met.rows()


def _all_passed() -> not_met.Evidence:
    """Evidence in which every test any row names ran and passed."""
    names = list(not_met.BLOCK_TESTS)
    for r in ROWS:
        if r.get("probe") == "cell" and r["cell"] in spec.cell_names():
            names += not_met.cell_checks(r["cell"])
        if r.get("probe") == "tests":
            names += not_met._expand(r["tests"])
    for c in spec.static_cells():
        names += [f"test_06_liberty.py::test_opensta_reads_the_library[{k}]" for k in ("typ", "slow", "fast")]
        names += [f"test_06_liberty.py::test_arc_resimulation_within_tolerance[{c}-{k}]"
                  for k in ("typ", "slow", "fast")]
        names += [f"test_13_report.py::test_measured_slice_numbers_equal_the_spec[{c}]"]
    return not_met.Evidence({f"tests/{n}": "passed" for n in names}, {})


def test_rows_have_ids_and_words():
    assert len(ROWS) > 30
    for r in ROWS:
        assert r["id"] and r["what"] and r["source"], r
        assert r.get("probe") in (None, "cell", "tests", "block", "corner", "width", "figure", "deviation"), r


@pytest.mark.parametrize("row", ROWS, ids=[r["id"] for r in ROWS])
def test_nothing_is_met_without_evidence(row):
    s = not_met.evaluate(row, not_met.Evidence())
    assert not s.met and s.why
    if row.get("probe") is None:
        assert s.why == "not built"


def test_a_block_cell_is_met_and_comes_back_when_dropped(monkeypatch):
    """A met row (the WDDL pair in the routed block, every block test passed) stands again as soon as the
    cell is dropped from the block; the ADLBL's row reads met with every block test passed, and stands with
    the reason the spec gives once the spec keeps it out."""
    row = {"id": "block.wddl", "what": "the WDDL pair in the block", "source": "test", "probe": "block",
           "cell": "abrail_wddl_buf_1"}
    ev = _all_passed()
    assert not_met.evaluate(row, ev).met
    real = spec.block_cells
    keep = real()
    monkeypatch.setattr(spec, "block_cells", lambda: [c for c in keep if c != "abrail_wddl_buf_1"])
    s = not_met.evaluate(row, ev)
    assert not s.met and s.why == "not in the routed block"
    adlbl_row = next(r for r in ROWS if r["id"] == "block.adlbl")
    assert not_met.evaluate(adlbl_row, ev).met
    monkeypatch.setattr(spec, "block_cells", real)
    cells = spec.load()["cells"]
    monkeypatch.setitem(cells, "abrail_adlbl_buf_1", {**cells["abrail_adlbl_buf_1"], "in_block": False,
                                                       "not_in_block_why": "a stated reason"})
    adlbl = not_met.evaluate(adlbl_row, ev)
    assert not adlbl.met and adlbl.why == "not in the routed block: a stated reason"


def test_a_failing_or_missing_test_makes_its_row_stand():
    row = next(r for r in ROWS if r["id"] == "cell.inv_1")
    ev = _all_passed()
    assert not_met.evaluate(row, ev).met
    node = "tests/test_04_signoff.py::test_kit_drc_clean[abrail_inv_1]"
    ev.outcomes[node] = "failed"
    assert not_met.evaluate(row, ev).why == "failing: test_04_signoff.py::test_kit_drc_clean[abrail_inv_1] ['failed']"
    del ev.outcomes[node]
    assert not_met.evaluate(row, ev).why.startswith("not measured")


def test_a_cell_not_in_the_spec_is_not_built():
    row = next(r for r in ROWS if r["id"] == "cell.sabl_buf_1")
    assert "abrail_sabl_buf_1" not in spec.cell_names()
    assert not_met.evaluate(row, _all_passed()).why == "not built"


def test_figure_rows_at_their_limit():
    """A figure at its limit is met, one step past it stands, on a maximum and on a minimum."""
    row_max = {"id": "x", "what": "x", "source": "t", "probe": "figure", "figure": "f", "max": 0.002}
    row_min = {"id": "y", "what": "y", "source": "t", "probe": "figure", "figure": "g", "min": 200.0}
    assert not_met.evaluate(row_max, not_met.Evidence({}, {"f": 0.002})).met
    assert not not_met.evaluate(row_max, not_met.Evidence({}, {"f": 0.0021})).met
    assert not_met.evaluate(row_min, not_met.Evidence({}, {"g": 200.0})).met
    assert not not_met.evaluate(row_min, not_met.Evidence({}, {"g": 199.9})).met
    assert not_met.evaluate(row_max, not_met.Evidence()).why == "not measured (f)"


def test_release_refuses_while_rows_stand(tmp_path, capsys):
    ev = tmp_path / "evidence.json"
    ev.write_text('{"outcomes": {}, "figures": {}}')
    none = ["--evidence", str(ev), "--figures", str(tmp_path / "no-figures.json")]
    assert not_met.main(none + ["--release"]) == 1
    out = capsys.readouterr().out
    assert out.startswith(f"Not yet met: {len(ROWS)}\n")
    assert not_met.main(none) == 0


def test_main_job_figures_feed_their_rows(tmp_path):
    """The ADLBL sweep's rows give the largest DUT and DUT+fanout NED and the largest |dE| at 2/2 fF of the
    chain of its own extracted netlist (the rows with hand-written neighbours do not count there), the
    smallest margin at slow over both sweeps, and the floor's largest NED; the not-met rows read them from
    build/figures.json (a test's own figure would win)."""
    from abrail import cli

    ext = [{"neighbours": "extracted", "supply": "DUT", "heavy_fF": 2.0, "NED": 0.0006, "dE_fJ": -0.012},
           {"neighbours": "extracted", "supply": "DUT", "heavy_fF": 26.0, "NED": 0.0049, "dE_fJ": 0.61},
           {"neighbours": "extracted", "supply": "DUT+neighbours", "heavy_fF": 26.0, "NED": 0.009, "dE_fJ": 2.0}]
    sch = [{**r, "neighbours": "schematic", "NED": 0.5, "dE_fJ": 9.0} for r in ext]
    points = [{"corner": "slow", "min_margin_ps": 540.0}, {"corner": "slow", "min_margin_ps": 199.9},
              {"corner": "typ", "min_margin_ps": 10.0}]
    out = tmp_path / "figures.json"
    cli._write_figures({"rows": ext + sch, "points": points,
                        "floor": {"typ": {"dut": 0.00002, "dut+nb": 0.00006}, "slow": {"dut": 0.00013, "dut+nb": 0.0}}},
                       out)
    ev = not_met.Evidence.read(tmp_path / "no-evidence.json", out)
    assert ev.figures == {"adlbl.ned_dut_max": 0.0049, "adlbl.ned_dut_fanout_max": 0.009,
                          "adlbl.abs_de_2_2_fj": 0.012, "adlbl.min_margin_slow_ps": 199.9,
                          "adlbl.ned_floor": 0.00013}
    by_id = {r["id"]: r for r in ROWS}
    assert not_met.evaluate(by_id["figure.adlbl_de_equal_loads"], ev).met
    assert not_met.evaluate(by_id["figure.adlbl_ned_dut"], ev).why == "adlbl.ned_dut_max = 0.0049, the goal is at most 0.002"
    assert not_met.evaluate(by_id["figure.adlbl_margin"], ev).why == \
        "adlbl.min_margin_slow_ps = 199.9, the goal is at least 200"
    assert not_met.evaluate(by_id["figure.bench_floor"], ev).met


@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf"), "0.001", None, True])
def test_a_figure_that_is_not_a_finite_number_is_not_measured(value):
    """NaN compares false with any limit, so it would read as met on a maximum and on a minimum; an
    infinity, a string or a bool is no measurement either: the row stands as not measured."""
    for row in ({"id": "x", "what": "x", "source": "t", "probe": "figure", "figure": "f", "max": 0.002},
                {"id": "y", "what": "y", "source": "t", "probe": "figure", "figure": "f", "min": 200.0}):
        s = not_met.evaluate(row, not_met.Evidence({}, {"f": value}))
        assert not s.met and s.why.startswith("not measured (f"), s.why


def _table_rows(topo="WDDL", **extra):
    return [{"topology": topo, "corner": c, "load_heavy_rail": h, "heavy_fF": f, "supply": s, "NED": 0.01, **extra}
            for c in ("typ", "slow") for h, f in (("-", 2.0), ("ZT", 14.0), ("ZT", 26.0), ("ZF", 14.0), ("ZF", 26.0))
            for s in ("DUT", "DUT+neighbours")]


def test_energy_table_spans_need_both_rails_to_26_fF_at_both_corners():
    """A full table spans 4 (typ and slow, each rail heavy in turn); one rail's 26 fF point missing at one
    corner, a NaN there, or no balanced point at a corner each lose what they should; the ADLBL's rows with
    hand-written neighbours are not its table."""
    from abrail import cli

    full = _table_rows()
    assert cli.energy_table_figures({"WDDL": full}) == {"energy_table.WDDL.spans": 4}
    no_zf = [r for r in full if not (r["corner"] == "slow" and r["load_heavy_rail"] == "ZF" and r["heavy_fF"] == 26.0)]
    assert cli.energy_table_figures({"WDDL": no_zf}) == {"energy_table.WDDL.spans": 3}
    nan = [dict(r, NED=float("nan")) if (r["corner"], r["load_heavy_rail"], r["heavy_fF"]) == ("typ", "ZT", 26.0)
           else r for r in full]
    assert cli.energy_table_figures({"WDDL": nan}) == {"energy_table.WDDL.spans": 3}
    no_balanced = [r for r in full if not (r["corner"] == "typ" and r["load_heavy_rail"] == "-")]
    assert cli.energy_table_figures({"WDDL": no_balanced}) == {"energy_table.WDDL.spans": 2}
    sch = _table_rows("ADLBL", neighbours="schematic")
    assert cli.energy_table_figures({"ADLBL": sch}) == {"energy_table.ADLBL.spans": 0}
    assert cli.energy_table_figures({"ADLBL": sch + _table_rows("ADLBL", neighbours="extracted")}) == \
        {"energy_table.ADLBL.spans": 4}


def test_placement_figures_count_each_slice_without_its_z3_rerun_or_greedy_placement():
    """One slice whose z3 rerun fails and another without a greedy placement count one each; a slice
    missing from the study counts in both."""
    from abrail import cli

    good = {"z3": {"ok": True}, "greedy": {"sites": 5}}
    rows = {"a": good, "b": {"z3": {"ok": False}, "greedy": {"sites": 9}}, "c": {"z3": {"ok": True}, "greedy": {}}}
    assert cli.placement_figures(rows, ["a", "b", "c"]) == {"placement.z3_unconfirmed_cells": 1,
                                                            "placement.greedy_uncompared_cells": 1}
    assert cli.placement_figures({"a": good}, ["a"]) == {"placement.z3_unconfirmed_cells": 0,
                                                         "placement.greedy_uncompared_cells": 0}
    assert cli.placement_figures({"a": good}, ["a", "d"]) == {"placement.z3_unconfirmed_cells": 1,
                                                              "placement.greedy_uncompared_cells": 1}


def test_reports_not_written_by_this_run_are_counted(tmp_path):
    import os
    import time

    from abrail import cli

    since = time.time()
    for n in cli.RUN_REPORTS[1:]:
        (tmp_path / n).write_text("x")
    assert cli.reports_not_written(tmp_path, since - 1) == [cli.RUN_REPORTS[0]]
    old = tmp_path / cli.RUN_REPORTS[1]
    os.utime(old, (since - 100, since - 100))
    assert cli.reports_not_written(tmp_path, since - 1) == list(cli.RUN_REPORTS[:2])


def test_every_requirement_of_the_release_and_acceptance_paragraphs_has_its_row():
    """The rows the requirements' Releases (First) and Acceptance paragraphs name, and the completion
    detector's deviation with its reason, stand in the list; a deviation stands whatever the evidence."""
    ids = {r["id"] for r in ROWS}
    assert {"release.z3_rerun", "release.greedy", "release.report", "acceptance.handshake_adlbl",
            "acceptance.handshake_wddl", "acceptance.handshake_sabl", "acceptance.sense_amp_caps",
            "acceptance.energy_table_wddl", "acceptance.energy_table_adlbl", "acceptance.energy_table_sabl",
            "deviation.completion_nor", "fault.adlbl_pass_contact", "fault.adlbl_outputs_exchanged",
            "fault.adlbl_completion_cut"} <= ids
    dev = next(r for r in ROWS if r["id"] == "deviation.completion_nor")
    s = not_met.evaluate(dev, _all_passed())
    assert not s.met and s.why.startswith("deviation: ") and "NOR" in s.why
    assert "test_11_wddl_bench.py::test_protocol_completes_with_valid_code_words_and_spacers[typ]" in \
        not_met.cell_checks("abrail_wddl_buf_1")
