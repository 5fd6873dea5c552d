"""Level 14: capacitance of schematic nets in an extracted netlist (internal nets found by their place in
the circuit), on hand-written extracted netlists."""

import pytest

from abrail.errors import NetlistError
from abrail.extraction import netcaps
from abrail.netlists.circuit import load_cell
from conftest import CASES, extracted_names, write_as_extracted

BUF = CASES / "netcaps_buf.spice"


def test_internal_net_found_and_its_capacitance_summed():
    caps = netcaps.net_caps_fF(load_cell("abrail_buf_1"), BUF, ["n1", "X", "A"])
    assert caps == pytest.approx({"n1": 0.8, "X": 0.3, "A": 0.1})


def test_mirror_twins_are_told_apart_by_their_pins(tmp_path):
    """WDDL's nT and nF have the same devices; only the pins they reach (AT, ZT / AF, ZF) separate them."""
    c = load_cell("abrail_wddl_buf_1")
    write_as_extracted(c, tmp_path / "w.spice", {"nT": "$7", "nF": "$9"}, ["C1 $7 VSS 1f", "C2 $9 VSS 2f"])
    assert netcaps.net_caps_fF(c, tmp_path / "w.spice", ["nT", "nF"]) == pytest.approx({"nT": 1.0, "nF": 2.0})


def test_a_missing_device_is_a_clear_error(tmp_path):
    text = "\n".join(ln for ln in BUF.read_text().splitlines() if not ln.startswith("X$2"))
    (tmp_path / "bad.spice").write_text(text)
    with pytest.raises(NetlistError, match="n1 matches 0 extracted nets"):
        netcaps.net_caps_fF(load_cell("abrail_buf_1"), tmp_path / "bad.spice", ["n1"])


def test_other_pins_or_no_subcircuit_are_errors(tmp_path):
    (tmp_path / "p.spice").write_text(BUF.read_text().replace("X A VDD VSS", "X B VDD VSS"))
    with pytest.raises(NetlistError, match="pins differ"):
        netcaps.net_caps_fF(load_cell("abrail_buf_1"), tmp_path / "p.spice", ["n1"])
    with pytest.raises(NetlistError, match="no .SUBCKT"):
        netcaps.read_extracted(BUF, "abrail_inv_1")


def _extracted_adlbl(tmp_path, caps: list[str]):
    """The ADLBL schematic written as an extractor would (internal nets renamed int_N), with `caps`."""
    c = load_cell("abrail_adlbl_buf_1")
    name = extracted_names(c)
    path = write_as_extracted(c, tmp_path / "x.spice", name, [cap.format(**name) for cap in caps])
    return c, path, name


def test_mirror_averaged_makes_every_capacitor_equal_to_its_image(tmp_path):
    """Each capacitor becomes the mean of itself and its mirror image (T <-> F); one without an image is
    halved onto both; a self-mirror one (AT-AF) stays; the C-element's halves, which only their place tells
    apart, are paired with each other."""
    c, path, name = _extracted_adlbl(tmp_path, [
        "C1 {sT} LAck 0.3f", "C2 {sF} LAck 0.1f", "C3 ZT VSS 1.0f", "C4 AT AF 0.2f", "C5 {c_T} LReq 0.4f",
        "C6 {sT} LReq 0.08f"])
    out = netcaps.mirror_averaged(c, path, tmp_path / "sym.spice")
    got = {frozenset(k[:2]): k[2] for k in netcaps.read_extracted(out, c.name).caps_fF}
    n = {v: k for k, v in name.items()}

    def cap(a, b):
        inv = {v: k for k, v in n.items()}
        return got.get(frozenset((inv.get(a, a), inv.get(b, b))), 0.0)

    assert cap("sT", "LAck") == pytest.approx(0.2) and cap("sF", "LAck") == pytest.approx(0.2)
    assert cap("ZT", "VSS") == pytest.approx(0.5) and cap("ZF", "VSS") == pytest.approx(0.5)
    assert cap("AT", "AF") == pytest.approx(0.2)
    assert cap("c_T", "LReq") == pytest.approx(0.2) and cap("c_F", "LReq") == pytest.approx(0.2)
    assert cap("sT", "LReq") == pytest.approx(0.04) and cap("sF", "LReq") == pytest.approx(0.04)
    # the devices are kept as extracted
    assert [ln for ln in out.read_text().splitlines() if ln.startswith("X")] == \
        [ln for ln in path.read_text().splitlines() if ln.startswith("X")]


def test_mirror_averaged_refuses_a_capacitor_on_an_unknown_net(tmp_path):
    c, path, _ = _extracted_adlbl(tmp_path, ["C1 stray VSS 0.1f"])
    with pytest.raises(NetlistError, match="stray"):
        netcaps.mirror_averaged(c, path, tmp_path / "sym.spice")


# --- the drawn handshake slices: both sense-amplifier outputs, both engines ---------------------------------

from abrail.technology import spec  # noqa: E402
from conftest import CELLS  # noqa: E402

HANDSHAKE = [c for c in CELLS if spec.is_handshake(c)]


@pytest.mark.parametrize("cell", HANDSHAKE)
def test_sense_amp_outputs_capacitance_per_slice(cell, built, build_dir, record_figure):
    """The extracted capacitance of the two sense-amplifier outputs, per slice and per engine (what the
    report tabulates, flow._sense_amp_caps, on the cell built from source): each a finite, positive number
    of a few fF, recorded as a figure of this run; the pair's difference is the first minus the second. The
    two engines differ in method (Magic double-counts same-layer sidewall coupling), so each is reported,
    none is taken for the other."""
    import math

    from abrail import flow
    from abrail.extraction.engines import ENGINES, extract
    from abrail.netlists.circuit import CELL_DIR

    gds = build_dir / "cells" / f"{cell}.gds"
    for eng in ENGINES:
        extract(cell, gds, CELL_DIR / f"{cell}.cdl", list(spec.pins(cell)), eng, build_dir / "pex" / eng / cell)
    caps = flow._sense_amp_caps(build_dir, [cell])[cell]
    assert sorted(caps) == sorted(ENGINES)
    for eng, row in caps.items():
        for net in flow.SENSE_NETS:
            assert math.isfinite(row[net]) and 1.0 < row[net] < 50.0, (eng, net, row)
            record_figure(f"{cell}.{eng}.{net}_fF", row[net])
        assert row["sT-sF_aF"] == pytest.approx(1000 * (row["sT"] - row["sF"]), abs=0.11)  # each rounded to 0.1 aF
