"""The routing grid of a placed slice: levels, columns and primitives of Metal1 and Metal2, the nets and their
terminals, which primitives each net may use, and the spacing argument that makes a choice of primitives DRC
clean. The spine router (spine_router.py) chooses among them; it is used where the track router (router.py:
one Metal1 trunk per net between the device rows) runs out of room, as on the directional-latch buffer.

The grid (all numbers through TECH):
- columns: the placement's half-columns (pitch TECH.p_um): diffusion columns and gate columns alternate;
- levels (y): one Metal2-only level at each row edge's rail band limit (a block's power grid lands its via
  stacks on the rails: Metal2 keeps Mn.b from TECH.rail_band_um), the contact level of each device row one
  Metal2 pitch inside it (the contact strips are extended to it in Metal1), and the middle tracks between
  the rows (Metal1 and Metal2), every level at least one Metal2 pitch from the next;
- primitives: a horizontal or vertical wire between neighbouring grid points on one layer, a Via1 at a grid
  point, a gate contact of a gate column at a middle track (poly pad, stub to the device, Cont, Metal1 pad).

Why the spacing is exact with so few constraints: levels are at least one wire pitch apart (Metal2 width +
space), and every primitive stays within half a Via1 pad (x) and half a wire (y) of its grid points, so two
different nets can only come too close at horizontally neighbouring grid points of one layer: one net per
grid point and never two nets on neighbours. A Via1 may not sit beside another (V1.b), nor one level above
another net's Via1 where Magic's GDS input would read the two as one contact (`Grid.via_joins`), and one
net on two neighbouring points must also draw the wire between them (no notch). Everything against the
fixed shapes (diffusion strips, gates, rails) is checked shape by shape when the primitives are made. A
final check of the drawn shapes against the spacing rules (`self_check`) guards the argument.

Mirror symmetry: a primitive is used by a net exactly when its mirror image is used by the mirror net. A
true/false pair that must cross the centre line (the cross-coupled pair of a latch: sT/sF) cannot keep exact
symmetry (its crossing point is on the axis, where its image would be the other net): `Setup.twist` names
those nets.
"""

from __future__ import annotations

import itertools
from dataclasses import dataclass, field

from abrail.errors import RoutingError
from abrail.layout import geometry as geo_mod
from abrail.layout.geometry import DiffTerminal, GateTerminal, Geometry
from abrail.layout.shapes import Rect
from abrail.placement.router import Route
from abrail.technology.rules import magic_joins, router_via_pads, rule, snap
from abrail.technology.tech import TECH

M1, M2 = "Metal1", "Metal2"
SPACE = {"Metal1": "M1.b", "Metal2": "Mn.b", "GatPoly": "Gat.b", "Via1": "V1.b", "Cont": "Cnt.b"}
CROSS = {("GatPoly", "Activ"): "Gat.d", ("Cont", "Activ"): "Cnt.e", ("GatPoly", "Cont"): "Cnt.f"}


def conflict(a: Rect, b: Rect) -> bool:
    """Two shapes break a spacing rule: different nets closer than the rule (or overlapping); one net's two
    separate shapes closer than the rule without touching (a notch). Cross-layer rules ignore the net except
    that a gate's own contact may sit on its own poly."""
    if a.layer == b.layer:
        name = SPACE.get(a.layer)
        if name is None:
            return False
        g = a.gap(b)
        if a.net is not None and a.net == b.net:
            if a.layer == "GatPoly":
                return False  # a gate's pad and stub are drawn joined to its own poly
            if a.layer in ("Via1", "Cont"):
                return g < rule(name) - 1e-6 and a != b
            return 1e-9 < g < rule(name) - 1e-6
        return g < rule(name) - 1e-6
    name = CROSS.get((a.layer, b.layer)) or CROSS.get((b.layer, a.layer))
    if name is None:
        return False
    if a.net is not None and a.net == b.net:
        return False
    return a.overlaps(b) or a.gap(b) < rule(name) - 1e-6


@dataclass
class Level:
    y: float
    layers: tuple[str, ...]
    kind: str  # "n" | "p" (a row's contact level), "mid" (middle track), "out" (Metal2 beyond a row)


@dataclass
class Prim:
    key: tuple
    shapes: list[Rect]  # with net None: filled in per net
    nodes: tuple  # grid points it uses: (layer, col, level)
    cost: int
    term: int | None = None  # gate contacts: index of the gate terminal


