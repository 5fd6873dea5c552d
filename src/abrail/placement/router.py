"""The slice router: assigns every signal net a horizontal Metal1 track between the device rows, joins its
diffusion contacts to the track by a Metal1 stub or a Metal2 stub with two Via1, and lands its gate contacts
on the track (contact pad at one of five x offsets around the gate). CP-SAT picks one option per net and per
terminal so that no two chosen shapes break a spacing rule; the rule values come from TECH.

Bad input is an error that names the net: a net with one terminal and no pin, or no option left for a
terminal, or no assignment at all under the fixed track count.
"""

from __future__ import annotations

import itertools
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from abrail.errors import RoutingError
from abrail.layout.geometry import DiffTerminal, GateTerminal, Geometry
from abrail.layout.shapes import Rect
from abrail.placement.limits import cpsat_solver, cpsat_status
from abrail.technology.rules import rule, snap
from abrail.technology.tech import TECH

# spacing between different nets, per layer (um), and across layers (layer_a, layer_b) -> min gap
SAME_LAYER = {
    "Metal1": lambda: rule("M1.b"),
    "Metal2": lambda: rule("Mn.b"),
    "GatPoly": lambda: rule("Gat.b"),
    "Via1": lambda: rule("V1.b"),
    "Cont": lambda: rule("Cnt.b"),
}
CROSS_LAYER = {
    ("GatPoly", "Activ"): lambda: rule("Gat.d"),
    ("GatPoly", "Cont"): lambda: rule("Cnt.f"),  # a diffusion contact beside a gate
    ("Cont", "Activ"): lambda: rule("Cnt.e"),  # a gate contact beside diffusion
}


@dataclass
class Option:
    key: str
    net: str
    track: int
    shapes: list[Rect]
    cost: int = 0
    m2: bool = False
    offset: int = 0
    access: bool = False  # reserved room for a block router's via, not drawn


@dataclass
class Route:
    shapes: list[Rect]
    tracks: dict[str, int]
    m2_stubs: int
    pin_shapes: dict[str, Rect] = field(default_factory=dict)
    seconds: float = 0.0

    def wirelength_um(self) -> float:
        return round(sum(max(r.x2 - r.x1, r.y2 - r.y1) for r in self.shapes if r.layer in ("Metal1", "Metal2")), 3)

    def tracks_used(self) -> dict[str, int]:
        m2 = {round((r.x1 + r.x2) / 2, 3) for r in self.shapes if r.layer == "Metal2"}
        return {"Metal1": len(set(self.tracks.values())), "Metal2": len(m2)}


def _conflict(a: Rect, b: Rect) -> bool:
    if a.layer == b.layer:
        rule_of = SAME_LAYER.get(a.layer)
        if rule_of is None:
            return False
        if a.net is not None and a.net == b.net and a.layer not in ("Via1", "Cont"):
            return False
        if a.net is not None and a.net == b.net and a.overlaps(b):
            return False
        return a.gap(b) < rule_of() - 1e-6
    pair = CROSS_LAYER.get((a.layer, b.layer)) or CROSS_LAYER.get((b.layer, a.layer))
    if pair is None:
        return False
    if a.net is not None and a.net == b.net:
        return False  # a gate contact on its own poly
    # a cross-layer spacing: overlap or closeness is a conflict, except a gate over its own channel
    # (fixed shapes, never compared with each other here)
    return a.gap(b) < pair() - 1e-6 or a.overlaps(b)


def _any_conflict(xs: list[Rect], ys: list[Rect]) -> bool:
    return any(_conflict(a, b) for a in xs for b in ys)


