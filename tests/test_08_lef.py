"""Level 8: the LEF view. It is written from the built GDS, must equal the committed lef/abrail.lef byte for
byte, must agree with the GDS (pins on the labelled net's Metal1, Via1 and Metal2, none of a pin's own metal
in OBS, SIZE equal to the boundary), and every signal pin must be reachable by a router working from Metal2
up. Each check is shown able to fail on a damaged copy, and the access rule at its edge on both sides."""

import re

import klayout.db as db
import pytest

from abrail.technology import spec
from abrail.technology.tech import TECH
from abrail.views import lef
from conftest import CELLS


@pytest.fixture(scope="session")
def gds_by_cell(built, build_dir):
    return {c: build_dir / "cells" / f"{c}.gds" for c in CELLS}


@pytest.fixture(scope="session")
def regenerated(gds_by_cell, build_dir):
    return lef.write_lef(gds_by_cell, build_dir / "lef" / "abrail.lef")


def test_lef_regenerates_identical_to_committed(regenerated):
    diff = lef.compare_with_committed(regenerated)
    assert not diff, "\n".join(diff[:40])


def test_lef_is_deterministic(gds_by_cell, regenerated, build_dir):
    again = lef.write_lef(gds_by_cell, build_dir / "lef" / "again.lef")
    assert again.read_bytes() == regenerated.read_bytes()


def test_lef_has_every_cell_once():
    names = re.findall(r"^MACRO (\S+)$", lef.LEF_PATH.read_text(), re.M)
    assert names == CELLS


@pytest.mark.parametrize("cell", CELLS)
def test_lef_agrees_with_gds(cell, gds_by_cell):
    assert lef.check_lef_against_gds(lef.LEF_PATH, {cell: gds_by_cell[cell]}) == []


@pytest.mark.parametrize("cell", CELLS)
def test_size_equals_boundary(cell, gds_by_cell):
    m = lef.read_lef(lef.LEF_PATH)[cell]
    ly = db.Layout()
    ly.read(str(gds_by_cell[cell]))
    bnd = db.Region(ly.cell(cell).begin_shapes_rec(ly.layer(*TECH.L["prBoundary"]))).bbox()
    assert m.size_um == (pytest.approx(bnd.width() * ly.dbu), pytest.approx(bnd.height() * ly.dbu))
    assert m.size_um[0] == pytest.approx(spec.cell(cell).width_sites * TECH.site_um)
    assert m.size_um[1] == pytest.approx(TECH.row_height_um)


@pytest.mark.parametrize("cell", CELLS)
def test_pins_follow_the_schematic(cell):
    from abrail.netlists.circuit import load_cell

    c = load_cell(cell)
    m = lef.read_lef(lef.LEF_PATH)[cell]
    assert set(m.pins) == set(c.pins)
    assert m.pins["VDD"].use == "POWER" and m.pins["VSS"].use == "GROUND"
    for p in c.signal_pins():
        assert m.pins[p].use == "SIGNAL"
        assert m.pins[p].direction == lef.DIRECTIONS[c.directions[p]]


def _damaged(text: str, cell: str, pin: str, edit) -> str:
    """`text` with the first RECT of `pin` in `cell` rewritten by edit(list of 4 floats)."""
    start = text.index(f"MACRO {cell}\n")
    p = text.index(f"  PIN {pin}\n", start)
    m = re.compile(r"RECT ([-0-9. ]+) ;").search(text, p)
    nums = edit([float(v) for v in m.group(1).split()])
    return text[:m.start()] + "RECT " + " ".join(f"{v:.3f}" for v in nums) + " ;" + text[m.end():]


@pytest.mark.parametrize("cell", CELLS)
def test_moved_pin_rect_is_caught(cell, gds_by_cell, build_dir):
    pin = next(p for p in lef.read_lef(lef.LEF_PATH)[cell].pins if p not in ("VDD", "VSS"))
    shift = 2 * TECH.site_um
    bad = build_dir / "lef" / f"{cell}_moved_pin.lef"
    bad.write_text(_damaged(lef.LEF_PATH.read_text(), cell, pin,
                            lambda r: [r[0] + shift, r[1], r[2] + shift, r[3]]))
    problems = lef.check_lef_against_gds(bad, {cell: gds_by_cell[cell]})
    assert any(f"{cell}.{pin}: LEF shape" in p and "off the GDS Metal1" in p for p in problems), problems


