"""Planted damage: copies of a drawn cell, each broken in one known way, to show a check can fail."""

from __future__ import annotations

from pathlib import Path

import klayout.db as db

from abrail.errors import AbrailError
from abrail.technology.rules import rule
from abrail.technology.tech import TECH


def _load(gds: Path, cell: str) -> tuple[db.Layout, db.Cell]:
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    if c is None:
        raise AbrailError(f"no cell {cell} in {gds}")
    c.flatten(True)
    return ly, c


def _save(ly: db.Layout, out: Path) -> Path:
    out.parent.mkdir(parents=True, exist_ok=True)
    opts = db.SaveLayoutOptions()
    opts.gds2_write_timestamps = False
    ly.write(str(out), opts)
    return out


def metal1_space_cut(gds: Path, cell: str, out: Path) -> tuple[Path, str]:
    """Grow a Metal1 shape toward its nearest neighbour until their space is one grid step under M1.b."""
    ly, c = _load(gds, cell)
    li = ly.find_layer(*TECH.L["Metal1"])
    m1 = db.Region(c.shapes(li)).merged()
    dbu = ly.dbu
    target = round((rule("M1.b") - rule("grid")) / dbu)
    pairs = sorted(m1.space_check(round(1.0 / dbu)).each(), key=lambda ep: (ep.distance(), str(ep)))
    for ep in pairs:
        e1, e2 = ep.first, ep.second
        if e1.dx() == 0 and e2.dx() == 0:  # two vertical edges facing in x
            lo = max(min(e1.p1.y, e1.p2.y), min(e2.p1.y, e2.p2.y))
            hi = min(max(e1.p1.y, e1.p2.y), max(e2.p1.y, e2.p2.y))
            gap = abs(e2.p1.x - e1.p1.x)
            if hi - lo < 2 or gap <= target:
                continue
            step = gap - target
            x = e1.p1.x
            box = db.Box(x, lo, x + step, hi) if e2.p1.x > x else db.Box(x - step, lo, x, hi)
        elif e1.dy() == 0 and e2.dy() == 0:  # two horizontal edges facing in y
            lo = max(min(e1.p1.x, e1.p2.x), min(e2.p1.x, e2.p2.x))
            hi = min(max(e1.p1.x, e1.p2.x), max(e2.p1.x, e2.p2.x))
            gap = abs(e2.p1.y - e1.p1.y)
            if hi - lo < 2 or gap <= target:
                continue
            step = gap - target
            y = e1.p1.y
            box = db.Box(lo, y, hi, y + step) if e2.p1.y > y else db.Box(lo, y - step, hi, y)
        else:
            continue
        c.shapes(li).insert(box)
        return _save(ly, out), f"Metal1 grown by {step * dbu:.3f} um at {box.to_dtype(dbu)}: space {target * dbu:.3f} um"
    raise AbrailError(f"{cell}: no facing Metal1 edges to cut a space between")


def remove_only_contact(gds: Path, cell: str, out: Path) -> tuple[Path, str]:
    """Remove the only contact of a node: a gate-poly pad that carries exactly one contact."""
    ly, c = _load(gds, cell)
    lc = ly.find_layer(*TECH.L["Cont"])
    lp = ly.find_layer(*TECH.L["GatPoly"])
    poly = db.Region(c.shapes(lp)).merged()
    for p in sorted(poly.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
        hits = [s for s in c.shapes(lc).each() if db.Region(s.polygon).interacting(db.Region(p)).count()]
        if len(hits) == 1:
            where = hits[0].dbox
            c.shapes(lc).erase(hits[0])
            return _save(ly, out), f"removed the only contact of the gate poly at {where}"
    raise AbrailError(f"{cell}: no gate with exactly one contact")


def nwell_edge_moved(gds: Path, cell: str, out: Path, by_um: float = 0.05) -> tuple[Path, str]:
    """Move the NWell bottom edge down, off the spec's edge."""
    ly, c = _load(gds, cell)
    li = ly.find_layer(*TECH.L["NWell"])
    reg = db.Region(c.shapes(li)).merged()
    grown = reg.sized(0, round(by_um / ly.dbu), 0)
    c.shapes(li).clear()
    c.shapes(li).insert(grown)
    return _save(ly, out), f"NWell grown by {by_um} um in y"