class _Builder:
    def __init__(self, g: Geometry, pins: list[str], tracks: int | None = None):
        self.g = g
        self.pins = set(pins)
        pr = g.problem
        self.tracks = TECH.tracks_y(tracks or pr.middle_tracks, pr.nmos_max_um or None, pr.pmos_max_um or None)
        self.w = TECH.wire_um
        self.options: list[Option] = []
        self.groups: list[list[int]] = []  # exactly one option of each group
        self.net_terms: dict[str, list] = {}
        for t in g.diff_terms:
            self.net_terms.setdefault(t.net, []).append(t)
        for t in g.gate_terms:
            self.net_terms.setdefault(t.net, []).append(t)
        self.term_of_option: dict[str, GateTerminal] = {}
        self.x_lo = rule("M1.b") / 2
        self.x_hi = g.width_um - rule("M1.b") / 2

    def inside(self, shapes: list[Rect]) -> bool:
        lim = {"Metal1": rule("M1.b") / 2, "Metal2": rule("Mn.b") / 2, "GatPoly": rule("Gat.b") / 2}
        return all(lim.get(r.layer, 0) <= r.x1 + 1e-9 and r.x2 <= self.g.width_um - lim.get(r.layer, 0) + 1e-9
                   for r in shapes)

    def add_group(self, opts: list[Option], what: str) -> None:
        opts = [o for o in opts if self.inside(o.shapes) and not _any_conflict(o.shapes, self.g.fixed)]
        if not opts:
            raise RoutingError(f"{self.g.problem.cell}: {what} has no legal option beside the fixed shapes")
        start = len(self.options)
        self.options += opts
        self.groups.append(list(range(start, len(self.options))))

    def term_x(self, t) -> float:
        return self.g.x(t.col)

    # --- options ---
    OFFSETS = (-2, -1, 0, 1, 2)  # gate-contact pad offsets, in quarter column pitches

    def extremes(self, net: str):
        terms = self.net_terms[net]
        lo = min(t.col for t in terms)
        hi = max(t.col for t in terms)
        left = [t for t in terms if t.col == lo]
        right = [t for t in terms if t.col == hi]
        return left, right

    def trunks(self, net: str) -> list[tuple[Option, GateTerminal | None, int, GateTerminal | None, int]]:
        """Trunk options on each track. The trunk runs between the extreme terminals' centres; where an
        extreme terminal is a gate, its end follows that gate's pad offset."""
        left, right = self.extremes(net)
        lg = left[0] if len(left) == 1 and isinstance(left[0], GateTerminal) else None
        rg = right[0] if len(right) == 1 and isinstance(right[0], GateTerminal) else None
        out = []
        if left[0].col == right[0].col:
            for t in range(len(self.tracks)):
                out.append((Option(f"trunk:{net}:t{t}", net, t, []), None, 0, None, 0))
            return out
        for t, y in enumerate(self.tracks):
            for kl in (self.OFFSETS if lg else (0,)):
                for kr in (self.OFFSETS if rg else (0,)):
                    xa = self.g.x(left[0].col) + kl * TECH.p_um / 2
                    xb = self.g.x(right[0].col) + kr * TECH.p_um / 2
                    r = Rect.span("Metal1", xa, y - self.w / 2, xb, y + self.w / 2, net)
                    out.append((Option(f"trunk:{net}:t{t}:l{kl}:r{kr}", net, t, [r]), lg, kl, rg, kr))
        return out

    def diff_options(self, term: DiffTerminal) -> list[Option]:
        out = []
        x = self.term_x(term)
        w = self.w
        for t, y in enumerate(self.tracks):
            edge = term.strip.y2 if term.row == "n" else term.strip.y1
            stub = Rect.span("Metal1", x - w / 2, edge, x + w / 2, y + (w / 2 if term.row == "p" else -w / 2), term.net)
            junction = Rect.centred("Metal1", x, y, w, w, term.net)
            out.append(Option(f"diff:{term.net}:{term.row}{term.col}:t{t}:m1", term.net, t, [stub, junction]))
            vy = term.inner_y
            v = TECH.via_um
            reach = v / 2 + TECH.via_endcap_um
            m2_reach = v / 2 + TECH.m2_endcap_um
            shapes = [
                Rect.centred("Via1", x, vy, v, v, term.net),
                self.strip_with_via(term, vy, reach),
                Rect.span("Metal2", x - TECH.m2_width_um / 2, min(vy, y) - m2_reach, x + TECH.m2_width_um / 2,
                          max(vy, y) + m2_reach, term.net),
                Rect.centred("Via1", x, y, v, v, term.net),
                Rect.span("Metal1", x - reach, y - w / 2, x + reach, y + w / 2, term.net),
            ]
            out.append(Option(f"diff:{term.net}:{term.row}{term.col}:t{t}:m2", term.net, t, shapes, cost=10, m2=True))
        return out

    def strip_with_via(self, term: DiffTerminal, vy: float, reach: float) -> Rect:
        """The contact strip grown to carry a stacked Via1 with its endcap, and long enough for M1.d (the
        strip of a one-contact device is smaller than the minimum area)."""
        w = self.w
        min_len = snap(rule("M1.d") / w)
        if term.row == "n":
            lo = min(term.strip.y1, vy - reach)
            hi = max(term.strip.y2, vy + reach, lo + min_len)
        else:
            hi = max(term.strip.y2, vy + reach)
            lo = min(term.strip.y1, vy - reach, hi - min_len)
        return Rect.span("Metal1", self.term_x(term) - w / 2, lo, self.term_x(term) + w / 2, hi, term.net)

    def access_shapes(self, net: str, x: float, y: float) -> list[Rect]:
        """Room for a router's Via1 onto a pin at (x, y): the cut, its Metal1 pad and its Metal2 pad
        (endcaps along the vertical Metal2 direction). Reserved, not drawn."""
        v = TECH.via_um
        return [Rect.centred("Via1", x, y, v, v, net),
                Rect.centred("Metal1", x, y, v + 2 * TECH.via_endcap_um, v + 2 * rule("V1.c"), net),
                Rect.centred("Metal2", x, y, TECH.m2_width_um, v + 2 * TECH.m2_endcap_um, net)]

    def gate_options(self, term: GateTerminal) -> list[Option]:
        out = []
        gx = self.term_x(term)
        pad = TECH.poly_pad_um
        L = TECH.gate_l_um
        c = TECH.cont_um
        m1_len = snap(c + 2 * TECH.m1_endcap_um)  # endcaps across the track, sides flush (M1.c = 0)
        for t, y in enumerate(self.tracks):
            for k, vertical in itertools.product(self.OFFSETS, (False, True)):
                cx = round(gx + k * TECH.p_um / 2, 4)
                # the contact's Metal1 needs endcaps on two opposite sides (M1.c1): across the track
                # (narrow, pokes out of the track) or along it (wide, stays inside the track)
                m1 = (Rect.centred("Metal1", cx, y, c, m1_len, term.net) if vertical
                      else Rect.centred("Metal1", cx, y, m1_len, self.w, term.net))
                shapes = [
                    Rect.span("GatPoly", min(cx - pad / 2, gx - L / 2), y - pad / 2, max(cx + pad / 2, gx + L / 2),
                              y + pad / 2, term.net),
                    Rect.centred("Cont", cx, y, c, c, term.net),
                    m1,
                ]
                if term.rows == "p":
                    shapes.append(Rect.span("GatPoly", gx - L / 2, y, gx + L / 2, term.stub_from_y, term.net))
                if term.rows == "n":
                    shapes.append(Rect.span("GatPoly", gx - L / 2, term.stub_from_y, gx + L / 2, y, term.net))
                o = Option(f"gate:{term.net}:{term.rows}{term.col}:t{t}:o{k}:{'v' if vertical else 'h'}", term.net,
                           t, shapes, cost=abs(k))
                o.offset = k
                out.append(o)
        return out

    def area_options(self, net: str, term: GateTerminal) -> list[Option]:
        """A net that is one gate contact alone gets a Metal1 stretch along its track: M1.d area and room
        for a pin."""
        out = []
        length = snap(rule("M1.d") / self.w)
        gx = self.term_x(term)
        for t, y in enumerate(self.tracks):
            for side in (-1, 1):
                for k in self.OFFSETS:
                    cx = gx + k * TECH.p_um / 2
                    end = cx + side * length
                    r = Rect.span("Metal1", cx, y - self.w / 2, end, y + self.w / 2, net)
                    out.append(Option(f"area:{net}:t{t}:{side}:o{k}", net, t, [r], cost=1))
        return out