@pytest.mark.parametrize("cell", CELLS)
def test_wrong_size_is_caught(cell, gds_by_cell, build_dir):
    text = lef.LEF_PATH.read_text()
    start = text.index(f"MACRO {cell}\n")
    m = re.compile(r"SIZE (\S+) BY").search(text, start)
    wider = f"{float(m.group(1)) + TECH.site_um:.3f}"
    bad = build_dir / "lef" / f"{cell}_size.lef"
    bad.write_text(text[:m.start(1)] + wider + text[m.end(1):])
    problems = lef.check_lef_against_gds(bad, {cell: gds_by_cell[cell]})
    assert any("SIZE" in p for p in problems), problems


@pytest.mark.parametrize("cell", CELLS)
def test_signal_pins_reachable_from_metal2(cell, gds_by_cell):
    assert lef.check_pin_access({cell: gds_by_cell[cell]}) == []


@pytest.mark.parametrize("cell", CELLS)
def test_metal2_over_a_pin_is_caught(cell, gds_by_cell, build_dir):
    """Damage: Metal2 of no pin's net laid over a signal pin (wherever the cell has no Metal2 of its own, so
    nothing is shorted) leaves no Via1 site on it."""
    geo = lef.read_cell(gds_by_cell[cell], cell)
    pin = next(p for p in sorted(geo.net_metal1) if p not in ("VDD", "VSS"))
    ly = db.Layout()
    ly.read(str(gds_by_cell[cell]))
    m2 = ly.layer(*TECH.L["Metal2"])
    own = db.Region(ly.cell(cell).shapes(m2)).sized(1)
    bar = db.Region(geo.net_metal1[pin].bbox()) - own
    assert not bar.is_empty()
    ly.cell(cell).shapes(m2).insert(bar)
    bad = build_dir / "lef" / f"{cell}_m2_over_{pin}.gds"
    ly.write(str(bad))
    problems = lef.check_pin_access({cell: bad})
    assert any(p.startswith(f"{cell}.{pin}:") for p in problems), problems


def test_pin_access_check_accepts_the_kit_cells():
    """The access check is not stricter than a real router needs: every signal pin of the kit's cells (which
    ORFS routes) is reachable. The one cell the reader refuses is named with its reason (a label written
    twice), so a new refusal fails here instead of hiding."""
    from abrail.technology import kit

    ly = db.Layout()
    ly.read(str(kit.stdcell_gds()))
    checked, unreachable, refused = 0, [], {}
    for c in ly.each_cell():
        try:
            geo = lef.read_cell(kit.stdcell_gds(), c.name)
        except lef.LefError as e:
            refused[c.name] = str(e)
            continue
        for pin in geo.net_metal1:
            if pin not in ("VDD", "VSS"):
                checked += 1
                if lef.unreachable_why(geo, pin):
                    unreachable.append(f"{c.name}.{pin}")
    assert refused == {"sg13g2_nor4_2": "sg13g2_nor4_2: label VDD appears twice on Metal1.text"}
    assert checked == 277
    assert unreachable == []


@pytest.mark.parametrize("cell", [c for c in CELLS if any(l == "Metal2" for p in lef.read_lef(lef.LEF_PATH)[c].pins.values()
                                                          for l, _ in p.shapes)])
