"""Is a drawn cell a copy of a kit cell? KLayout XOR of Activ, GatPoly and Metal1 against every cell of the
kit's standard-cell GDS, in each of the four orientations a copy could be drawn in, aligned on the cell
boundary. A cell is a copy when all three layers XOR to nothing against one kit cell."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from abrail.technology import kit
from abrail.technology.tech import TECH

XOR_LAYERS = ("Activ", "GatPoly", "Metal1")
ORIENTATIONS = {"R0": (0, False), "MX": (0, True), "MY": (2, True), "R180": (2, False)}  # (quarter turns, mirror)


@dataclass
class XorVerdict:
    cell: str
    equal_to: list[str]  # kit cells equal on all three layers (a copy), with the orientation
    closest: str  # the kit cell with the smallest XOR area
    closest_xor_um2: float
    compared: int

    @property
    def unique(self) -> bool:
        return not self.equal_to


def _regions(ly: db.Layout, cell: db.Cell) -> dict[str, db.Region]:
    out = {}
    for name in XOR_LAYERS:
        li = ly.find_layer(*TECH.L[name])
        r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        out[name] = r.merged()
    return out


def _boundary(ly: db.Layout, cell: db.Cell) -> db.Box:
    li = ly.find_layer(*TECH.L["prBoundary"])
    if li is not None:
        b = db.Region(cell.begin_shapes_rec(li)).bbox()
        if not b.empty():
            return b
    return cell.bbox()


def _normalised(ly: db.Layout, cell: db.Cell, orient: tuple[int, bool]) -> dict[str, db.Region]:
    box = _boundary(ly, cell)
    t = db.Trans(orient[0], orient[1], 0, 0)
    moved = box.transformed(t)
    shift = db.Trans(-moved.left, -moved.bottom)
    return {k: r.transformed(shift * t) for k, r in _regions(ly, cell).items()}


def xor_against_kit(gds: Path, cell_name: str, kit_gds: Path | None = None) -> XorVerdict:
    ours_ly = db.Layout()
    ours_ly.read(str(gds))
    ours = _normalised(ours_ly, ours_ly.cell(cell_name), ORIENTATIONS["R0"])
    kit_ly = db.Layout()
    kit_ly.read(str(kit_gds or kit.stdcell_gds()))
    if abs(kit_ly.dbu - ours_ly.dbu) > 1e-12:
        raise ValueError("database units differ between our GDS and the kit's")
    equal, best, best_area, n = [], "", float("inf"), 0
    for kc in kit_ly.each_cell():
        if not kc.name.startswith("sg13g2_"):
            continue
        n += 1
        for oname, o in ORIENTATIONS.items():
            theirs = _normalised(kit_ly, kc, o)
            area = sum((ours[k] ^ theirs[k]).area() for k in XOR_LAYERS) * ours_ly.dbu ** 2
            if area == 0:
                equal.append(f"{kc.name} ({oname})")
            if area < best_area:
                best, best_area = f"{kc.name} ({oname})", area
    return XorVerdict(cell_name, equal, best, round(best_area, 4), n)
