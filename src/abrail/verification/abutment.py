"""The abutment array: our cells mixed with kit cells in three rows (normal, mirrored about x sharing the
VDD rail, normal sharing the VSS rail), each row with our cells flipped about y too. Built at run time into
the build folder from our GDS files and the kit's GDS; DRC runs on its top cell."""

from __future__ import annotations

from pathlib import Path

import klayout.db as db

from abrail.technology import kit
from abrail.technology.tech import TECH

KIT_NEIGHBOURS = ("sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nand2_1", "sg13g2_fill_1")


def _width_dbu(ly: db.Layout, cell: db.Cell) -> int:
    li = ly.find_layer(*TECH.L["prBoundary"])
    return db.Region(cell.begin_shapes_rec(li)).bbox().width()


def build_array(our_gds: dict[str, Path], out: Path, top: str = "abrail_abut_array") -> Path:
    ly = db.Layout()
    ly.dbu = 0.001
    for name, path in sorted(our_gds.items()):
        src = db.Layout()
        src.read(str(path))
        ly.create_cell(name).copy_tree(src.cell(name))
    kit_ly = db.Layout()
    kit_ly.read(str(kit.stdcell_gds()))
    for name in KIT_NEIGHBOURS:
        ly.create_cell(name).copy_tree(kit_ly.cell(name))
    topc = ly.create_cell(top)
    ours = sorted(our_gds)
    # each row: kit, ours, ours flipped, kit, every pair of our cells side by side both ways
    seq: list[tuple[str, bool]] = []
    for i, a in enumerate(ours):
        seq += [(KIT_NEIGHBOURS[i % 3], False), (a, False), (a, True), (KIT_NEIGHBOURS[(i + 1) % 3], False)]
        for b in ours:
            seq += [(a, False), (b, False), (b, True)]
    seq += [("sg13g2_fill_1", False)]
    h = round(TECH.row_height_um / ly.dbu)
    for row in range(3):
        mirrored = row == 1
        x = 0
        for name, flip in seq:
            c = ly.cell(name)
            w = _width_dbu(ly, c)
            # flip: mirror about y (shift by the width); mirrored row: mirror about x at the row top
            base_y = (row + 1) * h if mirrored else row * h
            orient = {(False, False): db.Trans.R0, (False, True): db.Trans.M90,
                      (True, False): db.Trans.M0, (True, True): db.Trans.R180}[(mirrored, flip)]
            t = db.Trans(orient, x + (w if flip else 0), base_y)
            topc.insert(db.CellInstArray(c.cell_index(), t))
            x += w
    out.parent.mkdir(parents=True, exist_ok=True)
    opts = db.SaveLayoutOptions()
    opts.gds2_write_timestamps = False
    ly.write(str(out), opts)
    return out