def test_pin_metal2_in_obs_is_caught(cell, gds_by_cell, build_dir):
    """Damage: a pin's own Metal2 written as OBS (as the LEF writer once did, which left the ADLBL's RReq no
    access point in OpenROAD, DRT-0073) is caught by the LEF-vs-GDS check."""
    text = lef.LEF_PATH.read_text()
    start = text.index(f"MACRO {cell}\n")
    pin = next(p for p, v in lef.read_lef(lef.LEF_PATH)[cell].pins.items() if any(l == "Metal2" for l, _ in v.shapes))
    p0 = text.index(f"  PIN {pin}\n", start)
    m2 = text.index("      LAYER Metal2 ;\n", p0)
    rect = re.compile(r"        RECT [-0-9. ]+ ;\n").match(text, m2 + len("      LAYER Metal2 ;\n"))
    obs = text.index("  OBS\n", start)
    layer = text.index("    LAYER Metal2 ;\n", obs) + len("    LAYER Metal2 ;\n")
    moved = rect.group(0)[2:]
    bad_text = text[:layer] + moved + text[layer:]
    bad_text = bad_text[:rect.start()] + bad_text[rect.end():]
    bad = build_dir / "lef" / f"{cell}_{pin}_m2_in_obs.lef"
    bad.write_text(bad_text)
    problems = lef.check_lef_against_gds(bad, {cell: gds_by_cell[cell]})
    assert any(f"metal of pin {pin}'s own net" in p for p in problems), problems


# ------------------------------------------------------------------------------ the access rule at its edge

def _access_case(path, above_bottom_um: float | None = None, beside_gap_um: float | None = None):
    """A made-up cell for the access rule's edges (label A; shapes of no label belong to no pin's net).
    - `above_bottom_um`: pin A a Metal1 bar (x 1.0..1.4, y 1.6..1.8), a Metal2 bar below it (top at 1.2: a
      Via1 pad fits above it, no minimum-area stub leaves downward) and one above it, its bottom at
      `above_bottom_um` (the upward stub's edge);
    - `beside_gap_um`: pin A a 0.2 um Metal1 square ringed by other Metal1 0.2 um away (no Via1 pad fits),
      joined by a Via1 to its own Metal2 (x 1.1..1.3, y 1.6..3.0), and another net's Metal2 bar
      `beside_gap_um` to the right of it (the Via2 landing's edge)."""
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("acc")
    L = {k: ly.layer(*TECH.L[k]) for k in ("Metal1", "Metal1.pin", "Metal1.text", "Metal2", "Via1", "prBoundary")}

    def put(layer, *v):
        c.shapes(L[layer]).insert(db.DBox(*v).to_itype(ly.dbu))

    put("prBoundary", 0, 0, 2.4, TECH.row_height_um)
    pin = (1.0, 1.6, 1.4, 1.8) if above_bottom_um is not None else (1.1, 1.6, 1.3, 1.8)
    put("Metal1", *pin)
    put("Metal1.pin", *pin)
    c.shapes(L["Metal1.text"]).insert(db.Text("A", db.Trans(1200, 1700)))
    if above_bottom_um is not None:
        put("Metal2", 0.2, 0.9, 2.2, 1.2)
        put("Metal2", 0.2, above_bottom_um, 2.2, above_bottom_um + 0.3)
    if beside_gap_um is not None:
        for ring in ((0.7, 1.2, 0.9, 2.2), (1.5, 1.2, 1.7, 2.2), (0.7, 1.2, 1.7, 1.4), (0.7, 2.0, 1.7, 2.2)):
            put("Metal1", *ring)
        put("Metal2", 1.1, 1.6, 1.3, 3.0)
        put("Via1", 1.105, 1.605, 1.295, 1.795)
        put("Metal2", 1.3 + beside_gap_um, 1.3, 1.6 + beside_gap_um, 3.4)
    ly.write(str(path))
    return lef.read_cell(path, "acc")


