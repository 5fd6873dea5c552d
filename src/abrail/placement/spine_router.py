"""The spine router: every signal net of a placed slice as one horizontal run per column gap and one vertical
spine per column, on the grid of Metal1 and Metal2 (grid_router.Grid), all nets chosen together by one CP-SAT
model (a gridded channel route with doglegs anywhere).

The shape of a net over its span (its leftmost to its rightmost terminal column):
- in each gap between two neighbouring columns, exactly one horizontal wire: one layer, one level;
- at each column, a **spine**: the vertical run on one layer from the lowest to the highest level that
  something of the net meets there (the wire of the gap on each side, a diffusion contact at its row level,
  the gate contact at its middle level). Where a horizontal wire or a Metal1 terminal meets a spine on the
  other layer, a Via1 joins them. A gate's contact level is chosen with the rest.
So every net is connected by construction (the horizontal run never breaks, and the spine joins what meets
it): the model needs no flow variables, only Booleans with clauses.

Spacing comes from the grid's argument (grid_router's module text): one net per grid point, never two nets
on horizontally neighbouring points of one layer (one net there draws the wire between: no notch), never two
Via1 side by side, gate contacts clear of each other; everything against the fixed shapes was settled when
the primitives were made. Mirror symmetry: a true net's choices equal the mirror images of its false net's
(a self-mirrored net's: its own). A true/false pair that must cross the centre line (the latch's sT/sF)
cannot be mirrored exactly; its choices are free and the objective counts those without their image.
Metal2 is used only where it carries something (no lone Via1 pad, no one-gap Metal2 wire between two Metal1
spines), so no Metal2 island falls under Mn.d; what is left of minimum area and same-net notches is patched
afterwards with the net's own metal (layout/patch.py) and the drawn shapes are checked again (self_check).

When the model is infeasible, the router names the columns whose spacing rules together leave no room (a
sufficient set of the solver's column assumptions): the placement to change is there. The model of the ADLBL
takes minutes to solve on one worker; `route` can start from a committed solution (a hint) and then only
checks it (see `route` and README).
"""

from __future__ import annotations

import json
import os
import time
from pathlib import Path

from ortools.sat.python import cp_model

from abrail.errors import RoutingError
from abrail.layout.geometry import Geometry
from abrail.layout.patch import patch
from abrail.layout.shapes import Rect
from abrail.placement.limits import cpsat_solver, cpsat_status
from abrail.placement.grid_router import M1, M2, GridRoute, Setup, _pin_rect, _tidy, _with_net, self_check
from abrail.technology.tech import TECH

H_COST, V_COST, VIA_COST, ASYM_COST = 2, 3, 4, 20
DIAGNOSE_SECONDS = 60.0  # budget for naming the crowded columns of an infeasible slice


