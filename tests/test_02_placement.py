"""Level 2: placers (CP-SAT and greedy behind one interface), mirror symmetry, the z3 re-check, and clear
errors for infeasible or unroutable slices."""

import json

import pytest

from abrail.errors import PlacementError, RoutingError
from abrail.layout.writer import create_cell_layout, mirror_pairs
from abrail.netlists.circuit import load_cell
from abrail.placement import cpsat, greedy, z3check
from abrail.placement.problem import Device, Placement, Problem, diffusion_breaks, violations
from conftest import CASES

PAIRS = [("MNT0", "MNF0"), ("MPT0", "MPF0"), ("MNT1", "MNF1"), ("MPT1", "MPF1")]


def dual():
    return load_cell("tc_dual_inv", CASES / "tc_dual_inv.cdl")


def test_cpsat_minimum_width_for_buffer():
    pr = Problem.from_circuit(load_cell("abrail_buf_1"), 2)
    assert cpsat.min_slots(pr) == 2  # two gate columns sharing the supply diffusion
    pl = next(cpsat.solutions(pr, 2))
    assert violations(pr, pl) == []
    assert diffusion_breaks(pr, pl) == 0


@pytest.mark.parametrize("placer", [cpsat, greedy])
def test_symmetric_case_is_mirrored(placer):
    pr = Problem.from_circuit(dual(), 2, PAIRS)
    slots = cpsat.min_slots(pr) if placer is cpsat else None
    pl = next(placer.solutions(pr, slots))
    assert violations(pr, pl) == []
    for a, b in PAIRS:
        (sa, fa), (sb, fb) = pl.where[a], pl.where[b]
        assert sa + sb == pl.slots - 1 and fa != fb
    assert z3check.check(pr, pl).satisfies


def test_symmetric_case_laid_out_is_mirror_symmetric():
    """The placed devices' diffusion and gates mirror about the slice centre in the drawn geometry."""
    import klayout.db as db

    from abrail.layout.writer import to_layout

    cl = create_cell_layout(dual(), symmetric_pairs=PAIRS)
    ly = to_layout(cl)
    top = ly.top_cell()
    act = db.Region(top.shapes(ly.layer(1, 0)))
    gate = db.Region(top.shapes(ly.layer(5, 0))) & act
    w = round(cl.geometry.width_um / ly.dbu)
    mirror = db.Trans(db.Trans.M90, w, 0)
    assert (act ^ act.transformed(mirror)).is_empty()
    assert (gate ^ gate.transformed(mirror)).is_empty()
    assert gate.count() == 8
    for layer in ((5, 0), (6, 0), (8, 0), (19, 0), (10, 0)):  # GatPoly, Cont, Metal1, Via1, Metal2: the routing too
        reg = db.Region(top.shapes(ly.layer(*layer)))
        assert (reg ^ reg.transformed(mirror)).is_empty(), layer


def test_net_mirror_is_derived_and_checked():
    pr = Problem.from_circuit(dual(), 2, PAIRS)
    m = pr.net_mirror()
    assert m["AT"] == "AF" and m["nT"] == "nF" and m["ZF"] == "ZT" and m["VDD"] == "VDD"
    bad = Problem.from_circuit(dual(), 2, [("MNT0", "MNF0"), ("MNT1", "MNF0")])
    with pytest.raises(PlacementError, match="mirrors to both"):
        bad.net_mirror()


def test_impossible_symmetry_is_named():
    pr = Problem.from_circuit(dual(), 2, [("MNT0", "MPF0")])
    with pytest.raises(PlacementError, match="mixes NMOS and PMOS"):
        cpsat.min_slots(pr)


def test_z3_confirms_cpsat_and_catches_bad_placements():
    pr = Problem.from_circuit(load_cell("abrail_buf_1"), 2)
    pl = next(cpsat.solutions(pr, cpsat.min_slots(pr)))
    ok = z3check.check(pr, pl)
    assert ok.satisfies and ok.narrower_is_unsat
    # an illegal placement (two devices in one slot) fails (a)
    bad = Placement(pl.slots, dict(pl.where))
    bad.where["MN0"] = pl.where["MN1"]
    assert not z3check.check(pr, bad).satisfies
    # a legal but wider placement fails (b): a narrower one exists
    wide = Placement(pl.slots + 2, {k: (s * 2, f) for k, (s, f) in pl.where.items()})
    assert violations(pr, wide) == []
    r = z3check.check(pr, wide)
    assert r.satisfies and r.narrower_is_unsat is False


