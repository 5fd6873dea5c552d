"""Level 1: hand-written schematics are read strictly; bad netlists fail with the line named."""

import pytest

from abrail.errors import NetlistError
from abrail.netlists.circuit import load_cell
from abrail.technology import spec
from conftest import CASES


@pytest.mark.parametrize("cell", spec.cell_names())
def test_every_spec_cell_has_a_schematic(cell):
    c = load_cell(cell)
    assert c.name == cell
    assert {"VDD", "VSS"} <= set(c.pins)
    assert all(d.model in ("sg13_lv_nmos", "sg13_lv_pmos") for d in c.devices)


def test_buffer_reads_sizes_in_um():
    c = load_cell("abrail_buf_1")
    sizes = {d.name: (d.kind, d.w_um, d.l_um) for d in c.devices}
    assert sizes["MN1"] == ("n", 0.74, 0.13)
    assert sizes["MP0"] == ("p", 0.84, 0.13)


@pytest.mark.parametrize("case,message", [
    ("bad_model", "sg13_hv_nmos"),
    ("bad_no_width", "no w="),
    ("bad_floating_pin", "pin B .* touches no device"),
    ("bad_bulk", "bulk VDD"),
])
def test_bad_netlists_fail_clearly(case, message):
    with pytest.raises(NetlistError, match=message):
        load_cell(case, CASES / f"{case}.cdl")


def test_missing_schematic_is_an_error(tmp_path):
    with pytest.raises(NetlistError, match="no hand-written schematic"):
        load_cell("nothing", tmp_path / "nothing.cdl")


# ------------------------------------------------------------------------------------- ports, every view

from abrail.netlists.circuit import CELL_DIR  # noqa: E402
from abrail.verification import ports  # noqa: E402


@pytest.mark.parametrize("cell", spec.cell_names())
def test_ports_agree_in_every_view(cell):
    """Spec, schematic (.SUBCKT and PININFO), Verilog model, every Liberty file and the LEF: same ports,
    same directions."""
    assert ports.check_ports(cell) == []


def _edited(tmp_path, cell: str, edit) -> "Path":
    text = (CELL_DIR / f"{cell}.cdl").read_text()
    out = tmp_path / f"{cell}.cdl"
    out.write_text(edit(text))
    return out


@pytest.mark.parametrize("cell", spec.cell_names())
def test_schematic_port_dropped_added_or_flipped_is_one_line(cell, tmp_path):
    """A schematic whose output port is dropped from .SUBCKT (PININFO still naming it) builds, passes DRC,
    LVS and the spec check, since LVS compares the layout with the same edited schematic; the port check
    catches it, and an added port and a flipped direction, each with one line naming the cell and port."""
    import re

    out = next(p for p, d in spec.pins(cell).items() if d == "O")
    inp = next(p for p, d in spec.pins(cell).items() if d in ("I", "B") and p not in ("VDD", "VSS"))
    sub = lambda t: re.search(rf"^\.SUBCKT {cell} .*$", t, re.M).group(0)  # noqa: E731
    dropped = _edited(tmp_path, cell, lambda t: t.replace(sub(t), sub(t).replace(f" {out} ", " ")))
    assert ports.check_ports(cell, schematic=dropped) == [
        f"{cell}: port {out} is missing from the schematic {cell}.cdl .SUBCKT line"]
    added = _edited(tmp_path, cell, lambda t: t.replace(sub(t), sub(t) + " EXTRA"))
    assert ports.check_ports(cell, schematic=added) == [
        f"{cell}: port EXTRA in the schematic {cell}.cdl .SUBCKT line is not in the spec"]
    d = spec.pins(cell)[inp]
    flip = {"I": "O", "B": "O"}[d]
    flipped = _edited(tmp_path, cell, lambda t: t.replace(f" {inp}:{d}", f" {inp}:{flip}", 1))
    assert ports.check_ports(cell, schematic=flipped) == [
        f"{cell}: port {inp} is {flip} in the schematic {cell}.cdl *.PININFO, the spec says {d}"]


