"""Level 5: every check is shown able to fail on a damaged copy."""

import klayout.db as db
import pytest

from abrail.netlists.circuit import CELL_DIR
from abrail.technology import kit
from abrail.technology.tech import TECH
from abrail.verification import damage
from abrail.verification.kitrun import run_cell_lvs, run_drc, run_lvs
from abrail.verification.speccheck import check_gds
from abrail.verification.xor import xor_against_kit
from conftest import CELLS


@pytest.mark.parametrize("cell", CELLS)
def test_metal1_space_cut_fails_drc(cell, built, build_dir):
    gds, what = damage.metal1_space_cut(build_dir / "cells" / f"{cell}.gds", cell,
                                        build_dir / "damage" / f"{cell}_m1b.gds")
    r = run_drc(gds, cell, build_dir / "damage" / f"{cell}_m1b_drc")
    assert r.by_rule.get("M1.b", 0) >= 1, (what, r.by_rule)


@pytest.mark.parametrize("cell", CELLS)
def test_removed_only_contact_fails_lvs(cell, built, build_dir):
    gds, what = damage.remove_only_contact(build_dir / "cells" / f"{cell}.gds", cell,
                                           build_dir / "damage" / f"{cell}_cont.gds")
    r = run_cell_lvs(gds, CELL_DIR / f"{cell}.cdl", cell, build_dir / "damage" / f"{cell}_cont_lvs")
    assert not r.match, what


@pytest.mark.parametrize("cell", CELLS)
def test_swapped_pins_fail_lvs(cell, built, build_dir):
    out = damage.plant_swap(cell, build_dir / "cells" / f"{cell}.gds", build_dir / "damage")
    assert out.caught, out.how
    assert "exchanged" in out.how and "mismatch" in out.how


def test_generic_suite_catches_every_damage(built, build_dir):
    """The suite the report tabulates: every generic damage on one cell, each caught by its own check."""
    rows = damage.run_generic(["abrail_buf_1"], build_dir / "cells", build_dir / "damage-suite")
    assert [r.check for r in rows] == ["kit DRC", "kit LVS", "kit LVS", "spec check", "LEF-vs-GDS"]
    assert all(r.caught for r in rows), [r for r in rows if not r.caught]


@pytest.mark.parametrize("cell", CELLS)
def test_spec_violation_fails_spec_check(cell, built, build_dir):
    gds, what = damage.nwell_edge_moved(build_dir / "cells" / f"{cell}.gds", cell,
                                        build_dir / "damage" / f"{cell}_nw.gds")
    errors = check_gds(gds, cell)
    assert any("NWell edges" in e for e in errors), (what, errors)


@pytest.mark.parametrize("edge", ["bottom", "top"])
def test_metal2_near_the_rail_band_fails_spec_check_at_its_edge(edge, built, build_dir):
    """A block's power grid lands via stacks on the rails (Metal2 pads V1.a/2 + M2.c1 = 0.145 um about the
    row edge; measured: ORFS's strap vias shorted the first ADLBL slice's edge-hugging Metal2 to VDD/VSS).
    Metal2 whose near edge is Mn.b = 0.21 past that band (0.355 um from the row edge) passes the spec check;
    one grid step closer fails, at the bottom and at the top of the row."""
    from abrail.technology.rules import rule

    cell = "abrail_inv_1"
    H = TECH.row_height_um
    keep = TECH.rail_band_um + rule("Mn.b")
    assert keep == pytest.approx(0.355)

    def with_m2(near_um: float, name: str):
        ly = db.Layout()
        ly.read(str(build_dir / "cells" / f"{cell}.gds"))
        y0, y1 = (near_um, near_um + 0.2) if edge == "bottom" else (H - near_um - 0.2, H - near_um)
        ly.cell(cell).shapes(ly.layer(*TECH.L["Metal2"])).insert(db.DBox(0.5, y0, 0.9, y1).to_itype(ly.dbu))
        out = build_dir / "damage" / f"{cell}_{name}_{edge}.gds"
        out.parent.mkdir(parents=True, exist_ok=True)
        ly.write(str(out))
        return check_gds(out, cell)

    assert with_m2(round(keep, 3), "m2_rail_in") == []
    assert any(e.startswith("rail band:") for e in with_m2(round(keep - 0.005, 3), "m2_rail_past"))