def test_greedy_is_legal_and_not_better_than_cpsat():
    pr = Problem.from_circuit(load_cell("abrail_buf_1"), 2)
    g = next(greedy.solutions(pr))
    assert violations(pr, g) == []
    assert g.slots >= cpsat.min_slots(pr)


def test_greedy_lays_out_clean_geometry():
    cl = create_cell_layout(load_cell("abrail_inv_1"), placer="greedy")
    assert cl.placement.placer == "greedy" and cl.sites == 3


def test_unroutable_slice_names_the_nets():
    with pytest.raises(RoutingError, match=r"abrail_buf_1: no placement by cpsat routes under 1 middle track.*net"):
        create_cell_layout(load_cell("abrail_buf_1"), middle_tracks=1, max_extra_slots=0)


def test_device_too_wide_for_the_row_is_named():
    c = load_cell("bad_too_wide", CASES / "bad_too_wide.cdl")
    with pytest.raises(RoutingError, match="MN0 W=2.0 exceeds the NMOS row"):
        create_cell_layout(c, max_extra_slots=0)


# --- centred devices (a pair (a, a): the ADLBL pass transistor on the mirror line) ---------------------------

def _adlbl_problem():
    c = load_cell("abrail_adlbl_buf_1")
    return Problem.from_circuit(c, 4, mirror_pairs(c), 0.5, 0.5)


@pytest.mark.parametrize("placer", ["cpsat", "greedy"])
def test_centred_device_sits_in_the_centre_slot(placer):
    pr = _adlbl_problem()
    assert pr.centred() == ["MN_pass_C"]
    pl = next(cpsat.solutions(pr, cpsat.min_slots(pr), limit=1)) if placer == "cpsat" else next(greedy.solutions(pr))
    assert pl.slots % 2 == 1 and pl.where["MN_pass_C"][0] == (pl.slots - 1) // 2
    assert violations(pr, pl) == []
    assert z3check.check(pr, pl, [], prove_narrower=False).satisfies


def test_centred_device_off_centre_is_a_violation():
    pr = _adlbl_problem()
    pl = next(greedy.solutions(pr))
    s, f = pl.where["MN_pass_C"]
    moved = Placement(pl.slots, {**pl.where, "MN_pass_C": (s - 1, f)}, pl.placer)
    assert any("MN_pass_C" in v for v in violations(pr, moved))
    assert not z3check.check(pr, moved, [], prove_narrower=False).satisfies


def test_bad_centred_devices_are_named():
    pr = _adlbl_problem()
    d = pr.device("MN_pass_C")
    two = Problem(pr.cell, pr.devices + [Device("MN_x_C", "n", "LAck", "AF", "AT", 0.5)],
                  pr.symmetric_pairs + [("MN_x_C", "MN_x_C")], 4, 0.5, 0.5)
    with pytest.raises(PlacementError, match="2 centred devices in one row"):
        two.check()
    same = Problem(pr.cell, [x if x is not d else Device(d.name, "n", d.gate, "AT", "AT", d.w_um)
                             for x in pr.devices], pr.symmetric_pairs, 4, 0.5, 0.5)
    with pytest.raises(PlacementError, match="source = drain"):
        same.check()


def _floorplanned_adlbl():
    from abrail.technology import spec

    c = load_cell("abrail_adlbl_buf_1")
    plan = spec.row_plan(c.name)
    return Problem.from_circuit(c, plan["middle_tracks"], mirror_pairs(c), plan["nmos_max_width_um"],
                                plan["pmos_max_width_um"], plan["floorplan"])


