"""The solver placer: OR-Tools CP-SAT, width (gate slots) minimised first, then split gate columns and
net spans. `solutions(problem, slots)` yields distinct placements at a fixed width so the router can try the
next one when a placement does not route under the fixed track count."""

from __future__ import annotations

import time
from collections.abc import Iterator

from ortools.sat.python import cp_model

from abrail.errors import PlacementError
from abrail.placement import bounds
from abrail.placement.limits import SolverUnknown, cpsat_solver, cpsat_status
from abrail.placement.problem import Placement, Problem

NAME = "cpsat"


class _Model:
    def __init__(self, problem: Problem, slots: int | None, max_slots: int, right_edge_nets: set[str] | None = None,
                 centred: list[str] | None = None):
        problem.check()
        self.p = problem
        m = self.m = cp_model.CpModel()
        self.slot, self.flip = {}, {}
        ub = (slots or max_slots) - 1
        self.width = m.NewIntVar(0, ub, "last_slot")
        if slots is not None:
            m.Add(self.width == slots - 1)
        for d in problem.devices:
            self.slot[d.name] = m.NewIntVar(0, ub, f"slot_{d.name}")
            self.flip[d.name] = m.NewBoolVar(f"flip_{d.name}")
            m.Add(self.slot[d.name] <= self.width)
        for kind in ("n", "p"):
            row = problem.row(kind)
            m.AddAllDifferent([self.slot[d.name] for d in row])
            for a in row:
                for b in row:
                    if a is b:
                        continue
                    adj = m.NewBoolVar(f"adj_{a.name}_{b.name}")
                    m.Add(self.slot[b.name] == self.slot[a.name] + 1).OnlyEnforceIf(adj)
                    m.Add(self.slot[b.name] != self.slot[a.name] + 1).OnlyEnforceIf(adj.Not())
                    for fa in (False, True):
                        for fb in (False, True):
                            right_a = a.source if fa else a.drain
                            left_b = b.drain if fb else b.source
                            if right_a != left_b:
                                lits = [adj, self.flip[a.name] if fa else self.flip[a.name].Not(),
                                        self.flip[b.name] if fb else self.flip[b.name].Not()]
                                m.AddBoolOr([lit.Not() for lit in lits])
        if right_edge_nets is not None:
            # a device in the last slot must end on one of these nets (the half-slice's centre edge)
            for d in problem.devices:
                at_edge = m.NewBoolVar(f"edge_{d.name}")
                m.Add(self.slot[d.name] == self.width).OnlyEnforceIf(at_edge)
                m.Add(self.slot[d.name] != self.width).OnlyEnforceIf(at_edge.Not())
                for f in (False, True):
                    right = d.source if f else d.drain
                    if right not in right_edge_nets:
                        m.AddBoolOr([at_edge.Not(), self.flip[d.name].Not() if f else self.flip[d.name]])
        if centred:
            # a half slice whose last slot is the centre: the centred devices sit there, nothing else does
            for d in problem.devices:
                if d.name in centred:
                    m.Add(self.slot[d.name] == self.width)
                else:
                    m.Add(self.slot[d.name] < self.width)
        for a, b in problem.symmetric_pairs:
            m.Add(self.slot[a] + self.slot[b] == self.width)
            if a == b:
                continue
            m.Add(self.flip[a] != self.flip[b])
            m.Add(self.slot[a] < self.slot[b])  # the true half left of the false half
        self._floorplan(problem, centred)
        # a proved lower bound (diffusion-break count), stated so the solver need not rediscover it
        m.Add(self.width >= bounds.min_slots_bound(problem) - 1)
        # split gate columns: a P and an N device in one slot with different gates
        self.splits = []
        for pd in problem.row("p"):
            for nd in problem.row("n"):
                same = m.NewBoolVar(f"same_{pd.name}_{nd.name}")
                m.Add(self.slot[pd.name] == self.slot[nd.name]).OnlyEnforceIf(same)
                m.Add(self.slot[pd.name] != self.slot[nd.name]).OnlyEnforceIf(same.Not())
                if pd.gate != nd.gate:
                    self.splits.append(same)
        # net spans in half-columns
        self.spans = []
        for net in problem.signal_nets():
            cols = []
            for d in problem.devices:
                s, f = self.slot[d.name], self.flip[d.name]
                if d.gate == net:
                    cols.append(2 * s + 1)
                if d.source == net:
                    cols.append(2 * s + 2 * f)
                if d.drain == net:
                    cols.append(2 * s + 2 - 2 * f)
            if len(cols) < 2:
                continue
            lo = m.NewIntVar(0, 2 * ub + 2, f"lo_{net}")
            hi = m.NewIntVar(0, 2 * ub + 2, f"hi_{net}")
            m.AddMinEquality(lo, cols)
            m.AddMaxEquality(hi, cols)
            self.spans.append(hi - lo)

    def _floorplan(self, problem: Problem, centred: list[str] | None) -> None:
        """Groups in order per row with empty slots between them; a corridor of empty slots each side of the
        centred device (in a half model the centred device takes the last slot)."""
        fp = problem.floorplan or {}
        m, names = self.m, {d.name for d in problem.devices}
        gap = int(fp.get("group_gap_slots", 0))
        for groups in problem.floor_groups().values():
            groups = [[d for d in g if d in names] for g in groups]
            groups = [g for g in groups if g]
            for ga, gb in zip(groups, groups[1:]):
                for a in ga:
                    for b in gb:
                        m.Add(self.slot[a] + gap < self.slot[b])
        k = int(fp.get("corridor_slots", 0))
        mid = centred or problem.centred()
        if not k or not mid:
            return
        for d in problem.devices:
            if d.name in mid:
                continue
            if centred:  # half model: the centre is the last slot
                m.Add(self.slot[d.name] <= self.width - 1 - k)
            else:  # full model: 2 * centre = width (last slot index)
                far = m.NewBoolVar("")
                m.Add(2 * self.slot[d.name] <= self.width - 2 - 2 * k).OnlyEnforceIf(far)
                m.Add(2 * self.slot[d.name] >= self.width + 2 + 2 * k).OnlyEnforceIf(far.Not())

    def solver(self, seconds: float, workers: int = 1) -> cp_model.CpSolver:
        """Bounded in deterministic seconds (CP-SAT's counted work units, limits.py): same source, same
        placement on every machine."""
        return cpsat_solver(seconds, workers)

    def read(self, s: cp_model.CpSolver) -> Placement:
        where = {d.name: (s.Value(self.slot[d.name]), bool(s.Value(self.flip[d.name]))) for d in self.p.devices}
        return Placement(s.Value(self.width) + 1, where, NAME)


