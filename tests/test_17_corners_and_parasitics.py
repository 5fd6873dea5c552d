"""Level 17: what every simulation stands on. The corner each deck simulates must be one of the kit's corners as
abrail states them and reads them back from the kit's own files (kit.kit_corner; ngspice.run refuses any other
deck), and the parasitic netlist every bench simulates must be the extractor's own output, device by device
and capacitor by capacitor (engines.extract reads it back with a reader of its own). Each garbled kit file,
mixed-up deck and changed netlist element must be refused; and two deliberate test bugs
(tests/cases/planted_independent/*.patch, applied to a copy of the source in a temporary folder, never to the
project) must fail the checks listed for them, while an unchanged copy passes them.
The corners against the shared case c-corners and the Liberty check's own simulation on them are in level 6.
"""

from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from abrail.errors import KitError, ToolError
from abrail.extraction import engines
from abrail.netlists.circuit import CELL_DIR, load_cell
from abrail.simulation import independent, ngspice
from abrail.simulation.ngspice import CORNERS, Corner
from abrail.technology import kit
from conftest import ROOT, apply_patch

PLANTED = Path(__file__).with_name("cases") / "planted_independent"


# --------------------------------------------------------------------------------------------- the kit's corners

def _fake_kit(tmp_path: Path, tag: str, change=None) -> Path:
    """A folder laid out as the kit, holding copies of the files kit_corner reads (cornerMOSlv.lib, and the
    head of each corner's standard-cell library up to its first cell), `change(root)` applied to it."""
    root = tmp_path / tag / "ihp-sg13g2"
    models = root / "libs.tech/ngspice/models/cornerMOSlv.lib"
    models.parent.mkdir(parents=True)
    shutil.copyfile(kit.kit_dir() / "libs.tech/ngspice/models/cornerMOSlv.lib", models)
    for c in kit.KIT_CORNERS.values():
        src = (kit.kit_dir() / "libs.ref/sg13g2_stdcell/lib" / f"{c.kit_library}.lib").read_text()
        dst = root / "libs.ref/sg13g2_stdcell/lib" / f"{c.kit_library}.lib"
        dst.parent.mkdir(parents=True, exist_ok=True)
        dst.write_text(src[:src.index("cell (")] + "}\n")
    if change:
        change(root)
    return root


def _edit(rel: str, old: str, new: str, count: int = 1):
    def change(root: Path) -> None:
        p = root / rel
        text = p.read_text()
        assert text.count(old) >= 1, (rel, old)
        p.write_text(text.replace(old, new, count))
    return change


SLOW_LIB = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
TYP_LIB = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
MODELS = "libs.tech/ngspice/models/cornerMOSlv.lib"


def _remove(rel: str):
    return lambda root: (root / rel).unlink()


def _duplicate_section(root: Path) -> None:
    p = root / MODELS
    p.write_text(p.read_text() + "\n.LIB mos_ss\n.ENDL mos_ss\n")


