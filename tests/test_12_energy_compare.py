"""The combined WDDL/ADLBL energy report puts both topologies' rows side by side, per corner and load."""

import json

import pytest

from abrail.report import energy_compare


def _rows(topo, ned, **extra):
    return [{"topology": topo, "corner": c, "load_heavy_rail": h, "heavy_fF": f, "light_fF": 2.0, "supply": s,
             "E0_fJ": 10.0, "E1_fJ": 10.0 + ned, "dE_fJ": ned, "NED": ned, "NSD": ned / 2, **extra}
            for c in ("typ", "slow") for h, f in (("-", 2.0), ("ZT", 26.0)) for s in ("DUT", "DUT+neighbours")]


def test_both_topologies_in_one_table(tmp_path):
    """The ADLBL column is its chain of its own extracted netlist (not the rows with hand-written
    neighbours), and the text says what the DUT netlist is."""
    (tmp_path / "w.json").write_text(json.dumps({"netlist": "w.pex.spice", "rows": _rows("WDDL", 0.6123)}))
    (tmp_path / "a.json").write_text(json.dumps({"netlist": "a.pex.spice", "rows": _rows(
        "ADLBL", 0.0017, neighbours="extracted") + _rows("ADLBL", 0.0999, neighbours="schematic")}))
    out = tmp_path / "energy-compare.md"
    energy_compare.write(tmp_path / "w.json", tmp_path / "a.json", out, "test")
    text = out.read_text()
    row = next(ln for ln in text.splitlines() if ln.startswith("| ZT | 26 |"))
    assert "0.6123" in row and "0.0017" in row and "0.0999" not in text
    assert "a.pex.spice: extracted from its drawn slice" in text and "schematic" not in text.split("\n\n")[1]
    assert (tmp_path / "energy-compare.png").stat().st_size > 1000


def test_the_netlist_kind_is_read_from_the_netlist_named():
    assert energy_compare.netlist_kind("x/abrail_adlbl_buf_1.cdl").startswith("the hand-written schematic")
    assert energy_compare.netlist_kind("x/abrail_adlbl_buf_1.pex.spice") == "extracted from its drawn slice"
    with pytest.raises(ValueError, match="names no netlist"):
        energy_compare.netlist_kind("")
