"""Level 9: the abrail block. Every abrail cell instantiated in a small design, placed and routed by
OpenROAD-flow-scripts on ihp-sg13g2 (run once per session, about 3 to 4 minutes), then: our cells survive
in the final netlist and GDS, OpenSTA reads our Liberty files, the kit's DRC finds nothing and the kit's LVS
matches the netlist OpenROAD wrote."""

import re

import pytest

from abrail.technology import spec
from abrail.verification import block
from conftest import CELLS

def test_committed_block_verilog_is_current():
    assert block.committed_verilog_diff() == []


def test_block_instantiates_every_cell():
    masters = re.findall(r"^\s*(abrail_\w+)\s+u_\S+\s*\(", block.BLOCK_V.read_text(), re.M)
    assert {m: masters.count(m) for m in set(masters)} == block.expected_instances(spec.block_cells())


@pytest.fixture(scope="session")
def routed(build_dir):
    return block.run_block(build_dir / "block")


def test_our_cells_survive_place_and_route(routed):
    assert routed.in_netlist == routed.expected
    assert routed.in_gds == routed.expected


def test_opensta_reads_our_libs(routed):
    assert routed.sta_cells, "no Liberty file was read"
    for lib, cells in routed.sta_cells.items():
        assert sorted(cells) == sorted(CELLS), lib
    assert routed.sta_wns_ns >= 0, f"the routed block misses its relaxed clock by {routed.sta_wns_ns} ns"


def test_block_kit_drc_clean(routed):
    assert routed.drc_errors == 0, routed.drc_by_rule


def test_block_kit_lvs_matches(routed):
    assert routed.lvs_match, routed.lvs_detail


def test_handshake_cells_are_chained_by_their_protocol(tmp_path):
    """A handshake cell enters the block as LANES chains wired the way the protocol wires them (stage k's
    AT/AF are stage k-1's ZT/ZF, its LReq is k-1's RReq, k-1's RAck is k's LAck); the text compiles with the
    cell's Verilog model in Icarus."""
    import subprocess

    from abrail.simulation.handshake import MODEL

    cell = "abrail_adlbl_buf_1"
    v = block.block_verilog([cell])
    inst = re.findall(rf"{cell} u_{cell}_l(\d)_s(\d) \((.*)\);", v)
    assert len(inst) == block.LANES * block.STAGES
    conn = {(int(l), int(s)): dict(re.findall(r"\.(\w+)\(([^)]*)\)", c)) for l, s, c in inst}
    for (lane, s), c in conn.items():
        if s:
            prev = conn[(lane, s - 1)]
            assert (c["AT"], c["AF"], c["LReq"]) == (prev["ZT"], prev["ZF"], prev["RReq"])
            assert prev["RAck"] == c["LAck"]
        else:
            assert c["LReq"].startswith("q_in[")
            for p in ("AT", "AF"):  # through a wire assigned from an input register
                assert re.search(rf"assign {re.escape(c[p])} = q_in\[\d+\];", v), (p, c[p])
    assert all(conn[(lane, block.STAGES - 1)]["RAck"].startswith("q_in[") for lane in range(block.LANES))
    src = tmp_path / "block.v"
    src.write_text(v)
    r = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "b.vvp"), str(src), str(MODEL)],
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stderr
