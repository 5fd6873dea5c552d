"""The slice spec (slice_spec.toml), read once."""

from __future__ import annotations

import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from abrail.errors import AbrailError

SPEC_PATH = Path(__file__).with_name("slice_spec.toml")


@dataclass(frozen=True)
class CellSpec:
    name: str
    width_sites: int
    kit_reference: str | None
    kit_reference_sites: int | None


@lru_cache(maxsize=None)
def load(path: Path = SPEC_PATH) -> dict:
    with open(path, "rb") as f:
        return tomllib.load(f)


def frame() -> dict:
    return load()["frame"]


def devices() -> dict:
    return load()["devices"]


def routing() -> dict:
    return load()["routing"]


def cell(name: str) -> CellSpec:
    cells = load()["cells"]
    if name not in cells:
        raise AbrailError(f"cell {name} has no entry in {SPEC_PATH.name}: state its width there first")
    c = cells[name]
    return CellSpec(name, int(c["width_sites"]), c.get("kit_reference"), c.get("kit_reference_sites"))


def row_plan(name: str) -> dict:
    """The device-row limits and middle-track count of one cell: the spec's defaults ([devices], [routing])
    unless the cell's own entry states its own (a slice of small devices buys more tracks)."""
    d, r = devices(), routing()
    plan = {"nmos_max_width_um": d["nmos_max_width_um"], "pmos_max_width_um": d["pmos_max_width_um"],
            "middle_tracks": r["middle_tracks"]}
    own = load()["cells"].get(name, {})
    for k in plan:
        if k in own:
            plan[k] = own[k]
    return plan


def cell_names() -> list[str]:
    return list(load()["cells"])


def placement_only() -> dict[str, dict]:
    """Schematics placed but not routed (the spec's [placement_only.<cell>]): row limits, tracks, why."""
    out = {}
    for name, own in load().get("placement_only", {}).items():
        for k in ("nmos_max_width_um", "pmos_max_width_um", "middle_tracks", "why"):
            if k not in own:
                raise ValueError(f"slice_spec.toml [placement_only.{name}] lacks {k}")
        out[name] = dict(own)
    return out
