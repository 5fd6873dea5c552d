"""Level 0: the technology module reads the kit's own files and fails clearly without them."""

import importlib
import re

import pytest

from abrail.errors import KitError
from abrail.technology import kit, layers, rules
from abrail.technology.rules import snap
from abrail.technology.tech import TECH


def test_layers_come_from_the_kit_file():
    m = layers.layer_map()
    assert layers.layer("Activ").pair == (1, 0)
    assert layers.layer("Metal1.pin").pair == (8, 2)
    assert layers.layer("prBoundary.boundary").pair == (189, 4)
    assert len(m) > 100  # the whole .lyp, not a retyped subset


def test_rules_by_kit_name():
    assert rules.rule("M1.b") == pytest.approx(0.18)
    assert rules.rule("Act.b") == pytest.approx(0.21)
    assert rules.rule("M2.c1") == pytest.approx(0.05)  # from the full deck's text, not in the JSON
    with pytest.raises(KitError, match="no rule"):
        rules.rule("XYZ.q")


def test_unknown_layer_is_an_error():
    with pytest.raises(KitError, match="no layer named"):
        layers.layer("NoSuchLayer")


def test_missing_pdk_root_is_a_clear_error(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.pdk_root()


def test_wrong_pdk_root_is_a_clear_error(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="no ihp-sg13g2"):
        kit.pdk_root()


def test_tracks_clear_the_widest_devices():
    ys = TECH.track_y_um
    assert len(ys) == TECH.route["middle_tracks"]
    assert all(b - a >= TECH.wire_um + rules.rule("M1.b") - 1e-9 for a, b in zip(ys, ys[1:]))
    assert ys[0] - TECH.wire_um / 2 > TECH.n_bottom_um + TECH.dev["nmos_max_width_um"]
    assert ys[-1] + TECH.wire_um / 2 < TECH.p_top_um - TECH.dev["pmos_max_width_um"]
    with pytest.raises(ValueError, match="do not fit"):
        TECH.tracks_y(5)


def test_snap_rounds_up_to_grid():
    assert rules.snap(0.1501) == pytest.approx(0.155)
    assert rules.snap(0.15) == pytest.approx(0.15)


# ------------------------------------------------------------------------------ bad input, one line each

def _one_line(text: str) -> str:
    lines = [ln for ln in text.strip().splitlines() if ln.strip()]
    assert len(lines) == 1, text
    return lines[0]


def test_a_kit_named_nokit_is_one_line(monkeypatch, tmp_path):
    """PDK_ROOT holding a kit named nokit (no ihp-sg13g2 beside it): one line naming what is wrong."""
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError) as e:
        kit.pdk_root()
    assert _one_line(str(e.value)) == (f"PDK_ROOT={tmp_path} has no ihp-sg13g2 folder: abrail builds for "
                                       f"IHP SG13G2 only")


@pytest.mark.parametrize("tracks", [0, -1])
def test_zero_or_negative_track_count_is_one_line(tracks, monkeypatch):
    from abrail.errors import AbrailError
    from abrail.layout.writer import create_cell_layout
    from abrail.netlists.circuit import load_cell
    from abrail.technology import spec

    with pytest.raises(AbrailError) as e:
        create_cell_layout(load_cell("abrail_inv_1"), middle_tracks=tracks)
    assert _one_line(str(e.value)).endswith(f"middle_tracks = {tracks}; the track count is a whole number >= 1")
    data = {**spec.load(), "cells": {**spec.load()["cells"],
                                     "abrail_inv_1": {**spec.load()["cells"]["abrail_inv_1"], "middle_tracks": tracks}}}
    monkeypatch.setattr(spec, "load", lambda path=None: data)
    with pytest.raises(AbrailError) as e:
        spec.row_plan("abrail_inv_1")
    assert _one_line(str(e.value)) == (f"slice_spec.toml: abrail_inv_1 middle_tracks = {tracks}; the track count "
                                       f"is a whole number >= 1")


