"""Design-rule values, read at run time from the kit's DRC rule file and named after the kit's rules.

`rule("M1.b")` returns the Metal1 space (um) as the kit's deck states it. No rule value is retyped here.
"""

from __future__ import annotations

import json
import re
import math
from functools import lru_cache

from abrail.errors import KitError
from abrail.technology import kit


@lru_cache(maxsize=1)
def _table() -> dict[str, float]:
    data = json.loads(kit.drc_rules_json().read_text())
    return data["drc_rules"]


@lru_cache(maxsize=1)
def _deck_values() -> dict[str, float]:
    """Rules that the JSON leaves out but the kit's full deck states in its message text, e.g.
    output("M2.c1", "Min. Metal2 endcap enclosure of Via1 ... = 0.05")."""
    deck = kit.drc_rules_json().with_name("sg13g2_maximal.drc")
    out: dict[str, float] = {}
    if deck.exists():
        for m in re.finditer(r'output\("([A-Za-z0-9.]+)",\s*"[^"]*=\s*([0-9.]+)\s*"\)', deck.read_text()):
            out.setdefault(m.group(1), float(m.group(2)))
    return out


def rule(name: str) -> float:
    """'Act.b' -> 0.21 (um). Names use the kit's dotted form; the JSON stores them with underscores.
    A rule missing from the JSON is read from the full deck's own message text."""
    key = name.replace(".", "_")
    if key in _table():
        return float(_table()[key])
    if name in _deck_values():
        return _deck_values()[name]
    raise KitError(f"the kit's rule files have no rule {name}")


def grid_um() -> float:
    return rule("grid")


def snap(value_um: float) -> float:
    """Round up to the manufacturing grid, so a derived distance never falls below a rule."""
    g = grid_um()
    return round(math.ceil(value_um / g - 1e-6) * g, 6)


@lru_cache(maxsize=None)
def magic_cut_ops(gds_layer: str = "VIA1") -> tuple[tuple[str, int], ...]:
    """The grow/shrink steps (nm) by which Magic's GDS input (the kit's cifin style) turns a cut layer into
    its contact layer, e.g. VIA1 -> m2c: grow 5, grow 105, shrink 105, shrink 95, grow 95. Two cuts closer
    than twice the grow come out as one contact area, which joins their metals: two Via1 of different nets
    at exactly V1.b one above the other are one net to Magic (and to netgen LVS) though the kit's DRC passes
    them."""
    text = kit.magic_cifin().read_text()
    m = re.search(rf"^\s*layer\s+m\dc\s+{gds_layer}\s*$(.*?)^\s*$", text, re.M | re.S)
    if not m:
        raise KitError(f"{kit.magic_cifin()}: no contact layer read from {gds_layer}")
    ops = tuple((op, int(n)) for op, n in re.findall(r"^\s*(grow|shrink)\s+(\d+)", m.group(1), re.M))
    if not ops:
        raise KitError(f"{kit.magic_cifin()}: the {gds_layer} contact has no grow/shrink steps")
    return ops


def magic_joins(a, b, gds_layer: str = "VIA1") -> bool:
    """Whether Magic's GDS input reads two cut rectangles (um, with x1 y1 x2 y2) as one contact area."""
    import klayout.db as db

    nm = 1000
    r = db.Region()
    for s in (a, b):
        r.insert(db.Box(round(s.x1 * nm), round(s.y1 * nm), round(s.x2 * nm), round(s.y2 * nm)))
    for op, d in magic_cut_ops(gds_layer):
        r = r.sized(d if op == "grow" else -d).merged()
    return r.count() == 1


@lru_cache(maxsize=None)
def router_via_pads(cut: str, metal: str) -> tuple[tuple[float, float], ...]:
    """The (width, height) in um of the `metal` pads of the single-cut vias on `cut` that the flow's router
    may draw (the DEFAULT vias of the platform's technology LEF), distinct and sorted. They need not be the
    rule minimum: the platform's Via2 pads on Metal2 are 0.21 um across (Vn.c = 0.005 would allow 0.20), so
    a router's Via2 on a 0.20 um Metal2 wire reaches 0.005 um past it on each side."""
    text = kit.platform_tech_lef().read_text()
    pads = set()
    for m in re.finditer(r"^\s*via\s+(\S+)\s+DEFAULT\b(.*?)^\s*END\s+\1\b", text, re.M | re.S | re.I):
        layers: dict[str, list[tuple[float, ...]]] = {}
        for lm in re.finditer(r"LAYER\s+(\S+)\s*;((?:\s*RECT[^;]*;)+)", m.group(2)):
            rects = [tuple(float(v) for v in r.split()) for r in re.findall(r"RECT\s+([-0-9. ]+);", lm.group(2))]
            layers.setdefault(lm.group(1), []).extend(rects)
        if len(layers.get(cut, [])) == 1 and len(layers.get(metal, [])) == 1:
            x1, y1, x2, y2 = layers[metal][0]
            pads.add((round(x2 - x1, 4), round(y2 - y1, 4)))
    if not pads:
        raise KitError(f"{kit.platform_tech_lef()}: no single-cut {cut} via with a {metal} pad")
    return tuple(sorted(pads))
