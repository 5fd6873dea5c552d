"""Solver limits in counted units, never wall-clock seconds, and the rule that "unknown" is an error.

Why: a wall-clock limit gives another layout or verdict on a slower or busier machine. CP-SAT's
deterministic time (its own work units, about a second each on a current core) with a fixed worker count
and seed, and z3's resource limit (rlimit), give the same answer on every machine. When a solver stops at its
limit without an answer, that is an error naming the limit to raise: never a proof that nothing exists.
"""

from __future__ import annotations

from ortools.sat.python import cp_model

from abrail.errors import AbrailError


class SolverUnknown(AbrailError):
    """A solver stopped at its counted limit without an answer (neither a solution nor a proof)."""


def cpsat_solver(deterministic_time: float, workers: int = 1, seed: int = 1) -> cp_model.CpSolver:
    """A CP-SAT solver bounded in deterministic time, with a fixed worker count and seed. One worker gives
    the same solution on every run (every layout a build draws); several workers (the minimum-width proofs,
    whose optimum is one number whatever the search order, and `route-hint`, whose solution is committed)
    race, so their search order may differ but their limit is still counted, not clocked."""
    s = cp_model.CpSolver()
    p = s.parameters
    p.max_deterministic_time = deterministic_time
    p.num_workers = workers
    p.random_seed = seed
    return s


def cpsat_status(s: cp_model.CpSolver, status: int, what: str) -> str:
    """OPTIMAL, FEASIBLE or INFEASIBLE; anything else raises SolverUnknown naming `what` and the limit."""
    name = s.StatusName(status)
    if name in ("OPTIMAL", "FEASIBLE", "INFEASIBLE"):
        return name
    raise SolverUnknown(f"{what}: CP-SAT answered {name} within its limit of "
                        f"{s.parameters.max_deterministic_time:g} deterministic seconds; raise the limit")


def z3_check(solver, what: str):
    """z3's check(), with unknown (its rlimit spent) an error."""
    import z3

    res = solver.check()
    if res == z3.unknown:
        raise SolverUnknown(f"{what}: z3 answered unknown ({solver.reason_unknown()}); raise its rlimit")
    return res