def test_unknown_cell_lists_the_known_ones(capsys):
    from abrail import cli
    from abrail.technology import spec

    assert cli.main(["cell", "abrail_nosuch_1"]) == 2
    line = _one_line(capsys.readouterr().err)
    assert line == f"abrail: unknown cell abrail_nosuch_1: slice_spec.toml states {', '.join(spec.cell_names())}"


def test_make_test_without_the_kit_is_one_check_at_the_start(tmp_path):
    """The test run itself, with PDK_ROOT pointing at a folder with no ihp-sg13g2 (a kit named nokit): it
    stops before any test with the machine's problems, one line each, and exit code 2."""
    import os
    import subprocess
    import sys
    from pathlib import Path

    (tmp_path / "nokit").mkdir()
    env = {**os.environ, "PDK_ROOT": str(tmp_path)}
    root = Path(__file__).resolve().parents[1]
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests/test_00_technology.py"],
                       cwd=root, env=env, capture_output=True, text=True, timeout=120)
    assert r.returncode == 2, r.stdout + r.stderr
    out = r.stdout + r.stderr
    assert f"abrail: PDK_ROOT={tmp_path} has no ihp-sg13g2 folder" in out
    assert len(out.strip().splitlines()) <= 6, out
    assert " passed" not in out and " failed" not in out


def _two_via1_nets(tmp_path, pitch_um: float, dx_um: float = 0.0) -> bool:
    """Two Via1 (each with its Metal1 and Metal2 pad, labelled A and B) one above the other at `pitch_um`:
    whether Magic's extraction with the kit's magicrc (the netgen LVS flow) keeps them two nets."""
    import subprocess

    import klayout.db as db

    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("vj")
    v, pad1, pad2 = TECH.via_um, snap(TECH.via_um + 2 * TECH.via_endcap_um), TECH.m2_width_um
    for name, x, y in (("A", 0.0, 0.0), ("B", dx_um, pitch_um)):
        top.shapes(ly.layer(*TECH.L["Via1"])).insert(db.DBox(x - v / 2, y - v / 2, x + v / 2, y + v / 2))
        top.shapes(ly.layer(*TECH.L["Metal1"])).insert(db.DBox(x - pad1 / 2, y - TECH.wire_um / 2, x + pad1 / 2,
                                                               y + TECH.wire_um / 2))
        top.shapes(ly.layer(*TECH.L["Metal2"])).insert(db.DBox(x - pad1 / 2, y - pad2 / 2, x + pad1 / 2, y + pad2 / 2))
        top.shapes(ly.layer(*TECH.L["Metal1.text"])).insert(db.DText(name, db.DTrans(x, y)))
    gds = tmp_path / f"vj_{pitch_um}_{dx_um}.gds"
    ly.write(str(gds))
    (tmp_path / "x.tcl").write_text(f"gds read {gds}\nload vj\nselect top cell\nextract all\nquit -noprompt\n")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), "x.tcl"], cwd=tmp_path,
                   capture_output=True, text=True, env=kit.tool_env(), timeout=kit.HANG_GUARD_S)
    ext = (tmp_path / "vj.ext").read_text()  # Magic's own record: a node per net, `equiv` for joined labels
    nodes = re.findall(r'^node "(\w+)"', ext, re.M)
    return sorted(nodes) == ["A", "B"] and not re.search(r'^equiv "A" "B"|^equiv "B" "A"', ext, re.M)


def test_magic_reads_two_via1_at_v1b_one_above_the_other_as_one_contact(tmp_path):
    """The kit's DRC allows two Via1 V1.b (0.22 um) apart, but Magic's GDS input (the kit's cifin style)
    grows each cut by 0.11 um and reads the two as one contact that joins their nets: the netgen LVS then
    finds a short. rules.magic_joins reads those steps from the kit's file and agrees with Magic itself: at
    the Metal2 pitch (0.41 um, a 0.22 um gap) one above the other they are one net, one grid step further
    apart (0.225 um) two, and beside each other by one column of the grid (0.27 um) two."""
    from abrail.layout.shapes import Rect

    def via(x, y):
        return Rect.centred("Via1", x, y, TECH.via_um, TECH.via_um)

    gap = rules.rule("V1.b")
    pitch = round(TECH.via_um + gap, 3)
    assert pitch == pytest.approx(0.41)
    for p, dx, joined in ((pitch, 0.0, True), (pitch + rules.grid_um(), 0.0, False), (pitch, TECH.p_um, False)):
        assert rules.magic_joins(via(0, 0), via(dx, p)) is joined, (p, dx)
        assert _two_via1_nets(tmp_path, p, dx) is not joined, (p, dx)


