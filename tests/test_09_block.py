"""Level 9: the abrail block. Every abrail cell instantiated in a small design, placed and routed by
OpenROAD-flow-scripts on ihp-sg13g2 (run once per session, about 3 to 4 minutes), then: our cells survive
in the final netlist and GDS, every input and inout pin of theirs has a driver there, OpenSTA reads our
Liberty files, the kit's DRC finds nothing and the kit's LVS matches the netlist OpenROAD wrote. The driver
check itself is shown on small hand-written netlists."""

import re

import pytest

from abrail.errors import AbrailError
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
    AT/AF are stage k-1's ZT/ZF, its LReq is k-1's RReq, k-1's RAck is k's LAck); the first stage's inout
    rails are pulled by the kit rail driver from an input register, its input LReq comes from one directly.
    The text compiles with the cell's Verilog model and the kit's cell models in Icarus."""
    import subprocess

    from abrail.simulation.handshake import MODEL
    from abrail.technology import kit

    cell = "abrail_adlbl_buf_1"
    v = block.block_verilog([cell])
    inst = re.findall(rf"{cell} u_{cell}_l(\d)_s(\d) \((.*)\);", v)
    assert len(inst) == block.LANES * block.STAGES
    conn = {(int(l), int(s)): dict(re.findall(r"\.(\w+)\(([^)]*)\)", c)) for l, s, c in inst}
    drivers = _rail_drivers(v)
    for (lane, s), c in conn.items():
        if s:
            prev = conn[(lane, s - 1)]
            assert (c["AT"], c["AF"], c["LReq"]) == (prev["ZT"], prev["ZF"], prev["RReq"])
            assert prev["RAck"] == c["LAck"]
        else:
            assert c["LReq"].startswith("q_in[")
            for p in ("AT", "AF"):
                assert c[p] in drivers, (p, c[p])
                assert re.fullmatch(r"q_in\[\d+\]", drivers[c[p]]), drivers[c[p]]
    assert all(conn[(lane, block.STAGES - 1)]["RAck"].startswith("q_in[") for lane in range(block.LANES))
    src = tmp_path / "block.v"
    src.write_text(v)
    models = kit.kit_dir() / "libs.ref" / "sg13g2_stdcell" / "verilog"
    r = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "b.vvp"), str(src), str(MODEL),
                        str(models / "sg13g2_stdcell.v"), str(models / "sg13g2_udp.v")],
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stderr


# ------------------------------------------------------------------ every input and inout pin has a driver

def _rail_drivers(v: str) -> dict[str, str]:
    """Net -> register bit of every rail driver in a block text (its data and enable on the same bit)."""
    out = {}
    for a, te, z in re.findall(rf"^\s*{block.RAIL_DRIVER} u_\w+ \(\.A\(([^)]*)\), \.TE_B\(([^)]*)\), "
                               r"\.Z\(([^)]*)\)\);", v, re.M):
        assert a == te, (a, te)
        out[z] = a
    return out


def _head_sources(v: str, cells: list[str]) -> dict[tuple[str, str], tuple[str, str]]:
    """(instance, pin) -> (spec direction, what drives it in the generated text: 'register', 'rail driver' or
    'cell output' (an output net of another abrail instance); 'nothing' otherwise)."""
    outputs = set()
    insts = []
    for name in cells:
        pins = {p: d for p, d in spec.pins(name).items() if p not in ("VDD", "VSS")}
        for inst, body in re.findall(rf"^\s*{name} (u_\w+) \((.*)\);", v, re.M):
            c = dict(re.findall(r"\.(\w+)\(([^)]*)\)", body))
            outputs |= {c[p] for p, d in pins.items() if d == "O"}
            insts.append((inst, pins, c))
    rails = _rail_drivers(v)
    out = {}
    for inst, pins, c in insts:
        for p, d in pins.items():
            if d == "O":
                continue
            net = c.get(p)
            out[(inst, p)] = (d, "register" if net and net.startswith("q_in[") else "rail driver" if net in rails
                              else "cell output" if net in outputs else "nothing")
    return out


def test_generated_block_drives_every_input_and_inout_pin():
    """In the committed block every input and inout pin of every instance is driven: inside a chain by the
    previous stage's output, at the chain's head an input pin by its register and an inout pin by the kit rail
    driver (a register whose only load is an inout pin is removed by the flow)."""
    cells = spec.block_cells()
    v = block.BLOCK_V.read_text()
    src = _head_sources(v, cells)
    assert not [k for k, (d, s) in src.items() if s == "nothing"]
    assert not [k for k, (d, s) in src.items() if d == "B" and s == "register"]
    assert not [k for k, (d, s) in src.items() if d == "I" and s == "rail driver"]
    assert sum(s == "rail driver" for d, s in src.values()) == 2 * block.LANES   # the ADLBL's AT and AF per lane


def test_generator_drives_an_inout_pin_of_any_cell(monkeypatch):
    """The rule is the pin's direction, not the cell: a static cell whose spec states an inout data pin gets
    the rail driver at each chain head and the previous stage's output inside the chain."""
    real = spec.pins

    def pins(name):
        p = dict(real(name))
        if name == "abrail_wddl_buf_1":
            p["AF"] = "B"
        return p

    monkeypatch.setattr(spec, "pins", pins)
    v = block.block_verilog(["abrail_inv_1", "abrail_wddl_buf_1"])
    src = _head_sources(v, ["abrail_inv_1", "abrail_wddl_buf_1"])
    for lane in range(block.LANES):
        head = f"u_abrail_wddl_buf_1_l{lane}_s0"
        assert src[(head, "AF")] == ("B", "rail driver") and src[(head, "AT")] == ("I", "register")
        assert src[(f"u_abrail_inv_1_l{lane}_s0", "A")] == ("I", "register")
        for s in range(1, block.STAGES):
            assert src[(f"u_abrail_wddl_buf_1_l{lane}_s{s}", "AF")] == ("B", "cell output")
    assert not [k for k, (d, s) in src.items() if s == "nothing"]


