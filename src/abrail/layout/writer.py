"""The netlist-to-layout pipeline. `create_cell_layout` reads like the flow:

    netlist -> placement problem -> placement (minimum width that routes) -> geometry -> route -> GDS
"""

from __future__ import annotations

import json
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from abrail.errors import PlacementError, RoutingError
from abrail.layout import geometry
from abrail.layout.shapes import Rect
from abrail.netlists.circuit import Circuit, load_cell
from abrail.placement import cpsat, greedy
from abrail.placement.problem import Placement, Problem, diffusion_breaks, save, violations
from abrail.placement.router import Route, route
from abrail.technology import spec
from abrail.technology.tech import TECH

PLACERS = {"cpsat": cpsat, "greedy": greedy}


@dataclass
class CellLayout:
    circuit: Circuit
    problem: Problem
    placement: Placement
    geometry: geometry.Geometry
    route: Route
    tried: int  # placements tried before one routed
    seconds: float
    rejected: list = field(default_factory=list)  # placements the router could not route: Placement
    exhausted: list = field(default_factory=list)  # widths (slots) at which every legal placement was tried
    attempts: list = field(default_factory=list)  # (slots, the router's verdict) of each rejected placement
    rejected_from: str = ""  # where the rejections come from when not from this run (the route hint's record)

    @property
    def sites(self) -> int:
        return self.geometry.sites

    def stats(self) -> dict:
        return {
            "cell": self.circuit.name,
            "placer": self.placement.placer,
            "slots": self.placement.slots,
            "sites": self.sites,
            "width_um": self.geometry.width_um,
            "diffusion_breaks": diffusion_breaks(self.problem, self.placement),
            "m2_stubs": self.route.m2_stubs,
            "tracks_used": self.route.tracks_used(),
            "wirelength_um": self.route.wirelength_um(),
            "placements_tried": self.tried,
            "place_route_s": round(self.seconds, 3),
            "narrower_widths": [{"slots": n, "verdict": v} for n, v in self.attempts],
            "narrower_widths_from": self.rejected_from or "this run",
        }


def mirror_pairs(circuit: Circuit) -> list[tuple[str, str]]:
    """Devices named <x>_T and <x>_F are the true and false halves of a dual-rail slice: mirror pairs."""
    names = {d.name for d in circuit.devices}
    pairs = [(n, n[:-2] + "_F") for n in sorted(names) if n.endswith("_T")]
    for t, f in pairs:
        if f not in names:
            raise PlacementError(f"{circuit.name}: {t} has no mirror partner {f}")
    if any(n.endswith("_F") and n[:-2] + "_T" not in names for n in names):
        raise PlacementError(f"{circuit.name}: a _F device has no _T partner")
    # a device named <x>_C sits on the mirror line, its own mirror image (the ADLBL pass transistor)
    return pairs + [(n, n) for n in sorted(names) if n.endswith("_C")]


def create_cell_layout(circuit: Circuit, placer: str = "cpsat", symmetric_pairs=None,
                       max_extra_slots: int | None = None, tries_per_width: int | None = None,
                       middle_tracks: int | None = None, fresh_route: dict | None = None) -> CellLayout:
    """Place and route `circuit` at the smallest width (in gate slots) that routes under the spec's track
    count, with the router and budget the spec states for the cell. A width that no placement routes at
    moves to the next; after `max_extra_slots` the error names the last routing failure. The greedy placer
    knows no floorplan: it places the bare problem."""
    t0 = time.perf_counter()
    plan = spec.row_plan(circuit.name)
    tracks = plan["middle_tracks"] if middle_tracks is None else middle_tracks
    if isinstance(tracks, bool) or not isinstance(tracks, int) or tracks < 1:
        raise PlacementError(f"{circuit.name}: middle_tracks = {tracks!r}; the track count is a whole number >= 1")
    max_extra_slots = plan["max_extra_slots"] if max_extra_slots is None else max_extra_slots
    tries_per_width = plan["tries_per_width"] if tries_per_width is None else tries_per_width
    if symmetric_pairs is None:
        symmetric_pairs = mirror_pairs(circuit)
    problem = Problem.from_circuit(circuit, tracks, symmetric_pairs, plan["nmos_max_width_um"],
                                   plan["pmos_max_width_um"], plan["floorplan"] if placer == "cpsat" else None)
    mod = PLACERS[placer]
    start = cpsat.min_slots(problem) if placer == "cpsat" else None
    last_error: Exception | None = None
    tried = 0
    rejected: list[Placement] = []
    exhausted: list[int] = []
    attempts: list[tuple[int, str]] = []
    widths = range(start, start + max_extra_slots + 1) if start else [None]
    rejected_from = ""
    record = _hint_record(plan, circuit.name) if placer == "cpsat" and not fresh_route else None
    if record and start is not None and record["slots"] >= start:
        # the committed route hint was solved at this width after the narrower ones were rejected (its
        # record says how); start there: the hint fits only if the placement there is the same
        widths = [record["slots"]]
        rejected = list(record["rejected"])
        attempts = list(record["attempts"])
        rejected_from = f"the route hint's record ({hint_path(circuit.name).name})"
    for slots in widths:
        at_width = 0
        for pl in mod.solutions(problem, slots, limit=tries_per_width):
            tried += 1
            at_width += 1
            bad = violations(problem, pl)
            if bad:
                raise PlacementError(f"{circuit.name}: {placer} returned an illegal placement: {bad}")
            try:
                geo = geometry.build(problem, pl)
                rt = _route(plan, geo, circuit.signal_pins(), tracks, fresh_route)
            except RoutingError as e:
                last_error = e
                rejected.append(pl)
                attempts.append((pl.slots, str(e)))
                continue
            if rejected_from and getattr(rt, "from_hint", None) is None:
                raise RoutingError(f"{circuit.name}: the committed route hint no longer fits the placement at "
                                   f"{pl.slots} slots; run `python -m abrail.cli route-hint {circuit.name}` "
                                   f"and commit {hint_path(circuit.name)}")
            return CellLayout(circuit, problem, pl, geo, rt, tried, time.perf_counter() - t0, rejected, exhausted,
                              attempts, rejected_from)
        if slots is not None and at_width < tries_per_width:
            exhausted.append(slots)  # the solver ran out of placements before the limit
    raise RoutingError(f"{circuit.name}: no placement by {placer} routes under {tracks} middle track(s) "
                       f"({tried} placements tried, up to {max_extra_slots} slots over the minimum); "
                       f"last failure: {last_error}")