REACH_UM = 0.3  # more than any spacing rule the router checks (V1.b = 0.22 is the largest)


def _near_pairs(options: list[Option]):
    """Pairs of options whose bounding boxes come within REACH_UM of each other (a sweep over x), so the
    exact shape-by-shape check runs only where a conflict is possible."""
    boxes = []
    for i, o in enumerate(options):
        if not o.shapes:
            continue
        boxes.append((min(r.x1 for r in o.shapes), max(r.x2 for r in o.shapes),
                      min(r.y1 for r in o.shapes), max(r.y2 for r in o.shapes), i))
    boxes.sort()
    for a in range(len(boxes)):
        x1, x2, y1, y2, i = boxes[a]
        for b in range(a + 1, len(boxes)):
            u1, u2, v1, v2, j = boxes[b]
            if u1 > x2 + REACH_UM:
                break
            if v1 > y2 + REACH_UM or y1 > v2 + REACH_UM:
                continue
            yield (i, j) if i < j else (j, i)


def _devices_on(g: Geometry, net: str) -> int:
    return sum((d.source == net) + (d.drain == net) + (d.gate == net) for d in g.problem.devices)


def _term_of(o: Option, b: "_Builder"):
    return b.term_of_option[o.key]


def route(g: Geometry, pins: list[str], seconds: float = 30.0, tracks: int | None = None) -> Route:
    """Route one placed slice; RoutingError names the net when it cannot."""
    import time

    t0 = time.perf_counter()
    b = _Builder(g, pins, tracks)
    cell = g.problem.cell
    trunk_of: dict[str, list[int]] = {}
    trunk_ends: list[tuple[int, GateTerminal | None, int, GateTerminal | None, int]] = []
    for net, terms in sorted(b.net_terms.items()):
        if len(terms) == 1 and net not in b.pins:
            if isinstance(terms[0], DiffTerminal) and _devices_on(g, net) >= 2:
                del b.net_terms[net]  # two devices joined by the diffusion they share: nothing to route
                continue
            raise RoutingError(f"{cell}: net {net} has one terminal and is no pin: it floats")
        cols = {term.col for term in terms}
        for opt, lg, kl, rg, kr in b.trunks(net):
            trunk_of.setdefault(net, []).append(len(b.options))
            trunk_ends.append((len(b.options), lg, kl, rg, kr))
            b.options.append(opt)
        for term in terms:
            if isinstance(term, DiffTerminal):
                b.add_group(b.diff_options(term), f"net {net} contact at column {term.col}")
            else:
                opts = b.gate_options(term)
                for o in opts:
                    b.term_of_option[o.key] = term
                b.add_group(opts, f"net {net} gate at column {term.col}")
        if len(terms) == 1 and isinstance(terms[0], GateTerminal):
            b.add_group(b.area_options(net, terms[0]), f"net {net} pin stretch")

    # pin access: each signal pin keeps room for one Via1 from the block router, on a diffusion strip's
    # inner contact or on a gate contact pad. Access options are reserved space only (never drawn).
    access_of: dict[str, list[int]] = {}
    needs: dict[int, int] = {}  # access option -> the gate option it sits on
    for net, terms in sorted(b.net_terms.items()):
        if net not in b.pins:
            continue
        for term in terms:
            if isinstance(term, DiffTerminal):
                o = Option(f"access:{net}:{term.row}{term.col}", net, -1,
                           b.access_shapes(net, b.term_x(term), term.inner_y), access=True)
                if b.inside(o.shapes) and not _any_conflict(o.shapes, g.fixed):
                    access_of.setdefault(net, []).append(len(b.options))
                    b.options.append(o)
        for i, go in list(enumerate(b.options)):
            if go.key.startswith(f"gate:{net}:"):
                cont = next(r for r in go.shapes if r.layer == "Cont")
                x, y = (cont.x1 + cont.x2) / 2, (cont.y1 + cont.y2) / 2
                o = Option(f"access:{go.key}", net, go.track, b.access_shapes(net, x, y), access=True)
                if b.inside(o.shapes) and not _any_conflict(o.shapes, g.fixed):
                    needs[len(b.options)] = i
                    access_of.setdefault(net, []).append(len(b.options))
                    b.options.append(o)
        if not access_of.get(net):
            raise RoutingError(f"{cell}: pin {net} has no place a block router's Via1 could land")

    m = cp_model.CpModel()
    var = [m.NewBoolVar(o.key) for o in b.options]
    for net, idxs in access_of.items():
        m.AddBoolOr([var[i] for i in idxs])
    for a, gi in needs.items():
        m.AddImplication(var[a], var[gi])
    nets = sorted(b.net_terms)
    for net in nets:
        m.AddExactlyOne(var[i] for i in trunk_of[net])
    for grp in b.groups:
        m.AddExactlyOne(var[i] for i in grp)
    for i, o in enumerate(b.options):
        if o.access and o.track < 0:
            continue
        if not o.key.startswith("trunk:"):
            same_track = [var[j] for j in trunk_of[o.net] if b.options[j].track == o.track]
            m.AddBoolOr(same_track).OnlyEnforceIf(var[i])
    # a net whose terminals share one column has no trunk: keep one stub on Metal1, so the Metal1 on its
    # track is more than two via landings (M1.d)
    for net, terms in b.net_terms.items():
        if len({t.col for t in terms}) == 1 and len(terms) > 1:
            m.Add(sum(var[i] for i, o in enumerate(b.options) if o.net == net and o.m2) <= len(terms) - 1)
    # a trunk's end sits on its extreme gate's pad: the pad's offset must match the trunk end
    gate_opts: dict[int, list[int]] = {}
    for i, o in enumerate(b.options):
        if o.key.startswith("gate:"):
            gate_opts.setdefault(id(_term_of(o, b)), []).append(i)
    for i, lg, kl, rg, kr in trunk_ends:
        for term, k in ((lg, kl), (rg, kr)):
            if term is None:
                continue
            for j in gate_opts[id(term)]:
                if b.options[j].track == b.options[i].track and b.options[j].offset != k:
                    m.AddBoolOr([var[i].Not(), var[j].Not()])
    # trunks must clear fixed shapes
    for idxs in trunk_of.values():
        for i in idxs:
            if _any_conflict(b.options[i].shapes, g.fixed) or not b.inside(b.options[i].shapes):
                m.Add(var[i] == 0)
    # pairwise conflicts between options of different groups
    group_of = {}
    for gi, grp in enumerate(b.groups):
        for i in grp:
            group_of[i] = gi
    for i, j in _near_pairs(b.options):
        oi, oj = b.options[i], b.options[j]
        if group_of.get(i, ("t", i)) == group_of.get(j, ("t", j)) and i in group_of:
            continue
        if oi.net == oj.net and oi.track != oj.track and oi.track >= 0 and oj.track >= 0:
            continue  # cannot both be chosen
        if oi.net == oj.net and (oi.access or oj.access):
            continue  # a router's via on its own net's metal
        if oi.net == oj.net and (oi.key.startswith("trunk:") or oj.key.startswith("trunk:")):
            continue
        if _any_conflict(oi.shapes, oj.shapes):
            m.AddBoolOr([var[i].Not(), var[j].Not()])
    mirror = g.problem.net_mirror()
    if mirror is not None:
        _mirror_constraints(m, var, b, mirror)
    m.Minimize(sum(o.cost * var[i] for i, o in enumerate(b.options)))
    s = cpsat_solver(seconds)  # deterministic seconds, one worker (limits.py)
    st = cpsat_status(s, s.Solve(m), f"{cell}: track routing with {len(b.tracks)} middle tracks")
    if st == "INFEASIBLE":
        raise RoutingError(f"{cell}: no routing with {len(b.tracks)} middle tracks for nets {', '.join(nets)} "
                           f"(INFEASIBLE)")
    chosen = [o for i, o in enumerate(b.options) if s.Value(var[i]) and not o.access]
    shapes = [r for o in chosen for r in o.shapes]
    tracks = {o.net: o.track for o in chosen if o.key.startswith("trunk:")}
    r = Route(shapes, tracks, sum(o.m2 for o in chosen), seconds=time.perf_counter() - t0)
    r.pin_shapes = _pins(g, r, pins)
    return r