def _halves(problem: Problem):
    """For a slice whose every device is in a mirror pair or centred: the true half alone (with the
    centred devices, which take the half's last slot), the self-mirrored nets (those a shared centre
    diffusion may carry), the pairs and the centred devices. None otherwise."""
    pairs = [(a, b) for a, b in problem.symmetric_pairs if a != b]
    centred = problem.centred()
    if not problem.symmetric_pairs or len(pairs) * 2 + len(centred) != len(problem.devices):
        return None
    mirror = problem.net_mirror()
    selfm = {n for n, m in mirror.items() if n == m}
    half = Problem(problem.cell, [problem.device(a) for a, _ in pairs] + [problem.device(c) for c in centred],
                   [], problem.middle_tracks, problem.nmos_max_um, problem.pmos_max_um, problem.floorplan)
    return half, selfm, pairs, centred


def _half_min(half: Problem, edge: set[str] | None, seconds: float, centred: list[str] | None = None) -> int | None:
    max_slots = 2 * max(len(half.row("n")), len(half.row("p"))) + 2
    mod = _Model(half, None, max_slots, edge, centred)
    mod.m.Minimize(mod.width)
    s = mod.solver(seconds, workers=8)
    st = cpsat_status(s, s.Solve(mod.m), f"{half.cell}: the half-slice minimum")
    if st == "INFEASIBLE":
        return None
    if st != "OPTIMAL":
        raise SolverUnknown(f"{half.cell}: CP-SAT found a half slice but did not prove its minimum within "
                            f"{seconds:g} deterministic seconds; raise the limit")
    return s.Value(mod.width) + 1