def test_xor_finds_a_copied_kit_cell(tmp_path):
    kit_ly = db.Layout()
    kit_ly.read(str(kit.stdcell_gds()))
    ly = db.Layout()
    ly.dbu = kit_ly.dbu
    c = ly.create_cell("renamed")
    c.copy_tree(kit_ly.cell("sg13g2_buf_1"))
    c.transform(db.Trans(db.Trans.M90, 1920, 0))  # mirrored, as a disguised copy would be
    ly.write(str(tmp_path / "renamed.gds"))
    v = xor_against_kit(tmp_path / "renamed.gds", "renamed")
    assert not v.unique and v.equal_to[0].startswith("sg13g2_buf_1")


def test_lvs_mismatch_on_wrong_schematic(built, build_dir, tmp_path):
    """The inverter's layout against a schematic with a different PMOS width must not match."""
    cdl = (CELL_DIR / "abrail_inv_1.cdl").read_text().replace("w=1.12u", "w=0.84u")
    (tmp_path / "wrong.cdl").write_text(cdl)
    r = run_lvs(build_dir / "cells" / "abrail_inv_1.gds", tmp_path / "wrong.cdl", "abrail_inv_1", tmp_path / "lvs")
    assert not r.match


def test_gate_contacts_removed_floats_the_gate(built, build_dir):
    cell = "abrail_inv_1"
    gds = build_dir / "cells" / f"{cell}.gds"
    ly = db.Layout()
    ly.read(str(gds))
    poly = db.Region(ly.top_cell().begin_shapes_rec(ly.find_layer(*TECH.L["GatPoly"]))).merged()
    centre = next(iter(poly.each())).bbox().center()
    bad, what = damage.gate_contacts_removed(gds, cell, build_dir / "damage" / "inv_gate.gds",
                                             centre.x * ly.dbu, centre.y * ly.dbu)
    assert "removed 1 contact" in what
    r = run_lvs(bad, CELL_DIR / f"{cell}.cdl", cell, build_dir / "damage" / "inv_gate_lvs")
    assert not r.match, what
    with pytest.raises(Exception, match="0 gate polys"):
        damage.gate_contacts_removed(gds, cell, build_dir / "damage" / "x.gds", -5.0, -5.0)


# --- the directional-latch buffer's faults (abrail requirements, Acceptance), planted in its layout -----------

ADLBL = "abrail_adlbl_buf_1"


@pytest.fixture(scope="module")
def adlbl_faults(built, build_dir):
    from abrail.extraction.engines import STUDY_ENGINE, extract
    from abrail.netlists.circuit import load_cell
    from abrail.verification import adlbl_faults as af

    if ADLBL not in built:
        pytest.fail(f"{ADLBL} is not in the spec")
    gds = build_dir / "cells" / f"{ADLBL}.gds"
    good = extract(ADLBL, gds, CELL_DIR / f"{ADLBL}.cdl", list(load_cell(ADLBL).pins), STUDY_ENGINE,
                   build_dir / "adlbl_faults" / "good_pex").path
    return {o.damage + " / " + o.check: o for o in af.run_all(gds, build_dir / "cells", good,
                                                             build_dir / "adlbl_faults")}


def test_adlbl_pass_contact_removed_fails_lvs_and_deadlocks(adlbl_faults):
    rows = [o for k, o in adlbl_faults.items() if k.startswith("pass transistor")]
    assert {o.check for o in rows} == {"netgen LVS", "extracted handshake bench (deadlock detector)"}
    assert all(o.caught for o in rows), rows


def test_adlbl_outputs_exchanged_fail_lvs_and_the_model(adlbl_faults):
    rows = [o for k, o in adlbl_faults.items() if k.startswith("ZT and ZF")]
    assert {o.check for o in rows} == {"netgen LVS", "extracted bench vs Verilog model"}
    assert all(o.caught for o in rows), rows


def test_adlbl_nor_input_cut_hangs_the_handshake(adlbl_faults):
    rows = [o for k, o in adlbl_faults.items() if k.startswith("one completion-NOR")]
    assert {o.check for o in rows} == {"netgen LVS", "extracted handshake bench (deadlock detector)"}
    assert all(o.caught for o in rows), rows
    bench = next(o for o in rows if "bench" in o.check)
    assert "deadlock" in bench.how


def test_floating_gates_are_found_only_when_cut(tmp_path):
    from abrail.verification.adlbl_faults import floating_gates

    good = tmp_path / "good.spice"
    good.write_text(".subckt c A Y VDD VSS\nX1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u\n"
                    "X2 Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u\n.ends c\n")
    assert floating_gates(good) == []
    cut = tmp_path / "cut.spice"
    cut.write_text(good.read_text().replace("X1 Y A", "X1 Y int_7"))
    assert floating_gates(cut) == ["int_7"]
