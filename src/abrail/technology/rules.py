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