def _mirror_full(problem: Problem, pairs, hp: Placement, slots: int) -> Placement:
    where = dict(hp.where)  # the true half, and the centred devices in the centre slot
    for a, b in pairs:
        s, f = hp.where[a]
        where[b] = (slots - 1 - s, not f)
    return Placement(slots, where, NAME, hp.seconds)


def min_slots(problem: Problem, seconds: float = 120.0) -> int:
    """The fewest gate slots any legal placement needs (proved optimal, or an error). The optimum is one
    number whatever the search order, so this search may use several workers; the placements themselves
    come from `solutions`, single-threaded and deterministic."""
    halves = _halves(problem)
    if halves is not None:
        # true half left of the false half: the slice is the half twice, joined at the centre by a shared
        # self-mirrored diffusion (2H slots) or by an empty centre slot (2H + 1)
        half, selfm, _, centred = halves
        if centred:
            # the half's last slot is the centre slot: the slice is 2H - 1 slots
            h = _half_min(half, None, seconds, centred)
            if h is None:
                raise PlacementError(f"{problem.cell}: the true half with the centred device(s) "
                                     f"{', '.join(centred)} has no legal placement")
            return 2 * h - 1
        h_any = _half_min(half, None, seconds)
        h_even = _half_min(half, selfm, seconds)
        if h_any is None:
            raise PlacementError(f"{problem.cell}: the true half has no legal placement")
        return min(2 * h_even if h_even else 10 ** 6, 2 * h_any + 1)
    max_slots = 2 * max(len(problem.row("n")), len(problem.row("p"))) + 1
    mod = _Model(problem, None, max_slots)
    mod.m.Minimize(mod.width)
    s = mod.solver(seconds, workers=8)
    st = cpsat_status(s, s.Solve(mod.m), f"{problem.cell}: the minimum width")
    if st == "INFEASIBLE":
        raise PlacementError(f"{problem.cell}: no legal placement (check the symmetry pairs: "
                             f"{problem.symmetric_pairs})")
    if st != "OPTIMAL":
        raise SolverUnknown(f"{problem.cell}: CP-SAT found a placement but did not prove a minimum width within "
                            f"{seconds:g} deterministic seconds; raise the limit")
    return s.Value(mod.width) + 1


def solutions(problem: Problem, slots: int, limit: int = 20, seconds: float = 30.0) -> Iterator[Placement]:
    """Up to `limit` distinct placements at exactly `slots` slots, best (fewest split gates, then
    shortest spans) first."""
    halves = _halves(problem)
    if halves is not None:
        half, selfm, pairs, centred = halves
        if centred:
            if slots % 2 == 0:
                return  # a centred device needs a centre slot
            for hp in _solutions(half, (slots + 1) // 2, limit, seconds, None, centred):
                yield _mirror_full(problem, pairs, hp, slots)
            return
        even = slots % 2 == 0
        for hp in _solutions(half, slots // 2, limit, seconds, selfm if even else None):
            yield _mirror_full(problem, pairs, hp, slots)
        return
    yield from _solutions(problem, slots, limit, seconds, None)


def _solutions(problem: Problem, slots: int, limit: int, seconds: float, edge,
               centred: list[str] | None = None) -> Iterator[Placement]:
    mod = _Model(problem, slots, slots, edge, centred)
    mod.m.Minimize(100 * sum(mod.splits) + sum(mod.spans))
    for _ in range(limit):
        t0 = time.perf_counter()
        s = mod.solver(seconds)
        st = cpsat_status(s, s.Solve(mod.m), f"{problem.cell}: a placement at {slots} slots")
        if st == "INFEASIBLE":
            return  # no further placement at this width: proved
        pl = mod.read(s)
        pl.seconds = time.perf_counter() - t0
        yield pl
        # no-good: exclude exactly this placement
        lits = []
        for d in problem.devices:
            eq = mod.m.NewBoolVar("")
            mod.m.Add(mod.slot[d.name] == pl.where[d.name][0]).OnlyEnforceIf(eq)
            mod.m.Add(mod.slot[d.name] != pl.where[d.name][0]).OnlyEnforceIf(eq.Not())
            lits.append(eq)
            lits.append(mod.flip[d.name] if pl.where[d.name][1] else mod.flip[d.name].Not())
        mod.m.AddBoolOr([x.Not() for x in lits])