def test_rail_driver_is_a_kit_output():
    """The kit Liberty states the rail driver with A and TE_B inputs and Z an output (the driver check counts
    Z as a driver because of that statement, not because of a list in the code)."""
    dirs = block.kit_pin_directions(block.kit_lib())[block.RAIL_DRIVER]
    d = block.RAIL_DRIVER_PINS
    assert (dirs[d["data"]], dirs[d["enable_n"]], dirs[d["out"]]) == ("I", "I", "O")


def test_routed_block_drives_every_abrail_pin(routed):
    """The flow's final netlist: no input or inout signal pin of our cells without a driver, and every such
    pin looked at (the issue's case: the ADLBL's first-stage AT/AF once floated here)."""
    want = sum(block.LANES * block.STAGES * sum(d in ("I", "B") for p, d in spec.pins(n).items()
                                                  if p not in ("VDD", "VSS")) for n in spec.block_cells())
    assert routed.undriven_pins == [], routed.undriven_pins
    assert routed.pins_checked == want


# A hand-written gate-level netlist in the flow's own style (escaped names, bus ports, kit cells): every input
# and inout pin of the four abrail instances is driven, in each of the ways the rule allows.
GOOD = r"""// the driver check's reference case
module abrail_block (clk, din, dout);
 input clk;
 input [3:0] din;
 output [1:0] dout;
 wire \q_in[1] ;
 wire n_q0;
 wire n_at;
 wire n_af;
 wire n_zt;
 wire n_zf;
 wire n_inv;
 wire n_buf;
 wire n_lack;
 wire n_rreq;
 wire n_wt;
 wire n_wf;
 wire n_tie;
 sg13g2_tiehi tie0 (.L_HI(n_tie));
 sg13g2_dfrbpq_1 \q_in[0]$_DFF_P_  (.CLK(clk), .D(din[0]), .RESET_B(n_tie), .Q(n_q0));
 sg13g2_dfrbpq_1 \q_in[1]$_DFF_P_  (.CLK(clk), .D(din[1]), .RESET_B(n_tie), .Q(\q_in[1] ));
 sg13g2_ebufn_2 drv_at (.A(n_q0), .TE_B(n_q0), .Z(n_at));
 sg13g2_ebufn_2 drv_af (.A(\q_in[1] ), .TE_B(\q_in[1] ), .Z(n_af));
 abrail_adlbl_buf_1 u_adlbl (.AT(n_at), .AF(n_af), .ZT(n_zt), .ZF(n_zf), .LReq(din[2]), .LAck(n_lack),
    .RReq(n_rreq), .RAck(n_q0));
 abrail_wddl_buf_1 u_wddl (.AT(n_zt), .AF(n_zf), .ZT(n_wt), .ZF(n_wf));
 abrail_inv_1 u_inv (.A(din[3]), .Y(n_inv));
 abrail_buf_1 u_buf (.A(n_q0), .X(n_buf));
 sg13g2_buf_1 out0 (.A(n_inv), .X(dout[0]));
 sg13g2_buf_1 out1 (.A(n_buf), .X(dout[1]));
endmodule
"""
GOOD_PINS = 4 + 2 + 1 + 1   # ADLBL AT AF LReq RAck, WDDL AT AF, inverter A, buffer A


