"""Is a drawn cell a copy of a kit cell? KLayout XOR of Activ, GatPoly and Metal1 against every cell of the
kit's standard-cell GDS, in each of the four orientations a copy could be drawn in (R0, MX, MY, R180), at the
translation where that XOR is smallest: every translation is searched, so a copy is found wherever in our cell
it sits, whatever else is drawn beside it.

A cell is a copy when, against one kit cell at one orientation and translation, the XOR area summed over the
three layers is under a fraction of the cell's own drawn area on those layers: the specification's
[copy_check] max_xor_fraction (slice_spec.toml, with its reason). An exact XOR of zero would let a copy with
one 5 nm speck, or one shape grown a grid step, pass as our own.

How the smallest XOR is found. On each layer XOR(A, B moved by t) = |A| + |B| - 2 |A and B moved by t|, so the
smallest XOR is the largest overlap. Every shape compared is Manhattan with its corners on the manufacturing
grid (5 nm), so between grid translations the overlap is bilinear in the translation and its largest value
lies on a grid translation, where it is a count of grid squares: our three layers are drawn as bitmaps on that
grid with a summed-area table each, and the kit cell's merged shapes are cut into rectangles, so the overlap of
one rectangle at one translation is four look-ups. The translations are searched as blocks of GRID_BLOCK x
GRID_BLOCK grid steps, each split into quarters down to single steps (branch and bound). A block's bound is,
per kit rectangle, the smaller of the rectangle's area and our drawn area inside the rectangle grown by the
block's extent: no translation in the block overlaps more. A block whose bound cannot reach the smallest XOR
found so far (over every kit cell and orientation) is dropped, and so is a kit cell whose area difference from
ours on the three layers (a lower bound of its XOR) already reaches it. A single step's bound is its overlap,
so the minimum found is the minimum over every translation, not over a chosen few. The XOR reported is
KLayout's at that kit cell, orientation and translation, and must equal the grid-square count.

Of equal XORs, the kit cell whose areas on the three layers differ least from ours (then by name) is named,
then R0, MX, MY, R180 in that order, then the translation nearest our boundary's lower-left corner (the least
|dx| + |dy|, then the least dy, then the least dx).

Input the search cannot compare is refused with one line (exit 2 on the command line): a shape on the three
layers that is not Manhattan, corners that do not lie on one grid (a cell moved off the grid as a whole is
compared on its own grid), or a cell spanning more than MAX_GRID_SQUARES grid squares on one layer."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

from abrail.errors import AbrailError, KitError
from abrail.technology import kit, rules, spec
from abrail.technology.tech import TECH

XOR_LAYERS = ("Activ", "GatPoly", "Metal1")
ORIENTATIONS = {"R0": (0, False), "MX": (0, True), "MY": (2, True), "R180": (2, False)}  # (quarter turns, mirror)
GRID_BLOCK = 128  # grid steps per side of the first blocks of translations (a power of two)
MAX_GRID_SQUARES = 1 << 24  # per layer: 419 um2 at 5 nm, a cell 110 um wide; keeps the summed areas in int32
_PAIRS = 1 << 18  # block x rectangle pairs bounded at once (memory)
_BLOCKS = 4096  # blocks split at once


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


def _grid_offset(regions: dict[str, db.Region], grid: int, dbu: float) -> tuple[tuple[int, int] | None, str]:
    """The offset (dbu, each from 0 to grid - 1) of the one grid every corner lies on, or None and why not: a
    shape that is not Manhattan, or corners on two grids (named: the first corner off the grid most lie on)."""
    corners = []
    for name, r in regions.items():
        bad = r.non_rectilinear()
        if not bad.is_empty():
            b = next(iter(bad.each())).bbox()
            return None, f"a {name} shape that is not Manhattan (within {b.left * dbu:g}, {b.bottom * dbu:g} to " \
                         f"{b.right * dbu:g}, {b.top * dbu:g} um)"
        for p in r.each():
            corners += [(name, q) for q in p.each_point_hull()]
            for h in range(p.holes()):
                corners += [(name, q) for q in p.each_point_hole(h)]
    if not corners:
        return (0, 0), ""
    count: dict[tuple[int, int], int] = {}
    for _, q in corners:
        count[(q.x % grid, q.y % grid)] = count.get((q.x % grid, q.y % grid), 0) + 1
    most = max(count, key=lambda k: (count[k], (-k[0], -k[1])))
    for name, q in corners:
        if (q.x % grid, q.y % grid) != most:
            return None, (f"a {name} corner off the {grid * dbu * 1000:g} nm grid its other corners lie on (at "
                          f"{q.x * dbu:g}, {q.y * dbu:g} um)")
    return most, ""


def _rectangles(regions: dict[str, db.Region], origin: db.Point, grid: int) -> np.ndarray:
    """The merged shapes cut into disjoint rectangles, one row each: layer index, x0, y0, x1, y1 in grid steps
    from origin."""
    rows = []
    for k, name in enumerate(XOR_LAYERS):
        for p in regions[name].decompose_trapezoids_to_region().each():
            b = p.bbox()
            if not p.is_box() or p.area() != b.area():
                raise AbrailError(f"copy check: {name} cut into a piece that is not a rectangle ({p})")
            rows.append((k, b.left - origin.x, b.bottom - origin.y, b.right - origin.x, b.top - origin.y))
    out = np.array(rows, dtype=np.int64).reshape(-1, 5)
    if (out[:, 1:] % grid).any():
        raise AbrailError("copy check: a rectangle off the grid after the grid check passed")
    out[:, 1:] //= grid
    return out


class _Ours:
    """Our cell's three layers as bitmaps on the grid (origin: the drawn lower-left corner), each with its
    summed-area table, and the overlap bound of a kit cell's rectangles over blocks of translations."""

    def __init__(self, regions: dict[str, db.Region], grid: int, dbu: float, what: str):
        box = _drawn_bbox(regions)
        self.origin = box.p1
        self.h, self.w = box.height() // grid, box.width() // grid
        if self.h * self.w > MAX_GRID_SQUARES:
            raise AbrailError(f"{what} spans {box.width() * dbu:g} x {box.height() * dbu:g} um on "
                              f"{', '.join(XOR_LAYERS)}: more than the copy check compares ({MAX_GRID_SQUARES} "
                              f"grid squares a layer)")
        rects = _rectangles(regions, self.origin, grid)
        tables = np.zeros((len(XOR_LAYERS), self.h + 1, self.w + 1), dtype=np.int32)
        for k in range(len(XOR_LAYERS)):
            r = rects[rects[:, 0] == k]
            mark = np.zeros((self.h + 1, self.w + 1), dtype=np.int32)  # corners: +1 at (x0, y0), (x1, y1)
            np.add.at(mark, (r[:, 2], r[:, 1]), 1)
            np.add.at(mark, (r[:, 4], r[:, 3]), 1)
            np.add.at(mark, (r[:, 2], r[:, 3]), -1)
            np.add.at(mark, (r[:, 4], r[:, 1]), -1)
            bitmap = mark.cumsum(0, dtype=np.int32).cumsum(1, dtype=np.int32)[:-1, :-1]
            if bitmap.min() < 0 or bitmap.max() > 1:
                raise AbrailError(f"copy check: {XOR_LAYERS[k]} rectangles overlap after merging")
            tables[k, 1:, 1:] = bitmap.cumsum(0, dtype=np.int32).cumsum(1, dtype=np.int32)
        self.areas = [int(tables[k, -1, -1]) for k in range(len(XOR_LAYERS))]
        self.area = sum(self.areas)
        self._table = tables.ravel()
        self._stride = (self.h + 1) * (self.w + 1)

    def bound(self, rects: np.ndarray, ty: np.ndarray, tx: np.ndarray, g: int) -> np.ndarray:
        """For each block of translations (ty..ty+g-1, tx..tx+g-1 grid steps of the kit cell's rectangle origin
        from ours): the largest overlap any translation in it can have, summed over the rectangles. With g = 1,
        the overlap itself."""
        out = np.empty(len(ty), dtype=np.int64)
        n = max(1, _PAIRS // max(1, len(rects)))
        layer = rects[:, 0] * self._stride
        x0, y0, x1, y1 = (rects[:, i].astype(np.int32) for i in (1, 2, 3, 4))
        area = ((x1 - x0) * (y1 - y0)).astype(np.int32)
        t, w1, h1 = self._table, self.w, self.h
        for i in range(0, len(ty), n):
            by = ty[i:i + n, None].astype(np.int32)
            bx = tx[i:i + n, None].astype(np.int32)
            left = np.clip(x0 + bx, 0, w1)
            right = np.clip(x1 + (bx + (g - 1)), 0, w1)
            low = np.clip(y0 + by, 0, h1) * (w1 + 1)
            high = np.clip(y1 + (by + (g - 1)), 0, h1) * (w1 + 1)
            s = t[layer + (high + right)]
            s -= t[layer + (low + right)]
            s -= t[layer + (high + left)]
            s += t[layer + (low + left)]
            np.minimum(s, area, out=s)
            out[i:i + n] = s.sum(axis=1, dtype=np.int64)
        return out


@dataclass
class _Best:
    xor: float  # grid squares
    key: tuple = ()  # tie order of the translation (within one kit cell and orientation)
    at: tuple[int, int] | None = None  # translation (dbu) of the kit cell from its normalised place
    own: bool = False  # found in the search now running (an equal XOR may then replace it by the tie order)


def _search(ours: _Ours, rects: np.ndarray, area: int, shift0: tuple[int, int], grid: int, best: _Best) -> None:
    """The smallest XOR over every translation of the kit cell's rectangles (area: theirs, in grid squares);
    best is replaced where this is smaller. shift0: the translation (dbu) at zero grid steps."""
    hb, wb = int(rects[:, 4].max()), int(rects[:, 3].max())
    ys = np.arange(1 - hb, ours.h, GRID_BLOCK, dtype=np.int64)
    xs = np.arange(1 - wb, ours.w, GRID_BLOCK, dtype=np.int64)
    ty, tx = (a.ravel() for a in np.meshgrid(ys, xs, indexing="ij"))
    best.own = False
    _descend(ours, rects, area, ty, tx, GRID_BLOCK, shift0, grid, best)


def _descend(ours, rects, area, ty, tx, g, shift0, grid, best: _Best) -> None:
    lb = ours.area + area - 2 * ours.bound(rects, ty, tx, g)  # the least XOR in each block
    order = np.argsort(lb, kind="stable")
    lb, ty, tx = lb[order], ty[order], tx[order]
    if g == 1:
        least = int(lb[0])
        if least > best.xor or (least == best.xor and not best.own):
            return
        at = [(shift0[0] + grid * int(x), shift0[1] + grid * int(y)) for x, y in zip(tx[lb == least], ty[lb == least])]
        key, t = min(((abs(x) + abs(y), y, x), (x, y)) for x, y in at)
        if least < best.xor or key < best.key:
            best.xor, best.key, best.at, best.own = least, key, t, True
        return
    half = g // 2
    for i in range(0, len(lb), _BLOCKS):
        keep = lb[i:i + _BLOCKS] < best.xor if not best.own else lb[i:i + _BLOCKS] <= best.xor
        if not keep.any():
            break  # sorted: no later block can reach it either
        by, bx = ty[i:i + _BLOCKS][keep], tx[i:i + _BLOCKS][keep]
        _descend(ours, rects, area, np.concatenate([by, by, by + half, by + half]),
                 np.concatenate([bx, bx + half, bx, bx + half]), half, shift0, grid, best)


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
    ours_regions, _ = _normalised(ours_ly, ours_ly.cell(cell_name), ORIENTATIONS["R0"])
    dbu = ours_ly.dbu
    drawn_dbu2 = {k: r.area() for k, r in ours_regions.items()}
    if sum(drawn_dbu2.values()) == 0:
        raise AbrailError(f"{gds}: {cell_name} draws nothing on {', '.join(XOR_LAYERS)}: nothing to compare")
    kit_path = kit_gds or kit.stdcell_gds()
    kit_ly = _read(kit_path, "the kit's standard cells")
    if abs(kit_ly.dbu - dbu) > 1e-12:
        raise AbrailError(f"{gds}: database unit {dbu} um, the kit's is {kit_ly.dbu} um")
    grid = round(rules.grid_um() / dbu)
    offset, why = _grid_offset(_regions(ours_ly, ours_ly.cell(cell_name)), grid, dbu)  # as drawn, for the line
    if offset is None:
        raise AbrailError(f"{gds}: {cell_name} has {why}: the copy check compares Manhattan shapes on one "
                          f"{rules.grid_um() * 1000:g} nm grid")
    ours = _Ours(ours_regions, grid, dbu, f"{gds}: {cell_name}")
    # XOR area >= |A - B| on each layer, so a kit cell whose area difference alone exceeds the best XOR found
    # cannot be closer: compare in order of that bound and search only while it can still win.
    kit_cells = []
    for kc in kit_ly.each_cell():
        if kc.name.startswith("sg13g2_"):
            theirs = _regions(kit_ly, kc)
            offset, why = _grid_offset(theirs, grid, dbu)
            if offset != (0, 0):
                raise KitError(f"{kit_path}: {kc.name} has {why or 'its corners off the grid'}: not the kit "
                               f"expected")
            theirs_dbu2 = {k: r.area() for k, r in theirs.items()}
            kit_cells.append((sum(abs(drawn_dbu2[k] - theirs_dbu2[k]) for k in XOR_LAYERS), kc.name,
                              sum(theirs_dbu2.values()) // grid ** 2))
    if not kit_cells:
        raise KitError(f"{kit_path} holds no sg13g2_ cell to compare with")
    best, chosen = _Best(float("inf")), ("", "")
    for bound_dbu2, name, area in sorted(kit_cells):
        if bound_dbu2 >= best.xor * grid ** 2:
            break
        for oname, o in ORIENTATIONS.items():
            theirs, _ = _normalised(kit_ly, kit_ly.cell(name), o)
            if area == 0:  # nothing on the three layers: the XOR is our own drawing, wherever it lies
                if ours.area < best.xor:
                    best, chosen = _Best(ours.area, (0, 0, 0), (0, 0)), (name, oname)
                continue
            origin = _drawn_bbox(theirs).p1
            rects = _rectangles(theirs, origin, grid)
            _search(ours, rects, area, (ours.origin.x - origin.x, ours.origin.y - origin.y), grid, best)
            if best.own:
                chosen = (name, oname)
    name, oname = chosen
    dx, dy = best.at
    theirs, _ = _normalised(kit_ly, kit_ly.cell(name), ORIENTATIONS[oname])
    xor_dbu2 = sum((ours_regions[k] ^ theirs[k].moved(dx, dy)).area() for k in XOR_LAYERS)
    if xor_dbu2 != best.xor * grid ** 2:
        raise AbrailError(f"copy check: KLayout's XOR against {name} ({oname}) at {dx}/{dy} dbu is {xor_dbu2} "
                          f"dbu2, the grid count {best.xor * grid ** 2} dbu2")
    return XorVerdict(cell_name, name, oname, (round(dx * dbu, 6), round(dy * dbu, 6)),
                      round(xor_dbu2 * dbu ** 2, 6), round(sum(drawn_dbu2.values()) * dbu ** 2, 6), limit,
                      len(kit_cells))
