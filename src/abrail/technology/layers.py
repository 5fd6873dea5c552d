"""The kit's layer map, read at run time from sg13g2.lyp (never retyped)."""

from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from functools import lru_cache

from abrail.errors import KitError
from abrail.technology import kit


@dataclass(frozen=True)
class Layer:
    name: str  # e.g. "Metal1.pin"
    layer: int
    datatype: int

    @property
    def pair(self) -> tuple[int, int]:
        return (self.layer, self.datatype)


@lru_cache(maxsize=1)
def layer_map() -> dict[str, Layer]:
    """All named layers of the kit: 'Activ.drawing' -> Layer(1, 0), ..."""
    path = kit.layer_properties()
    table: dict[str, Layer] = {}
    for props in ET.parse(path).getroot().iter("properties"):
        name = props.findtext("name")
        source = props.findtext("source")
        if not name or not source:
            continue
        m = re.match(r"\s*(\d+)/(\d+)", source)
        if m:
            table[name.strip()] = Layer(name.strip(), int(m.group(1)), int(m.group(2)))
    if not table:
        raise KitError(f"no layers read from {path}")
    return table


def layer(name: str) -> Layer:
    """A layer by the kit's name: 'Activ' means 'Activ.drawing'."""
    full = name if "." in name else f"{name}.drawing"
    try:
        return layer_map()[full]
    except KeyError:
        raise KitError(f"the kit's layer file has no layer named {full}") from None
