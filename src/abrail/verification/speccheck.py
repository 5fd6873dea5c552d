"""Check a drawn GDS against the slice spec (slice_spec.toml). Reads the layout, never the generator.

Each check has a short id; a failure says what was found and what the spec states.
"""

from __future__ import annotations

from pathlib import Path

import klayout.db as db

from abrail.netlists.circuit import load_cell
from abrail.technology import spec
from abrail.technology.rules import rule
from abrail.technology.tech import TECH


def _region(ly: db.Layout, cell: db.Cell, name: str) -> db.Region:
    li = ly.find_layer(*TECH.L[name])
    return db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region()


def _box(x1, y1, x2, y2, dbu) -> db.Box:
    return db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu))


def check_gds(gds: Path, cell_name: str, pins: list[str] | None = None) -> list[str]:
    """All spec violations of the drawn cell (empty list: the cell holds the spec)."""
    f = spec.frame()
    cs = spec.cell(cell_name)
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(cell_name)
    if cell is None:
        return [f"no cell {cell_name} in {gds}"]
    dbu = ly.dbu
    out: list[str] = []
    H = f["row_height_um"]

    bnd = _region(ly, cell, "prBoundary")
    if bnd.count() != 1 or not bnd.is_box():
        return [f"boundary: expected one prBoundary rectangle, found {bnd.count()} shapes"]
    b = bnd.bbox()
    W = b.width() * dbu
    if b.left != 0 or b.bottom != 0:
        out.append(f"boundary: origin at ({b.left * dbu}, {b.bottom * dbu}), spec puts it at (0, 0)")
    if abs(b.height() * dbu - H) > 1e-9:
        out.append(f"row height: {b.height() * dbu} um drawn, spec {H} um")
    sites = W / f["site_width_um"]
    if abs(sites - round(sites)) > 1e-9:
        out.append(f"width: {W} um is not a whole number of {f['site_width_um']} um sites")
    elif round(sites) != cs.width_sites:
        out.append(f"width: {round(sites)} sites drawn, spec states {cs.width_sites}")
    m2_tracks = W / f["m2_track_pitch_um"]
    if abs(m2_tracks - round(m2_tracks)) > 1e-9:
        out.append(f"bit pitch: {W} um is not a whole number of Metal2 tracks ({f['m2_track_pitch_um']} um)")
    pitch = spec.load()["cells"][cell_name].get("bit_pitch_m2_tracks")
    if pitch is not None and round(m2_tracks) != pitch:
        out.append(f"bit pitch: {round(m2_tracks)} Metal2 tracks drawn, spec states {pitch}")

    def must_cover(layer: str, box: db.Box, what: str):
        reg = _region(ly, cell, layer)
        if not (db.Region(box) - reg).is_empty():
            out.append(f"{what}: {layer} does not cover {box.to_dtype(dbu)}")

    def must_equal(layer: str, boxes: list[db.Box], what: str):
        reg = _region(ly, cell, layer)
        want = db.Region()
        for bx in boxes:
            want.insert(bx)
        if not (reg ^ want.merged()).is_empty():
            out.append(f"{what}: {layer} drawn as {[str(p.to_dtype(dbu)) for p in reg.each()][:4]}, "
                       f"spec {[str(x.to_dtype(dbu)) for x in boxes]}")

    r = f["rail_width_um"]
    vss = _box(0, -r / 2, W, r / 2, dbu)
    vdd = _box(0, H - r / 2, W, H + r / 2, dbu)
    must_cover("Metal1", vss, "VSS rail")
    must_cover("Metal1", vdd, "VDD rail")
    m1 = _region(ly, cell, "Metal1")
    outside = m1 - db.Region(_box(0, -r / 2, W, H + r / 2, dbu))
    if not outside.is_empty():
        out.append("Metal1 leaves the cell frame (rails are the outermost Metal1)")
    # Metal2 keeps Mn.b from the band about each row edge where a block's power grid lands its via stacks
    # on the rails (TECH.rail_band_um): there it would be shorted to VDD/VSS
    keep = round((TECH.rail_band_um + rule("Mn.b")) / dbu)
    Hd, Wd = round(H / dbu), round(W / dbu)
    near = _region(ly, cell, "Metal2") & db.Region([db.Box(-Wd, -keep + 1, 2 * Wd, keep - 1),
                                                   db.Box(-Wd, Hd - keep + 1, 2 * Wd, Hd + keep - 1)])
    if not near.is_empty():
        out.append(f"rail band: Metal2 at {near.bbox().to_dtype(dbu)} comes within Mn.b of the band "
                   f"{TECH.rail_band_um} um about a row edge where the power grid's via stacks land (a short)")
    for name, box in (("VSS", vss), ("VDD", vdd)):
        pin = _region(ly, cell, "Metal1.pin") & db.Region(box)
        if (db.Region(box) - pin).is_empty() is False:
            out.append(f"{name} rail: Metal1.pin does not cover the full rail")

    t = f["tap_activ_height_um"]
    ptap = _box(0, -t / 2, W, t / 2, dbu)
    ntap = _box(0, H - t / 2, W, H + t / 2, dbu)
    must_cover("Activ", ptap, "ptap1")
    must_cover("Activ", ntap, "ntap1")
    cont = _region(ly, cell, "Cont")
    if (cont & db.Region(ptap)).is_empty():
        out.append("ptap1: no contact on the ptap strip")
    if (cont & db.Region(ntap)).is_empty():
        out.append("ntap1: no contact on the ntap strip")

    ovh = f["psd_side_overhang_um"]
    h = f["ptap_psd_half_height_um"]
    must_equal("pSD", [_box(-ovh, -h, W + ovh, h, dbu),
                       _box(-ovh, f["pmos_psd_bottom_um"], W + ovh, f["pmos_psd_top_um"], dbu)], "pSD edges")
    nw = f["nwell_side_overhang_um"]
    must_equal("NWell", [_box(-nw, f["nwell_bottom_um"], W + nw, H + f["nwell_top_overhang_um"], dbu)],
               "NWell edges")

    # pins: every signal pin of the schematic has a label on Metal1.text inside a Metal1.pin shape
    pins = pins if pins is not None else load_cell(cell_name).pins
    li = ly.find_layer(*TECH.L["Metal1.text"])
    labels = {}
    if li is not None:
        for s in cell.shapes(li).each():
            if s.is_text():
                labels[s.text.string] = s.text.trans.disp
    pin_reg = _region(ly, cell, "Metal1.pin")
    for p in pins:
        if p not in labels:
            out.append(f"pin {p}: no Metal1 label")
        elif not pin_reg.interacting(db.Region(db.Box(labels[p], labels[p]).enlarged(1))).count():
            out.append(f"pin {p}: label not on a Metal1.pin shape")
    return out


