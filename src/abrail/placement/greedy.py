"""The greedy placer, for comparison: pair P and N devices by gate net, then chain pairs left to right,
each time taking the pair (and orientation) that shares diffusion with the chain's right end in both rows,
else the one that shares in one row, else any (a diffusion break). No search, no optimality claim.
Symmetric pairs are honoured by placing the left half greedily and mirroring it."""

from __future__ import annotations

import time
from collections.abc import Iterator

from abrail.errors import PlacementError
from abrail.placement.problem import Device, Placement, Problem, violations

NAME = "greedy"


def _columns(problem: Problem) -> list[tuple[Device | None, Device | None]]:
    ps, ns = list(problem.row("p")), list(problem.row("n"))
    cols = []
    for p in list(ps):
        match = next((n for n in ns if n.gate == p.gate), None)
        if match:
            ns.remove(match)
        cols.append((p, match))
    cols += [(None, n) for n in ns]
    return cols


def _ends(d: Device | None, flip: bool) -> tuple[str | None, str | None]:
    if d is None:
        return None, None
    return (d.drain, d.source) if flip else (d.source, d.drain)


def _chain(cols) -> list[tuple[tuple, bool, bool]]:
    """Order columns greedily; returns [(column, flip_p, flip_n)] with None entries for breaks."""
    left = list(cols)
    out: list = []
    right_p = right_n = None
    while left:
        best = None
        for col in left:
            for fp in (False, True):
                for fn in (False, True):
                    lp, _ = _ends(col[0], fp)
                    ln, _ = _ends(col[1], fn)
                    ok_p = col[0] is None or right_p is None or lp == right_p
                    ok_n = col[1] is None or right_n is None or ln == right_n
                    score = 2 * (ok_p and ok_n) + (ok_p or ok_n)
                    if best is None or score > best[0]:
                        best = (score, col, fp, fn, ok_p and ok_n)
        score, col, fp, fn, fits = best
        if out and not fits:
            out.append(None)  # diffusion break
        out.append((col, fp, fn))
        left.remove(col)
        right_p = _ends(col[0], fp)[1] if col[0] else right_p
        right_n = _ends(col[1], fn)[1] if col[1] else right_n
    return out


def solutions(problem: Problem, slots: int | None = None, limit: int = 1, seconds: float = 0) -> Iterator[Placement]:
    problem.check()
    t0 = time.perf_counter()
    where: dict[str, tuple[int, bool]] = {}
    order = _chain(_columns(problem))
    for s, entry in enumerate(order):
        if entry is None:
            continue
        (p, n), fp, fn = entry
        if p:
            where[p.name] = (s, fp)
        if n:
            where[n.name] = (s, fn)
    pl = Placement(len(order), where, NAME)
    if problem.symmetric_pairs:
        pl = _mirror(problem, pl)
    pl.seconds = time.perf_counter() - t0
    if slots is not None and pl.slots > slots:
        return
    bad = violations(problem, pl)
    if bad:
        raise PlacementError(f"{problem.cell}: greedy placement is illegal: {bad[0]}")
    yield pl


def _mirror(problem: Problem, full: Placement) -> Placement:
    """Greedy with symmetry: place the devices that are first of a pair (and unpaired ones) as above,
    then mirror their partners about the centre."""
    centred = problem.centred()
    first = {a for a, b in problem.symmetric_pairs if a != b}
    second = {b: a for a, b in problem.symmetric_pairs if a != b}
    unpaired = [d for d in problem.devices if d.name not in first and d.name not in second and d.name not in centred]
    if unpaired:
        raise PlacementError(f"{problem.cell}: greedy symmetric placement needs every device in a pair; "
                             f"unpaired: {[d.name for d in unpaired]}")
    half = Problem(problem.cell, [d for d in problem.devices if d.name in first], [], problem.middle_tracks)
    hp = next(solutions(half))
    slots = 2 * hp.slots + 1  # one empty slot between the halves: a break keeps the halves independent
    where = dict(hp.where)
    centre: dict[str, tuple[int, bool]] = {}
    for c in centred:
        # the centred device takes the centre slot; it shares diffusion with the half's last device if
        # one orientation lets it, else an empty slot goes on each side
        d = problem.device(c)
        last = [x for x in half.row(d.kind) if hp.where[x.name][0] == hp.slots - 1]
        fits = [f for f in (False, True) if last and hp.right_net(last[0]) == (d.drain if f else d.source)]
        centre[c] = (0, fits[0]) if fits else (1, False)
    pad = max((gap for gap, _ in centre.values()), default=0)
    slots += 2 * pad
    for c, (_, f) in centre.items():
        where[c] = ((slots - 1) // 2, f)
    for b, a in second.items():
        s, f = hp.where[a]
        where[b] = (slots - 1 - s, not f)
    return Placement(slots, where, NAME)
