"""Capacitance of named schematic nets in an extracted netlist.

An extractor names only the nets that carry a pin label; an internal net (the ADLBL's sense-amplifier
outputs sT and sF) comes out as "$12". The schematic net is found in the extracted netlist by its place in
the circuit: nets and devices are coloured, starting from the pin names and each device's type and width,
and the colours are refined from neighbours until they no longer split (the way LVS hashes netlists). A
schematic net whose colour is held by exactly one extracted net is that net; any other outcome is an error
naming the net (the extracted netlist is then not the schematic's circuit, which LVS would also say).

The capacitance of a net is the sum of every extracted capacitor with one terminal on it (to ground and to
every other net), in fF.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from abrail.errors import NetlistError
from abrail.netlists.circuit import SUPPLIES, Circuit
from abrail.simulation.ngspice import join_continuations

_SI = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


@dataclass(frozen=True)
class Device:
    kind: str       # 'n' or 'p'
    w_um: float
    drain: str
    gate: str
    source: str


@dataclass
class Extracted:
    pins: list[str]
    devices: list[Device]
    caps_fF: list[tuple[str, str, float]]


def _value(text: str, where: str) -> float:
    m = re.fullmatch(r"([-+0-9.]+(?:e[-+]?\d+)?)([a-z]*)", text.strip().lower())
    if not m or m.group(2)[:1] not in _SI:
        raise NetlistError(f"{where}: cannot read the value {text!r}")
    return float(m.group(1)) * _SI[m.group(2)[:1]]


def read_extracted(path: Path, cell: str) -> Extracted:
    """Devices (X- or M-lines with an sg13_lv model) and capacitors of subcircuit `cell` in `path`."""
    if not path.exists():
        raise NetlistError(f"{path}: no extracted netlist")
    pins: list[str] | None = None
    devices: list[Device] = []
    caps: list[tuple[str, str, float]] = []
    for no, line in enumerate(join_continuations(path.read_text()), 1):
        w = line.replace("\\", "").split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].upper() == ".SUBCKT" and len(w) > 1 and w[1] == cell:
            pins = w[2:]
            continue
        if pins is None:
            continue
        if w[0].upper() == ".ENDS":
            break
        head = w[0][0].upper()
        if head in "XM" and len(w) >= 6 and w[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            params = dict(p.split("=", 1) for p in w[6:] if "=" in p)
            if "w" not in params:
                raise NetlistError(f"{path}:{no}: device {w[0]} has no width")
            devices.append(Device("n" if w[5].endswith("nmos") else "p",
                                  round(_value(params["w"], f"{path}:{no}") * 1e6, 4), w[1], w[2], w[3]))
        elif head == "C" and len(w) >= 4:
            caps.append((w[1], w[2], _value(w[3], f"{path}:{no}") * 1e15))
    if pins is None:
        raise NetlistError(f"{path}: no .SUBCKT {cell}")
    return Extracted(pins, devices, caps)


def _colours(pins: list[str], devices: list, rounds: int = 50) -> dict[str, int]:
    nets = {n for d in devices for n in (d.drain, d.gate, d.source)} | set(pins)
    col = {n: hash(("pin", n)) if n in pins else hash("net") for n in nets}
    for _ in range(rounds):
        dev = [hash((d.kind, round(d.w_um, 3), col[d.gate], tuple(sorted((col[d.drain], col[d.source])))))
               for d in devices]
        touch: dict[str, list] = {n: [] for n in nets}
        for d, c in zip(devices, dev):
            touch[d.gate].append(("g", c))
            touch[d.drain].append(("sd", c))
            touch[d.source].append(("sd", c))
        new = {n: hash((col[n], tuple(sorted(touch[n])))) for n in nets}
        if len(set(new.values())) == len(set(col.values())):
            return new
        col = new
    return col


def _by_colour(col: dict[str, int]) -> dict[int, list[str]]:
    out: dict[int, list[str]] = {}
    for n, c in col.items():
        out.setdefault(c, []).append(n)
    return out


def _coloured(schematic: Circuit, ex: Extracted) -> tuple[dict[str, int], dict[str, int]]:
    """The colours of the schematic's nets and of the extracted nets (their pins must be the same)."""
    if sorted(schematic.pins) != sorted(ex.pins):
        raise NetlistError(f"pins differ: schematic {schematic.pins}, extracted {ex.pins}")
    return _colours(schematic.pins, schematic.devices), _colours(ex.pins, ex.devices)