HINT_DIR = Path(__file__).resolve().parents[1] / "placement" / "route_hints"


def hint_path(cell: str) -> Path:
    """Where the spine router's committed solution for a cell lives (see spine_router.route)."""
    return HINT_DIR / f"{cell}.route.json"


def _hint_record(plan: dict, cell: str) -> dict | None:
    """The committed route hint's width and its record of the narrower attempts, or None."""
    if plan["router"] != "spine" or not hint_path(cell).exists():
        return None
    data = json.loads(hint_path(cell).read_text())
    return {"slots": data["placement"]["slots"],
            "rejected": [Placement.from_json(p) for p in data.get("rejected", [])],
            "attempts": [tuple(a) for a in data.get("attempts", [])]}


def _route(plan: dict, geo: geometry.Geometry, pins: list[str], tracks: int, fresh: dict | None = None):
    """`fresh` ({"workers": n, "seconds": s}): solve the spine model anew, the committed hint only its starting
    point (for `python -m abrail.cli route-hint`, which then saves the solution)."""
    if plan["router"] == "spine":
        from abrail.placement import spine_router

        if fresh:
            return spine_router.route(geo, pins, tracks, seconds=fresh["seconds"], workers=fresh["workers"],
                                      hint=hint_path(geo.problem.cell), fresh=True)
        return spine_router.route(geo, pins, tracks, seconds=plan["route_seconds"],
                                  hint=hint_path(geo.problem.cell))
    return route(geo, pins, tracks=tracks)


def to_layout(cl: CellLayout) -> db.Layout:
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cl.circuit.name)
    idx = {name: ly.layer(*pair) for name, pair in TECH.L.items()}

    def draw(r: Rect, layer: str | None = None):
        top.shapes(idx[layer or r.layer]).insert(db.DBox(r.x1, r.y1, r.x2, r.y2))

    shapes = geometry.frame(cl.geometry.width_um) + cl.geometry.fixed + cl.route.shapes
    # a stable order so the same source gives the same bytes
    for r in sorted(shapes, key=lambda r: (r.layer, r.x1, r.y1, r.x2, r.y2, r.net or "")):
        draw(r)
    H = TECH.row_height_um
    W = cl.geometry.width_um
    rail = TECH.frame["rail_width_um"]
    pins = dict(cl.route.pin_shapes)
    pins["VSS"] = Rect.span("Metal1", 0, -rail / 2, W, rail / 2, "VSS")
    pins["VDD"] = Rect.span("Metal1", 0, H - rail / 2, W, H + rail / 2, "VDD")
    for name in sorted(pins):
        r = pins[name]
        draw(r, "Metal1.pin")
        cx, cy = round((r.x1 + r.x2) / 2, 3), round((r.y1 + r.y2) / 2, 3)
        top.shapes(idx["Metal1.text"]).insert(db.DText(name, db.DTrans(cx, cy)))
    return ly


def write_gds(ly: db.Layout, path: Path) -> None:
    opts = db.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.gds2_write_timestamps = False
    opts.gds2_libname = "abrail"
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path), opts)


def build_cell(name: str, out_dir: Path, placer: str = "cpsat", circuit: Circuit | None = None) -> CellLayout:
    """Build one cell into out_dir: <name>.gds, <name>.placement.json (model inputs and placement, for the
    z3 re-check), <name>.stats.json."""
    circuit = circuit or load_cell(name)
    cl = create_cell_layout(circuit, placer)
    out_dir.mkdir(parents=True, exist_ok=True)
    write_gds(to_layout(cl), out_dir / f"{name}.gds")
    save(out_dir / f"{name}.placement.json", cl.problem, cl.placement, cl.rejected, cl.exhausted)
    (out_dir / f"{name}.stats.json").write_text(json.dumps(cl.stats(), indent=1, sort_keys=True) + "\n")
    return cl
