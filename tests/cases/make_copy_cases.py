"""Writes the copy check's own cases (verification/xor.py) from the kit's standard-cell GDS: each is one cell
holding a kit cell as the kit draws it (flattened, every layer), mirrored or rotated, moved inside a new
prBoundary, with specks or drawing of its own added. No GDS is committed: tests/test_05_damage.py calls
write(folder, limit) into its temporary folder and runs each case through the `check-copy` command.

Where each answer comes from: the kit cell sits at a known orientation and translation, so the XOR against it
there is the added drawing alone (merged shapes, none touching the copy's), and no other translation of it does
better (the overlap cannot exceed the kit cell's own area, reached there). That no other kit cell comes closer
is the check's to find; the test holds it to the case's kit cell."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from abrail.technology import kit, rules
from abrail.technology.tech import TECH

DBU_UM = 0.001  # the kit's database unit
GRID = round(rules.grid_um() / DBU_UM)  # dbu: the manufacturing grid step (5)
SITE = round(TECH.site_um / DBU_UM)
ROW = round(TECH.row_height_um / DBU_UM)
XOR_LAYERS = ("Activ", "GatPoly", "Metal1")


@dataclass(frozen=True)
class Case:
    file: str
    cell: str
    what: str
    kit_cell: str  # the kit cell it holds
    orientation: str  # as the copy check names it (R0, MX, MY, R180)
    shift_dbu: tuple[int, int]  # the copy's boundary corner from ours (dbu)
    xor_dbu2: int  # the added drawing: the XOR against the kit cell at that place
    verdict: str  # "copy" (exit 1), "not a copy" (exit 0) or "refused" (exit 2, one line naming the fault)


def orient(name: str, w: int, h: int) -> db.Trans:
    """The kit cell in this orientation with its boundary (0, 0; w, h) kept in place."""
    return {"R0": db.Trans(0, 0), "MY": db.Trans(db.Trans.M90, w, 0), "MX": db.Trans(db.Trans.M0, 0, h),
            "R180": db.Trans(db.Trans.R180, w, h)}[name]


def drawn_dbu2(kit_ly: db.Layout, kit_cell: str) -> int:
    c = kit_ly.cell(kit_cell)
    return sum(db.Region(c.begin_shapes_rec(kit_ly.layer(*TECH.L[n]))).merged().area() for n in XOR_LAYERS)


def write_case(folder: Path, kit_ly: db.Layout, case: Case, boundary: db.Box, added: list[tuple[str, object]]) -> Case:
    """One case: the kit cell in its orientation, moved by case.shift_dbu from the new boundary's corner, with
    the added shapes (layer name, shape)."""
    ly = db.Layout()
    ly.dbu = kit_ly.dbu
    c = ly.create_cell(case.cell)
    c.copy_tree(kit_ly.cell(case.kit_cell))
    c.flatten(True)
    kb = db.Region(c.shapes(ly.layer(*TECH.L["prBoundary"]))).bbox()
    assert kb.p1 == db.Point(0, 0), kb
    t = db.Trans(*case.shift_dbu) * orient(case.orientation, kb.width(), kb.height())
    for li in ly.layer_indexes():
        c.shapes(li).transform(t)
    pr = c.shapes(ly.layer(*TECH.L["prBoundary"]))
    pr.clear()
    pr.insert(boundary)
    for layer, shape in added:
        c.shapes(ly.layer(*TECH.L[layer])).insert(shape)
    ly.write(str(folder / case.file))
    return case


def kit_shapes(kit_ly: db.Layout, kit_cell: str, at: db.Trans) -> list[tuple[str, db.Polygon]]:
    """A kit cell's shapes on Activ, GatPoly and Metal1, moved by at: drawing of our own beside a copy."""
    c = kit_ly.cell(kit_cell)
    return [(n, p) for n in XOR_LAYERS
            for p in db.Region(c.begin_shapes_rec(kit_ly.layer(*TECH.L[n]))).transformed(at).each()]