def measure_gds(gds: Path, cell_name: str) -> dict:
    """The slice numbers as drawn (um, sites, tracks), read from the GDS for the report beside the spec's."""
    f = spec.frame()
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(cell_name)
    if cell is None:
        raise ValueError(f"no cell {cell_name} in {gds}")
    dbu = ly.dbu
    b = _region(ly, cell, "prBoundary").bbox()
    W, H = b.width() * dbu, b.height() * dbu
    left = db.Region(_box(0, -1, 0.001, H + 1, dbu))  # a sliver at x = 0: the layers' edges at the cell side

    def span(layer: str, y_lo: float, y_hi: float) -> tuple[float, float] | None:
        reg = _region(ly, cell, layer) & db.Region(_box(0, y_lo, W, y_hi, dbu)) & left.sized(0)
        if reg.is_empty():
            return None
        bb = reg.bbox()
        return round(bb.bottom * dbu, 3), round(bb.top * dbu, 3)

    nwell = _region(ly, cell, "NWell").bbox()
    rail = span("Metal1", -1, f["rail_width_um"])
    psd_p = span("pSD", 1.0, H)
    cont = _region(ly, cell, "Cont")
    t = f["tap_activ_height_um"]
    return {
        "width_sites": round(W / f["site_width_um"], 3),
        "bit_pitch_m2_tracks": round(W / f["m2_track_pitch_um"], 3),
        "row_height_um": round(H, 3),
        "vss_rail_width_um": None if rail is None else round(rail[1] - rail[0], 3),
        "nwell_bottom_um": round(nwell.bottom * dbu, 3),
        "pmos_psd_um": psd_p,
        "ptap_contacts": (cont & db.Region(_box(0, -t / 2, W, t / 2, dbu))).count(),
        "ntap_contacts": (cont & db.Region(_box(0, H - t / 2, W, H + t / 2, dbu))).count(),
    }