# (what is garbled, the corner read, the change, what the one-line error must say)
KIT_GARBLES = [
    ("the models file missing", "slow", _remove(MODELS), "is missing"),
    ("the slow section renamed", "slow", _edit(MODELS, "\n.LIB mos_ss\n", "\n.LIB mos_sx\n"), "0 sections .LIB mos_ss"),
    ("the slow section twice", "slow", _duplicate_section, "2 sections .LIB mos_ss"),
    ("the naming scheme's worst case on ff", "slow", _edit(MODELS, "worst case=ss", "worst case=ff"),
     "gives 'worst case' the section mos_ff"),
    ("the naming scheme's typical on ss", "typ", _edit(MODELS, "typical mean=tt", "typical mean=ss"),
     "gives 'typical mean' the section mos_ss"),
    ("no naming-scheme line", "typ", _edit(MODELS, "Corner naming scheme:", "Corners:"), "no 'Corner naming scheme'"),
    ("the slow library missing", "slow", _remove(SLOW_LIB), "is missing"),
    ("the slow library's nom_voltage 1.081", "slow", _edit(SLOW_LIB, "nom_voltage : 1.08;", "nom_voltage : 1.081;"),
     "nom_voltage 1.081"),
    ("the slow library's nom_voltage 1.079", "slow", _edit(SLOW_LIB, "nom_voltage : 1.08;", "nom_voltage : 1.079;"),
     "nom_voltage 1.079"),
    ("the slow library's nom_temperature 25", "slow", _edit(SLOW_LIB, "nom_temperature : 125;", "nom_temperature : 25;"),
     "nom_temperature 25"),
    ("the slow operating temperature 124", "slow", _edit(SLOW_LIB, "    temperature : 125;", "    temperature : 124;"),
     "temperature 124"),
    ("the typ operating voltage 1.08", "typ", _edit(TYP_LIB, "    voltage : 1.2;", "    voltage : 1.08;"), "voltage 1.08"),
    ("the typ library renamed", "typ", _edit(TYP_LIB, "library (sg13g2_stdcell_typ_1p20V_25C)", "library (other_typ)"),
     "library other_typ"),
    ("the slow nom_voltage garbled", "slow", _edit(SLOW_LIB, "nom_voltage : 1.08;", "nom_voltage : 1.0x8;"),
     "no readable nom_voltage"),
]


def test_the_kit_corner_reads_back_unchanged_copies_of_the_kit_files(tmp_path, monkeypatch):
    """The control: kit_corner on unchanged copies gives each corner as stated."""
    root = _fake_kit(tmp_path, "unchanged")
    monkeypatch.setattr(kit, "kit_dir", lambda: root)
    for k, c in kit.KIT_CORNERS.items():
        assert kit.kit_corner(k) == c


@pytest.mark.parametrize("what, corner, change, says", KIT_GARBLES, ids=[g[0] for g in KIT_GARBLES])
def test_a_garbled_kit_corner_file_is_one_line(what, corner, change, says, tmp_path, monkeypatch):
    root = _fake_kit(tmp_path, re.sub(r"\W+", "_", what), change)
    monkeypatch.setattr(kit, "kit_dir", lambda: root)
    with pytest.raises(KitError) as e:
        kit.kit_corner(corner)
    msg = str(e.value)
    assert "\n" not in msg and says in msg, msg


def test_an_unknown_corner_is_one_line():
    with pytest.raises(KitError, match=r"^no kit corner 'fast' \(abrail simulates typ, slow\)$"):
        kit.kit_corner("fast")


# ------------------------------------------------------------------------------ decks: only the kit's corners

def _header(section: str, vdd: float, temp: float) -> str:
    return ngspice.corner_header(Corner("x", section, vdd, temp))


def test_every_specification_corner_makes_a_deck_of_its_kit_corner():
    for k, c in CORNERS.items():
        assert ngspice.deck_corner(ngspice.corner_header(c)) == kit.kit_corner(k)


# each corner with one of its three terms taken from the other corner (the first: c-corners' third deck)
MIXED = [("mos_tt", 1.08, 125.0), ("mos_ss", 1.20, 125.0), ("mos_ss", 1.08, 25.0),
         ("mos_ss", 1.20, 25.0), ("mos_tt", 1.08, 25.0), ("mos_tt", 1.20, 125.0),
         ("mos_ss", 1.081, 125.0), ("mos_tt", 1.2, 25.5), ("mos_ff", 1.20, 25.0)]


@pytest.mark.parametrize("section, vdd, temp", MIXED)
def test_a_deck_that_mixes_corners_is_never_run(section, vdd, temp, tmp_path):
    deck = _header(section, vdd, temp) + "v1 a 0 1\nr1 a 0 1k\n.end\n"
    with pytest.raises(ToolError, match="is no corner of the kit") as e:
        ngspice.run(deck, tmp_path, "mixed")
    assert "\n" not in str(e.value)
    assert not (tmp_path / "mixed.log").exists()  # refused before ngspice ran


