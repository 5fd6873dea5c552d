"""A cell's ports, name by name and direction by direction, in every place that states them.

The spec (slice_spec.toml, `pins` of each cell) is the reference; the hand-written schematic (its `.SUBCKT`
line and its `*.PININFO`), the Verilog model, every Liberty file in lib/ and the LEF must agree with it.
Why: LVS compares the layout with the schematic, so a port dropped from the schematic's `.SUBCKT` line is
dropped from both sides and passes every other check; only a second statement of the ports can see it.

Directions are written as the schematic's PININFO writes them: I (input), O (output), B (inout). Supplies
(VDD, VSS) are in the spec, the schematic and the LEF; the Verilog model and the Liberty cell leave them out.
An output that the Verilog model must declare inout (a precharged rail whose wired value the model reads)
is named in the spec with the reason (`verilog_inout`, `verilog_inout_why`).
The order of the ports counts where a view is positional: the schematic's `.SUBCKT` line and the Verilog
model's module header (an instance line, a SPICE bench or a netlister connects by position) list them in the
spec's order, supplies last where the view has them.
Each disagreement is one line naming the cell, the port and the place.
"""

from __future__ import annotations

import re
from pathlib import Path

from abrail.errors import AbrailError
from abrail.netlists.circuit import CELL_DIR, SUPPLIES
from abrail.simulation.functional import MODEL_DIR
from abrail.technology import spec
from abrail.views.lef import LEF_PATH, read_lef
from abrail.views.liberty import LIB_DIR, parse_liberty

_VERILOG_DIR = {"input": "I", "output": "O", "inout": "B"}
_LIBERTY_DIR = {"input": "I", "output": "O", "inout": "B"}
_LEF_DIR = {"INPUT": "I", "OUTPUT": "O", "INOUT": "B"}


# ------------------------------------------------------------------------------------------ each source

def schematic_ports(cell: str, path: Path | None = None) -> tuple[dict[str, None], dict[str, str]]:
    """The `.SUBCKT` port names (in order) and the `*.PININFO` directions of `cell`'s schematic."""
    path = path or CELL_DIR / f"{cell}.cdl"
    if not path.exists():
        raise AbrailError(f"{cell}: no schematic {path}")
    subckt: dict[str, None] | None = None
    pininfo: dict[str, str] = {}
    lines: list[str] = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].upper() == ".SUBCKT" and words[1] == cell:
            subckt = dict.fromkeys(words[2:])
        elif subckt is not None and line.startswith("*.PININFO"):
            for item in words[1:]:
                pin, _, d = item.partition(":")
                pininfo[pin] = d
        elif subckt is not None and words and words[0].upper() == ".ENDS":
            break
    if subckt is None:
        raise AbrailError(f"{cell}: {path} has no .SUBCKT {cell}")
    return subckt, pininfo


def verilog_ports(cell: str, path: Path | None = None) -> dict[str, str]:
    """Port -> direction of module `cell` in its Verilog model (ANSI or classic header)."""
    path = path or MODEL_DIR / f"{cell}.v"
    if not path.exists():
        raise AbrailError(f"{cell}: no Verilog model {path}")
    text = re.sub(r"//[^\n]*", " ", re.sub(r"/\*.*?\*/", " ", path.read_text(), flags=re.S))
    m = re.search(rf"\bmodule\s+{re.escape(cell)}\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, flags=re.S)
    if not m:
        raise AbrailError(f"{cell}: {path} has no module {cell}")
    header, body = m.group(1), m.group(2)
    out: dict[str, str] = {}
    names = []
    for part in header.split(","):
        words = [w for w in part.split() if w not in ("wire", "reg", "logic")]
        if words and words[0] in _VERILOG_DIR:
            out[words[-1]] = _VERILOG_DIR[words[0]]
        if words:
            names.append(words[-1])
    for d, decl in re.findall(r"\b(input|output|inout)\b([^;]*);", body):
        for n in decl.replace("wire", " ").replace("reg", " ").split(","):
            if n.strip():
                out[n.strip()] = _VERILOG_DIR[d]
    # header order first (a positional instance connects by it), then any port declared only in the body
    return {**{n: out.get(n, "?") for n in names}, **out}


def liberty_ports(cell: str, path: Path) -> dict[str, str] | None:
    """Pin -> direction of `cell` in one Liberty file (None: the file has no such cell)."""
    lib = parse_liberty(path.read_text())
    cells = lib.find("cell", cell)
    if not cells:
        return None
    return {p.args[0]: _LIBERTY_DIR.get(p.attrs.get("direction", "").strip('"'), "?") for p in cells[0].find("pin")}


def lef_ports(cell: str, path: Path = LEF_PATH) -> dict[str, str] | None:
    macros = read_lef(path)
    if cell not in macros:
        return None
    return {n: _LEF_DIR.get(p.direction or "", "?") for n, p in macros[cell].pins.items()}


# ------------------------------------------------------------------------------------------ the check

def _compare(cell: str, where: str, want: dict[str, str], got: dict[str, str | None]) -> list[str]:
    out = []
    for p in want:
        if p not in got:
            out.append(f"{cell}: port {p} is missing from {where}")
        elif got[p] is not None and got[p] != want[p]:
            out.append(f"{cell}: port {p} is {got[p]} in {where}, the spec says {want[p]}")
    for p in got:
        if p not in want:
            out.append(f"{cell}: port {p} in {where} is not in the spec")
    return out


def _order(cell: str, where: str, want: list[str], got: list[str]) -> list[str]:
    """One line when `got` holds the same ports as `want` in another order (a positional view: an instance
    line or a netlister connects by position, so another order is another cell)."""
    if sorted(got) == sorted(want) and got != want:
        return [f"{cell}: ports of {where} in the order {' '.join(got)}, the spec's order is {' '.join(want)}"]
    return []


def check_ports(cell: str, schematic: Path | None = None, model: Path | None = None,
                libs: list[Path] | None = None, lef: Path | None = LEF_PATH) -> list[str]:
    """Every disagreement between the spec's ports of `cell` and the schematic, Verilog model, Liberty
    files and LEF (empty: all agree). A Liberty file or LEF without the cell is a disagreement too."""
    want = spec.pins(cell)
    signal = {p: d for p, d in want.items() if p not in SUPPLIES}
    sub, info = schematic_ports(cell, schematic)
    where = f"the schematic {(schematic or CELL_DIR / f'{cell}.cdl').name}"
    problems = _compare(cell, f"{where} .SUBCKT line", want, dict(sub))
    problems += _order(cell, f"{where} .SUBCKT line", list(want), list(sub))
    problems += _compare(cell, f"{where} *.PININFO", want, info)
    in_model = {p: ("B" if p in spec.verilog_inout(cell) else d) for p, d in signal.items()}
    got_model = verilog_ports(cell, model)
    model_where = f"the Verilog model {(model or MODEL_DIR / f'{cell}.v').name}"
    problems += _compare(cell, model_where, in_model, got_model)
    problems += _order(cell, model_where, list(in_model), list(got_model))
    for lib in (sorted(LIB_DIR.glob("*.lib")) if libs is None else libs):
        got = liberty_ports(cell, lib)
        problems += ([f"{cell}: no cell in the Liberty file {lib.name}"] if got is None
                     else _compare(cell, f"the Liberty file {lib.name}", signal, got))
    if lef is not None:
        got = lef_ports(cell, lef)
        problems += ([f"{cell}: no MACRO in {lef.name}"] if got is None
                     else _compare(cell, f"the LEF {lef.name}", want, got))
    return problems
