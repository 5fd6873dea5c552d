"""Level 2: placers (CP-SAT and greedy behind one interface), mirror symmetry, the z3 re-check, and clear
errors for infeasible or unroutable slices."""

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
    assert z3check.check(pr, pl, [], timeout_s=60, prove_narrower=False).satisfies


def test_centred_device_off_centre_is_a_violation():
    pr = _adlbl_problem()
    pl = next(greedy.solutions(pr))
    s, f = pl.where["MN_pass_C"]
    moved = Placement(pl.slots, {**pl.where, "MN_pass_C": (s - 1, f)}, pl.placer)
    assert any("MN_pass_C" in v for v in violations(pr, moved))
    assert not z3check.check(pr, moved, [], timeout_s=60, prove_narrower=False).satisfies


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


def test_placement_only_row_proves_the_adlbl_placement(tmp_path):
    """Issue 6 on the unrouted ADLBL: the saved placement satisfies the model (a) and one site narrower is
    UNSAT (b), re-checked by z3 from the saved file; greedy is legal and not narrower; the bound holds."""
    from abrail import flow

    r = flow.placement_only_row("abrail_adlbl_buf_1", tmp_path)
    assert r["z3"]["satisfies"] and r["z3"]["narrower_unsat"] is True, r["z3"]
    assert r["bound_sites"] <= r["solver"]["sites"] <= r["greedy"]["sites"]
    assert (tmp_path / "placement_only" / "abrail_adlbl_buf_1.placement.json").exists()
    assert r["solver"]["lvs_match"] is None and r["not_routed"]


def test_z3_detail_says_when_no_narrower_width_exists():
    c = load_cell("abrail_inv_1")
    pr = Problem.from_circuit(c, 2)
    pl = next(cpsat.solutions(pr, cpsat.min_slots(pr), limit=1))
    z = z3check.check(pr, pl, [])
    assert z.narrower_is_unsat is None and "no slot count fits" in z.detail
    assert z3check.check(pr, pl, [], prove_narrower=False).detail == "(b) not asked"