@pytest.mark.parametrize("deck, says", [
    ("v1 a 0 1\n.end\n", "0 .lib cornerMOSlv.lib lines"),
    (_header("mos_tt", 1.2, 25.0) + ".lib cornerMOSlv.lib mos_ss\n.end\n", "2 .lib cornerMOSlv.lib lines"),
    (_header("mos_tt", 1.2, 25.0).replace(".temp 25.0", ".temp 25.0\n.temp 125") + ".end\n", "2 .temp lines"),
    (_header("mos_tt", 1.2, 25.0).replace(".param vdd_v=1.2\n", "") + ".end\n", "0 .param vdd_v lines"),
    (_header("mos_tt", 1.2, 25.0).replace(".temp 25.0", ".temp 25C") + ".end\n", "is not a number"),
], ids=["no header", "two sections", "two temperatures", "no supply", "temperature garbled"])
def test_a_deck_whose_corner_cannot_be_read_is_never_run(deck, says, tmp_path):
    with pytest.raises(ToolError, match=re.escape(says)):
        ngspice.run(deck, tmp_path, "garbled")


def test_a_deck_of_each_kit_corner_runs(tmp_path):
    for k, c in CORNERS.items():
        deck = ngspice.corner_header(c) + "v1 a 0 1\nr1 a 0 1k\n.op\n.control\nrun\n.endc\n.end\n"
        ngspice.run(deck, tmp_path / k, "ok")
        assert (tmp_path / k / "ok.log").exists()


# ----------------------------------------------------------- the netlist the benches simulate: the extractor's

CELL = "abrail_buf_1"


@pytest.fixture(scope="module")
def wrapped(built, build_dir) -> dict[str, engines.Extracted]:
    """abrail_buf_1 built from source, extracted by each engine through engines.extract (which reads the
    wrapped netlist back against the extractor's file and raises on any difference)."""
    pins = list(load_cell(CELL).pins)
    return {eng: engines.extract(CELL, build_dir / "cells" / f"{CELL}.gds", CELL_DIR / f"{CELL}.cdl", pins, eng,
                                 build_dir / "trace" / eng / CELL) for eng in engines.ENGINES}


def _raw(ex: engines.Extracted) -> Path:
    return ex.path.with_name(f"{CELL}.{'kpex' if ex.engine == 'kpex' else 'magic'}.spice")


def _changed(ex: engines.Extracted, tmp_path: Path, fn) -> Path:
    lines = ex.path.read_text().splitlines()
    out = tmp_path / f"{ex.engine}_{len(list(tmp_path.iterdir()))}.spice"
    out.write_text("\n".join(fn(lines)) + "\n")
    return out


def _first(lines, letter):
    return next(i for i, ln in enumerate(lines) if ln[:1] == letter)


def _cap_value(lines, scale):
    i = _first(lines, "C")
    w = lines[i].split()
    w[3] = f"{engines._value_fF(w[3]) * scale:.9g}f"
    return lines[:i] + [" ".join(w)] + lines[i + 1:]


def _device_w(lines, scale):
    i = _first(lines, "X")
    lines = list(lines)
    lines[i] = re.sub(r"\bw=([0-9.eE+-]+)(u?)", lambda m: f"w={float(m.group(1)) * scale:.9g}{m.group(2)}", lines[i])
    return lines


def _drop(lines, letter):
    i = _first(lines, letter)
    return lines[:i] + lines[i + 1:]


def _cap_moved(lines):
    i = _first(lines, "C")
    w = lines[i].split()
    w[1] = "VDD" if w[1] != "VDD" and w[2] != "VDD" else "VSS" if w[2] != "VSS" else "A"
    return lines[:i] + [" ".join(w)] + lines[i + 1:]


def _extra_cap(lines):
    i = [k for k, ln in enumerate(lines) if ln.lower().startswith(".ends")][0]
    return lines[:i] + ["Cextra A X 0.01f"] + lines[i:]


