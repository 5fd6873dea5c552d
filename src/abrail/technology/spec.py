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
        raise AbrailError(f"unknown cell {name}: {SPEC_PATH.name} states {', '.join(cells)}")
    c = cells[name]
    return CellSpec(name, int(c["width_sites"]), c.get("kit_reference"), c.get("kit_reference_sites"))


def pins(name: str) -> dict[str, str]:
    """The cell's ports in order, each with its direction as the schematic's PININFO writes it (I, O, B)."""
    cell(name)
    own = load()["cells"][name].get("pins")
    if not own:
        raise AbrailError(f"slice_spec.toml: {name} states no pins (pins = {{ A = \"I\", ... }})")
    bad = {p: d for p, d in own.items() if d not in ("I", "O", "B")}
    if bad:
        raise AbrailError(f"slice_spec.toml: {name} pins {bad}: a direction is I, O or B")
    return dict(own)


def verilog_inout(name: str) -> list[str]:
    """Outputs the cell's Verilog model declares inout, which the spec states with the reason."""
    own = load()["cells"].get(name, {})
    ports = list(own.get("verilog_inout", []))
    if ports and not own.get("verilog_inout_why"):
        raise AbrailError(f"slice_spec.toml: {name} names verilog_inout without verilog_inout_why")
    return ports


ROUTE_DEFAULTS = {"router": "track", "route_seconds": 60.0, "tries_per_width": 20, "max_extra_slots": 4}


def row_plan(name: str) -> dict:
    """How one cell is drawn: the device-row limits and middle-track count (the spec's [devices] and
    [routing] unless the cell states its own: a slice of small devices buys more tracks), the router
    ("track": one Metal1 trunk per net; "spine": the grid router with doglegs), its budget, the placements
    tried per width, and the floorplan (device groups per row, outer edge first) when the cell has one."""
    d, r = devices(), routing()
    plan = {"nmos_max_width_um": d["nmos_max_width_um"], "pmos_max_width_um": d["pmos_max_width_um"],
            "middle_tracks": r["middle_tracks"], **ROUTE_DEFAULTS}
    own = load()["cells"].get(name, {})
    for k in plan:
        if k in own:
            plan[k] = own[k]
    t = plan["middle_tracks"]
    if isinstance(t, bool) or not isinstance(t, int) or t < 1:
        raise AbrailError(f"slice_spec.toml: {name} middle_tracks = {t!r}; the track count is a whole number >= 1")
    if plan["router"] not in ("track", "spine"):
        raise AbrailError(f"slice_spec.toml: {name} router must be 'track' or 'spine', not {plan['router']!r}")
    plan["floorplan"] = own.get("floorplan")
    return plan


def cell_names() -> list[str]:
    """Every drawn cell (DRC, LVS, XOR, spec check, abutment, LEF)."""
    return list(load()["cells"])


def is_handshake(name: str) -> bool:
    return bool(load()["cells"].get(name, {}).get("handshake", False))


def static_cells() -> list[str]:
    """The drawn cells with a combinational function: NLDM Liberty, Verilog-vs-extracted check, kit bench."""
    return [n for n in cell_names() if not is_handshake(n)]


def block_cells() -> list[str]:
    """The cells the routed block uses (a cell states in_block = false, with the reason, to stay out)."""
    cells = load()["cells"]
    for n in cell_names():
        if cells[n].get("in_block", True) is False and not cells[n].get("not_in_block_why"):
            raise AbrailError(f"slice_spec.toml: {n} is kept out of the block without not_in_block_why")
    return [n for n in cell_names() if cells[n].get("in_block", True)]


def width_claim(name: str) -> str | None:
    """None: the drawn width is claimed optimal under the track count (every narrower placement was tried
    or is illegal); else the cell's own weaker claim, in words (z3check.check_first_routable checks it)."""
    return load()["cells"].get(name, {}).get("width_claim")


def lvs_engine(name: str) -> str:
    """"klayout" (the kit's deck) unless the cell states lvs = "netgen" and why."""
    own = load()["cells"].get(name, {})
    engine = own.get("lvs", "klayout")
    if engine not in ("klayout", "netgen"):
        raise AbrailError(f"slice_spec.toml: {name} lvs must be 'klayout' or 'netgen', not {engine!r}")
    if engine != "klayout" and not own.get("lvs_why"):
        raise AbrailError(f"slice_spec.toml: {name} uses {engine} LVS without lvs_why")
    return engine