# ------------------------------------------------------------------ a broken spec file, one line each

def _spec_with(tmp_path, table: str, key: str, value: str):
    """A copy of the spec with one value of one table replaced (the line's comment dropped): the file, in a
    folder of its own under its own name, and the 1-based number of the line changed."""
    from abrail.technology import spec

    lines = spec.SPEC_PATH.read_text().splitlines()
    head = lines.index(f"[{table}]")
    n = next(i for i in range(head + 1, len(lines)) if lines[i].split("=", 1)[0].strip() == key)
    assert not any(ln.startswith("[") for ln in lines[head + 1:n]), f"{key} is not in [{table}]"
    lines[n] = f"{key} = {value}"
    folder = tmp_path / f"{table}.{key}.{len(list(tmp_path.iterdir()))}"
    folder.mkdir()
    path = folder / spec.SPEC_PATH.name
    path.write_text("\n".join(lines) + "\n")
    return path, n + 1


def test_a_spec_syntax_error_is_one_line_naming_file_and_line(tmp_path):
    from abrail.errors import SpecError
    from abrail.technology import spec

    path, n = _spec_with(tmp_path, "cells.abrail_inv_1", "width_sites", "3 3")
    with pytest.raises(SpecError) as e:
        spec.load(path)
    line = _one_line(str(e.value))
    assert line.startswith("slice_spec.toml: not valid TOML: "), line
    assert f"(at line {n}, column " in line, line