@pytest.mark.parametrize("cell", spec.cell_names())
def test_other_views_disagreeing_are_one_line_each(cell, tmp_path):
    """The Verilog model with an input renamed, a Liberty file with a pin's direction flipped, the LEF with
    a pin's direction flipped: each one line naming the cell, the port and the view."""
    from abrail.verification.ports import LEF_PATH, LIB_DIR, MODEL_DIR

    inp = next(p for p, d in spec.pins(cell).items() if d == "I")
    model = tmp_path / f"{cell}.v"
    model.write_text((MODEL_DIR / f"{cell}.v").read_text().replace(f" {inp};", f" {inp}_x;", 1)
                     .replace(f"({inp},", f"({inp}_x,", 1).replace(f" {inp},", f" {inp}_x,", 1))
    got = ports.check_ports(cell, model=model)
    assert f"{cell}: port {inp} is missing from the Verilog model {cell}.v" in got
    assert f"{cell}: port {inp}_x in the Verilog model {cell}.v is not in the spec" in got and len(got) == 2
    lib = sorted(LIB_DIR.glob("*.lib"))[0]
    text = lib.read_text()
    at = text.index(f"cell ({cell})")
    pin_at = text.index(f"pin ({inp})", at)
    bad_lib = tmp_path / lib.name
    bad_lib.write_text(text[:pin_at] + text[pin_at:].replace("input", "output", 1))
    assert ports.check_ports(cell, libs=[bad_lib]) == [
        f"{cell}: port {inp} is O in the Liberty file {lib.name}, the spec says I"]
    text = LEF_PATH.read_text()
    at = text.index(f"MACRO {cell}\n")
    pin_at = text.index(f"  PIN {inp}\n", at)
    bad_lef = tmp_path / "abrail.lef"
    bad_lef.write_text(text[:pin_at] + text[pin_at:].replace("DIRECTION INPUT", "DIRECTION OUTPUT", 1))
    assert ports.check_ports(cell, lef=bad_lef) == [f"{cell}: port {inp} is O in the LEF abrail.lef, the spec says I"]


@pytest.mark.parametrize("cell", spec.cell_names())
def test_ports_in_another_order_are_one_line(cell, tmp_path):
    """The schematic's .SUBCKT line and the Verilog model's header are positional: the first two signal
    ports exchanged in either is one line naming the view and both orders; the Liberty and LEF, which
    name their pins, are not judged by order."""
    import re

    from abrail.verification.ports import MODEL_DIR

    order = list(spec.pins(cell))
    a, b = order[0], order[1]
    swapped = [b, a] + order[2:]
    sub = lambda t: re.search(rf"^\.SUBCKT {cell} .*$", t, re.M).group(0)  # noqa: E731
    bad = _edited(tmp_path, cell, lambda t: t.replace(sub(t), f".SUBCKT {cell} " + " ".join(swapped)))
    assert ports.check_ports(cell, schematic=bad) == [
        f"{cell}: ports of the schematic {cell}.cdl .SUBCKT line in the order {' '.join(swapped)}, "
        f"the spec's order is {' '.join(order)}"]
    signal = [p for p in order if p not in ("VDD", "VSS")]
    text = (MODEL_DIR / f"{cell}.v").read_text()
    head = re.search(rf"module {cell} \(([^)]*)\);", text)
    assert [p.strip() for p in head.group(1).split(",")] == signal
    model = tmp_path / f"{cell}.v"
    model.write_text(text.replace(head.group(0), f"module {cell} ({', '.join([b, a] + signal[2:])});"))
    assert ports.check_ports(cell, model=model) == [
        f"{cell}: ports of the Verilog model {cell}.v in the order {' '.join([b, a] + signal[2:])}, "
        f"the spec's order is {' '.join(signal)}"]