def test_floorplan_holds_in_cpsat_and_z3():
    """The ADLBL's floorplan (groups in order, gaps, the corridor round the pass transistor) is a constraint
    of the CP-SAT placer, of violations() and of the independent z3 model; z3 proves the floorplanned
    minimum; a device moved into the corridor or out of its group order is caught by both."""
    pr = _floorplanned_adlbl()
    slots = cpsat.min_slots(pr)
    pl = next(cpsat.solutions(pr, slots, limit=1))
    assert violations(pr, pl) == []
    assert z3check.check(pr, pl, [], prove_narrower=False).satisfies
    assert z3check.model_minimum_proved(pr, slots) is True
    centre = (pl.slots - 1) // 2
    into = Placement(pl.slots, {**pl.where, "MN_rack_T": (centre - 1, pl.where["MN_rack_T"][1]),
                                "MN_rack_F": (centre + 1, pl.where["MN_rack_F"][1])}, pl.placer)
    assert any("corridor" in v for v in violations(pr, into))
    assert not z3check.check(pr, into, [], prove_narrower=False).satisfies
    # the C-element group before the latch group in the PMOS row: out of order
    sa, ci = pl.where["MP_sa_T"], pl.where["MP_ci_T"]
    swapped = Placement(pl.slots, {**pl.where, "MP_sa_T": ci, "MP_ci_T": sa,
                                   "MP_sa_F": pl.where["MP_ci_F"], "MP_ci_F": pl.where["MP_sa_F"]}, pl.placer)
    assert any("floorplan" in v for v in violations(pr, swapped))
    assert not z3check.check(pr, swapped, [], prove_narrower=False).satisfies


def test_floorplan_naming_a_device_of_the_wrong_row_is_refused():
    pr = _floorplanned_adlbl()
    bad = Problem(pr.cell, pr.devices, pr.symmetric_pairs, 4, 0.5, 0.5,
                  {**pr.floorplan, "n": pr.floorplan["n"] + [["MP_ds1_T"]]})
    with pytest.raises(PlacementError, match="floorplan row n lists MP_ds1_T"):
        bad.check()


def test_z3_detail_says_when_no_narrower_width_exists():
    c = load_cell("abrail_inv_1")
    pr = Problem.from_circuit(c, 2)
    pl = next(cpsat.solutions(pr, cpsat.min_slots(pr), limit=1))
    z = z3check.check(pr, pl, [])
    assert z.narrower_is_unsat is None and "no slot count fits" in z.detail
    assert z3check.check(pr, pl, [], prove_narrower=False).detail == "(b) not asked"


# --- the spine router (grid of Metal1 and Metal2, doglegs anywhere) -----------------------------------------

def _routed_adlbl():
    """The ADLBL placed at the committed route hint's width and routed from the hint."""
    from abrail.layout import geometry
    from abrail.layout.writer import hint_path
    from abrail.placement import spine_router

    pr = _floorplanned_adlbl()
    data = json.loads(hint_path(pr.cell).read_text())
    pl = next(cpsat.solutions(pr, data["placement"]["slots"], limit=1))
    geo = geometry.build(pr, pl)
    r = spine_router.route(geo, load_cell(pr.cell).signal_pins(), pr.middle_tracks, seconds=60,
                           hint=hint_path(pr.cell))
    return pr, pl, geo, r, data


def test_spine_route_from_the_hint_is_legal_and_mirrored():
    """The committed hint fits today's placement; the route keeps every spacing rule of the grid model
    (self_check on the drawn shapes) and is mirror-symmetric but for the nets that must cross the centre."""
    from abrail.placement.grid_router import Grid, Setup, self_check

    pr, pl, geo, r, _ = _routed_adlbl()
    assert r.from_hint
    assert self_check(r.shapes + Grid(geo, pr.middle_tracks).fixed) == []
    su = Setup(geo, load_cell(pr.cell).signal_pins(), pr.middle_tracks)
    assert su.twist == {"sT", "sF", "ZT", "ZF"}
    assert {n for n, _ in r.asymmetric} <= su.twist
    assert set(r.access) == set(load_cell(pr.cell).signal_pins())


