"""Level 5: every check is shown able to fail on a damaged copy."""

import klayout.db as db
import pytest

from abrail.netlists.circuit import CELL_DIR
from abrail.technology import kit, spec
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


# --- the copy check: planted copies of a kit cell, made from the kit's GDS inside the test ---------------------

KIT_CELL = "sg13g2_buf_1"
AS_OURS = "abrail_buf_1"  # a planted copy carries one of our own cell names


def _plant(tmp_path, edit=None, kit_cell: str = KIT_CELL, name: str = "copy"):
    """A copy of a kit cell under our cell name, edited in place (dbu), written to the test's folder."""
    kit_ly = db.Layout()
    kit_ly.read(str(kit.stdcell_gds()))
    ly = db.Layout()
    ly.dbu = kit_ly.dbu
    c = ly.create_cell(AS_OURS)
    c.copy_tree(kit_ly.cell(kit_cell))
    c.flatten(True)
    if edit:
        edit(ly, c)
    out = tmp_path / f"{name}.gds"
    ly.write(str(out))
    return out


def _layer(ly, name):
    return ly.layer(*TECH.L[name])


def _speck(ly, c):
    """One 5 nm x 5 nm Metal1 square where the cell has no Metal1 (at a corner of the free area, 0.1 um in)."""
    m1 = db.Region(c.shapes(_layer(ly, "Metal1"))).merged()
    box = db.Region(c.shapes(_layer(ly, "prBoundary"))).bbox()
    free = (db.Region(box) - m1.sized(100)).sized(-100)
    at = next(next(iter(free.each())).each_point_hull())
    c.shapes(_layer(ly, "Metal1")).insert(db.Box(at.x, at.y, at.x + 5, at.y + 5))


def _grow_one(ly, c):
    """The largest Metal1 shape grown one grid step (5 nm) on every side."""
    shapes = c.shapes(_layer(ly, "Metal1"))
    big = max(shapes.each(), key=lambda s: s.polygon.area())
    grown = db.Region(big.polygon).sized(5)
    shapes.erase(big)
    shapes.insert(grown)


def _grow_all(ly, c):
    for name in ("Activ", "GatPoly", "Metal1"):
        shapes = c.shapes(_layer(ly, name))
        grown = db.Region(shapes).sized(5)
        shapes.clear()
        shapes.insert(grown)


def _mirror(ly, c):
    box = db.Region(c.shapes(_layer(ly, "prBoundary"))).bbox()
    c.transform(db.Trans(db.Trans.M90, box.right, 0))


def _shift_one_site(ly, c):
    """Every drawn shape one site (0.48 um) to the right, in a boundary one site wider."""
    site = round(TECH.site_um / ly.dbu)
    pr = c.shapes(_layer(ly, "prBoundary"))
    box = db.Region(pr).bbox()
    for li in ly.layer_indexes():
        if li != _layer(ly, "prBoundary"):
            c.shapes(li).transform(db.Trans(site, 0))
    pr.clear()
    pr.insert(db.Box(box.left, box.bottom, box.right + site, box.top))


def _shift_and_specks(ly, c):
    """Shifted one site, with a 5 nm Metal1 speck in the site it left and one just past its right edge: the
    drawn layers' bounding box lines up with the kit cell's at neither side, the whole-site shift still does."""
    _shift_one_site(ly, c)
    right = db.Region(c.shapes(_layer(ly, "prBoundary"))).bbox().right
    c.shapes(_layer(ly, "Metal1")).insert(db.Box(100, 1800, 105, 1805))
    c.shapes(_layer(ly, "Metal1")).insert(db.Box(right + 100, 1800, right + 105, 1805))


# case: (edit, orientation found, offset found in um; None: within one grid step of the kit cell's own place)
PLANTED = {"exact": (None, "R0", (0, 0)), "speck": (_speck, "R0", (0, 0)), "one shape grown": (_grow_one, "R0", None),
           "every shape grown": (_grow_all, "R0", None), "mirrored": (_mirror, "MY", (0, 0)),
           "shifted one site": (_shift_one_site, "R0", (TECH.site_um, 0)),
           "shifted one site, specks at both ends": (_shift_and_specks, "R0", (TECH.site_um, 0))}


@pytest.mark.parametrize("case", list(PLANTED))
def test_copy_check_finds_a_planted_copy(case, tmp_path):
    """Each planted copy of sg13g2_buf_1 under our cell name is a copy: the kit cell, its orientation and
    where it lies are named, and its XOR fraction is under the specification's limit."""
    edit, orientation, shift_um = PLANTED[case]
    v = xor_against_kit(_plant(tmp_path, edit), AS_OURS)
    print(v.line())
    assert v.compared > 50
    assert not v.unique, v.line()
    assert (v.closest, v.orientation) == (KIT_CELL, orientation), v.line()
    if shift_um is None:
        assert max(abs(d) for d in v.shift_um) <= 0.005, v.line()
    else:
        assert v.shift_um == shift_um, v.line()
    assert v.equal_to == [f"{KIT_CELL} ({orientation})"]
    assert v.margin < 0
    specks = {"speck": 1, "shifted one site, specks at both ends": 2}
    if case in ("exact", "mirrored", "shifted one site"):
        assert v.closest_xor_um2 == 0
    elif case in specks:  # the 5 nm x 5 nm specks and nothing else
        assert v.closest_xor_um2 == pytest.approx(specks[case] * 25e-6)
    else:
        assert v.closest_xor_um2 > 0  # the edit is there, and the copy is still found