def _port_dropped(lines):
    i = next(k for k, ln in enumerate(lines) if ln.lower().startswith(".subckt"))
    return lines[:i] + [lines[i].rsplit(" ", 1)[0]] + lines[i + 1:]


CHANGES = [("one capacitor 1e-6 larger", lambda ls: _cap_value(ls, 1 + 1e-6), "C"),
           ("one capacitor halved", lambda ls: _cap_value(ls, 0.5), "C"),
           ("one device 1 % wider", lambda ls: _device_w(ls, 1.01), "X"),
           ("one device left out", lambda ls: _drop(ls, "X"), "is not in"),
           ("one capacitor left out", lambda ls: _drop(ls, "C"), "is not in"),
           ("one capacitor moved to another net", _cap_moved, "C"),
           ("a capacitor added", _extra_cap, "Cextra"),
           ("a port left out", _port_dropped, "ports")]


@pytest.mark.parametrize("engine", engines.ENGINES)
def test_the_wrapped_netlist_is_the_extractors_output(engine, wrapped):
    """The control: each engine's wrapped netlist (what the benches simulate) reads back equal to the
    extractor's file, and has every device and capacitor."""
    ex = wrapped[engine]
    assert independent.trace_findings(ex.path, _raw(ex), CELL) == []
    body = [ln for ln in ex.path.read_text().splitlines() if ln[:1] in "XC"]
    assert sum(ln[0] == "X" for ln in body) == 4 and sum(ln[0] == "C" for ln in body) >= 5


@pytest.mark.parametrize("engine", engines.ENGINES)
@pytest.mark.parametrize("what, change, says", CHANGES, ids=[c[0] for c in CHANGES])
def test_a_wrapped_netlist_that_is_not_the_extractors_output_is_found(what, change, says, engine, wrapped, tmp_path):
    ex = wrapped[engine]
    bad = _changed(ex, tmp_path, change)
    assert bad.read_text() != ex.path.read_text()
    found = independent.trace_findings(bad, _raw(ex), CELL)
    assert found and all("\n" not in f for f in found) and any(says in f for f in found), found


def test_an_extractor_file_that_does_not_read_is_an_error(wrapped, tmp_path):
    raw = _raw(wrapped["kpex"]).read_text()
    cut = tmp_path / "cut.spice"
    cut.write_text(raw[:raw.lower().index(".ends")])
    with pytest.raises(ToolError, match=r"no complete \.subckt"):
        independent.trace_findings(wrapped["kpex"].path, cut, CELL)
    odd = tmp_path / "odd.spice"
    odd.write_text(raw.replace("Cext_1 ", "Lext_1 ", 1))
    with pytest.raises(ToolError, match="neither a device"):
        independent.trace_findings(wrapped["kpex"].path, odd, CELL)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(re.sub(r"(Cext_1 \S+ \S+ )(\S+)", r"\g<1>0.0x\2", raw, count=1))
    with pytest.raises(ToolError, match="is not a number"):
        independent.trace_findings(wrapped["kpex"].path, garbled, CELL)


def test_the_independent_netlist_keeps_the_extractors_numbers_with_the_ports_by_name(wrapped, tmp_path):
    """The independent check's own reading of a klayout-pex file: ports put in the schematic's order by
    name, every element and number kept; a file whose ports are not the schematic's is an error."""
    raw = _raw(wrapped["kpex"])
    pins = list(load_cell(CELL).pins)
    own = independent.write_netlist(raw, CELL, pins, tmp_path / "own.spice")
    assert re.search(rf"^\.subckt {CELL} {' '.join(pins)}$", own.read_text(), re.M)
    _, a = independent.read_parasitic(own.read_text(), CELL, "own", lambda t: t)
    _, b = independent.read_parasitic(raw.read_text(), CELL, "raw", independent._kpex_name)
    assert a == b
    with pytest.raises(ToolError, match="the schematic's pins are"):
        independent.write_netlist(raw, CELL, pins[:-1] + ["VDDX"], tmp_path / "bad.spice")


