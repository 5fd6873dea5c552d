"""TECH: the one object a generator reads rules and layers through.

Everything here is either a kit rule (rules.rule, named as the kit names it), a slice-spec number
(slice_spec.toml), or derived from those two in plain arithmetic that says which rules it combines.
"""

from __future__ import annotations

from dataclasses import dataclass
from functools import cached_property

from abrail.technology import layers, rules, spec
from abrail.technology.rules import rule, snap


@dataclass(frozen=True)
class Tech:
    @cached_property
    def L(self):  # noqa: N802 - layers as the kit names them
        return {
            "Activ": layers.layer("Activ").pair,
            "GatPoly": layers.layer("GatPoly").pair,
            "Cont": layers.layer("Cont").pair,
            "pSD": layers.layer("pSD").pair,
            "NWell": layers.layer("NWell").pair,
            "Metal1": layers.layer("Metal1").pair,
            "Metal1.pin": layers.layer("Metal1.pin").pair,
            "Metal1.text": layers.layer("Metal1.text").pair,
            "Via1": layers.layer("Via1").pair,
            "Metal2": layers.layer("Metal2").pair,
            "Metal2.pin": layers.layer("Metal2.pin").pair,
            "Metal2.text": layers.layer("Metal2.text").pair,
            "prBoundary": layers.layer("prBoundary.boundary").pair,
        }

    # --- frame (slice spec) ---
    @cached_property
    def row_height_um(self) -> float:
        return spec.frame()["row_height_um"]

    @cached_property
    def site_um(self) -> float:
        return spec.frame()["site_width_um"]

    @cached_property
    def frame(self) -> dict:
        return spec.frame()

    @cached_property
    def dev(self) -> dict:
        return spec.devices()

    @cached_property
    def route(self) -> dict:
        return spec.routing()

    # --- contacts and diffusion ---
    @cached_property
    def cont_um(self) -> float:  # Cnt.a: exact contact size
        return rule("Cnt.a")

    @cached_property
    def cont_pitch_um(self) -> float:  # Cnt.a + Cnt.b
        return snap(rule("Cnt.a") + rule("Cnt.b"))

    @cached_property
    def activ_cont_enc_um(self) -> float:  # Cnt.c
        return rule("Cnt.c")

    @cached_property
    def diff_half_width_um(self) -> float:
        """Half the x-extent of a diffusion column's Activ: contact half + Cnt.c."""
        return snap(rule("Cnt.a") / 2 + rule("Cnt.c"))

    @cached_property
    def p_um(self) -> float:
        """Column half-pitch; must hold Cnt.f (contact to gate) for a gate of length Gat.a."""
        p = self.dev["column_half_pitch_um"]
        need = snap(rule("Cnt.a") / 2 + rule("Cnt.f") + self.gate_l_um / 2)
        if p + 1e-9 < need:
            raise ValueError(f"column_half_pitch_um {p} < Cnt.a/2 + Cnt.f + L/2 = {need}")
        return p

    @cached_property
    def gate_l_um(self) -> float:
        return max(self.dev["gate_length_um"], rule("Gat.a"))

    @cached_property
    def poly_endcap_um(self) -> float:  # Gat.c
        return rule("Gat.c")

    @cached_property
    def activ_clip_um(self) -> float:
        """Where a taller device's diffusion may start beside a narrower neighbour's gate (Gat.d)."""
        return snap(self.p_um - self.gate_l_um / 2 - rule("Gat.d"))

    # --- metal ---
    @cached_property
    def wire_um(self) -> float:
        w = self.route["wire_width_um"]
        need = snap(rule("V1.a") + 2 * rule("V1.c"))
        if w + 1e-9 < max(need, rule("M1.a")):
            raise ValueError(f"wire_width_um {w} cannot land a Via1 (V1.a + 2 V1.c = {need})")
        return w

    @cached_property
    def m1_space_um(self) -> float:
        return rule("M1.b")

    @cached_property
    def m1_endcap_um(self) -> float:  # M1.c1
        return rule("M1.c1")

    @cached_property
    def rail_band_um(self) -> float:
        """Half-height, about each row edge, of the Metal2 that a block's power grid may draw on the rail: the
        Metal2 pad of a Via1 on the Metal1 rail (V1.a / 2 + M2.c1 endcap). ORFS on ihp-sg13g2 lands its
        strap-to-rail via stacks there (1.84 x 0.29 um Metal2 pads centred on the row edge, measured in the
        block), through any cell under a strap; a cell's own Metal2 keeps Mn.b from this band or is shorted
        to a supply."""
        return snap(rule("V1.a") / 2 + rule("M2.c1"))

    @cached_property
    def via_um(self) -> float:
        return rule("V1.a")

    @cached_property
    def via_endcap_um(self) -> float:  # V1.c1: Metal1 endcap over Via1
        return rule("V1.c1")

    @cached_property
    def m2_width_um(self) -> float:
        return max(rule("Mn.a"), snap(rule("V1.a") + 2 * rule("Mn.c")))

    @cached_property
    def m2_space_um(self) -> float:
        return rule("Mn.b")

    @cached_property
    def m2_endcap_um(self) -> float:  # M2.c1
        return rule("M2.c1")

    @cached_property
    def poly_pad_um(self) -> float:  # Cnt.a + 2 Cnt.d
        return snap(rule("Cnt.a") + 2 * rule("Cnt.d"))

    # --- derived rows and tracks ---
    @cached_property
    def n_bottom_um(self) -> float:
        return self.dev["nmos_activ_bottom_um"]

    @cached_property
    def p_top_um(self) -> float:
        return self.dev["pmos_activ_top_um"]

    def contacts_y(self, lo_um: float, hi_um: float) -> list[float]:
        """Contact centres in a diffusion strip from lo to hi (Activ edges), Cnt.c inside each end."""
        first = lo_um + self.activ_cont_enc_um + self.cont_um / 2
        last = hi_um - self.activ_cont_enc_um - self.cont_um / 2
        if last < first - 1e-9:
            return []
        n = int((last - first) / self.cont_pitch_um + 1e-9) + 1
        span = (n - 1) * self.cont_pitch_um
        start = snap((first + last - span) / 2 - 0.0025) if n > 1 else snap((first + last) / 2 - 0.0025)
        return [round(start + i * self.cont_pitch_um, 4) for i in range(n)]

    @cached_property
    def track_y_um(self) -> list[float]:
        """Centres of the spec's middle tracks (see tracks_y)."""
        return self.tracks_y(self.route["middle_tracks"])

    def tracks_y(self, n: int, nmos_max_um: float | None = None, pmos_max_um: float | None = None) -> list[float]:
        """Centres of the middle Metal1 tracks: Metal1 space (M1.b) clear of a contact strip that carries
        a stacked Via1 with its endcap (V1.a/2 + V1.c1), at the widest devices, spread evenly."""
        n_top = self.n_bottom_um + (nmos_max_um or self.dev["nmos_max_width_um"])
        p_bot = self.p_top_um - (pmos_max_um or self.dev["pmos_max_width_um"])
        n_last_cont = n_top - self.activ_cont_enc_um - self.cont_um / 2
        p_first_cont = p_bot + self.activ_cont_enc_um + self.cont_um / 2
        strip_reach = max(self.via_um / 2 + self.via_endcap_um, self.cont_um / 2 + self.m1_endcap_um)
        lo = snap(n_last_cont + strip_reach + self.m1_space_um + self.wire_um / 2)
        hi = p_first_cont - strip_reach - self.m1_space_um - self.wire_um / 2
        hi = round(int(hi / rules.grid_um() + 1e-6) * rules.grid_um(), 4)
        if n < 1:
            raise ValueError("at least one middle track is needed")
        if n == 1:
            return [snap((lo + hi) / 2)]
        step = (hi - lo) / (n - 1)
        if step + 1e-9 < self.wire_um + self.m1_space_um:
            raise ValueError(f"{n} middle tracks do not fit between the device rows ({lo}..{hi} um)")
        return [round(lo + i * step, 3) if i < n - 1 else hi for i in range(n)]


TECH = Tech()
