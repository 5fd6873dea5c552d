"""Level 14: capacitance of schematic nets in an extracted netlist (internal nets found by their place in
the circuit), on hand-written extracted netlists."""

import pytest

from abrail.errors import NetlistError
from abrail.extraction import netcaps
from abrail.netlists.circuit import load_cell
from conftest import CASES

BUF = CASES / "netcaps_buf.spice"


def test_internal_net_found_and_its_capacitance_summed():
    caps = netcaps.net_caps_fF(load_cell("abrail_buf_1"), BUF, ["n1", "X", "A"])
    assert caps == pytest.approx({"n1": 0.8, "X": 0.3, "A": 0.1})


def test_mirror_twins_are_told_apart_by_their_pins(tmp_path):
    """WDDL's nT and nF have the same devices; only the pins they reach (AT, ZT / AF, ZF) separate them."""
    c = load_cell("abrail_wddl_buf_1")
    lines = [".SUBCKT abrail_wddl_buf_1 " + " ".join(c.pins)]
    internal = {"nT": "$7", "nF": "$9"}
    for i, d in enumerate(c.devices):
        n = lambda x: internal.get(x, x)  # noqa: E731
        lines.append(f"X{i} {n(d.drain)} {n(d.gate)} {n(d.source)} {d.bulk} {d.model} w={d.w_um}u l=0.13u")
    lines += ["C1 $7 VSS 1f", "C2 $9 VSS 2f", ".ENDS"]
    (tmp_path / "w.spice").write_text("\n".join(lines) + "\n")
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