def test_copy_check_finds_the_kit_cell_closest_to_the_limit(tmp_path):
    """sg13g2_fill_1 with every shape grown 5 nm: the largest fraction a one-grid-step copy of any kit cell
    reaches (the specification's [copy_check] why); still a copy."""
    v = xor_against_kit(_plant(tmp_path, _grow_all, "sg13g2_fill_1"), AS_OURS)
    print(v.line())
    assert not v.unique and v.closest == "sg13g2_fill_1", v.line()
    assert v.fraction == pytest.approx(0.0521, abs=5e-5)
    assert v.margin < 0


def _with_metal1_beside(tmp_path, width_dbu: int, height_dbu: int, name: str):
    """An exact copy of sg13g2_buf_1 with one Metal1 rectangle one site beyond its boundary: the XOR against
    the kit cell is that rectangle alone."""
    def edit(ly, c):
        box = db.Region(c.shapes(_layer(ly, "prBoundary"))).bbox()
        x = box.right + round(TECH.site_um / ly.dbu)
        c.shapes(_layer(ly, "Metal1")).insert(db.Box(x, 1000, x + width_dbu, 1000 + height_dbu))
    return _plant(tmp_path, edit, name=name)


def test_copy_check_limit_is_the_specifications_just_inside_and_just_past(tmp_path):
    """A Metal1 rectangle beside an exact copy, its width one grid step (5 nm) either side of the limit: the
    rectangle is the whole XOR, a fraction a / (drawn + a) of the drawn area. Just under the limit: a copy;
    one grid step wider: not a copy."""
    limit = spec.copy_check()["max_xor_fraction"]
    exact = xor_against_kit(_plant(tmp_path), AS_OURS)
    drawn_dbu2 = round(exact.drawn_um2 / 1e-6)
    h, step = 200, 5
    need = limit * drawn_dbu2 / (1 - limit)  # the rectangle area at which the fraction reaches the limit
    w_in = int(need // h) // step * step
    while w_in * h / (drawn_dbu2 + w_in * h) >= limit:
        w_in -= step
    w_out = w_in + step
    assert (w_out * h) / (drawn_dbu2 + w_out * h) >= limit
    inside = xor_against_kit(_with_metal1_beside(tmp_path, w_in, h, "inside"), AS_OURS)
    past = xor_against_kit(_with_metal1_beside(tmp_path, w_out, h, "past"), AS_OURS)
    print(inside.line())
    print(past.line())
    assert inside.closest_xor_um2 == pytest.approx(w_in * h * 1e-6)
    assert past.closest_xor_um2 == pytest.approx(w_out * h * 1e-6)
    assert not inside.unique and inside.closest == KIT_CELL, inside.line()
    assert past.unique and past.closest == KIT_CELL, past.line()
    assert -1e-3 < inside.margin < 0 <= past.margin < 1e-3


def _cli(capsys, *args) -> tuple[int, list[str], list[str]]:
    from abrail import cli

    rc = cli.main(["check-copy", *map(str, args)])
    out = capsys.readouterr()
    return rc, out.out.splitlines(), out.err.splitlines()


def test_check_copy_command_exit_codes(tmp_path, capsys):
    """`python -m abrail.cli check-copy GDS CELL`: 1 and one line naming the kit cell and orientation on a copy;
    0 and one line with the best match, fraction and margin on a cell that is not one; 2 and one line on bad
    input."""
    rc, out, err = _cli(capsys, _plant(tmp_path, _mirror), AS_OURS)
    assert rc == 1 and err == [] and len(out) == 1, (out, err)
    assert out[0].startswith(f"{AS_OURS}: a copy of {KIT_CELL} (MY): ")

    far = _with_metal1_beside(tmp_path, 8000, 400, "far")  # 3.2 um2 beside 8.0 um2 drawn: 29 % of it
    rc, out, err = _cli(capsys, far, AS_OURS)
    assert rc == 0 and err == [] and len(out) == 1, (out, err)
    assert out[0].startswith(f"{AS_OURS}: not a copy: closest {KIT_CELL} (R0), XOR 3.200000 um2 = ")
    assert "% of" in out[0] and "margin +" in out[0]

    rc, out, err = _cli(capsys, tmp_path / "missing.gds", AS_OURS)
    assert (rc, out, err) == (2, [], [f"abrail: {tmp_path / 'missing.gds'}: no such GDS file (the cell to check)"])
    rc, out, err = _cli(capsys, far, "abrail_nosuch_1")
    assert (rc, out, err) == (2, [], [f"abrail: {far}: no cell named abrail_nosuch_1 (cells: {AS_OURS})"])
    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    rc, out, err = _cli(capsys, text, AS_OURS)
    assert rc == 2 and out == [] and len(err) == 1 and err[0].startswith(f"abrail: {text}: not a layout"), err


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


@pytest.mark.parametrize("level", ["high", "low"])
def test_adlbl_completion_input_cut_hangs_the_handshake_at_either_float_level(adlbl_faults, level):
    rows = [o for k, o in adlbl_faults.items() if k.startswith(f"one completion input (ZF) cut, floating {level}")]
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
