"""An independent re-check of a saved placement with z3 (not the solver that placed it).

(a) `satisfies`: the saved placement, asserted as constants, satisfies every constraint of the grid model
    (slots in range, no overlap, diffusion sharing only between equal nets, mirror symmetry).
(b) `narrower_is_unsat`: no slice one site (0.48 um) narrower or more exists: for every slot count that fits
    in one site less, the model is UNSAT once the placements the router rejected (all of those at that
    width, as the saved file records) are excluded. So the width is optimal under the fixed track count.
The model is written here again from the definition in problem.py, on purpose: it shares no code with the
CP-SAT model it checks. Every check is bounded by z3's resource limit (`rlimit`, a count of its own steps,
the same on every machine), and an "unknown" is an error (limits.SolverUnknown), never a verdict.
"""

from __future__ import annotations

import time
from dataclasses import dataclass

import z3

from abrail.placement.limits import z3_check
from abrail.placement.problem import Placement, Problem

RLIMIT = 500_000_000  # z3 resource units per check; the ADLBL's minimum-width proof took 6.2e6 (measured 2026-12-17)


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
            s.add(slot[a] < slot[b])  # the true half left of the false half
    # the floorplan: groups in order per row with `gap` empty slots between, a corridor around the centre
    fp = problem.floorplan or {}
    gap = int(fp.get("group_gap_slots", 0))
    for kind in ("n", "p"):
        groups = [g for g in fp.get(kind, []) if g]
        for ga, gb in zip(groups, groups[1:]):
            s.add(*[slot[b] - slot[a] > gap for a in ga for b in gb])
    k = int(fp.get("corridor_slots", 0))
    mid = [a for a, b in problem.symmetric_pairs if a == b]
    if k and mid:
        for d in problem.devices:
            if d.name not in mid:
                s.add(z3.Or(2 * slot[d.name] <= slots - 3 - 2 * k, 2 * slot[d.name] >= slots + 1 + 2 * k))
    return s, slot, flip


@dataclass
class Z3Check:
    satisfies: bool
    narrower_is_unsat: bool | None  # None: no slot count fits in one site less (nothing to prove)
    seconds: float
    detail: str = ""

    @property
    def ok(self) -> bool:
        return self.satisfies and self.narrower_is_unsat is not False


def _exact_width(s: z3.Solver, problem: Problem, slot: dict, slots: int) -> None:
    """The placement spans exactly `slots`: something in the first and in the last slot."""
    s.add(z3.Or([slot[d.name] == 0 for d in problem.devices]))
    s.add(z3.Or([slot[d.name] == slots - 1 for d in problem.devices]))


def check(problem: Problem, pl: Placement, rejected: list[Placement] | None = None,
          rlimit: int = RLIMIT, prove_narrower: bool = True) -> Z3Check:
    """(a), and (b) unless `prove_narrower` is False (then narrower_is_unsat is None: not asked)."""
    from abrail.layout.geometry import width_sites

    t0 = time.perf_counter()
    s, slot, flip = _model(problem, pl.slots)
    s.set("rlimit", rlimit)
    for name, (sl, fl) in pl.where.items():
        s.add(slot[name] == sl, flip[name] == fl)
    sat = z3_check(s, f"{problem.cell}: z3 (a) on the saved placement") == z3.sat
    sites = width_sites(pl.slots)
    narrower_slots = [n for n in range(1, pl.slots) if width_sites(n) <= sites - 1] if prove_narrower else []
    narrower: bool | None = None if not narrower_slots else True
    detail = ("(b) not asked" if not prove_narrower else
              f"no slot count fits in {sites - 1} sites" if not narrower_slots else "")
    for n in narrower_slots:
        s2, sl2, fl2 = _model(problem, n)
        s2.set("rlimit", rlimit)
        _exact_width(s2, problem, sl2, n)
        excluded = 0
        for r in rejected or []:
            if r.slots != n:
                continue
            excluded += 1
            s2.add(z3.Not(z3.And([z3.And(sl2[k] == v[0], fl2[k] == v[1]) for k, v in r.where.items()])))
        res = z3_check(s2, f"{problem.cell}: z3 (b) at {n} slots")
        if res == z3.unsat:
            detail += f"{n} slots: UNSAT ({excluded} router-rejected placements excluded); "
            continue
        narrower = False
        detail += f"{n} slots: a placement the router never tried exists; "
        break
    return Z3Check(sat, narrower, time.perf_counter() - t0, detail.strip())


def model_minimum_proved(problem: Problem, slots: int, rlimit: int = RLIMIT) -> bool:
    """True when the placement model alone (no router) has a placement at `slots` and none spanning
    exactly `slots - 1` or `slots - 2` (a placement two slots narrower, padded by one empty slot each side,
    would be one at `slots`: so nothing narrower exists either); False when a narrower one exists. z3's
    unknown (its rlimit spent) raises."""
    s, _, _ = _model(problem, slots)
    s.set("rlimit", rlimit)
    if z3_check(s, f"{problem.cell}: z3 placement model at {slots} slots") != z3.sat:
        return False
    for n in (slots - 1, slots - 2):
        if n < 1:
            continue
        s2, sl2, _ = _model(problem, n)
        s2.set("rlimit", rlimit)
        _exact_width(s2, problem, sl2, n)
        if z3_check(s2, f"{problem.cell}: z3 placement model at exactly {n} slots") != z3.unsat:
            return False
    return True


def check_first_routable(problem: Problem, pl: Placement, rejected: list[Placement],
                         rlimit: int = RLIMIT) -> Z3Check:
    """The claim for a cell drawn at the first width that routes, trying few placements per width (a
    routing attempt there is a proof of infeasibility for that placement, not a search of all of them):
    (a) the saved placement satisfies the model; (b) z3 proves the placement model's own minimum width
    (`model_minimum_proved`), and the router rejected a placement at every width from that minimum to
    one slot under the drawn width. narrower_is_unsat is True only when both hold."""
    t0 = time.perf_counter()
    a = check(problem, pl, rejected, rlimit, prove_narrower=False)
    widths = sorted({r.slots for r in rejected})
    lo = widths[0] if widths else pl.slots
    proved = model_minimum_proved(problem, lo, rlimit)
    step = 2 if problem.centred() else 1  # a centred device needs an odd slot count
    missing = [n for n in range(lo, pl.slots, step) if n not in widths]
    ok = bool(proved) and not missing
    detail = (f"placement model minimum {lo} slots: {'proved by z3' if proved else 'NOT proved'}; router "
              f"rejected widths {widths}{'; untried widths ' + str(missing) if missing else ''}; drawn at "
              f"{pl.slots} slots (first width that routes)")
    return Z3Check(a.satisfies, ok, time.perf_counter() - t0, detail)


def check_cell(cell: str, problem: Problem, pl: Placement, rejected: list[Placement],
               rlimit: int = RLIMIT) -> Z3Check:
    """The width claim the spec makes for the cell: optimal (`check`) or first routable."""
    from abrail.technology import spec

    if spec.width_claim(cell):
        return check_first_routable(problem, pl, rejected, rlimit)
    return check(problem, pl, rejected, rlimit)