def test_spine_model_refuses_a_tampered_hint():
    """A hint with one net's wire taken out of a gap breaks the model (every gap of a net's span holds
    exactly one wire): the fixed solve finds no route; a hint naming a choice the model lacks does not fit."""
    from abrail.placement.grid_router import Setup
    from abrail.placement.spine_router import SpineModel

    pr, pl, geo, r, data = _routed_adlbl()
    su = Setup(geo, load_cell(pr.cell).signal_pins(), pr.middle_tracks)
    dec = {k: list(v) for k, v in data["decisions"].items()}
    dec["hz"] = dec["hz"][1:]
    m = SpineModel(su)
    assert m.fix_to(dec) and m.solve(30) is None and m.status == "INFEASIBLE"
    m2 = SpineModel(su)
    assert not m2.fix_to({**data["decisions"], "hz": data["decisions"]["hz"] + ["nonet|0|Metal9|0"]})


def test_spine_router_names_an_unroutable_slice(tmp_path):
    """The WDDL pair drawn in rows of 0.50 um at its minimum width: the block router's Via1 site on an input
    cannot be kept clear, and the router says so (INFEASIBLE), it does not draw a broken cell."""
    from abrail.layout import geometry
    from abrail.placement import spine_router

    c = load_cell("wddl_narrow_rows", CASES / "wddl_narrow_rows.cdl")
    pr = Problem.from_circuit(c, 4, mirror_pairs(c), 0.5, 0.5)
    pl = next(cpsat.solutions(pr, cpsat.min_slots(pr), limit=1))
    with pytest.raises(RoutingError, match=r"no spine routing .*INFEASIBLE"):
        spine_router.route(geometry.build(pr, pl), c.signal_pins(), 4, seconds=60)


# ------------------------------------------------------------------------------ counted limits, unknown is an error

def test_z3_unknown_at_its_rlimit_is_an_error():
    """z3 bounded by a resource count, not a clock: spent before an answer, it raises (never a verdict)."""
    from abrail.placement.limits import SolverUnknown

    pr = _floorplanned_adlbl()
    slots = cpsat.min_slots(pr)
    with pytest.raises(SolverUnknown, match="z3 answered unknown"):
        z3check.model_minimum_proved(pr, slots, rlimit=1000)
    assert z3check.model_minimum_proved(pr, slots) is True


def test_cpsat_without_an_answer_in_its_deterministic_time_is_an_error():
    """CP-SAT bounded in deterministic seconds: stopped before a proof of the minimum, it raises."""
    from abrail.placement.limits import SolverUnknown

    pr = _floorplanned_adlbl()
    with pytest.raises(SolverUnknown, match="deterministic seconds"):
        cpsat.min_slots(pr, seconds=1e-6)


def test_spine_solve_passes_over_an_undrawable_solution_and_stops_at_a_model_fault():
    """The spine router takes the first solution the drawing step can draw: one it cannot (a patch that
    cannot be drawn) is counted and passed over, the search goes on; a drawn route that breaks a rule the
    model promised (a fault of the model) stops the search and is kept to be raised."""
    from ortools.sat.python import cp_model

    from abrail.placement.spine_router import _FirstDrawable, _ModelFault

    class Fake:
        def __init__(self, bad):
            self.bad, self.seen = bad, []

        def draw(self, s):
            v = s.Value(x)
            self.seen.append(v)
            if v in self.bad:
                raise self.bad[v]
            return f"route {v}"

    m = cp_model.CpModel()
    x = m.NewIntVar(0, 3, "x")
    for bad, want in (({}, 1), ({0: RoutingError("island"), 1: RoutingError("island"), 2: RoutingError("island"),
                                 3: RoutingError("island")}, 4)):
        s = cp_model.CpSolver()
        s.parameters.enumerate_all_solutions = True
        s.parameters.num_workers = 1
        fake = Fake(bad)
        cb = _FirstDrawable(fake)
        s.Solve(m, cb)
        assert cb.count == want and cb.fault is None
        assert (cb.route is None) == bool(bad) and (cb.why == "island") == bool(bad)
    s = cp_model.CpSolver()
    s.parameters.enumerate_all_solutions = True
    s.parameters.num_workers = 1
    cb = _FirstDrawable(Fake({v: _ModelFault("spacing") for v in range(4)}))
    s.Solve(m, cb)
    assert isinstance(cb.fault, _ModelFault) and cb.route is None and cb.count == 1