def _beside_widths(drawn: int, limit: float, h: int) -> tuple[int, int]:
    """Widths (dbu, on the grid) of a Metal1 bar h high beside a copy of `drawn` dbu2, the bar being the whole
    XOR: a / (drawn + a) just under the limit, and one grid step wider, at or past it."""
    w = int(limit * drawn / (1 - limit) // h) // GRID * GRID
    while w * h / (drawn + w * h) >= limit:
        w -= GRID
    while (w + GRID) * h / (drawn + (w + GRID) * h) < limit:
        w += GRID
    return w, w + GRID


def read_kit() -> db.Layout:
    kit_ly = db.Layout()
    kit_ly.read(str(kit.stdcell_gds()))
    assert abs(kit_ly.dbu - DBU_UM) < 1e-12, kit_ly.dbu
    return kit_ly


def write(folder: Path, limit: float) -> list[Case]:
    """Every case, written into folder; limit: the specification's [copy_check] max_xor_fraction."""
    folder.mkdir(parents=True, exist_ok=True)
    kit_ly = read_kit()
    w_buf = kit_ly.cell("sg13g2_buf_1").bbox_per_layer(kit_ly.layer(*TECH.L["prBoundary"])).width()
    w_nand = kit_ly.cell("sg13g2_nand2_1").bbox_per_layer(kit_ly.layer(*TECH.L["prBoundary"])).width()
    w_inv = kit_ly.cell("sg13g2_inv_1").bbox_per_layer(kit_ly.layer(*TECH.L["prBoundary"])).width()
    speck = 25
    out = []

    wide = db.Box(0, 0, w_buf + SITE, ROW)
    out.append(write_case(folder, kit_ly, Case(
        "buf_odd_xy_specks_my.gds", "my_buf_odd", "sg13g2_buf_1 mirrored about its vertical axis, moved 7 grid "
        "steps right and 3 up inside a boundary one site wider, a 5 nm Metal1 speck in the boundary's lower-left "
        "and upper-right corners", "sg13g2_buf_1", "MY", (7 * GRID, 3 * GRID), 2 * speck, "copy"),
        wide, [("Metal1", db.Box(0, 0, 5, 5)), ("Metal1", db.Box(wide.right - 5, ROW - 5, wide.right, ROW))]))

    out.append(write_case(folder, kit_ly, Case(
        "nand2_r180_up.gds", "my_nand2_up", "sg13g2_nand2_1 turned 180 degrees, moved 3 grid steps right and "
        "101 up (0.505 um) inside a boundary two rows tall and one site wider", "sg13g2_nand2_1", "R180",
        (3 * GRID, 101 * GRID), 0, "copy"), db.Box(0, 0, w_nand + SITE, 2 * ROW), []))

    # the edge of the verdict: an inverter mirrored about its horizontal axis, moved 3 sites and 3 grid steps
    # right, with a Metal1 bar of our own beside it, a / (drawn + a) just under the limit and one grid step past
    h = 200
    w_in, w_past = _beside_widths(drawn_dbu2(kit_ly, "sg13g2_inv_1"), limit, h)
    at = (3 * SITE + 3 * GRID, 0)
    x0 = at[0] + w_inv + 2 * SITE
    for tag, w, verdict in (("inside", w_in, "copy"), ("past", w_past, "not a copy")):
        out.append(write_case(folder, kit_ly, Case(
            f"inv_mx_bar_{tag}.gds", f"my_inv_bar_{tag}", f"sg13g2_inv_1 mirrored about its horizontal axis, "
            f"moved {at[0]} dbu right inside a boundary wider by the bar, with a Metal1 bar {w} x {h} dbu two "
            f"sites to its right: XOR / drawn just {tag} the limit", "sg13g2_inv_1", "MX", at, w * h, verdict),
            db.Box(0, 0, x0 + w + SITE - (x0 + w) % SITE, ROW), [("Metal1", db.Box(x0, 1800, x0 + w, 1800 + h))]))

    # a copy with as much drawing again beside it: not a copy by the specification's fraction of our drawn area;
    # the larger of the two kit cells is the closer (the XOR is the other one)
    out.append(write_case(folder, kit_ly, Case(
        "buf_nand2_side_by_side.gds", "my_buf_nand2", "sg13g2_buf_1 in place and sg13g2_nand2_1 two sites to its "
        "right (their Activ, GatPoly and Metal1) in one boundary", "sg13g2_nand2_1", "R0", (w_buf + 2 * SITE, 0),
        drawn_dbu2(kit_ly, "sg13g2_buf_1"), "not a copy"), db.Box(0, 0, w_buf + 2 * SITE + w_nand, ROW),
        kit_shapes(kit_ly, "sg13g2_buf_1", db.Trans(0, 0))))

    out.append(write_case(folder, kit_ly, Case(
        "buf_off_grid_whole.gds", "my_buf_off_grid", "sg13g2_buf_1 moved 1 dbu right and 2 up (off the 5 nm grid, "
        "as a whole) inside a boundary one site wider", "sg13g2_buf_1", "R0", (1, 2), 0, "copy"),
        db.Box(0, 0, w_buf + SITE, ROW), []))

    out.append(write_case(folder, kit_ly, Case(
        "buf_off_grid_speck.gds", "my_buf_off_speck", "sg13g2_buf_1 in place with a 6 nm Metal1 speck, its "
        "upper-right corner off the grid the rest lies on", "sg13g2_buf_1", "R0", (0, 0), 36, "refused"),
        db.Box(0, 0, w_buf + SITE, ROW), [("Metal1", db.Box(w_buf + 200, 1800, w_buf + 206, 1806))]))

    triangle = db.Polygon([db.Point(w_buf + 100, 1800), db.Point(w_buf + 300, 1800), db.Point(w_buf + 100, 2000)])
    out.append(write_case(folder, kit_ly, Case(
        "buf_diagonal.gds", "my_buf_diagonal", "sg13g2_buf_1 in place with a Metal1 triangle (a 45-degree edge) "
        "beside it", "sg13g2_buf_1", "R0", (0, 0), 20000, "refused"),
        db.Box(0, 0, w_buf + SITE, ROW), [("Metal1", triangle)]))
    return out


if __name__ == "__main__":
    import sys

    from abrail.technology import spec

    for c in write(Path(sys.argv[1]), spec.copy_check()["max_xor_fraction"]):
        print(c.file, c.cell, c.verdict)