@dataclass
class GridRoute(Route):
    """A route on the grid: the track router's result, with the primitives used without their mirror image
    and the reserved Via1 site of each pin."""
    asymmetric: list[tuple] = field(default_factory=list)  # primitives used without their mirror image
    access: dict[str, tuple[float, float]] = field(default_factory=dict)  # pin -> reserved Via1 site

    def tracks_used(self) -> dict[str, int]:
        """Distinct levels that carry a horizontal run, per layer."""
        m1 = {round((r.y1 + r.y2) / 2, 3) for r in self.shapes if r.layer == M1 and r.x2 - r.x1 > r.y2 - r.y1}
        m2 = {round((r.y1 + r.y2) / 2, 3) for r in self.shapes if r.layer == M2 and r.x2 - r.x1 > r.y2 - r.y1}
        return {"Metal1": len(m1), "Metal2": len(m2)}


class Grid:
    """Levels, columns and primitives of one placed slice."""

    def __init__(self, g: Geometry, middle_tracks: int):
        self.g = g
        pr = g.problem
        self.w1 = TECH.wire_um
        self.w2 = TECH.m2_width_um
        self.pitch2 = snap(rule("Mn.a") + rule("Mn.b"))
        # a gate contact's Metal1 pad: endcaps over the Cont (M1.c1) and, along the track, long enough to
        # hold the minimum Metal1 area (M1.d) alone; it stays within one column pitch of its grid point, so
        # only neighbouring points (never two nets, by the model) can come near it
        self.gc_pad_um = max(snap(TECH.cont_um + 2 * TECH.m1_endcap_um), snap(rule("M1.d") / self.w1))
        if self.gc_pad_um / 2 >= 2 * TECH.p_um - self.w1 / 2 - rule("M1.b"):
            raise RoutingError(f"{g.problem.cell}: a gate contact pad of {self.gc_pad_um} um reaches past the "
                               f"neighbouring grid point")
        nmax = pr.nmos_max_um or TECH.dev["nmos_max_width_um"]
        pmax = pr.pmos_max_um or TECH.dev["pmos_max_width_um"]
        n_cont = TECH.contacts_y(TECH.n_bottom_um, TECH.n_bottom_um + nmax)
        p_cont = TECH.contacts_y(TECH.p_top_um - pmax, TECH.p_top_um)
        H = TECH.row_height_um
        # Metal2 keeps Mn.b from the band about each row edge where a block's power grid lands its strap-to-
        # rail via stacks (TECH.rail_band_um): the outer Metal2-only levels sit at that limit, and every
        # other level at least one Metal2 pitch inside them. A row's contact level is the first level above
        # its contacts' reach that is a pitch from the outer level (the contact strips are extended to it in
        # Metal1), so a Via1 pad on a row contact keeps Mn.b from a Metal2 wire on the outer level and that
        # wire passes every column.
        y_lo = snap(TECH.rail_band_um + rule("Mn.b") + self.w2 / 2)
        y_hi = snap(H - y_lo)
        yn = max(max(n_cont), snap(y_lo + self.pitch2))
        yp = min(min(p_cont), snap(y_hi - self.pitch2))
        mids = self._middle(yn, yp, middle_tracks)
        self.levels = [Level(y_lo, (M2,), "out"), Level(yn, (M1, M2), "n")]
        self.levels += [Level(y, (M1, M2), "mid") for y in mids]
        self.levels += [Level(yp, (M1, M2), "p"), Level(y_hi, (M2,), "out")]
        self._check_levels()
        self.cols = self._columns()
        self.fixed = list(g.fixed) + [r for r in geo_mod.frame(g.width_um)
                                      if r.layer in ("Metal1", "Activ", "GatPoly", "Cont") and r.net]
        self.prims: list[Prim] = []
        self._make()
        self.via_joins = self._via_joins()

    def _middle(self, yn: float, yp: float, n: int) -> list[float]:
        """The middle tracks, spread evenly between the row levels (each a Metal2 pitch from the next)."""
        if n < 1:
            raise RoutingError(f"{self.g.problem.cell}: at least one middle track is needed (asked for {n})")
        step = (yp - yn) / (n + 1)
        if step + 1e-9 < self.pitch2:
            raise RoutingError(f"{self.g.problem.cell}: {n} middle tracks do not fit between the row levels "
                               f"{yn} and {yp} um at the Metal2 pitch {self.pitch2} um")
        return [snap(yn + i * step) for i in range(1, n + 1)]

    # --- frame of the grid ---
    def _check_levels(self) -> None:
        ys = [lv.y for lv in self.levels]
        for a, b in zip(ys, ys[1:]):
            if b - a + 1e-9 < self.pitch2:
                raise RoutingError(f"{self.g.problem.cell}: grid levels {a} and {b} are closer than a Metal2 "
                                   f"pitch ({self.pitch2} um)")
        H = TECH.row_height_um
        keep = TECH.rail_band_um + rule("Mn.b")
        if ys[0] - self.w2 / 2 < keep - 1e-9 or ys[-1] + self.w2 / 2 > H - keep + 1e-9:
            raise RoutingError(f"{self.g.problem.cell}: the outer Metal2 levels come within Mn.b of the rail band")

    def _columns(self) -> list[int]:
        pad = TECH.via_um / 2 + TECH.via_endcap_um
        lim = max(rule("M1.b"), rule("Mn.b")) / 2
        out = []
        for c in range(-2, 2 * self.g.placement.slots + 3):
            x = self.g.x(c)
            if x - pad >= lim - 1e-9 and x + pad <= self.g.width_um - lim + 1e-9:
                out.append(c)
        return out

    def x(self, c: int) -> float:
        return self.g.x(c)

    def mirror_col(self, c: int) -> int:
        return 2 * self.g.placement.slots - c

    # --- primitive shapes ---
    def node_rect(self, layer: str, c: int, li: int) -> Rect:
        w = self.w1 if layer == M1 else self.w2
        return Rect.centred(layer, self.x(c), self.levels[li].y, w, w)

    def via_shapes(self, c: int, li: int) -> list[Rect]:
        v = TECH.via_um
        x, y = self.x(c), self.levels[li].y
        return [Rect.centred("Via1", x, y, v, v),
                Rect.centred(M1, x, y, snap(v + 2 * TECH.via_endcap_um), self.w1),
                Rect.centred(M2, x, y, snap(v + 2 * TECH.m2_endcap_um), self.w2)]

    def _make(self) -> None:
        L = len(self.levels)
        cols = self.cols
        for li, lv in enumerate(self.levels):
            for layer in lv.layers:
                w = self.w1 if layer == M1 else self.w2
                for c in cols:
                    if c + 1 in cols:
                        r = Rect.span(layer, self.x(c) - w / 2, lv.y - w / 2, self.x(c + 1) + w / 2, lv.y + w / 2)
                        self.prims.append(Prim(("h", layer, c, li), [r], ((layer, c, li), (layer, c + 1, li)), 2))
                    if li + 1 < L and layer in self.levels[li + 1].layers:
                        y2 = self.levels[li + 1].y
                        r = Rect.span(layer, self.x(c) - w / 2, lv.y - w / 2, self.x(c) + w / 2, y2 + w / 2)
                        self.prims.append(Prim(("v", layer, c, li), [r], ((layer, c, li), (layer, c, li + 1)), 3))
            if M1 in lv.layers and M2 in lv.layers:
                for c in cols:
                    self.prims.append(Prim(("via", c, li), self.via_shapes(c, li), ((M1, c, li), (M2, c, li)), 4))
        for ti, t in enumerate(self.g.gate_terms):
            for li, lv in enumerate(self.levels):
                if lv.kind == "mid" and t.col in cols:
                    self.prims.append(Prim(("gc", t.col, li, t.rows), self.contact_shapes(t, li), ((M1, t.col, li),), 0, ti))

    def _via_joins(self) -> list[tuple[tuple[int, int], tuple[int, int]]]:
        """Pairs of Via1 grid points, not side by side on one level, that Magic's GDS input reads as one
        contact area (rules.magic_joins): at the Metal2 pitch one level above the other, the two Via1 are
        V1.b apart, legal to the kit's DRC but one net to Magic and netgen. Two nets may not hold both."""
        out = []
        for li, lv in enumerate(self.levels):
            if not (M1 in lv.layers and M2 in lv.layers):
                continue
            for lj in range(li + 1, len(self.levels)):
                if not (M1 in self.levels[lj].layers and M2 in self.levels[lj].layers):
                    continue
                a = self.via_shapes(self.cols[0] + 1, li)[0]
                if self.levels[lj].y - lv.y > 2 * (TECH.via_um + rule("V1.b")):
                    break
                for dc in (-1, 0, 1):
                    b = self.via_shapes(self.cols[0] + 1 + dc, lj)[0]
                    if magic_joins(a, b):
                        out += [((c, li), (c + dc, lj)) for c in self.cols if c + dc in self.cols]
        return out

    def landing_clearance(self, c: int, li: int) -> tuple[list[tuple], list[tuple]] | None:
        """A block router's Via2 landing on the Metal2 grid point (c, li): the Metal2 grid points that must
        hold no other net and the Via1 points (col, level) that must hold no other net's Via1, for the
        router's Via2 pad (rules.router_via_pads) that needs the fewest; None when every pad comes within
        Mn.b of the rail band (TECH.rail_band_um). Spacing with square corners, as the LEF's access check."""
        H, space = TECH.row_height_um, rule("Mn.b")
        keep = TECH.rail_band_um + space
        x, y = self.x(c), self.levels[li].y
        pad2 = snap(TECH.via_um + 2 * TECH.m2_endcap_um)

        def near(a: Rect, b: Rect) -> bool:
            dx = max(b.x1 - a.x2, a.x1 - b.x2, 0.0)
            dy = max(b.y1 - a.y2, a.y1 - b.y2, 0.0)
            return max(dx, dy) < space - 1e-9

        best = None
        for w, h in router_via_pads("Via2", M2):
            pad = Rect.centred(M2, x, y, w, h)
            if pad.y1 < keep - 1e-9 or pad.y2 > H - keep + 1e-9:
                continue
            nodes, vias = [], []
            for lj, lv in enumerate(self.levels):
                if M2 not in lv.layers:
                    continue
                for cc in range(c - 3, c + 4):
                    if cc not in self.cols or (cc, lj) == (c, li):
                        continue
                    if near(pad, self.node_rect(M2, cc, lj)):
                        nodes.append((M2, cc, lj))
                    if M1 in lv.layers and near(pad, Rect.centred(M2, self.x(cc), lv.y, pad2, self.w2)):
                        vias.append((cc, lj))
            if best is None or len(nodes) + len(vias) < len(best[0]) + len(best[1]):
                best = (nodes, vias)
        return best

    def contact_shapes(self, t: GateTerminal, li: int) -> list[Rect]:
        x, y = self.x(t.col), self.levels[li].y
        c, L, pad = TECH.cont_um, TECH.gate_l_um, TECH.poly_pad_um
        out = [Rect.centred("GatPoly", x, y, pad, pad), Rect.centred("Cont", x, y, c, c),
               Rect.centred(M1, x, y, self.gc_pad_um, self.w1)]
        if t.rows == "p":
            out.append(Rect.span("GatPoly", x - L / 2, y, x + L / 2, t.stub_from_y))
        if t.rows == "n":
            out.append(Rect.span("GatPoly", x - L / 2, t.stub_from_y, x + L / 2, y))
        return out


