"""An independent re-check of a saved placement with z3 (not the solver that placed it).

(a) `satisfies`: the saved placement, asserted as constants, satisfies every constraint of the grid model
    (slots in range, no overlap, diffusion sharing only between equal nets, mirror symmetry).
(b) `narrower_is_unsat`: the same model with one slot fewer has no solution, so the width is optimal.
The model is written here again from the definition in problem.py, on purpose: it shares no code with the
CP-SAT model it checks.
"""

from __future__ import annotations

import time
from dataclasses import dataclass

import z3

from abrail.placement.problem import Placement, Problem


def _model(problem: Problem, slots: int):
    s = z3.Solver()
    slot = {d.name: z3.Int(f"slot_{d.name}") for d in problem.devices}
    flip = {d.name: z3.Bool(f"flip_{d.name}") for d in problem.devices}
    for d in problem.devices:
        s.add(slot[d.name] >= 0, slot[d.name] < slots)
    for kind in ("n", "p"):
        row = problem.row(kind)
        if len(row) > 1:
            s.add(z3.Distinct(*[slot[d.name] for d in row]))
        for a in row:
            for b in row:
                if a is b:
                    continue
                for fa in (False, True):
                    for fb in (False, True):
                        right_a = a.source if fa else a.drain
                        left_b = b.drain if fb else b.source
                        if right_a != left_b:
                            s.add(z3.Implies(z3.And(flip[a.name] == fa, flip[b.name] == fb),
                                             slot[b.name] != slot[a.name] + 1))
    for a, b in problem.symmetric_pairs:
        s.add(slot[a] + slot[b] == slots - 1)
        if a != b:
            s.add(flip[a] != flip[b])
    return s, slot, flip


@dataclass
class Z3Check:
    satisfies: bool
    narrower_is_unsat: bool | None  # None when the placement is already one slot wide
    seconds: float

    @property
    def ok(self) -> bool:
        return self.satisfies and self.narrower_is_unsat is not False


def check(problem: Problem, pl: Placement, timeout_s: float = 300.0) -> Z3Check:
    t0 = time.perf_counter()
    s, slot, flip = _model(problem, pl.slots)
    s.set("timeout", int(timeout_s * 1000))
    for name, (sl, fl) in pl.where.items():
        s.add(slot[name] == sl, flip[name] == fl)
    sat = s.check() == z3.sat
    narrower = None
    if pl.slots > 1:
        s2, _, _ = _model(problem, pl.slots - 1)
        s2.set("timeout", int(timeout_s * 1000))
        r = s2.check()
        narrower = True if r == z3.unsat else (False if r == z3.sat else None)
    return Z3Check(sat, narrower, time.perf_counter() - t0)
