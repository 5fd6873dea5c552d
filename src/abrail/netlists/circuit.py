"""The transistor netlist of one cell, read from a hand-written CDL file."""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from abrail.errors import NetlistError

CELL_DIR = Path(__file__).with_name("cells")
DEVICE_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
SUPPLIES = ("VDD", "VSS")


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str  # "n" or "p"
    drain: str
    gate: str
    source: str
    bulk: str
    w_um: float
    l_um: float

    @property
    def model(self) -> str:
        return "sg13_lv_nmos" if self.kind == "n" else "sg13_lv_pmos"


@dataclass
class Circuit:
    name: str
    pins: list[str]
    directions: dict[str, str]
    devices: list[Transistor] = field(default_factory=list)
    source: Path | None = None

    @property
    def nets(self) -> set[str]:
        out = set(self.pins)
        for d in self.devices:
            out |= {d.drain, d.gate, d.source}
        return out

    def signal_pins(self) -> list[str]:
        return [p for p in self.pins if p not in SUPPLIES]


_SI = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}


def _um(value: str, where: str) -> float:
    m = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)([unpm]?)", value.strip().lower())
    if not m:
        raise NetlistError(f"{where}: cannot read the size {value!r} (write e.g. 0.74u or 740n)")
    return round(float(m.group(1)) * _SI[m.group(2)], 6)


def parse_cdl(text: str, cell: str, origin: str = "<text>") -> Circuit:
    """Read subcircuit `cell` from CDL text. Strict: an unknown device, a missing size, a pin that no
    device touches or a supply on the wrong bulk is an error naming the line."""
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    circuit: Circuit | None = None
    directions: dict[str, str] = {}
    for no, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        head = words[0].upper()
        if head == ".SUBCKT" and len(words) > 1 and words[1] == cell:
            circuit = Circuit(cell, words[2:], {}, source=Path(origin))
            continue
        if circuit is None:
            continue
        if line.startswith("*.PININFO"):
            for item in words[1:]:
                pin, _, d = item.partition(":")
                directions[pin] = d
            continue
        if line.startswith("*"):
            continue
        if head == ".ENDS":
            break
        if head[0] == "M":
            if len(words) < 6:
                raise NetlistError(f"{origin}:{no}: a MOS line needs name d g s b model: {line!r}")
            name, d, g, s, b, model = words[:6]
            if model not in DEVICE_MODELS:
                raise NetlistError(f"{origin}:{no}: device {name} uses {model}; abrail draws only "
                                   f"{', '.join(DEVICE_MODELS)}")
            params = dict(p.split("=", 1) for p in words[6:] if "=" in p)
            if "w" not in params or "l" not in params:
                raise NetlistError(f"{origin}:{no}: device {name} has no w= or l=")
            if params.get("m", "1") != "1" or params.get("ng", "1") != "1":
                raise NetlistError(f"{origin}:{no}: device {name}: m and ng other than 1 are not drawn yet")
            kind = DEVICE_MODELS[model]
            want_bulk = "VSS" if kind == "n" else "VDD"
            if b != want_bulk:
                raise NetlistError(f"{origin}:{no}: device {name} has bulk {b}; the slice ties "
                                   f"{'NMOS' if kind == 'n' else 'PMOS'} bulk to {want_bulk}")
            circuit.devices.append(Transistor(name, kind, d, g, s, b, _um(params["w"], f"{origin}:{no}"),
                                              _um(params["l"], f"{origin}:{no}")))
            continue
        raise NetlistError(f"{origin}:{no}: cannot read {line!r} (only M devices are allowed in a cell)")
    if circuit is None:
        raise NetlistError(f"{origin}: no .SUBCKT {cell}")
    if not circuit.devices:
        raise NetlistError(f"{origin}: cell {cell} has no devices")
    for s in SUPPLIES:
        if s not in circuit.pins:
            raise NetlistError(f"{origin}: cell {cell} has no {s} pin")
    touched = {n for d in circuit.devices for n in (d.drain, d.gate, d.source)}
    for p in circuit.pins:
        if p not in touched:
            raise NetlistError(f"{origin}: pin {p} of {cell} touches no device")
    circuit.directions = directions
    return circuit


def load_cell(cell: str, path: Path | None = None) -> Circuit:
    path = path or CELL_DIR / f"{cell}.cdl"
    if not path.exists():
        known = ", ".join(sorted(p.stem for p in CELL_DIR.glob("*.cdl")))
        raise NetlistError(f"no hand-written schematic {path} for cell {cell} (the schematics: {known})")
    return parse_cdl(path.read_text(), cell, str(path))