def _shape_key(shapes: list[Rect]) -> tuple:
    return tuple(sorted((r.layer, round(r.x1, 3), round(r.y1, 3), round(r.x2, 3), round(r.y2, 3), r.net)
                        for r in shapes))


def _mirror_constraints(m: cp_model.CpModel, var, b: "_Builder", mirror: dict[str, str]) -> None:
    """Mirror symmetry of the routing: an option is chosen exactly when its mirror image about the slice
    centre (true and false nets swapped) is chosen. An option without a mirror image is never chosen."""
    W = b.g.width_um
    index = {}
    for i, o in enumerate(b.options):
        index.setdefault((o.net, _shape_key(o.shapes)), []).append(i)
    for i, o in enumerate(b.options):
        image = [Rect(r.layer, round(W - r.x2, 4), r.y1, round(W - r.x1, 4), r.y2, mirror.get(r.net, r.net))
                 for r in o.shapes]
        js = index.get((mirror.get(o.net, o.net), _shape_key(image)), [])
        if not js:
            m.Add(var[i] == 0)
            continue
        m.Add(var[i] <= sum(var[j] for j in js))


def _pins(g: Geometry, r: Route, pins: list[str]) -> dict[str, Rect]:
    """For each signal pin, its largest Metal1 rectangle (trunk, stub or stretch) becomes the pin shape."""
    out = {}
    for p in pins:
        cands = [s for s in r.shapes + g.fixed if s.net == p and s.layer == "Metal1"]
        if not cands:
            raise RoutingError(f"{g.problem.cell}: pin {p} has no Metal1 shape to mark")
        out[p] = max(cands, key=lambda s: (s.area, -s.x1, -s.y1))
    return out