def test_via1_exit_edge(build_dir):
    """A Via1 on the pin's Metal1 (centre y 1.695..1.705) with its minimum-area Metal2 stub upward (Mn.d /
    Mn.a = 0.72 um long, top at centre + 0.62) needs the next Metal2 at centre + 0.62 + Mn.b: a bar at 2.525
    leaves the way out, one grid step lower it does not; the Via1 site itself stays in both."""
    (build_dir / "lef").mkdir(parents=True, exist_ok=True)
    edge = round(1.695 + (0.72 - 0.1) + 0.21, 3)
    inside = _access_case(build_dir / "lef" / "acc_in.gds", above_bottom_um=edge)
    past = _access_case(build_dir / "lef" / "acc_past.gds", above_bottom_um=round(edge - 0.005, 3))
    assert not lef.pin_access_sites(past, "A").is_empty()
    assert not lef.via1_exit_sites(inside, "A").is_empty() and lef.unreachable_why(inside, "A") is None
    assert lef.via1_exit_sites(past, "A").is_empty()
    assert "no Metal2 stub of the minimum area leaves it" in lef.unreachable_why(past, "A")


def test_via2_landing_edge(build_dir):
    """A Via2 cut (Vn.a 0.19) on the pin's own 0.2 um Metal2 (x 1.1..1.3) may sit flush with its left edge
    (centre 1.195); the narrowest Metal2 pad of the router's Via2 (the platform LEF's, 0.21 um across, not
    the rule's 0.20) then ends at 1.30, and the next net's Metal2 must keep Mn.b = 0.21: a bar 0.21 from the
    wire is just inside, one grid step closer is past (it would pass with the rule's minimum pad); with no
    Via1 site on the pin, it is then unreachable."""
    from abrail.technology.rules import router_via_pads

    assert min(min(p) for p in router_via_pads("Via2", "Metal2")) == pytest.approx(0.21)
    (build_dir / "lef").mkdir(parents=True, exist_ok=True)
    inside = _access_case(build_dir / "lef" / "l2_in.gds", beside_gap_um=0.21)
    past = _access_case(build_dir / "lef" / "l2_past.gds", beside_gap_um=0.205)
    assert lef.pin_access_sites(inside, "A").is_empty()
    assert not lef.via2_landing_sites(inside, "A").is_empty() and lef.unreachable_why(inside, "A") is None
    assert lef.via2_landing_sites(past, "A").is_empty()
    assert "no Via1 site on the pin" in lef.unreachable_why(past, "A")


OBS_CELLS = [c for c in CELLS if "  OBS\n" in lef.LEF_PATH.read_text().split(f"MACRO {c}\n")[1].split("END " + c)[0]]


@pytest.mark.parametrize("cell", OBS_CELLS)
def test_obs_shape_removed_is_caught_on_its_cell_alone(cell, gds_by_cell, build_dir):
    """The check looks both ways: each OBS shape on drawn metal, and all drawn metal of no pin net in an OBS.
    The last OBS RECT of one cell removed: one problem, for that cell and that layer, naming the metal left
    out; every other cell still agrees."""
    text = lef.LEF_PATH.read_text()
    start = text.index(f"MACRO {cell}\n")
    obs = text.index("  OBS\n", start)
    end = text.index("  END\n", obs)
    rects = list(re.finditer(r"^ +RECT [-0-9. ]+ ;\n", text[obs:end], re.M))
    last = rects[-1]
    layer = re.findall(r"LAYER (\S+) ;", text[obs:obs + last.start()])[-1]
    bad = build_dir / "lef" / f"{cell}_obs_cut.lef"
    bad.write_text(text[:obs + last.start()] + text[obs + last.end():])
    problems = lef.check_lef_against_gds(bad, gds_by_cell)
    assert len(problems) == 1 and problems[0].startswith(f"{cell}: GDS {layer} of no pin net lies in no OBS"), problems


def test_lef_without_obs_leaves_a_problem_per_cell_with_non_pin_metal(gds_by_cell, tmp_path):
    """Every OBS section removed: one problem per cell and layer where the cell draws metal of no pin net;
    a cell whose metal is all pin metal has none."""
    text = re.sub(r"  OBS\n.*?  END\n", "", lef.LEF_PATH.read_text(), flags=re.S)
    bare = tmp_path / "no_obs.lef"
    bare.write_text(text)
    problems = lef.check_lef_against_gds(bare, gds_by_cell)
    assert sorted({p.split(":")[0] for p in problems}) == sorted(OBS_CELLS), problems
    assert all("lies in no OBS" in p for p in problems), problems