def _with_net(shapes: list[Rect], net: str) -> list[Rect]:
    return [Rect(r.layer, r.x1, r.y1, r.x2, r.y2, net) for r in shapes]


REACH_UM = 0.35  # beyond every spacing rule checked here


class _Fixed:
    """The fixed shapes, bucketed along x for quick conflict queries."""

    def __init__(self, shapes: list[Rect], bucket_um: float = 1.0):
        self.b = bucket_um
        self.buckets: dict[int, list[Rect]] = {}
        for r in shapes:
            for k in range(int((r.x1 - REACH_UM) // bucket_um), int((r.x2 + REACH_UM) // bucket_um) + 1):
                self.buckets.setdefault(k, []).append(r)

    def near(self, shapes: list[Rect]):
        seen = set()
        for s in shapes:
            for k in range(int(s.x1 // self.b), int(s.x2 // self.b) + 1):
                for r in self.buckets.get(k, ()):
                    if id(r) not in seen:
                        seen.add(id(r))
                        yield r

    def clash(self, shapes: list[Rect]) -> bool:
        near = list(self.near(shapes))
        return any(conflict(a, b) for a in shapes for b in near)


@dataclass
class _Terminal:
    net: str
    node: tuple | None  # a diffusion terminal's grid point (Metal1 at its row level)
    gate: int | None  # index into Geometry.gate_terms
    col: int


def _terminals(grid: Grid) -> dict[str, list[_Terminal]]:
    g = grid.g
    row_level = {lv.kind: li for li, lv in enumerate(grid.levels) if lv.kind in ("n", "p")}
    out: dict[str, list[_Terminal]] = {}
    for t in g.diff_terms:
        out.setdefault(t.net, []).append(_Terminal(t.net, (M1, t.col, row_level[t.row]), None, t.col))
    for i, t in enumerate(g.gate_terms):
        out.setdefault(t.net, []).append(_Terminal(t.net, None, i, t.col))
    return out


def _strip_extensions(grid: Grid) -> list[Rect]:
    """A diffusion strip that does not reach its row level (a narrower device) is extended in Metal1 to
    cover the grid point, so a wire or Via1 there lands on it."""
    out = []
    for t in grid.g.diff_terms:
        li = next(i for i, lv in enumerate(grid.levels) if lv.kind == t.row)
        node = grid.node_rect(M1, t.col, li)
        lo, hi = min(t.strip.y1, node.y1), max(t.strip.y2, node.y2)
        if (lo, hi) != (t.strip.y1, t.strip.y2):
            out.append(Rect(M1, t.strip.x1, lo, t.strip.x2, hi, t.net))
    return out


class Setup:
    """What the router works on: the grid, the nets and their terminals, which primitives each net may use
    (those clear of the fixed shapes, within its columns), the mirror map and the nets that must cross the
    centre line as a true/false pair (twist)."""

    def __init__(self, g: Geometry, pins: list[str], middle_tracks: int, symmetric: bool = True,
                 margin_columns: int = 3):
        self.g = g
        cell = g.problem.cell
        self.grid = grid = Grid(g, middle_tracks)
        self.ext = _strip_extensions(grid)
        fixed = _Fixed(grid.fixed + self.ext)
        self.terms = _terminals(grid)
        self.pins = list(pins)
        nets = []
        for net, ts in sorted(self.terms.items()):
            if len(ts) == 1 and net not in pins:
                if ts[0].gate is None and sum((d.source == net) + (d.drain == net) for d in g.problem.devices) >= 2:
                    continue  # two devices joined by the diffusion they share: nothing to route
                raise RoutingError(f"{cell}: net {net} has one terminal and is no pin: it floats")
            nets.append(net)
        for p in pins:
            if p not in self.terms:
                raise RoutingError(f"{cell}: pin {p} touches no diffusion or gate of the placed slice")
        self.nets = nets
        self.mirror = (g.problem.net_mirror() or {}) if symmetric else {}
        self.centre = g.placement.slots  # the centre half-column
        span = {n: (min(t.col for t in self.terms[n]), max(t.col for t in self.terms[n])) for n in nets}
        # a true/false net with terminals on both sides of the centre must cross it
        self.twist = {n for n in nets if self.mirror.get(n, n) != n and span[n][0] < self.centre < span[n][1]}
        self.prim = {p.key: p for p in grid.prims}
        self.allowed: dict[str, dict[tuple, Prim]] = {}
        for net in nets:
            lo, hi = span[net][0] - margin_columns, span[net][1] + margin_columns
            own_gates = {t.gate for t in self.terms[net] if t.gate is not None}
            a = {}
            for p in grid.prims:
                if p.term is not None and p.term not in own_gates:
                    continue
                cs = [nd[1] for nd in p.nodes]
                if min(cs) < lo or max(cs) > hi:
                    continue
                if not fixed.clash(_with_net(p.shapes, net)):
                    a[p.key] = p
            self.allowed[net] = a
        for net in nets:
            for t in self.terms[net]:
                if t.node and not any(t.node in p.nodes for p in self.allowed[net].values()):
                    raise RoutingError(f"{cell}: the {net} contact at column {t.col} has no way out on the grid")
                if t.gate is not None and not any(p.term == t.gate for p in self.allowed[net].values()):
                    raise RoutingError(f"{cell}: the {net} gate at column {t.col} has no legal contact level")
        # gate contacts of different gates that break a rule together (poly of a split column)
        self.gc_conflicts: dict[tuple, set] = {}
        # two contacts of one net whose Metal1 pads would leave a notch: legal when the net's wire fills it
        self.gc_joins: dict[tuple, list[tuple]] = {}
        gcs = [(net, p) for net in nets for p in self.allowed[net].values() if p.term is not None]
        for (na, pa), (nb, pb) in itertools.combinations(gcs, 2):
            if pa.term == pb.term or abs(pa.nodes[0][1] - pb.nodes[0][1]) > 4:
                continue
            sa, sb = _with_net(pa.shapes, na), _with_net(pb.shapes, nb)
            if na == nb:
                fill = self._notch_fill(na, pa, pb, sa, sb)
                if fill is not None:
                    if fill:
                        self.gc_joins[(pa.key, pb.key)] = fill
                    continue
            if any(conflict(x, y) for x in sa for y in sb):
                self.gc_conflicts.setdefault(pa.key, set()).add(pb.key)
                self.gc_conflicts.setdefault(pb.key, set()).add(pa.key)

    def _notch_fill(self, net: str, pa: Prim, pb: Prim, sa: list[Rect], sb: list[Rect]) -> list[tuple] | None:
        """Two gate contacts of one net: [] when they are clear of each other, the Metal1 wires that fill the
        notch between their pads when only the pads come too close (same level, one grid point between),
        None when they clash otherwise (poly, contact) or the filling wires are not the net's to use."""
        if any(conflict(x, y) for x in sa for y in sb if x.layer != M1):
            return None
        if not any(conflict(x, y) for x in sa for y in sb if x.layer == M1):
            return []
        (_, ca, la), (_, cb, lb) = pa.nodes[0], pb.nodes[0]
        lo = min(ca, cb)
        if la != lb or abs(ca - cb) != 2:
            return None
        fill = [("h", M1, lo, la), ("h", M1, lo + 1, la)]
        return fill if all(k in self.allowed[net] for k in fill) else None

    def image(self, key: tuple) -> tuple:
        return _mirror_key(self.grid, key)


def _tidy(su: "Setup", routes: dict[str, set]) -> dict[str, set]:
    """One net on two neighbouring grid points draws the wire between them (no notch)."""
    out = {}
    for net, keys in routes.items():
        keys = set(keys)
        nodes = {nd for k in keys for nd in su.prim[k].nodes}
        for layer, c, li in nodes:
            if (layer, c + 1, li) in nodes and ("h", layer, c, li) in su.allowed[net]:
                keys.add(("h", layer, c, li))
        for (ka, kb), fill in su.gc_joins.items():
            if ka in keys and kb in keys:
                keys.update(fill)
        out[net] = keys
    return out


def _mirror_key(grid: Grid, key: tuple) -> tuple:
    kind = key[0]
    mc = grid.mirror_col
    if kind == "h":
        return ("h", key[1], mc(key[2]) - 1, key[3])
    if kind == "v":
        return ("v", key[1], mc(key[2]), key[3])
    if kind == "via":
        return ("via", mc(key[1]), key[2])
    if kind == "gc":
        return ("gc", mc(key[1]), key[2], key[3])
    raise ValueError(key)


def _pin_rect(shapes: list[Rect], pin: str, at: tuple[float, float]) -> Rect:
    """The pin's Metal1 shape under its reserved Via1 site (the largest one there)."""
    x, y = at
    cands = [r for r in shapes if r.net == pin and r.layer == M1 and r.x1 <= x <= r.x2 and r.y1 <= y <= r.y2]
    return max(cands, key=lambda r: (r.area, -r.x1, -r.y1))


def self_check(shapes: list[Rect]) -> list[str]:
    """Spacing faults among the routed and fixed shapes (the solver's model guarded by plain geometry)."""
    out = []
    by_layer: dict[str, list[Rect]] = {}
    for r in shapes:
        by_layer.setdefault(r.layer, []).append(r)
    vias = sorted(by_layer.get("Via1", []), key=lambda r: r.x1)
    for i, a in enumerate(vias):
        for b in vias[i + 1:]:
            if b.x1 > a.x2 + REACH_UM:
                break
            if a.net != b.net and magic_joins(a, b):
                out.append(f"Via1: {a} and {b} are one contact to Magic (netgen LVS)")
    for layer, rs in by_layer.items():
        if layer not in SPACE:
            continue
        rs = sorted(rs, key=lambda r: r.x1)
        for i, a in enumerate(rs):
            for b in rs[i + 1:]:
                if b.x1 > a.x2 + REACH_UM:
                    break
                if a.net != b.net and conflict(a, b):
                    out.append(f"{layer}: {a} too close to {b}")
    return out