def match_nets(schematic: Circuit, ex: Extracted, nets: list[str]) -> dict[str, str]:
    """schematic net -> extracted net name, for each of `nets`."""
    sch, ext = _coloured(schematic, ex)
    by_colour = _by_colour(ext)
    out = {}
    for net in nets:
        if net not in sch:
            raise NetlistError(f"{schematic.name}: no net {net} in the schematic")
        found = by_colour.get(sch[net], [])
        if len(found) != 1:
            raise NetlistError(f"{schematic.name}: schematic net {net} matches {len(found)} extracted nets "
                               f"({found[:4]}); the extracted netlist is not the schematic's circuit")
        out[net] = found[0]
    return out


def net_caps_fF(schematic: Circuit, path: Path, nets: list[str]) -> dict[str, float]:
    """Total extracted capacitance (to ground and all other nets) of each schematic net in `nets`, fF."""
    ex = read_extracted(path, schematic.name)
    names = match_nets(schematic, ex, nets)
    out = {}
    for net, en in names.items():
        if en in SUPPLIES and net not in SUPPLIES:
            raise NetlistError(f"{net} matched a supply")
        out[net] = math.fsum(c for a, b, c in ex.caps_fF if (a == en) != (b == en))  # exact: order-free
    return out


def extracted_mirror(schematic: Circuit, ex: Extracted, sch_mirror: dict[str, str]) -> dict[str, str]:
    """The mirror image of every extracted net. Nets are matched to the schematic by colour (match_nets);
    a colour held by two extracted nets is a T/F pair that only the halves' own position tells apart (the
    C-element's halves meet only at pins): then the schematic's class must be that pair and its mirror, and
    each extracted net's image is the other one. Any other ambiguity is an error naming the net."""
    sch, ext = _coloured(schematic, ex)
    sch_by, ext_by = _by_colour(sch), _by_colour(ext)
    out: dict[str, str] = {}
    for e, c in ext.items():
        names, peers = sorted(sch_by.get(c, [])), sorted(ext_by[c])
        if len(names) != len(peers) or len(names) not in (1, 2):
            raise NetlistError(f"{schematic.name}: extracted net {e} matches schematic nets {names}; the extracted "
                               f"netlist is not the schematic's circuit")
        if len(names) == 1:
            image = ext_by.get(sch[sch_mirror[names[0]]], [])
            if len(image) != 1:
                raise NetlistError(f"{schematic.name}: the mirror image of {names[0]} is not one extracted net")
            out[e] = image[0]
        else:
            if sch_mirror[names[0]] != names[1]:
                raise NetlistError(f"{schematic.name}: extracted net {e} matches {names}, which are not mirror images")
            out[e] = peers[1 - peers.index(e)]
    return out


def mirror_averaged(schematic: Circuit, path: Path, out: Path) -> Path:
    """The extracted netlist at `path` with every capacitor replaced by the mean of itself and its mirror
    image (T <-> F, the schematic's mirror pairs), written to `out`: a netlist whose parasitics are exactly
    mirror-symmetric, so that what a bench still measures on it is the bench's own floor (its numerical
    error and the circuit's history), not the layout's asymmetry. Devices are kept as extracted. Every
    extracted net must be a schematic net (found by match_nets) and every capacitor's image must exist or
    be zero (then both become half)."""
    from abrail.layout.writer import mirror_pairs
    from abrail.placement.problem import Problem

    ex = read_extracted(path, schematic.name)
    mirror = extracted_mirror(schematic, ex, Problem.from_circuit(schematic, 1, mirror_pairs(schematic)).net_mirror())
    total: dict[frozenset, float] = {}
    for a, b, c in ex.caps_fF:
        for n in (a, b):
            if n not in mirror and n != "0":
                raise NetlistError(f"{path}: capacitor on net {n}, which is no schematic net")
        key = frozenset((a, b))
        total[key] = total.get(key, 0.0) + c

    def image(k: frozenset) -> frozenset:
        return frozenset(mirror.get(n, n) for n in k)

    keys = set(total) | {image(k) for k in total}
    lines_out: list[str] = []
    inside = False
    for ln in join_continuations(path.read_text()):
        w = ln.split()
        if w and w[0].upper() == ".SUBCKT" and len(w) > 1 and w[1] == schematic.name:
            inside = True
        if inside and w and w[0].upper() == ".ENDS":
            for i, k in enumerate(sorted(keys, key=lambda k: sorted(k))):
                a, b = sorted(k) if len(k) == 2 else (next(iter(k)),) * 2
                mean = (total.get(k, 0.0) + total.get(image(k), 0.0)) / 2
                lines_out.append(f"Csym{i} {a} {b} {mean:.9g}f")
            inside = False
        if inside and w and w[0][0].upper() == "C":
            continue
        lines_out.append(ln)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines_out) + "\n")
    return out
