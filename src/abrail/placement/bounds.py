"""A lower bound on slice width from diffusion breaks.

In one row, devices are edges of a multigraph whose vertices are diffusion nets. Devices that share
diffusion form a trail in that graph, so a row needs at least as many chains as the edge-disjoint trails
that cover its graph: per connected component, max(1, odd-degree vertices / 2). A row of n devices in c
chains needs n + c - 1 gate slots (one empty slot between chains). Mirror symmetry with the true half left
of the false half adds: the two halves are separate components unless a self-mirrored net joins them.
"""

from __future__ import annotations

from collections import defaultdict

from abrail.placement.problem import Problem


def _chains(edges: list[tuple[str, str]]) -> int:
    adj: dict[str, set[str]] = defaultdict(set)
    deg: dict[str, int] = defaultdict(int)
    for a, b in edges:
        adj[a].add(b)
        adj[b].add(a)
        deg[a] += 1
        deg[b] += 1
    seen: set[str] = set()
    total = 0
    for v in list(adj):
        if v in seen:
            continue
        stack, comp = [v], []
        seen.add(v)
        while stack:
            u = stack.pop()
            comp.append(u)
            for w in adj[u]:
                if w not in seen:
                    seen.add(w)
                    stack.append(w)
        odd = sum(1 for u in comp if deg[u] % 2)
        total += max(1, odd // 2)
    return total


def row_chains(problem: Problem, kind: str) -> int:
    return _chains([(d.source, d.drain) for d in problem.row(kind)])


def min_slots_bound(problem: Problem) -> int:
    """Gate slots no legal placement can go below (per row: devices + chains - 1; the wider row rules)."""
    out = 0
    for kind in ("n", "p"):
        row = problem.row(kind)
        if row:
            out = max(out, len(row) + row_chains(problem, kind) - 1)
    return out
