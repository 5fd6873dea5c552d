"""The slice spec (slice_spec.toml), read once."""

from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from abrail.errors import AbrailError, SpecError

SPEC_PATH = Path(__file__).with_name("slice_spec.toml")


@dataclass(frozen=True)
class CellSpec:
    name: str
    width_sites: int
    kit_reference: str | None
    kit_reference_sites: int | None


def load(path: Path | None = None) -> dict:
    """The spec file (SPEC_PATH unless a path is given), read once and checked: a file that is not TOML, or a
    value of the wrong kind, is a SpecError of one line naming the file, the line and the key."""
    return _read(Path(path) if path is not None else SPEC_PATH)


# What each number must be: (whole number?, least value, least value allowed?). A count of sites, tracks or
# tries is a whole number; a slot count may be zero (none); a length or a time is a number above zero.
_COUNT = (True, 1, True)
_SLOTS = (True, 0, True)
_POSITIVE = (False, 0, False)
CELL_NUMBERS = {"width_sites": _COUNT, "kit_reference_sites": _COUNT, "bit_pitch_m2_tracks": _COUNT,
                "middle_tracks": _COUNT, "nmos_max_width_um": _POSITIVE, "pmos_max_width_um": _POSITIVE,
                "route_seconds": _POSITIVE, "tries_per_width": _COUNT, "max_extra_slots": _SLOTS}
FLOORPLAN_NUMBERS = {"group_gap_slots": _SLOTS, "corridor_slots": _SLOTS}
TABLES = ("frame", "devices", "routing", "cells", "copy_check", "handshake_bench", "liberty_check", "corners")
HANDSHAKE_BENCH_NUMBERS = {"min_margin_ps": _POSITIVE, "fast_sink_factor": _COUNT, "floor_ned_max": _POSITIVE}
LIBERTY_CHECK_NUMBERS = {k: _POSITIVE for k in (
    "delay_rel", "delay_abs_ns", "transition_rel", "transition_abs_ns", "power_rel", "power_abs_load_fraction",
    "capacitance_rel", "leakage_rel", "between_rel", "handshake_delay_rel", "handshake_transition_rel",
    "handshake_capacitance_rel")}
LIBERTY_CHECK_WHY = ("why_static", "why_between", "why_handshake")


