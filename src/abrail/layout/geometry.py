"""Where a placement puts things: half-column x positions, diffusion, contacts, gate lines, rails and taps.

Every number comes through TECH (kit rules and the slice spec). Used by the router (which needs the fixed
shapes to route around) and by the layout writer (which draws them).
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

from abrail.errors import RoutingError
from abrail.layout.shapes import Rect
from abrail.netlists.circuit import SUPPLIES
from abrail.placement.problem import Device, Placement, Problem
from abrail.technology.rules import rule, snap
from abrail.technology.tech import TECH


def edge_margin_um() -> float:
    """Clearance from the cell side to the outermost diffusion-column centre: half an Activ column plus
    half of Act.b, so two abutted cells keep Act.b between their diffusions."""
    return snap(TECH.diff_half_width_um + rule("Act.b") / 2)


def width_sites(slots: int) -> int:
    content = 2 * slots * TECH.p_um + 2 * edge_margin_um()
    return math.ceil(content / TECH.site_um - 1e-9)


@dataclass
class DiffTerminal:
    net: str
    row: str  # "n" | "p"
    col: int  # half-column
    contacts: list[float]  # contact centre y
    strip: Rect  # Metal1 over the contacts

    @property
    def inner_y(self) -> float:
        """The contact nearest the middle of the slice (a stacked Via1 lands here)."""
        return max(self.contacts) if self.row == "n" else min(self.contacts)


@dataclass
class GateTerminal:
    net: str
    col: int
    rows: str  # "pn", "p" or "n"
    # y of the poly line's end toward the middle for one-row gates (Activ edge + endcap)
    stub_from_y: float | None = None


@dataclass
class Geometry:
    problem: Problem
    placement: Placement
    width_um: float
    x0_um: float
    fixed: list[Rect] = field(default_factory=list)
    diff_terms: list[DiffTerminal] = field(default_factory=list)
    gate_terms: list[GateTerminal] = field(default_factory=list)

    def x(self, col: float) -> float:
        return round(self.x0_um + col * TECH.p_um, 4)

    @property
    def sites(self) -> int:
        return round(self.width_um / TECH.site_um)


def _activ_y(d: Device) -> tuple[float, float]:
    if d.kind == "n":
        return TECH.n_bottom_um, round(TECH.n_bottom_um + d.w_um, 4)
    return round(TECH.p_top_um - d.w_um, 4), TECH.p_top_um


def build(problem: Problem, pl: Placement, sites: int | None = None) -> Geometry:
    need = width_sites(pl.slots)
    sites = sites or need
    if sites < need:
        raise RoutingError(f"{problem.cell}: {pl.slots} slots need {need} sites, not {sites}")
    width = round(sites * TECH.site_um, 4)
    x0 = round((width - 2 * pl.slots * TECH.p_um) / 2, 4)
    g = Geometry(problem, pl, width, x0)
    n_max = problem.nmos_max_um or TECH.dev["nmos_max_width_um"]
    p_max = problem.pmos_max_um or TECH.dev["pmos_max_width_um"]
    for d in problem.devices:
        if d.kind == "n" and d.w_um > n_max + 1e-9:
            raise RoutingError(f"{problem.cell}: {d.name} W={d.w_um} exceeds the NMOS row ({n_max} um, slice_spec.toml)")
        if d.kind == "p" and d.w_um > p_max + 1e-9:
            raise RoutingError(f"{problem.cell}: {d.name} W={d.w_um} exceeds the PMOS row ({p_max} um, slice_spec.toml)")
        if d.w_um + 1e-9 < rule("Act.a") or d.w_um + 1e-9 < 2 * TECH.activ_cont_enc_um + TECH.cont_um:
            raise RoutingError(f"{problem.cell}: {d.name} W={d.w_um} is too narrow for a contact")
    _diffusion(g)
    _gates(g)
    return g


def _neighbour(problem: Problem, pl: Placement, d: Device, side: int) -> Device | None:
    s = pl.where[d.name][0] + side
    for o in problem.row(d.kind):
        if pl.where[o.name][0] == s:
            return o
    return None


def _diffusion(g: Geometry) -> None:
    pr, pl = g.problem, g.placement
    dh = TECH.diff_half_width_um
    columns: dict[tuple[str, int], list[Device]] = {}
    for d in pr.devices:
        s, _ = pl.where[d.name]
        lo, hi = _activ_y(d)
        left = g.x(2 * s) - dh
        right = g.x(2 * s + 2) + dh
        # beside a narrower neighbour, pull the taller diffusion back so the neighbour's gate keeps Gat.d
        nl, nr = _neighbour(pr, pl, d, -1), _neighbour(pr, pl, d, +1)
        if nl is not None and nl.w_um < d.w_um:
            left = g.x(2 * s) - TECH.activ_clip_um
        if nr is not None and nr.w_um < d.w_um:
            right = g.x(2 * s + 2) + TECH.activ_clip_um
        g.fixed.append(Rect("Activ", round(left, 4), lo, round(right, 4), hi, None))
        columns.setdefault((d.kind, 2 * s), []).append(d)
        columns.setdefault((d.kind, 2 * s + 2), []).append(d)
    for (kind, col), devs in sorted(columns.items()):
        nets = {pl.left_net(d) if pl.where[d.name][0] * 2 == col else pl.right_net(d) for d in devs}
        (net,) = nets  # placement legality guarantees one net per shared column
        heights = [_activ_y(d) for d in devs]
        lo = max(h[0] for h in heights)
        hi = min(h[1] for h in heights)
        ys = TECH.contacts_y(lo, hi)
        x = g.x(col)
        for y in ys:
            g.fixed.append(Rect.centred("Cont", x, y, TECH.cont_um, TECH.cont_um, net))
        end = TECH.cont_um / 2 + TECH.m1_endcap_um
        supply = (kind == "n" and net == "VSS") or (kind == "p" and net == "VDD")
        if net in SUPPLIES and not supply:
            raise RoutingError(f"{pr.cell}: {net} on a {'NMOS' if kind == 'n' else 'PMOS'} diffusion is not "
                               f"drawn (the slice only ties VSS to NMOS and VDD to PMOS sources)")
        if supply:
            rail_y = 0.0 if kind == "n" else TECH.row_height_um
            strip = Rect.span("Metal1", x - TECH.wire_um / 2, rail_y, x + TECH.wire_um / 2,
                              max(ys) + end if kind == "n" else min(ys) - end, net)
        else:
            strip = Rect.span("Metal1", x - TECH.wire_um / 2, min(ys) - end, x + TECH.wire_um / 2,
                              max(ys) + end, net)
            g.diff_terms.append(DiffTerminal(net, kind, col, ys, strip))
        g.fixed.append(strip)


def _gates(g: Geometry) -> None:
    pr, pl = g.problem, g.placement
    L, cap = TECH.gate_l_um, TECH.poly_endcap_um
    by_slot: dict[int, dict[str, Device]] = {}
    for d in pr.devices:
        by_slot.setdefault(pl.where[d.name][0], {})[d.kind] = d
    for s, devs in sorted(by_slot.items()):
        col = 2 * s + 1
        x = g.x(col)
        p, n = devs.get("p"), devs.get("n")
        for d in (p, n):
            if d is not None and d.gate in SUPPLIES:
                raise RoutingError(f"{pr.cell}: gate of {d.name} tied to {d.gate} is not drawn yet")
        if p and n and p.gate == n.gate:
            n_lo = _activ_y(n)[0] - cap
            p_hi = _activ_y(p)[1] + cap
            g.fixed.append(Rect.span("GatPoly", x - L / 2, n_lo, x + L / 2, p_hi, p.gate))
            g.gate_terms.append(GateTerminal(p.gate, col, "pn"))
            continue
        if p:
            lo, hi = _activ_y(p)
            g.fixed.append(Rect.span("GatPoly", x - L / 2, lo - cap, x + L / 2, hi + cap, p.gate))
            g.gate_terms.append(GateTerminal(p.gate, col, "p", stub_from_y=round(lo - cap, 4)))
        if n:
            lo, hi = _activ_y(n)
            g.fixed.append(Rect.span("GatPoly", x - L / 2, lo - cap, x + L / 2, hi + cap, n.gate))
            g.gate_terms.append(GateTerminal(n.gate, col, "n", stub_from_y=round(hi + cap, 4)))


def frame(width_um: float) -> list[Rect]:
    """Rails, taps, wells and implants of one slice of the given width, per the slice spec."""
    f = TECH.frame
    H = f["row_height_um"]
    rail, tap = f["rail_width_um"], f["tap_activ_height_um"]
    ovh = f["psd_side_overhang_um"]
    out = [
        Rect.span("Metal1", 0, -rail / 2, width_um, rail / 2, "VSS"),
        Rect.span("Metal1", 0, H - rail / 2, width_um, H + rail / 2, "VDD"),
        Rect.span("Activ", 0, -tap / 2, width_um, tap / 2, "VSS"),
        Rect.span("Activ", 0, H - tap / 2, width_um, H + tap / 2, "VDD"),
        Rect.span("pSD", -ovh, -f["ptap_psd_half_height_um"], width_um + ovh, f["ptap_psd_half_height_um"]),
        Rect.span("pSD", -ovh, f["pmos_psd_bottom_um"], width_um + ovh, f["pmos_psd_top_um"]),
        Rect.span("NWell", -f["nwell_side_overhang_um"], f["nwell_bottom_um"],
                  width_um + f["nwell_side_overhang_um"], H + f["nwell_top_overhang_um"]),
        Rect.span("prBoundary", 0, 0, width_um, H),
    ]
    # tap contacts: one per site, centred in the site, on both strips
    n = round(width_um / TECH.site_um)
    for i in range(n):
        cx = round((i + 0.5) * TECH.site_um, 4)
        out.append(Rect.centred("Cont", cx, 0.0, TECH.cont_um, TECH.cont_um, "VSS"))
        out.append(Rect.centred("Cont", cx, H, TECH.cont_um, TECH.cont_um, "VDD"))
    return out