class SpineModel:
    def __init__(self, su: Setup, reserve_access: bool = True, diagnose: bool = False):
        self.su = su
        grid = su.grid
        cell = su.g.problem.cell
        m = self.m = cp_model.CpModel()
        L = len(grid.levels)
        self.L = L
        has = {layer: [layer in lv.layers for lv in grid.levels] for layer in (M1, M2)}
        self.span: dict[str, tuple[int, int]] = {}
        self.hz: dict[tuple[str, int, str, int], cp_model.IntVar] = {}  # (net, gap col, layer, level)
        self.lay2: dict[tuple[str, int], cp_model.IntVar] = {}  # spine on Metal2
        self.cover: dict[tuple[str, int, int], cp_model.IntVar] = {}  # spine covers level
        self.vrun: dict[tuple[str, int, int], cp_model.IntVar] = {}  # spine runs from level to level + 1
        self.via: dict[tuple[str, int, int], cp_model.IntVar] = {}
        self.gc: dict[tuple[str, tuple], cp_model.IntVar] = {}  # gate contact primitive chosen
        users: dict[tuple[str, tuple], list] = {}  # (net, grid point) -> literals that put the net there
        cost = []

        one = m.NewBoolVar("one")
        m.Add(one == 1)

        def use(net, nd, lit):
            users.setdefault((net, nd), []).append(lit)

        def both(a, b):
            x = m.NewBoolVar("")
            m.AddBoolAnd([a, b]).OnlyEnforceIf(x)
            m.AddBoolOr([a.Not(), b.Not()]).OnlyEnforceIf(x.Not())
            return x

        for net in su.nets:
            allowed = su.allowed[net]
            terms = su.terms[net]
            lo_c, hi_c = min(t.col for t in terms), max(t.col for t in terms)
            self.span[net] = (lo_c, hi_c)
            # horizontal wire per gap
            for c in range(lo_c, hi_c):
                opts = []
                for layer in (M1, M2):
                    for li in range(L):
                        if ("h", layer, c, li) in allowed:
                            v = m.NewBoolVar(f"h|{net}|{c}|{layer}|{li}")
                            self.hz[(net, c, layer, li)] = v
                            opts.append(v)
                            cost.append(H_COST * v)
                            use(net, (layer, c, li), v)
                            use(net, (layer, c + 1, li), v)
                if not opts:
                    raise RoutingError(f"{cell}: net {net} has no free level between columns {c} and {c + 1}")
                m.AddExactlyOne(opts)
            # spine per column
            for c in range(lo_c, hi_c + 1):
                here = [t for t in terms if t.col == c]
                rows = {t.node[2] for t in here if t.node}
                gates = [t.gate for t in here if t.gate is not None]
                lay2 = m.NewBoolVar(f"m2|{net}|{c}")
                self.lay2[(net, c)] = lay2
                attach: list[list] = [[] for _ in range(L)]  # literals that meet the spine at each level
                ends: list[list[tuple[str, cp_model.IntVar]]] = [[] for _ in range(L)]  # (layer, literal)
                for side in (c - 1, c):
                    for layer in (M1, M2):
                        for li in range(L):
                            v = self.hz.get((net, side, layer, li))
                            if v is not None:
                                attach[li].append(v)
                                ends[li].append((layer, v))
                for r in rows:
                    attach[r].append(one)
                    ends[r].append((M1, one))  # the diffusion contact's Metal1
                if len(gates) > 1:
                    raise RoutingError(f"{cell}: net {net} has two gates in column {c}")
                if gates:
                    opts = []
                    for k, p in allowed.items():
                        if k[0] == "gc" and p.term == gates[0]:
                            v = m.NewBoolVar(f"gc|{net}|{k}")
                            self.gc[(net, k)] = v
                            opts.append(v)
                            attach[k[2]].append(v)
                            ends[k[2]].append((M1, v))  # the contact's Metal1 pad
                            use(net, (M1, c, k[2]), v)
                    if not opts:
                        raise RoutingError(f"{cell}: the {net} gate at column {c} has no legal contact level")
                    m.AddExactlyOne(opts)
                # cover[li] = something attaches at or below li and something at or above li
                a = []
                for li in range(L):
                    x = m.NewBoolVar("")
                    if attach[li]:
                        m.AddMaxEquality(x, attach[li])
                    else:
                        m.Add(x == 0)
                    a.append(x)
                below, above = [], []
                for li in range(L):
                    b = m.NewBoolVar("")
                    m.AddMaxEquality(b, [a[li]] + ([below[-1]] if below else []))
                    below.append(b)
                for li in reversed(range(L)):
                    b = m.NewBoolVar("")
                    m.AddMaxEquality(b, [a[li]] + ([above[0]] if above else []))
                    above.insert(0, b)
                cov = []
                for li in range(L):
                    x = both(below[li], above[li])
                    self.cover[(net, c, li)] = x
                    cov.append(x)
                    # the spine's layer must exist at every level it covers
                    if not has[M1][li]:
                        m.AddImplication(x, lay2)
                    if not has[M2][li]:
                        m.AddImplication(x, lay2.Not())
                    use(net, (M1, c, li), both(x, lay2.Not()))
                    use(net, (M2, c, li), both(x, lay2))
                for li in range(L - 1):
                    run = both(cov[li], cov[li + 1])
                    self.vrun[(net, c, li)] = run
                    for layer, lit in ((M1, lay2.Not()), (M2, lay2)):
                        if ("v", layer, c, li) not in allowed:
                            m.AddBoolOr([run.Not(), lit.Not()])
                    cost.append(V_COST * run)
                # Via1 where something on one layer meets the spine on the other
                for li in range(L):
                    need = []
                    for layer, lit in ends[li]:
                        need.append(both(lit, lay2 if layer == M1 else lay2.Not()))
                    if not need:
                        continue
                    if ("via", c, li) not in allowed:
                        for x in need:
                            m.Add(x == 0)
                        continue
                    v = m.NewBoolVar(f"via|{net}|{c}|{li}")
                    m.AddMaxEquality(v, need)
                    self.via[(net, c, li)] = v
                    cost.append(VIA_COST * v)
                    use(net, (M1, c, li), v)
                    use(net, (M2, c, li), v)
        # no Metal2 island under the minimum area (Mn.d): a spine is on Metal2 only when it runs between
        # levels or meets a Metal2 wire, and a one-gap Metal2 wire reaches a Metal2 run at one of its ends
        runs: dict[tuple[str, int], list] = {}
        for (net, c, li), v in self.vrun.items():
            runs.setdefault((net, c), []).append(v)
        real2: dict[tuple[str, int], cp_model.IntVar] = {}
        for (net, c), lay2 in self.lay2.items():
            ends2 = [v for (n_, g, layer, li), v in self.hz.items() if n_ == net and g in (c - 1, c) and layer == M2]
            m.AddBoolOr(runs.get((net, c), []) + ends2).OnlyEnforceIf(lay2)
            r2 = m.NewBoolVar("")
            m.AddBoolOr(runs.get((net, c), [])).OnlyEnforceIf(r2)
            m.AddImplication(r2, lay2)
            real2[(net, c)] = r2
        for (net, c, layer, li), v in self.hz.items():
            if layer != M2:
                continue
            alts = [real2[(net, c)], real2[(net, c + 1)]]
            alts += [w for w in (self.hz.get((net, c - 1, M2, li)), self.hz.get((net, c + 1, M2, li))) if w is not None]
            m.AddBoolOr(alts).OnlyEnforceIf(v)
        # grid points: who holds them
        self.own: dict[tuple[str, tuple], cp_model.IntVar] = {}
        node_nets: dict[tuple, list[str]] = {}
        for (net, nd), lits in users.items():
            o = m.NewBoolVar(f"own|{net}|{nd}")
            m.AddMaxEquality(o, lits)
            self.own[(net, nd)] = o
            node_nets.setdefault(nd, []).append(net)
        for net in su.nets:
            for t in su.terms[net]:
                if t.node:
                    m.Add(self.own[(net, t.node)] == 1)
        self.node_nets = node_nets
        self.col_lits: dict[int, cp_model.IntVar] = {}  # with diagnose: one literal enforcing each column

        def at(c):
            if not diagnose:
                return None
            if c not in self.col_lits:
                self.col_lits[c] = m.NewBoolVar(f"column|{c}")
            return self.col_lits[c]

        def add(ct, c):
            lit = at(c)
            if lit is not None:
                ct.OnlyEnforceIf(lit)

        for nd, ns in node_nets.items():
            if len(ns) > 1:
                add(m.AddAtMostOne(self.own[(n, nd)] for n in ns), nd[1])
        for (layer, c, li), ns in node_nets.items():
            nb = (layer, c + 1, li)
            for a_ in ns:
                for b_ in node_nets.get(nb, ()):
                    x, y = self.own[(a_, (layer, c, li))], self.own[(b_, nb)]
                    if a_ != b_ or ("h", layer, c, li) not in su.allowed[a_]:
                        add(m.AddBoolOr([x.Not(), y.Not()]), c)
        # Via1 beside Via1, whatever the nets
        self.via_at: dict[tuple[int, int], list] = {}
        for (net, c, li), v in self.via.items():
            self.via_at.setdefault((c, li), []).append(v)
        for (c, li), vs in self.via_at.items():
            for x in vs:
                for y in self.via_at.get((c + 1, li), ()):
                    add(m.AddBoolOr([x.Not(), y.Not()]), c)
        # Via1 one level above another that Magic reads as one contact with it (grid.via_joins)
        self.via_nets: dict[tuple[int, int], list[tuple[str, cp_model.IntVar]]] = {}
        for (net, c, li), v in self.via.items():
            self.via_nets.setdefault((c, li), []).append((net, v))
        for a_, b_ in su.grid.via_joins:
            for na, x in self.via_nets.get(a_, ()):
                for nb, y in self.via_nets.get(b_, ()):
                    if na != nb:
                        add(m.AddBoolOr([x.Not(), y.Not()]), a_[0])
        # gate contacts of different gates clear of each other; one net's two contacts whose pads leave a
        # notch only with the Metal1 point between them the net's (the wire fills the notch)
        gc_of = {k: v for (net, k), v in self.gc.items()}
        for ka, kbs in su.gc_conflicts.items():
            for kb in kbs:
                if ka < kb and ka in gc_of and kb in gc_of:
                    add(m.AddBoolOr([gc_of[ka].Not(), gc_of[kb].Not()]), ka[1])
        for (ka, kb), fill in su.gc_joins.items():
            if ka in gc_of and kb in gc_of:
                net = next(n for (n, k) in self.gc if k == ka)
                mid = self.own.get((net, (M1, fill[1][2], fill[1][3])))
                m.AddBoolOr([gc_of[ka].Not(), gc_of[kb].Not()] + ([mid] if mid is not None else []))
        self.asym = []
        if su.mirror:
            self._symmetry()
        self.access: dict[str, list[tuple[tuple, cp_model.IntVar]]] = {}
        self.landing: dict[str, list[tuple[tuple, cp_model.IntVar]]] = {}
        if reserve_access:
            self._access()
        m.Minimize(sum(cost) + ASYM_COST * sum(self.asym))

    def crowded_columns(self, seconds: float = 60.0) -> list[int] | None:
        """Columns whose spacing rules together leave no routing (a sufficient set, from the solver's
        assumptions); None when the model is feasible. Needs the model built with diagnose=True."""
        m = self.m
        m.ClearObjective()
        m.ClearAssumptions()
        lits = [self.col_lits[c] for c in sorted(self.col_lits)]
        m.AddAssumptions(lits)
        s = cpsat_solver(seconds)
        st = s.Solve(m)
        if st != cp_model.INFEASIBLE:
            return None
        idx = {v.Index(): c for c, v in self.col_lits.items()}
        return sorted(idx[i] for i in s.SufficientAssumptionsForInfeasibility())

    def _pairs(self):
        """(variable, image variable or None, twist?) for every choice of every net."""
        su = self.su
        mc = su.grid.mirror_col
        mir = su.mirror
        for (net, c, layer, li), v in self.hz.items():
            yield net, v, self.hz.get((mir.get(net, net), mc(c) - 1, layer, li))
        for (net, c), v in self.lay2.items():
            yield net, v, self.lay2.get((mir.get(net, net), mc(c)))
        for (net, k), v in self.gc.items():
            yield net, v, self.gc.get((mir.get(net, net), su.image(k)))

    def _symmetry(self) -> None:
        m, su = self.m, self.su
        for net, v, img in self._pairs():
            if net in su.twist:
                d = m.NewBoolVar("")
                if img is None:
                    m.Add(d == v)
                else:
                    m.Add(v - img <= d)
                self.asym.append(d)
            elif img is None:
                m.Add(v == 0)
            else:
                m.Add(v == img)

    def _access(self) -> None:
        """Each signal pin keeps one Metal1 grid point where a block router's Via1 fits: no other net's
        Metal2 on it or beside it, no Via1 beside it."""
        su, m = self.su, self.m
        grid = su.grid
        for p in su.pins:
            opts = []
            for (net, nd), o in self.own.items():
                if net != p or nd[0] != M1 or M2 not in grid.levels[nd[2]].layers:
                    continue
                _, c, li = nd
                a = m.NewBoolVar(f"access|{p}|{nd}")
                m.AddImplication(a, o)
                for cc in (c - 1, c, c + 1):
                    for other in self.node_nets.get((M2, cc, li), []):
                        if other != p:
                            m.AddBoolOr([a.Not(), self.own[(other, (M2, cc, li))].Not()])
                    if cc != c:
                        for v in self.via_at.get((cc, li), []):
                            m.AddBoolOr([a.Not(), v.Not()])
                opts.append((nd, a))
            if not opts:
                raise RoutingError(f"{su.g.problem.cell}: pin {p} has no grid point for a block router's Via1")
            m.AddBoolOr([a for _, a in opts])
            self.access[p] = opts
            self._landing(p)

    def _landing(self, p: str) -> None:
        """The pin's net also keeps one Metal2 grid point where a block router's Via2 lands from Metal3: no
        other net's Metal2 or Via1 within Mn.b of the router's Via2 pad there (Grid.landing_clearance: on a
        level one Metal2 pitch from the next, the points beside it and those above and below it), and the
        pad keeps Mn.b from the rail band.

        Why, besides the Via1 site: this slice's Metal2 runs along every level, so a Via1 on a pin's Metal1
        may leave the router no Metal2 way out. Measured in the block (OpenROAD 26Q2): with only a Via1
        site, RAck (Metal1 alone, under LReq's Metal2) passed pin access but every route out of it shorted
        a neighbour's Metal2 (20 violations left after 64 detailed-routing iterations); the pins with their
        own Metal2 in the LEF PORT were reached from Metal3 through a Via2 and routed clean. With the rule's
        minimum pad (0.20 um across) instead of the router's own (0.21 x 0.29 um), a landing between two
        other nets' Metal2 a pitch above and below left 16 Metal2 spacing violations in the block."""
        su, m = self.su, self.m
        opts = []
        for (net, nd), o in self.own.items():
            if net != p or nd[0] != M2:
                continue
            _, c, li = nd
            clear = su.grid.landing_clearance(c, li)
            if clear is None:
                continue
            a = m.NewBoolVar(f"landing|{p}|{nd}")
            m.AddImplication(a, o)
            nodes, vias = clear
            for node in nodes:
                for other in self.node_nets.get(node, []):
                    if other != p:
                        m.AddBoolOr([a.Not(), self.own[(other, node)].Not()])
            for cv in vias:
                for other, v in self.via_nets.get(cv, []):
                    if other != p:
                        m.AddBoolOr([a.Not(), v.Not()])
            opts.append((nd, a))
        if not opts:
            raise RoutingError(f"{su.g.problem.cell}: pin {p} has no Metal2 grid point for a block router's Via2")
        m.AddBoolOr([a for _, a in opts])
        self.landing[p] = opts

    def routes(self, s: cp_model.CpSolver) -> dict[str, set]:
        """The chosen grid primitives per net."""
        out: dict[str, set] = {n: set() for n in self.su.nets}
        for (net, c, layer, li), v in self.hz.items():
            if s.Value(v):
                out[net].add(("h", layer, c, li))
        for (net, c, li), v in self.vrun.items():
            if s.Value(v):
                out[net].add(("v", M2 if s.Value(self.lay2[(net, c)]) else M1, c, li))
        for (net, c, li), v in self.via.items():
            if s.Value(v):
                out[net].add(("via", c, li))
        for (net, k), v in self.gc.items():
            if s.Value(v):
                out[net].add(k)
        return out

    def decisions(self) -> dict[str, dict]:
        """The model's decision variables by name: every other variable follows from them."""
        return {"hz": {f"{n}|{c}|{layer}|{li}": v for (n, c, layer, li), v in self.hz.items()},
                "m2": {f"{n}|{c}": v for (n, c), v in self.lay2.items()},
                "gc": {f"{n}|{k}": v for (n, k), v in self.gc.items()}}

    def hint_of(self, s: cp_model.CpSolver) -> dict[str, list[str]]:
        return {kind: sorted(name for name, v in vs.items() if s.Value(v)) for kind, vs in self.decisions().items()}

    def fix_to(self, hint: dict[str, list[str]]) -> bool:
        """Fix every decision variable to the hint (the chosen ones true, all others false). False when the
        hint names a choice this model does not have (it was made for another netlist or placement)."""
        dec = self.decisions()
        for kind, names in hint.items():
            if kind not in dec or any(n not in dec[kind] for n in names):
                return False
        for kind, vs in dec.items():
            chosen = set(hint.get(kind, []))
            for name, v in vs.items():
                self.m.Add(v == int(name in chosen))
        return True

    def start_from(self, hint: dict[str, list[str]]) -> None:
        """The hint's decisions as the solver's starting point (choices the model lacks are left out)."""
        for kind, vs in self.decisions().items():
            chosen = set(hint.get(kind, []))
            for name, v in vs.items():
                self.m.AddHint(v, int(name in chosen))

    def solve(self, seconds: float, workers: int = 1) -> GridRoute | None:
        """The first solution the drawing step can draw (None when the model is infeasible). A solution whose
        wires leave a Metal1 or Metal2 island under the minimum area that no patch can lengthen clear of the
        other nets (the model does not count areas) is passed over and the search goes on; a search that
        ends, or reaches its limit, with solutions but none drawable is an error saying so."""
        # a deterministic budget (the solver's own work units, limits.py): with one worker (every build)
        # the same source gives the same layout on every machine
        s = cpsat_solver(seconds, workers)
        s.parameters.log_search_progress = bool(os.environ.get("ABRAIL_ROUTE_LOG"))
        cell = self.su.g.problem.cell
        where = f"{cell}: spine routing at {self.su.g.placement.slots} slots"
        first = _FirstDrawable(self)
        self.status = cpsat_status(s, s.Solve(self.m, first), where)
        if first.fault is not None:
            raise first.fault
        if self.status == "INFEASIBLE":
            return None
        if first.route is None:
            raise RoutingError(f"{where}: the solver found {first.count} solution(s) within its limit, none "
                               f"drawable (last: {first.why}); raise the limit or change the placement")
        first.route.status = self.status
        return first.route

    def draw(self, s) -> GridRoute:
        """The drawn route of the solution that `s` (the solver or a solution callback) holds: the chosen
        primitives, the pin access points, the patches; RoutingError when a patch cannot be drawn."""
        self.solution = self.hint_of(s)
        su, grid = self.su, self.su.grid
        routes = _tidy(su, self.routes(s))
        shapes = list(su.ext)
        chosen = []
        for net in sorted(routes):
            for key in sorted(routes[net], key=str):
                shapes += _with_net(su.prim[key].shapes, net)
                chosen.append((net, key))
        used = set(chosen)
        asymmetric = [(n, k) for n, k in chosen if su.mirror and (su.mirror.get(n, n), su.image(k)) not in used]
        acc = {}
        for p, opts in self.access.items():
            nd = next(nd for nd, a in opts if s.Value(a))
            acc[p] = (grid.x(nd[1]), grid.levels[nd[2]].y)
        # notches within a net and islands under the minimum area, patched with the net's own metal
        pad = TECH.via_um + 2 * TECH.m2_endcap_um
        keep = [Rect.centred(M2, x, y, pad, pad, p) for p, (x, y) in acc.items()]
        shapes += patch(shapes + grid.fixed, su.g.width_um, su.g.problem.cell, keep)
        bad = self_check(shapes + grid.fixed)
        if bad:
            raise _ModelFault(f"{su.g.problem.cell}: the routed shapes break a spacing rule (a fault in the "
                              f"router's model: report it): {bad[:3]}")
        r = GridRoute(shapes, {}, sum(1 for _, k in chosen if k[0] == "via"), asymmetric=asymmetric, access=acc)
        r.pin_shapes = {p: _pin_rect(r.shapes + grid.fixed, p, acc[p]) for p in acc}
        r.chosen = chosen
        return r


