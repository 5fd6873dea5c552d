"""Is a drawn cell a copy of a kit cell? KLayout XOR of Activ, GatPoly and Metal1 against every cell of the
kit's standard-cell GDS, in each of the four orientations a copy could be drawn in (R0, MX, MY, R180), at
every alignment that could hide a copy: the cell boundaries' lower-left corners aligned, then shifted by
whole sites until the two boundaries no longer overlap; and the drawn layers' bounding boxes aligned.

A cell is a copy when, against one kit cell at one orientation and alignment, the XOR area summed over the
three layers is under a fraction of the cell's own drawn area on those layers: the specification's
[copy_check] max_xor_fraction (slice_spec.toml, with its reason). An exact XOR of zero would let a copy with
one 5 nm speck, or one shape grown a grid step, pass as our own."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from abrail.errors import AbrailError, KitError
from abrail.technology import kit, spec
from abrail.technology.tech import TECH

XOR_LAYERS = ("Activ", "GatPoly", "Metal1")
ORIENTATIONS = {"R0": (0, False), "MX": (0, True), "MY": (2, True), "R180": (2, False)}  # (quarter turns, mirror)


@dataclass
class XorVerdict:
    cell: str
    closest: str  # the kit cell with the smallest XOR
    orientation: str  # its orientation at that XOR
    shift_um: tuple[float, float]  # its offset from our boundary's lower-left corner at that XOR
    closest_xor_um2: float
    drawn_um2: float  # our cell's area on Activ, GatPoly and Metal1 (each layer merged)
    max_fraction: float  # the specification's [copy_check] max_xor_fraction
    compared: int  # kit cells compared (by XOR, or by their area difference alone when that already exceeds)

    @property
    def fraction(self) -> float:
        return self.closest_xor_um2 / self.drawn_um2

    @property
    def margin(self) -> float:
        """How far the XOR fraction lies above the limit (negative: under it, a copy)."""
        return self.fraction - self.max_fraction

    @property
    def unique(self) -> bool:
        return self.fraction >= self.max_fraction

    @property
    def equal_to(self) -> list[str]:
        """The kit cell (with its orientation) this cell is a copy of; empty when unique."""
        return [] if self.unique else [f"{self.closest} ({self.orientation})"]

    def match(self) -> str:
        dx, dy = self.shift_um
        shift = "" if dx == dy == 0 else f", shifted {dx:g}/{dy:g} um"
        return f"{self.closest} ({self.orientation}{shift})"

    def line(self) -> str:
        """One line: the verdict, the best-matching kit cell and orientation, the XOR fraction and the margin."""
        frac = (f"XOR {self.closest_xor_um2:.6f} um2 = {100 * self.fraction:.4f} % of {self.drawn_um2:.3f} um2 "
                f"drawn (Activ, GatPoly, Metal1)")
        limit = f"the limit {100 * self.max_fraction:g} % ({spec.SPEC_PATH.name} [copy_check])"
        if self.unique:
            return (f"{self.cell}: not a copy: closest {self.match()}, {frac}; margin {100 * self.margin:+.4f} "
                    f"points to {limit}")
        return (f"{self.cell}: a copy of {self.match()}: {frac}; margin {100 * self.margin:+.4f} points to {limit}")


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


def _normalised(ly: db.Layout, cell: db.Cell, orient: tuple[int, bool]) -> tuple[dict[str, db.Region], db.Box]:
    """The cell's three layers in this orientation with its boundary's lower-left corner at the origin, and
    that boundary."""
    box = _boundary(ly, cell)
    t = db.Trans(orient[0], orient[1], 0, 0)
    moved = box.transformed(t)
    shift = db.Trans(-moved.left, -moved.bottom)
    return {k: r.transformed(shift * t) for k, r in _regions(ly, cell).items()}, moved.transformed(shift)


def _drawn_bbox(regions: dict[str, db.Region]) -> db.Box:
    box = db.Box()
    for r in regions.values():
        box += r.bbox()
    return box


def _offsets_dbu(ours: dict[str, db.Region], ours_box: db.Box, theirs: dict[str, db.Region], theirs_box: db.Box,
                 site_dbu: int) -> list[tuple[int, int]]:
    """Where to put the kit cell (dbu, from its normalised place): whole-site shifts from boundary to boundary
    while the boundaries overlap in x, and the drawn layers' bounding boxes aligned lower-left and
    lower-right."""
    theirs_sites, ours_sites = -(-theirs_box.width() // site_dbu), -(-ours_box.width() // site_dbu)  # rounded up
    out = [(k * site_dbu, 0) for k in range(1 - theirs_sites, ours_sites)]
    a, b = _drawn_bbox(ours), _drawn_bbox(theirs)
    if not a.empty() and not b.empty():
        out += [(a.left - b.left, a.bottom - b.bottom), (a.right - b.right, a.bottom - b.bottom)]
    return list(dict.fromkeys(out))


def _read(gds: Path, what: str) -> db.Layout:
    if not Path(gds).is_file():
        raise AbrailError(f"{gds}: no such GDS file ({what})")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise AbrailError(f"{gds}: not a layout KLayout can read ({str(e).splitlines()[0]})") from None
    return ly


def xor_against_kit(gds: Path, cell_name: str, kit_gds: Path | None = None) -> XorVerdict:
    limit = spec.copy_check()["max_xor_fraction"]
    ours_ly = _read(gds, "the cell to check")
    if not ours_ly.has_cell(cell_name):
        names = ", ".join(sorted(c.name for c in ours_ly.each_cell())) or "none"
        raise AbrailError(f"{gds}: no cell named {cell_name} (cells: {names})")
    ours, ours_box = _normalised(ours_ly, ours_ly.cell(cell_name), ORIENTATIONS["R0"])
    dbu = ours_ly.dbu
    drawn_dbu2 = {k: r.area() for k, r in ours.items()}
    if sum(drawn_dbu2.values()) == 0:
        raise AbrailError(f"{gds}: {cell_name} draws nothing on {', '.join(XOR_LAYERS)}: nothing to compare")
    kit_ly = _read(kit_gds or kit.stdcell_gds(), "the kit's standard cells")
    if abs(kit_ly.dbu - dbu) > 1e-12:
        raise AbrailError(f"{gds}: database unit {dbu} um, the kit's is {kit_ly.dbu} um")
    site_dbu = round(TECH.site_um / dbu)
    # XOR area >= |A - B| on each layer, so a kit cell whose area difference alone exceeds the best XOR found
    # cannot be closer: compare in order of that bound and XOR only while it can still win.
    kit_cells = []
    for kc in kit_ly.each_cell():
        if kc.name.startswith("sg13g2_"):
            theirs_dbu2 = {k: r.area() for k, r in _regions(kit_ly, kc).items()}
            kit_cells.append((sum(abs(drawn_dbu2[k] - theirs_dbu2[k]) for k in XOR_LAYERS), kc.name))
    if not kit_cells:
        raise KitError(f"{kit_gds or kit.stdcell_gds()} holds no sg13g2_ cell to compare with")
    best = (float("inf"), "", "", (0, 0))  # XOR area (dbu2), kit cell, orientation, offset (dbu)
    for bound_dbu2, name in sorted(kit_cells):
        if bound_dbu2 >= best[0]:
            break
        for oname, o in ORIENTATIONS.items():
            theirs, theirs_box = _normalised(kit_ly, kit_ly.cell(name), o)
            for dx, dy in _offsets_dbu(ours, ours_box, theirs, theirs_box, site_dbu):
                t, area_dbu2 = db.Trans(dx, dy), 0
                for k in XOR_LAYERS:  # a placement already past the best is left on the first layer that shows it
                    area_dbu2 += (ours[k] ^ theirs[k].transformed(t)).area()
                    if area_dbu2 >= best[0]:
                        break
                if area_dbu2 < best[0]:
                    best = (area_dbu2, name, oname, (dx, dy))
    area_dbu2, name, oname, (dx, dy) = best
    return XorVerdict(cell_name, name, oname, (round(dx * dbu, 6), round(dy * dbu, 6)),
                      round(area_dbu2 * dbu ** 2, 6), round(sum(drawn_dbu2.values()) * dbu ** 2, 6), limit,
                      len(kit_cells))