# --------------------------------------------------------------- deliberate test bugs, applied to a copy

# each planted bug and the checks (by name, run in the copy) that must fail on it
CHECKS = {
    "corner_findings": "from abrail.views import liberty\n"
                       "assert liberty.corner_findings('slow') == [], liberty.corner_findings('slow')",
    "deck_corner": "from abrail.simulation import ngspice\n"
                   "ngspice.deck_corner(ngspice.corner_header(ngspice.CORNERS['slow']))",
    "extract": "from pathlib import Path\nfrom abrail.extraction import engines\n"
               "from abrail.netlists.circuit import CELL_DIR, load_cell\n"
               "engines.extract(CELL, Path(GDS), CELL_DIR / f'{CELL}.cdl', list(load_cell(CELL).pins), 'kpex', "
               "Path(WORK))",
}
PLANTS = {
    "spec_slow_corner_on_typical_section.patch": ["corner_findings", "deck_corner"],
    "extraction_capacitors_halved.patch": ["extract"],
}


def _target(patch: str) -> str:
    return re.search(r"^\+\+\+ b/(\S+)", patch, flags=re.M).group(1)


def _run_in_copy(tmp_path: Path, patch: str, built_gds: Path) -> dict[str, str]:
    """Copy src/ to tmp_path, apply `patch` (may be empty), and run every check of CHECKS in a Python whose
    abrail is the copy: check -> "passed" or the error's type and first line."""
    src = tmp_path / "src"
    shutil.copytree(ROOT / "src", src, ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        target = tmp_path / _target(patch)
        target.write_text(apply_patch(target.read_text(), patch))
    script = ["import json, traceback", "import abrail", f"assert abrail.__file__.startswith({str(src)!r})",
              f"CELL, GDS, WORK = {CELL!r}, {str(built_gds)!r}, {str(tmp_path / 'extract')!r}", "out = {}"]
    for name, body in CHECKS.items():
        script += ["try:", *["    " + ln for ln in body.splitlines()], f"    out[{name!r}] = 'passed'",
                   "except Exception as e:", f"    out[{name!r}] = type(e).__name__ + ': ' + str(e).splitlines()[0]"]
    script += ["print('RESULT ' + json.dumps(out))"]
    env = dict(os.environ, PYTHONPATH=str(src), ABRAIL_KPEX=str(engines.kpex_exe()))
    r = subprocess.run([sys.executable, "-c", "\n".join(script)], capture_output=True, text=True, env=env,
                       cwd=tmp_path, timeout=600)
    m = re.search(r"^RESULT (.*)$", r.stdout, re.M)
    assert r.returncode == 0 and m, r.stdout + r.stderr
    return json.loads(m.group(1))


def test_every_planted_bug_is_listed_and_says_it_is_a_test_bug():
    files = sorted(p.name for p in PLANTED.glob("*.patch"))
    assert files == sorted(PLANTS)
    for f in files:
        text = (PLANTED / f).read_text()
        assert text.splitlines()[0].startswith("Deliberate test bug:"), f
        assert (ROOT / _target(text)).exists(), f


@pytest.mark.parametrize("patch", sorted(PLANTS))
def test_a_planted_bug_fails_its_checks(patch, built, build_dir, tmp_path):
    got = _run_in_copy(tmp_path, (PLANTED / patch).read_text(), build_dir / "cells" / f"{CELL}.gds")
    failed = {k for k, v in got.items() if v != "passed"}
    assert failed == set(PLANTS[patch]), got


def test_an_unchanged_copy_passes_every_check(built, build_dir, tmp_path):
    """The control: the same copying with no patch passes every check, so what fails above is the bug."""
    got = _run_in_copy(tmp_path, "", build_dir / "cells" / f"{CELL}.gds")
    assert got == {k: "passed" for k in CHECKS}, got