# table, key, a wrong value, what the message shows of it, what it says is needed, the good value just inside
WRONG = [
    ("cells.abrail_inv_1", "width_sites", '"three"', "'three'", "a whole number is needed", "3"),
    ("cells.abrail_inv_1", "width_sites", "3.0", "3.0", "a whole number is needed", "3"),
    ("cells.abrail_inv_1", "width_sites", "0", "0", "a whole number >= 1 is needed", "1"),
    ("cells.abrail_inv_1", "kit_reference_sites", "-3", "-3", "a whole number >= 1 is needed", "1"),
    ("cells.abrail_adlbl_buf_1", "middle_tracks", "0", "0", "a whole number >= 1 is needed", "1"),
    ("cells.abrail_adlbl_buf_1", "tries_per_width", "-1", "-1", "a whole number >= 1 is needed", "1"),
    ("cells.abrail_adlbl_buf_1", "max_extra_slots", "-1", "-1", "a whole number >= 0 is needed", "0"),
    ("cells.abrail_adlbl_buf_1", "route_seconds", "0", "0", "a number > 0 is needed", "0.001"),
    ("cells.abrail_adlbl_buf_1", "route_seconds", '"300 s"', "'300 s'", "a number is needed", "300"),
    ("cells.abrail_adlbl_buf_1", "nmos_max_width_um", '"0.50"', "'0.50'", "a number is needed", "0.5"),
    ("cells.abrail_adlbl_buf_1", "pmos_max_width_um", "-0.5", "-0.5", "a number > 0 is needed", "0.005"),
    ("cells.abrail_adlbl_buf_1.floorplan", "group_gap_slots", '"two"', "'two'", "a whole number is needed", "2"),
    ("cells.abrail_adlbl_buf_1.floorplan", "corridor_slots", "-2", "-2", "a whole number >= 0 is needed", "0"),
    ("routing", "middle_tracks", "0", "0", "a whole number >= 1 is needed", "1"),
    ("copy_check", "max_xor_fraction", "0", "0", "a number > 0 is needed", "0.001"),
    ("copy_check", "max_xor_fraction", "1", "1", "a fraction of the drawn area, under 1, is needed", "0.999"),
    ("copy_check", "max_xor_fraction", '"10 %"', "'10 %'", "a number is needed", "0.1"),
    ("copy_check", "why", '""', "''", "the reason for max_xor_fraction, in words, is needed", '"measured"'),
    ("handshake_bench", "min_margin_ps", "0", "0", "a number > 0 is needed", "0.001"),
    ("handshake_bench", "fast_sink_factor", "2.5", "2.5", "a whole number is needed", "2"),
    ("handshake_bench", "fast_sink_factor", "0", "0", "a whole number >= 1 is needed", "1"),
    ("handshake_bench", "floor_ned_max", '"0.0002"', "'0.0002'", "a number is needed", "0.0002"),
    ("liberty_check", "delay_rel", "0", "0", "a number > 0 is needed", "0.001"),
    ("liberty_check", "power_rel", "1", "1", "a fraction, under 1, is needed", "0.999"),
    ("liberty_check", "delay_abs_ns", '"0.05 ps"', "'0.05 ps'", "a number is needed", "0.00005"),
    ("liberty_check", "why_static", '""', "''", "the reason for the limits, in words, is needed", '"measured"'),
    ("corners.slow", "section", '"ss"', "'ss'", "a MOS section of cornerMOSlv.lib (mos_tt, mos_ss, ...) is needed",
     '"mos_ss"'),
    ("corners.slow", "section", '"mos_ss.lib"', "'mos_ss.lib'",
     "a MOS section of cornerMOSlv.lib (mos_tt, mos_ss, ...) is needed", '"mos_ss"'),
    ("corners.slow", "vdd_v", "0", "0", "a number > 0 is needed", "0.001"),
    ("corners.slow", "vdd_v", '"1.08 V"', "'1.08 V'", "a number is needed", "1.08"),
    ("corners.typ", "temp_c", '"25 C"', "'25 C'", "a number is needed", "25.0"),
    ("corners.typ", "temp_c", "-273.15", "-273.15", "a temperature in C, above -273.15, is needed", "-273.14"),
]


@pytest.mark.parametrize("table, key, wrong, shown, need, good", WRONG,
                         ids=[f"{w[0]}.{w[1]}={w[2]}" for w in WRONG])
def test_a_wrong_spec_value_is_one_line_and_the_value_just_inside_passes(table, key, wrong, shown, need, good,
                                                                        tmp_path):
    from abrail.errors import SpecError
    from abrail.technology import spec

    path, n = _spec_with(tmp_path, table, key, wrong)
    with pytest.raises(SpecError) as e:
        spec.load(path)
    assert _one_line(str(e.value)) == f"slice_spec.toml:{n}: {table}.{key} = {shown}: {need}"
    path, _ = _spec_with(tmp_path, table, key, good)
    data = spec.load(path)
    for part in table.split("."):
        data = data[part]
    assert data[key] == tomllib_value(good)


def tomllib_value(text: str):
    import tomllib

    return tomllib.loads(f"v = {text}")["v"]


@pytest.mark.parametrize("table, key, wrong", [("cells.abrail_inv_1", "width_sites", "3 3"),
                                               ("cells.abrail_inv_1", "width_sites", '"three"')])
@pytest.mark.parametrize("command", [["cell", "abrail_inv_1"], ["check-copy", "any.gds", "abrail_inv_1"]])
def test_the_command_line_on_a_broken_spec_is_one_line_and_exit_2(table, key, wrong, command, tmp_path,
                                                                   monkeypatch, capsys):
    from abrail import cli
    from abrail.technology import spec

    path, n = _spec_with(tmp_path, table, key, wrong)
    monkeypatch.setattr(spec, "SPEC_PATH", path)
    assert cli.main(command) == 2
    out = capsys.readouterr()
    assert out.out == ""
    line = _one_line(out.err)
    assert line.startswith("abrail: slice_spec.toml") and (f"line {n}," in line or f"toml:{n}:" in line), line
