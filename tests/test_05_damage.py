"""Level 5: every check is shown able to fail on a damaged copy."""

import importlib.util
import re
import subprocess
import sys

import klayout.db as db
import numpy as np
import pytest

from abrail.errors import KitError
from abrail.netlists.circuit import CELL_DIR
from abrail.technology import kit, spec
from abrail.technology.tech import TECH
from abrail.verification import damage
from abrail.verification.kitrun import run_cell_lvs, run_drc, run_lvs
from abrail.verification.speccheck import check_gds
from abrail.verification.xor import ORIENTATIONS, xor_against_kit
from conftest import CASES, CELLS, case_table, shared_case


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
    return _fake_kit(tmp_path, name, [(AS_OURS, edit)], kit_cell)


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
    drawn layers' bounding box lines up with the kit cell's at neither side."""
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


# --- the copy check wherever a copy sits: shared cases, the project's own cases, and the search's minimum --------

_LINE = re.compile(r"^(?P<cell>\S+): (?:a copy of|not a copy: closest) (?P<kit>\S+) \((?P<orient>R0|MX|MY|R180)"
                   r"(?:, shifted (?P<dx>-?[\d.]+)/(?P<dy>-?[\d.]+) um)?\)[:,] XOR (?P<xor>[\d.]+) um2 = ")


def _parse(line: str) -> dict:
    m = _LINE.match(line)
    assert m, f"not a copy-check line: {line}"
    d = m.groupdict()
    return {"cell": d["cell"], "kit": d["kit"], "orientation": d["orient"], "xor_um2": float(d["xor"]),
            "shift_um": (float(d["dx"] or 0), float(d["dy"] or 0))}


def test_copy_check_calls_every_shared_moved_copy_a_copy():
    """Every case of the shared folder of moved and mirrored kit cells, read from its README's table (a new row
    runs too; a GDS without a row fails), through the project's own entry `python -m abrail.cli check-copy`:
    exit 1 and one line calling it a copy of the kit cell its row names."""
    folder = shared_case("c-copy-shifted")
    rows = [[r["file"], r["top cell"], r["what it is"], r["expected"]] for r in case_table("c-copy-shifted")]
    assert sorted(r[0] for r in rows) == sorted(p.name for p in folder.glob("*.gds"))
    wrong = []
    for file, cell, what, expected in rows:
        named = re.findall(r"\bsg13g2_\w+", what)
        assert expected.startswith("copy (exit 1)") and named, (file, what, expected)
        try:
            run = subprocess.run([sys.executable, "-m", "abrail.cli", "check-copy", str(folder / file), cell],
                                 capture_output=True, text=True, timeout=300)
        except subprocess.TimeoutExpired:
            wrong.append(f"{file}: no verdict within 300 s")
            continue
        out = run.stdout.splitlines()
        print(file, run.returncode, *out, *run.stderr.splitlines())
        if not (run.returncode == 1 and len(out) == 1 and run.stderr == ""
                and out[0].startswith(f"{cell}: a copy of {named[0]} (")):
            wrong.append(f"{file}: exit {run.returncode}: {run.stdout.strip()} {run.stderr.strip()}")
    assert not wrong, "\n".join(wrong)


def _own_cases():
    path = CASES / "make_copy_cases.py"
    loaded = importlib.util.spec_from_file_location("make_copy_cases", path)
    module = importlib.util.module_from_spec(loaded)
    sys.modules[loaded.name] = module  # its dataclass looks its module up
    loaded.loader.exec_module(module)
    return module


def test_copy_check_on_the_projects_own_moved_copies(tmp_path, capsys):
    """The project's own cases (tests/cases/make_copy_cases.py, written from the kit's GDS here): a kit cell
    mirrored or turned, moved an odd number of grid steps in x and in y or a row up, with specks at the far
    corners, off the grid as a whole, beside drawing of its own just inside and just past the specification's
    fraction, or beside another kit cell. Each is named with its kit cell, orientation and place and the XOR of
    the added drawing alone; a copy exits 1, one past the limit 0; a shape off the grid or not Manhattan is
    refused with one line (exit 2)."""
    limit = spec.copy_check()["max_xor_fraction"]
    cases = _own_cases().write(tmp_path, limit)
    assert {c.verdict for c in cases} == {"copy", "not a copy", "refused"}
    assert {c.orientation for c in cases if c.verdict == "copy"} == set(ORIENTATIONS)
    seen = []
    for c in cases:
        rc, out, err = _cli(capsys, tmp_path / c.file, c.cell)
        seen.append(f"{c.file} exit {rc}: {' '.join(out + err)}")
        if c.verdict == "refused":
            assert rc == 2 and out == [] and len(err) == 1, (c.file, out, err)
            assert err[0].startswith(f"abrail: {tmp_path / c.file}: {c.cell} has a Metal1 ") and (
                "not Manhattan" in err[0] or "off the 5 nm grid" in err[0]), err
            continue
        assert rc == {"copy": 1, "not a copy": 0}[c.verdict] and err == [] and len(out) == 1, (c.file, out, err)
        got = _parse(out[0])
        assert (got["cell"], got["kit"], got["orientation"]) == (c.cell, c.kit_cell, c.orientation), out[0]
        assert got["shift_um"] == pytest.approx((c.shift_dbu[0] * 1e-3, c.shift_dbu[1] * 1e-3), abs=1e-9), out[0]
        assert got["xor_um2"] == pytest.approx(c.xor_dbu2 * 1e-6, abs=1e-9), out[0]
    print("\n".join(seen))
    past = next(c for c in cases if c.file == "inv_mx_bar_past.gds")
    inside = next(c for c in cases if c.file == "inv_mx_bar_inside.gds")
    assert past.xor_dbu2 - inside.xor_dbu2 == 5 * 200  # one grid step of the 0.2 um bar apart


# kit cell, orientation, move of the copy from the boundary's corner (sites + grid steps, grid steps),
# boundary (whole sites past the copy's right edge, rows tall)
MOVES = [("sg13g2_a21oi_1", "R0", ((1, 1), -7), (1, 1)), ("sg13g2_a21oi_1", "MX", ((3, 1), 379), (2, 2)),
         ("sg13g2_mux2_1", "MY", ((20, 9), 757), (20, 3)), ("sg13g2_dfrbp_1", "R180", ((1, 3), 3), (25, 1)),
         ("sg13g2_sdfrbp_2", "R0", ((17, 1), -1), (2, 1)), ("sg13g2_tielo", "MY", ((1, 23), 7), (1, 1))]


@pytest.mark.parametrize("kit_cell,orientation,move,boundary", MOVES)
def test_copy_check_finds_an_exact_copy_wherever_it_is_moved(kit_cell, orientation, move, boundary, tmp_path):
    """A kit cell as the kit draws it (the smallest to the widest, sg13g2_sdfrbp_2), in one orientation, moved by
    odd grid steps (down, up more than a row, 20 sites into a boundary 51 sites wide), with a 5 nm Metal1 speck
    in the boundary's lower-left and upper-right corners, clear of the copy, so that the drawn bounding box
    matches the kit cell's nowhere: found at its orientation and place, the XOR the two specks alone."""
    m = _own_cases()
    kit_ly = m.read_kit()
    width = kit_ly.cell(kit_cell).bbox_per_layer(kit_ly.layer(*TECH.L["prBoundary"])).width()
    move = (move[0][0] * m.SITE + move[0][1] * m.GRID, move[1] * m.GRID)
    box = db.Box(0, 0, (-(-(move[0] + width) // m.SITE) + boundary[0]) * m.SITE, boundary[1] * m.ROW)
    specks = [("Metal1", db.Box(0, 0, 5, 5)), ("Metal1", db.Box(box.right - 5, box.top - 5, box.right, box.top))]
    c = m.write_case(tmp_path, kit_ly, m.Case("moved.gds", "my_moved", "", kit_cell, orientation, move, 50,
                                                    "copy"), box, specks)
    v = xor_against_kit(tmp_path / c.file, c.cell)
    print(v.line())
    assert (v.closest, v.orientation) == (kit_cell, orientation) and not v.unique, v.line()
    assert v.shift_um == pytest.approx((move[0] * 1e-3, move[1] * 1e-3), abs=1e-9), v.line()
    assert v.closest_xor_um2 == pytest.approx(50e-6, abs=1e-12), v.line()


def _fake_kit(tmp_path, name: str, cells: list[tuple[str, object]], kit_cell: str = KIT_CELL):
    """A GDS of its own: each (name, edit) a flat copy of one kit cell (sg13g2_buf_1 unless named), edited in
    place (dbu), written in this order to the test's folder."""
    kit_ly = db.Layout()
    kit_ly.read(str(kit.stdcell_gds()))
    ly = db.Layout()
    ly.dbu = kit_ly.dbu
    for cell_name, edit in cells:
        c = ly.create_cell(cell_name)
        c.copy_tree(kit_ly.cell(kit_cell))
        c.flatten(True)
        if edit:
            edit(ly, c)
    out = tmp_path / f"{name}.gds"
    ly.write(str(out))
    return out


def _gatpoly_moved(ly, c):
    """Every GatPoly shape 10 grid steps right: the same areas on every layer, so the same area bound."""
    c.shapes(_layer(ly, "GatPoly")).transform(db.Trans(50, 0))


def _moved_with_specks(ly, c):
    """Moved 7 grid steps right and 3 up in a boundary one site wider, a speck at the boundary's far corners."""
    pr = c.shapes(_layer(ly, "prBoundary"))
    box = db.Region(pr).bbox()
    for li in ly.layer_indexes():
        if li != _layer(ly, "prBoundary"):
            c.shapes(li).transform(db.Trans(35, 15))
    pr.clear()
    wide = db.Box(box.left, box.bottom, box.right + round(TECH.site_um / ly.dbu), box.top)
    pr.insert(wide)
    c.shapes(_layer(ly, "Metal1")).insert(db.Box(wide.left, wide.bottom, wide.left + 5, wide.bottom + 5))
    c.shapes(_layer(ly, "Metal1")).insert(db.Box(wide.right - 5, wide.top - 5, wide.right, wide.top))


@pytest.mark.parametrize("exact_first", [True, False])
def test_copy_check_takes_the_least_xor_of_two_kit_cells_in_either_order(exact_first, tmp_path):
    """Min is not max, over kit cells: a kit of two cells with equal areas on every layer (the same bound), one
    sg13g2_buf_1 as drawn and one with its GatPoly moved; our cell is the first, moved with two specks. Named the
    exact one with the specks' XOR, whichever name sorts first and whichever is written first."""
    exact, other = ("sg13g2_p", "sg13g2_q") if exact_first else ("sg13g2_q", "sg13g2_p")
    cells = [(exact, None), (other, _gatpoly_moved)]
    fake = _fake_kit(tmp_path, "kit", cells if exact_first else cells[::-1])
    v = xor_against_kit(_plant(tmp_path, _moved_with_specks), AS_OURS, kit_gds=fake)
    print(v.line())
    assert (v.closest, v.orientation, v.shift_um) == (exact, "R0", (0.035, 0.015)), v.line()
    assert v.closest_xor_um2 == pytest.approx(50e-6, abs=1e-12) and v.compared == 2


def _two_copies(exact_left: bool):
    """sg13g2_buf_1 twice, three sites apart, one as drawn and one without its first GatPoly shape: the XOR
    against the kit cell is the other copy's area at the exact one, that plus twice the shape at the other."""
    def edit(ly, c):
        box = db.Region(c.shapes(_layer(ly, "prBoundary"))).bbox()
        step = box.width() + 3 * round(TECH.site_um / ly.dbu)
        flat = {li: db.Region(c.shapes(li)) for li in ly.layer_indexes() if li != _layer(ly, "prBoundary")}
        gat = _layer(ly, "GatPoly")
        cut = flat[gat] - db.Region(next(iter(c.shapes(gat).each())).polygon)
        for li, r in flat.items():
            c.shapes(li).insert(r.moved(step, 0))
        c.shapes(gat).clear()
        c.shapes(gat).insert(flat[gat] if exact_left else cut)
        c.shapes(gat).insert((cut if exact_left else flat[gat]).moved(step, 0))
        pr = c.shapes(_layer(ly, "prBoundary"))
        pr.clear()
        pr.insert(db.Box(box.left, box.bottom, box.right + step, box.top))
    return edit


@pytest.mark.parametrize("exact_left", [True, False])
def test_copy_check_takes_the_least_xor_of_two_places_in_either_order(exact_left, tmp_path):
    """Min is not max, over translations: two copies of sg13g2_buf_1 in one cell, one missing a GatPoly shape;
    the exact one is named (at the left, or three sites past the other), its XOR the other copy's area."""
    gds = _plant(tmp_path, _two_copies(exact_left))
    v = xor_against_kit(gds, AS_OURS)
    print(v.line())
    ly = db.Layout()
    ly.read(str(kit.stdcell_gds()))
    step = ly.cell(KIT_CELL).bbox_per_layer(_layer(ly, "prBoundary")).width() * ly.dbu + 3 * TECH.site_um
    assert (v.closest, v.orientation) == (KIT_CELL, "R0"), v.line()
    assert v.shift_um == ((0.0, 0.0) if exact_left else (pytest.approx(step), 0.0)), v.line()
    buf = sum(db.Region(ly.cell(KIT_CELL).begin_shapes_rec(ly.layer(*TECH.L[n]))).merged().area()
              for n in ("Activ", "GatPoly", "Metal1")) * 1e-6
    assert v.closest_xor_um2 < buf and v.drawn_um2 - v.closest_xor_um2 == pytest.approx(buf, abs=1e-9), v.line()


def test_copy_check_ties_go_to_the_first_kit_cell_and_the_nearest_place(tmp_path):
    """Ties: a kit of two identical cells names the first by name whichever is written first; our cell holding
    the kit cell twice names the copy at our boundary's corner, not the one three sites on."""
    for order in ([("sg13g2_p", None), ("sg13g2_q", None)], [("sg13g2_q", None), ("sg13g2_p", None)]):
        v = xor_against_kit(_plant(tmp_path, _moved_with_specks), AS_OURS, kit_gds=_fake_kit(tmp_path, "tie", order))
        assert (v.closest, v.orientation, v.shift_um) == ("sg13g2_p", "R0", (0.035, 0.015)), v.line()

    def twice(ly, c):
        box = db.Region(c.shapes(_layer(ly, "prBoundary"))).bbox()
        step = box.width() + 3 * round(TECH.site_um / ly.dbu)
        for li in ly.layer_indexes():
            if li != _layer(ly, "prBoundary"):
                c.shapes(li).insert(db.Region(c.shapes(li)).moved(step, 0))
        pr = c.shapes(_layer(ly, "prBoundary"))
        pr.clear()
        pr.insert(db.Box(box.left, box.bottom, box.right + step, box.top))
    v = xor_against_kit(_plant(tmp_path, twice, name="twice"), AS_OURS)
    print(v.line())
    assert (v.closest, v.orientation, v.shift_um) == (KIT_CELL, "R0", (0.0, 0.0)), v.line()
    assert v.closest_xor_um2 == pytest.approx(v.drawn_um2 / 2, abs=1e-9)


def test_copy_check_refuses_what_it_cannot_compare(tmp_path, capsys):
    """One line, exit 2, for a cell spanning more grid squares than the check compares (two specks 1.5 mm
    apart); a kit whose cell has a shape that is not Manhattan is a kit error, not a verdict."""
    def far(ly, c):
        c.shapes(_layer(ly, "Metal1")).insert(db.Box(1_500_000, 0, 1_500_005, 5))
    gds = _plant(tmp_path, far, name="far")
    rc, out, err = _cli(capsys, gds, AS_OURS)
    assert rc == 2 and out == [] and len(err) == 1, (out, err)
    assert err[0].startswith(f"abrail: {gds}: {AS_OURS} spans 1500.01 x 4.22 um on Activ, GatPoly, Metal1: more than "
                             "the copy check compares"), err

    def diagonal(ly, c):
        c.shapes(_layer(ly, "Metal1")).insert(db.Polygon([db.Point(0, 1800), db.Point(200, 1800),
                                                          db.Point(0, 2000)]))
    with pytest.raises(KitError, match="sg13g2_q has a Metal1 shape that is not Manhattan"):
        xor_against_kit(_plant(tmp_path), AS_OURS,
                        kit_gds=_fake_kit(tmp_path, "bent", [("sg13g2_p", None), ("sg13g2_q", diagonal)]))


def _bitmaps(regions, box):
    """Each layer on the 5 nm grid over box, filled rectangle by rectangle (convex pieces)."""
    out = []
    for r in regions:
        a = np.zeros((box.height() // 5, box.width() // 5))
        for p in r.each():
            for q in p.decompose_convex():
                b = q.bbox()
                assert q.area() == b.area()
                a[(b.bottom - box.bottom) // 5:(b.top - box.bottom) // 5,
                  (b.left - box.left) // 5:(b.right - box.left) // 5] = 1
        assert a.sum() * 25 == r.area()
        out.append(a)
    return out


def _fast_length(n: int) -> int:
    """The least length >= n with no prime factor above 5 (quick for numpy's FFT)."""
    while True:
        m = n
        for p in (2, 3, 5):
            while m % p == 0:
                m //= p
        if m == 1:
            return n
        n += 1


def _least_xor_by_correlation(gds, cell) -> tuple[float, str]:
    """An independent figure: the least XOR (um2) against every kit cell and orientation over every grid
    translation, by FFT correlation of bitmaps (numpy). Kit cells whose area difference alone exceeds the least
    found so far are left out (XOR >= |A| - |B| on each layer)."""
    layers = ("Activ", "GatPoly", "Metal1")
    ly = db.Layout()
    ly.read(str(gds))
    ours = [db.Region(ly.cell(cell).begin_shapes_rec(ly.layer(*TECH.L[n]))).merged() for n in layers]
    kl = db.Layout()
    kl.read(str(kit.stdcell_gds()))
    kits = []
    for c in kl.each_cell():
        if c.name.startswith("sg13g2_"):
            theirs = [db.Region(c.begin_shapes_rec(kl.layer(*TECH.L[n]))).merged() for n in layers]
            kits.append((sum(abs(a.area() - b.area()) for a, b in zip(ours, theirs)), c.name, theirs))
    box_a = db.Box()
    for r in ours:
        box_a += r.bbox()
    bits_a = _bitmaps(ours, box_a)
    spectra_a: dict[tuple[int, int], list] = {}
    best, name = float("inf"), ""
    for bound, kname, theirs in sorted(kits, key=lambda k: k[:2]):
        if bound * 1e-6 > best:
            break
        for t in (db.Trans(0, False, 0, 0), db.Trans(0, True, 0, 0), db.Trans(2, True, 0, 0), db.Trans(2, False, 0, 0)):
            moved = [r.transformed(t) for r in theirs]
            box_b = db.Box()
            for r in moved:
                box_b += r.bbox()
            bits_b = _bitmaps(moved, box_b)
            shape = (_fast_length(bits_a[0].shape[0] + bits_b[0].shape[0]),
                     _fast_length(bits_a[0].shape[1] + bits_b[0].shape[1]))
            if shape not in spectra_a:
                spectra_a[shape] = [np.fft.rfft2(a, shape) for a in bits_a]
            corr = np.fft.irfft2(sum(fa * np.conj(np.fft.rfft2(b, shape)) for fa, b in zip(spectra_a[shape], bits_b)),
                                 shape)
            overlap = int(np.rint(corr.max()))
            xor = (sum(a.sum() for a in bits_a) + sum(b.sum() for b in bits_b) - 2 * overlap) * 25e-6
            if xor < best - 1e-9:
                best, name = xor, kname
    return best, name


@pytest.mark.parametrize("cell", ["abrail_inv_1", "abrail_buf_1", "my_inv_bar_past"])
def test_copy_check_minimum_agrees_with_a_correlation_of_bitmaps(cell, request, tmp_path):
    """The search's least XOR for our two smallest cells, and for a kit cell beside a bar of our own just past
    the limit, equals an FFT correlation of the layers' bitmaps over every translation (numpy, filled from its
    own cut of the shapes): the least is not missed, nor min taken for max."""
    if cell.startswith("my_"):
        case = next(c for c in _own_cases().write(tmp_path, spec.copy_check()["max_xor_fraction"]) if c.cell == cell)
        gds = tmp_path / case.file
    else:
        request.getfixturevalue("built")
        gds = request.getfixturevalue("build_dir") / "cells" / f"{cell}.gds"
    v = xor_against_kit(gds, cell)
    ref, ref_name = _least_xor_by_correlation(gds, cell)
    print(v.line(), f"correlation: {ref:.6f} um2 ({ref_name})")
    assert v.closest_xor_um2 == pytest.approx(ref, abs=1e-9) and v.closest == ref_name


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


def test_garbled_inputs_of_the_shared_case_never_read_as_a_pass(built, build_dir):
    """Every file of the shared case c-garbled-inputs through the gate its README names: the DRC report
    without its items is an error (never 0 errors), NaN figures leave their rows standing, the LEF without
    its obstructions gives a problem for each cell with metal of no pin net. One line per file that reads as
    a pass."""
    import json
    import re

    from abrail.errors import ToolError
    from abrail.report import not_met
    from abrail.verification.kitrun import count_reports
    from abrail.views import lef
    from conftest import shared_case

    case = shared_case("c-garbled-inputs")
    rows = case_table("c-garbled-inputs")
    assert sorted(r["file"] for r in rows) == sorted(p.name for p in case.iterdir() if p.name != "README.md")
    gds = {c: build_dir / "cells" / f"{c}.gds" for c in CELLS}
    passed = []
    for file, gate in ((r["file"], r["gate it feeds"]) for r in rows):
        path = case / file
        if "DRC" in gate:
            try:
                passed.append(f"{file}: read as {count_reports([path])}")
            except ToolError:
                pass
        elif "not-met" in gate:
            figures = json.loads(path.read_text())
            rows_of = [r for r in not_met.rows() if r.get("probe") == "figure" and r["figure"] in figures]
            assert len(rows_of) == len(figures), f"{file}: figures {sorted(figures)} feed no row"
            passed += [f"{file}: {r['id']} met" for r in rows_of
                       if not_met.evaluate(r, not_met.Evidence({}, figures)).met]
        elif "LEF" in gate:
            problems = lef.check_lef_against_gds(path, gds)
            with_obs = [c for c in CELLS if "  OBS\n" in lef.LEF_PATH.read_text().split(f"MACRO {c}\n")[1]
                        .split(f"END {c}\n")[0]]
            passed += [f"{file}: {c} has no problem" for c in with_obs
                       if not any(p.startswith(f"{c}: ") and "no OBS" in p for p in problems)]
        else:
            passed.append(f"{file}: no gate of the project is known for {gate!r}")
    assert not passed, passed


_STUB = """#!/usr/bin/env bash
# stands in for the kit's Python in one test: leaves the report {report} in the run folder, says {said}
# and ends as {ending}
for a in "$@"; do case "$a" in --run_dir=*) d="${{a#--run_dir=}}";; esac; done
cp {report} "$d/"
echo "{said}" >&2
{ending}
"""


def _stub_runner(path, report, said, ending):
    path.write_text(_STUB.format(report=report, said=said, ending=ending))
    path.chmod(0o755)
    return path


def test_kit_runner_that_does_not_finish_is_an_error_naming_its_cause(built, build_dir, tmp_path, monkeypatch):
    """A kit runner that ends with an error, or is killed, is never a clean DRC or a matching LVS, even when
    it left a report that reads clean or matched; the error names the runner's exit or signal and its own
    error line. A garbled GDS gives an error too."""
    from abrail.errors import ToolError

    cell = "abrail_inv_1"
    gds = build_dir / "cells" / f"{cell}.gds"
    garbled = tmp_path / "garbled.gds"
    whole = gds.read_bytes()
    garbled.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(ToolError, match=r"run_drc\.py .*exit 1"):
        run_drc(garbled, cell, tmp_path / "drc_garbled")

    clean = run_drc(gds, cell, tmp_path / "drc_clean")
    assert clean.clean and clean.report is not None
    matched = run_lvs(gds, CELL_DIR / f"{cell}.cdl", cell, tmp_path / "lvs_match")
    assert matched.match and matched.lvsdb is not None

    endings = {"exit 1": "exit 1", "killed by signal 11": "kill -SEGV $$"}
    runs = {"drc": (clean.report, lambda: run_drc(gds, cell, tmp_path / "drc_stub")),
            "lvs": (matched.lvsdb, lambda: run_lvs(gds, CELL_DIR / f"{cell}.cdl", cell, tmp_path / "lvs_stub"))}
    for n, (status, ending) in enumerate(endings.items()):
        said = f"RuntimeError: planted runner failure ({status})"
        for which, (report, run) in runs.items():
            stub = _stub_runner(tmp_path / f"{which}_stub_{n}.sh", report, said, ending)
            monkeypatch.setattr(kit, "kit_python", lambda stub=stub: str(stub))
            with pytest.raises(ToolError, match=re.escape(status) + r".*" + re.escape(said)):
                run()
    # the same stub ending well gives the report's own verdict: the errors above came from the endings
    stub = _stub_runner(tmp_path / "drc_stub_ok.sh", clean.report, "finished", "exit 0")
    monkeypatch.setattr(kit, "kit_python", lambda: str(stub))
    assert run_drc(gds, cell, tmp_path / "drc_stub").clean
