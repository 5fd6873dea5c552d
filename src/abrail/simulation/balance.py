"""The energy-balance statistics both dual-rail benches report (handshake.py for the ADLBL, wddl_bench.py for
WDDL), from the energy of each counted cycle and the data bit it carried:

* E0, E1: the mean energy of the cycles carrying 0 and of those carrying 1; diff = E1 - E0;
* NED = (Emax - Emin) / Emax over all counted cycles (normalised energy deviation);
* NSD = sigma / mean over all counted cycles, sigma the population standard deviation (normalised standard
  deviation).

An energy a supply delivers over a cycle is positive, so NED lies in [0, 1) and NSD is at least 0. An empty
list, a cycle whose energy is not a finite positive number, or a data value with no cycle is refused in one
line: a broken run never gives a figure that reads as balance.
"""

from __future__ import annotations

import math

import numpy as np

from abrail.errors import AbrailError


def checked_energies(energy_fJ) -> np.ndarray:
    """The per-cycle energies as an array, refused unless there is at least one and each is finite and > 0."""
    e = np.asarray(energy_fJ, dtype=float)
    if e.ndim != 1 or e.size == 0:
        raise AbrailError("energy statistics need the energy of at least one cycle")
    bad = [i for i, v in enumerate(e) if not (math.isfinite(v) and v > 0)]
    if bad:
        raise AbrailError(f"energy statistics need a finite positive energy per cycle; cycle {bad[0]} has "
                         f"{e[bad[0]]!r} fJ ({len(bad)} such cycle(s))")
    return e


def ned(energy_fJ) -> float:
    """(Emax - Emin) / Emax over the cycles."""
    e = checked_energies(energy_fJ)
    return float((e.max() - e.min()) / e.max())


def nsd(energy_fJ) -> float:
    """Population sigma / mean over the cycles."""
    e = checked_energies(energy_fJ)
    return float(e.std() / e.mean())


def energy_statistics(energy_fJ, bits) -> dict[str, float]:
    """E0_fJ, E1_fJ, diff_fJ (E1 - E0), NED, NSD, mean_fJ, Emax_fJ and Emin_fJ of the cycles with these
    energies and data bits (one bit per cycle, each 0 or 1, both present)."""
    e = checked_energies(energy_fJ)
    b = np.asarray(bits)
    if b.shape != e.shape or not set(b.tolist()) <= {0, 1}:
        raise AbrailError(f"energy statistics need one data bit (0 or 1) per cycle: {e.size} energies, bits "
                         f"{b.tolist()}")
    missing = [v for v in (0, 1) if not (b == v).any()]
    if missing:
        raise AbrailError(f"energy statistics need cycles of both data values; none carries {missing[0]}")
    e0, e1 = float(e[b == 0].mean()), float(e[b == 1].mean())
    return {"E0_fJ": e0, "E1_fJ": e1, "diff_fJ": e1 - e0, "NED": ned(e), "NSD": nsd(e), "mean_fJ": float(e.mean()),
            "Emax_fJ": float(e.max()), "Emin_fJ": float(e.min())}


def smallest(values) -> float:
    """The smallest value; NaN when any value is NaN (a quantity not measured is not a margin), so it can
    never hide behind a finite one whatever the order."""
    vals = [float(v) for v in values]
    if not vals:
        raise AbrailError("the smallest of no values")
    if any(math.isnan(v) for v in vals):
        return float("nan")
    return min(vals)


def largest(values) -> float:
    """The largest value; NaN when any value is NaN, so it can never hide behind a finite one."""
    vals = [float(v) for v in values]
    if not vals:
        raise AbrailError("the largest of no values")
    if any(math.isnan(v) for v in vals):
        return float("nan")
    return max(vals)