@lru_cache(maxsize=None)
def _read(path: Path) -> dict:
    try:
        text = path.read_text()
    except OSError as e:
        raise SpecError(f"{path}: cannot read the spec ({e.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise SpecError(f"{path.name}: not valid TOML: {e}") from None
    _check(data, path.name, text)
    return data


def _line_of(text: str, dotted: str) -> int | None:
    """The line that sets the dotted key (table header, then `key =`), for the error message."""
    table = ""
    for n, ln in enumerate(text.splitlines(), 1):
        s = ln.split("#", 1)[0].strip()
        header = re.fullmatch(r"\[\s*([A-Za-z0-9_.-]+)\s*\]", s)  # not a line of an array that spans lines
        if header:
            table = header.group(1)
        elif "=" in s and f"{table}.{s.split('=', 1)[0].strip()}".lstrip(".") == dotted:
            return n
    return None


def _check(data: dict, name: str, text: str) -> None:
    def bad(dotted: str, value, need: str):
        n = _line_of(text, dotted)
        raise SpecError(f"{name}{f':{n}' if n else ''}: {dotted} = {value!r}: {need}")

    def number(dotted: str, value, rule: tuple[bool, float, bool]) -> None:
        whole, least, equal_ok = rule
        kinds = (int,) if whole else (int, float)
        what = "a whole number" if whole else "a number"
        if isinstance(value, bool) or not isinstance(value, kinds):
            bad(dotted, value, f"{what} is needed")
        if value < least or (value == least and not equal_ok):
            bad(dotted, value, f"{what} {'>=' if equal_ok else '>'} {least} is needed")

    for t in TABLES:
        if not isinstance(data.get(t), dict):
            raise SpecError(f"{name}: no [{t}] table")
    for t in ("frame", "devices", "routing"):
        for k, v in data[t].items():
            number(f"{t}.{k}", v, _COUNT if k == "middle_tracks" else _POSITIVE)
    for cell, own in data["cells"].items():
        if not isinstance(own, dict):
            bad(f"cells.{cell}", own, "a table ([cells.NAME]) is needed")
        if "width_sites" not in own:
            raise SpecError(f"{name}: cells.{cell} states no width_sites")
        for k, rule in CELL_NUMBERS.items():
            if k in own:
                number(f"cells.{cell}.{k}", own[k], rule)
        fp = own.get("floorplan", {})
        if not isinstance(fp, dict):
            bad(f"cells.{cell}.floorplan", fp, "a table of device groups per row is needed")
        for k, rule in FLOORPLAN_NUMBERS.items():
            if k in fp:
                number(f"cells.{cell}.floorplan.{k}", fp[k], rule)
    hb = data["handshake_bench"]
    for k, rule in HANDSHAKE_BENCH_NUMBERS.items():
        if k not in hb:
            raise SpecError(f"{name}: [handshake_bench] states no {k}")
        number(f"handshake_bench.{k}", hb[k], rule)
    lc = data["liberty_check"]
    for k, rule in LIBERTY_CHECK_NUMBERS.items():
        if k not in lc:
            raise SpecError(f"{name}: [liberty_check] states no {k}")
        number(f"liberty_check.{k}", lc[k], rule)
        if k.endswith("_rel") or k.endswith("_fraction"):
            if lc[k] >= 1:
                bad(f"liberty_check.{k}", lc[k], "a fraction, under 1, is needed")
    for k in LIBERTY_CHECK_WHY:
        if not isinstance(lc.get(k), str) or not lc[k].strip():
            bad(f"liberty_check.{k}", lc.get(k), "the reason for the limits, in words, is needed")
    corners = data["corners"]
    if not corners:
        raise SpecError(f"{name}: [corners] states no corner")
    for k, c in corners.items():
        if not isinstance(c, dict):
            bad(f"corners.{k}", c, "a table ([corners.NAME]: section, vdd_v, temp_c) is needed")
        for key in ("section", "vdd_v", "temp_c"):
            if key not in c:
                raise SpecError(f"{name}: corners.{k} states no {key}")
        extra = sorted(set(c) - {"section", "vdd_v", "temp_c"})
        if extra:
            bad(f"corners.{k}.{extra[0]}", c[extra[0]], "not a key of a corner (section, vdd_v, temp_c)")
        if not isinstance(c["section"], str) or not re.fullmatch(r"mos_[a-z]+", c["section"]):
            bad(f"corners.{k}.section", c["section"], "a MOS section of cornerMOSlv.lib (mos_tt, mos_ss, ...) is needed")
        number(f"corners.{k}.vdd_v", c["vdd_v"], _POSITIVE)
        t = c["temp_c"]
        if isinstance(t, bool) or not isinstance(t, (int, float)):
            bad(f"corners.{k}.temp_c", t, "a number is needed")
        if not -273.15 < t < 1000:
            bad(f"corners.{k}.temp_c", t, "a temperature in C, above -273.15, is needed")
    cc = data["copy_check"]
    for k in ("max_xor_fraction", "why"):
        if k not in cc:
            raise SpecError(f"{name}: [copy_check] states no {k}")
    f = cc["max_xor_fraction"]
    number("copy_check.max_xor_fraction", f, _POSITIVE)
    if f >= 1:
        bad("copy_check.max_xor_fraction", f, "a fraction of the drawn area, under 1, is needed")
    if not isinstance(cc["why"], str) or not cc["why"].strip():
        bad("copy_check.why", cc["why"], "the reason for max_xor_fraction, in words, is needed")


def copy_check() -> dict:
    """[copy_check]: max_xor_fraction (a cell whose XOR against a kit cell is under this fraction of its
    drawn area is a copy) and why, the evidence for it (verification/xor.py)."""
    return load()["copy_check"]


def handshake_bench() -> dict:
    """[handshake_bench]: min_margin_ps (every timing margin of the chain at slow), fast_sink_factor (how much
    faster than the default sink a receiver may acknowledge) and floor_ned_max (the bench's numerical floor)."""
    return load()["handshake_bench"]


def liberty_check() -> dict:
    """[liberty_check]: the tolerance of each Liberty entry type against the independent simulation
    (views/liberty.py), with the reasons."""
    return load()["liberty_check"]


def corners() -> dict:
    """[corners]: name -> {section, vdd_v, temp_c}, the corners the characterizer and the benches simulate."""
    return load()["corners"]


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