class _ModelFault(RoutingError):
    """Drawn shapes that break a rule the model promised to keep: never passed over."""


class _FirstDrawable(cp_model.CpSolverSolutionCallback):
    """Stops the search at the first solution that draws; counts the others and keeps why the last one did
    not. A fault of the model itself stops the search and is raised after it."""

    def __init__(self, model: SpineModel):
        super().__init__()
        self.model, self.route, self.fault, self.count, self.why = model, None, None, 0, ""

    def on_solution_callback(self) -> None:
        if self.route is not None or self.fault is not None:
            return
        self.count += 1
        try:
            self.route = self.model.draw(self)
        except _ModelFault as e:
            self.fault = e
        except RoutingError as e:
            self.why = str(e)
            return
        self.StopSearch()


def route(g: Geometry, pins: list[str], middle_tracks: int, symmetric: bool = True, reserve_access: bool = True,
          seconds: float = 60.0, hint: Path | None = None, workers: int = 1, fresh: bool = False) -> GridRoute:
    """Route one placed slice; RoutingError names what cannot be routed (with the crowded columns when the
    model is proved infeasible).

    With `hint` (a JSON file written by `save_hint` from an earlier solve of the same placement), the model
    is first solved with its decisions fixed to the hint: CP-SAT then checks every rule of the model and
    only propagates (a second or two), and the route is the hinted one, the same on every machine. A hint
    made for another netlist or placement does not fit, and the model is solved anew (single worker,
    `seconds` of the solver's deterministic time).

    With `fresh` (`route-hint`), the model is always solved anew; a hint of the same placement is then only
    the solver's starting point (a solution hint, not a constraint), so a model changed a little is solved
    again from the last solution."""
    t0 = time.perf_counter()
    su = Setup(g, pins, middle_tracks, symmetric)
    start = None
    if hint is not None and hint.exists():
        data = json.loads(hint.read_text())
        here = g.placement.to_json()
        here.pop("seconds", None)
        if data.get("placement") == here:
            start = data["decisions"]
            if not fresh:
                model = SpineModel(su, reserve_access)
                if model.fix_to(start):
                    r = model.solve(seconds, workers)
                    if r is not None:
                        r.seconds = time.perf_counter() - t0
                        r.from_hint = str(hint)
                        return r
    model = SpineModel(su, reserve_access)
    if fresh and start:
        model.start_from(start)
    r = model.solve(seconds, workers)
    if r is None:
        why = ""
        if model.status == "INFEASIBLE":
            crowded = SpineModel(su, reserve_access, diagnose=True).crowded_columns(min(seconds, DIAGNOSE_SECONDS))
            if crowded:
                why = f"; the spacing rules at columns {crowded} together leave no room"
        raise RoutingError(f"{g.problem.cell}: no spine routing under {middle_tracks} middle tracks at "
                           f"{g.placement.slots} slots (solver: {model.status}){why}")
    r.seconds = time.perf_counter() - t0
    r.from_hint = None
    r.model = model
    return r


def save_hint(r: GridRoute, g: Geometry, path: Path, rejected=(), attempts=(), command: str = "") -> Path:
    """The decisions of a solved route, with the placement they belong to (see `route`), and the record of
    the narrower placements the same run rejected: each placement and the router's verdict."""
    pl = g.placement.to_json()
    pl.pop("seconds", None)
    rej = []
    for p in rejected:
        j = p.to_json()
        j.pop("seconds", None)
        rej.append(j)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cell": g.problem.cell, "made_by": command, "placement": pl,
                                "decisions": r.model.solution, "rejected": rej,
                                "attempts": [list(a) for a in attempts]}, indent=0, sort_keys=True) + "\n")
    return path