def _check(tmp_path, text, name="case.v"):
    path = tmp_path / name
    path.write_text(text)
    return block.undriven_pins(path)


def _edit(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def test_driver_check_passes_the_reference_case(tmp_path):
    r = _check(tmp_path, GOOD)
    assert (r.checked, r.undriven) == (GOOD_PINS, [])


def test_driver_check_fails_one_undriven_input_pin(tmp_path):
    """The buffer's A loses its register (the register's Q now leaves on another net): that pin alone."""
    text = _edit(GOOD, " abrail_buf_1 u_buf (.A(n_q0),", " wire n_lone;\n abrail_buf_1 u_buf (.A(n_lone),")
    r = _check(tmp_path, text)
    assert len(r.undriven) == 1 and r.checked == GOOD_PINS
    assert all(w in r.undriven[0] for w in ("u_buf", "input A", "n_lone")), r.undriven


def test_driver_check_fails_one_undriven_inout_pin(tmp_path):
    """The issue's case: the rail driver of the ADLBL's AT is gone (as the flow removed the register)."""
    text = _edit(GOOD, " sg13g2_ebufn_2 drv_at (.A(n_q0), .TE_B(n_q0), .Z(n_at));\n", "")
    r = _check(tmp_path, text)
    assert len(r.undriven) == 1
    assert all(w in r.undriven[0] for w in ("u_adlbl", "inout AT", "n_at")), r.undriven


def test_driver_check_kit_output_drives_and_kit_input_does_not(tmp_path):
    """The buffer's A on a kit register's Q passes (reference case); on the kit rail driver's input A (an
    input by the kit Liberty) with nothing else on the net it fails."""
    assert _check(tmp_path, GOOD).undriven == []
    text = _edit(GOOD, " sg13g2_ebufn_2 drv_at (.A(n_q0),", " wire n_x;\n sg13g2_ebufn_2 drv_at (.A(n_x),")
    text = _edit(text, " abrail_buf_1 u_buf (.A(n_q0),", " abrail_buf_1 u_buf (.A(n_x),")
    r = _check(tmp_path, text)
    assert len(r.undriven) == 1 and "u_buf" in r.undriven[0] and "n_x" in r.undriven[0], r.undriven


def test_driver_check_top_input_drives_and_top_output_does_not(tmp_path):
    """The inverter's A on the input port din[3] passes (reference case); on the output port dout[1] (whose
    own driver moves to another net) it fails."""
    text = _edit(GOOD, " abrail_inv_1 u_inv (.A(din[3]),", " abrail_inv_1 u_inv (.A(dout[1]),")
    text = _edit(text, " sg13g2_buf_1 out1 (.A(n_buf), .X(dout[1]));", " sg13g2_buf_1 out1 (.A(n_buf), .X(n_inv));")
    r = _check(tmp_path, text)
    assert len(r.undriven) == 1 and "u_inv" in r.undriven[0] and "dout[1]" in r.undriven[0], r.undriven


def test_driver_check_an_inout_is_no_driver(tmp_path):
    """Rule: only an output pin or a top-level input port drives a net. A net that joins the ADLBL's AT to
    another ADLBL's AT, a kit bus keeper's inout (sg13g2_sighold SH) and a top-level inout port is undriven:
    an inout pin conditions a net, it does not bring the data (the flow keeps no driver for it either). Both
    ADLBLs' AT are named."""
    text = _edit(GOOD, " sg13g2_ebufn_2 drv_at (.A(n_q0), .TE_B(n_q0), .Z(n_at));\n",
                 " abrail_adlbl_buf_1 u_other (.AT(n_at), .AF(n_af), .ZT(), .ZF(), .LReq(din[2]), .LAck(),"
                 " .RReq(), .RAck(n_q0));\n sg13g2_sighold keep_at (.SH(n_at));\n assign n_at = pad;\n")
    text = _edit(text, "module abrail_block (clk, din, dout);\n",
                 "module abrail_block (clk, din, dout, pad);\n inout pad;\n")
    r = _check(tmp_path, text)
    named = sorted(line.split()[0] for line in r.undriven if "inout AT" in line)
    assert named == ["u_adlbl", "u_other"], r.undriven
    assert len(r.undriven) == 2 and r.checked == GOOD_PINS + 4


def test_driver_check_unconnected_and_constant_pins_fail(tmp_path):
    """An empty connection, a pin left out, a constant on the pin and a net assigned a constant (no wire in
    the layout) are undriven; a net joined by assign to a driven one is driven."""
    text = _edit(GOOD, ".LReq(din[2])", ".LReq()")
    text = _edit(text, " abrail_wddl_buf_1 u_wddl (.AT(n_zt), .AF(n_zf),",
                 " wire n_c;\n assign n_c = 1'b0;\n abrail_wddl_buf_1 u_wddl (.AT(n_c),")
    text = _edit(text, " abrail_inv_1 u_inv (.A(din[3]),", " abrail_inv_1 u_inv (.A(1'b1),")
    text = _edit(text, " abrail_buf_1 u_buf (.A(n_q0),",
                 " wire n_j;\n assign n_j = n_q0;\n abrail_buf_1 u_buf (.A(n_j),")
    r = _check(tmp_path, text)
    assert [line.split()[0] for line in r.undriven] == ["u_adlbl", "u_wddl", "u_wddl", "u_inv"], r.undriven
    assert "LReq: not connected" in r.undriven[0]
    assert "AT: net n_c is assigned a constant" in r.undriven[1] and "AF: not connected" in r.undriven[2]
    assert "A: tied to the constant 1'b1" in r.undriven[3]


@pytest.mark.parametrize("case", ["missing", "empty", "no_endmodule", "junk", "other_top", "positional",
                                  "unknown_master", "unknown_pin", "no_abrail", "part_select", "no_liberty"])
def test_driver_check_garbled_netlist_is_an_error(tmp_path, case):
    """A netlist the check cannot read in full, or a cell whose pin directions it cannot tell, is an error
    naming the file; never a pass or an empty list."""
    text = {"missing": None, "empty": "",
            "no_endmodule": GOOD.replace("endmodule", ""),
            "junk": _edit(GOOD, " abrail_inv_1 u_inv", " @ abrail_inv_1 u_inv"),
            "other_top": GOOD.replace("module abrail_block", "module other_block"),
            "positional": _edit(GOOD, "u_inv (.A(din[3]), .Y(n_inv));", "u_inv (din[3], n_inv);"),
            "unknown_master": _edit(GOOD, "sg13g2_ebufn_2 drv_af", "nokit_ebufn_2 drv_af"),
            "unknown_pin": _edit(GOOD, ".Y(n_inv)", ".Z(n_inv)"),
            "no_abrail": re.sub(r"^ abrail_\w+ u_.*?;\n", "", GOOD, flags=re.M | re.S),
            "part_select": _edit(GOOD, ".LReq(din[2])", ".LReq(din[2:1])"),
            "no_liberty": GOOD}[case]
    path = tmp_path / "case.v"
    if text is not None:
        path.write_text(text)
    liberty = tmp_path / "nokit.lib" if case == "no_liberty" else None
    with pytest.raises(AbrailError, match=re.escape(str(tmp_path))):
        block.undriven_pins(path, liberty=liberty)


def test_driver_check_liberty_pin_without_direction_is_an_error(tmp_path):
    lib = tmp_path / "k.lib"
    lib.write_text('library (k) {\n cell (sg13g2_buf_1) {\n  pin (A) { direction : input; }\n'
                   '  pin (X) { capacitance : 0.01; }\n }\n}\n')
    with pytest.raises(AbrailError, match="pin X has no direction"):
        block.kit_pin_directions(lib)


def _good_result() -> block.BlockResult:
    exp = block.expected_instances()
    return block.BlockResult(expected=exp, in_netlist=dict(exp), in_gds=dict(exp), pins_checked=64,
                             undriven_pins=[], drc_errors=0, lvs_match=True)


@pytest.mark.parametrize("undriven, code", [([], 0), (["u_x (abrail_inv_1) input A: not connected"], 1), (None, 1)])
def test_block_verdict_fails_on_an_undriven_pin(monkeypatch, tmp_path, undriven, code):
    """The block's exit code and the main job's views verdict: one undriven pin fails both, and so does a
    check that did not run (None); with none the rest decides."""
    from dataclasses import asdict

    from abrail.flow import views_ok

    res = _good_result()
    res.undriven_pins = undriven
    monkeypatch.setattr(block, "run_block", lambda *a, **k: res)
    assert block.main(["--build", str(tmp_path)]) == code
    v = {"liberty": {"regenerated_equal": True, "arcs": {}, "independent": {}}, "functional": {},
         "lef": {"regenerated_equal": True, "lef_vs_gds": [], "pin_access": []}, "block": asdict(res)}
    assert views_ok(v) is (code == 0)
