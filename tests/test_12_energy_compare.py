"""The combined WDDL/ADLBL energy report puts both topologies' rows side by side, per corner and load."""

import json

from abrail.report import energy_compare


def _rows(topo, ned):
    return [{"topology": topo, "corner": c, "load_heavy_rail": h, "heavy_fF": f, "light_fF": 2.0, "supply": s,
             "E0_fJ": 10.0, "E1_fJ": 10.0 + ned, "dE_fJ": ned, "NED": ned, "NSD": ned / 2}
            for c in ("typ", "slow") for h, f in (("-", 2.0), ("ZT", 26.0)) for s in ("DUT", "DUT+neighbours")]


def test_both_topologies_in_one_table(tmp_path):
    (tmp_path / "w.json").write_text(json.dumps({"netlist": "w.pex.spice", "rows": _rows("WDDL", 0.6123)}))
    (tmp_path / "a.json").write_text(json.dumps({"netlist": "a.cdl", "rows": _rows("ADLBL", 0.0017)}))
    out = tmp_path / "energy-compare.md"
    energy_compare.write(tmp_path / "w.json", tmp_path / "a.json", out, "test")
    text = out.read_text()
    row = next(ln for ln in text.splitlines() if ln.startswith("| ZT | 26 |"))
    assert "0.6123" in row and "0.0017" in row
    assert (tmp_path / "energy-compare.png").stat().st_size > 1000
