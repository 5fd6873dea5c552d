"""Run ngspice in batch on a deck, with the kit's .spiceinit copied beside it (and num_threads=1, which
keeps parallel runs from stalling: the SG13G2 toolchain notes, "Read first: traps", OpenMP spin barrier).
Corners are the specification's ([corners] of the spec file); run() refuses a deck that is not one of the
kit's corners (technology.kit.kit_corner, read back from the kit's files)."""

from __future__ import annotations

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from abrail.errors import ToolError
from abrail.technology import kit, spec


@dataclass(frozen=True)
class Corner:
    name: str
    lib_section: str  # section of cornerMOSlv.lib
    vdd: float
    temp_c: float


# the specification's corners ([corners] of the spec file); ngspice.run checks every deck against the kit's
CORNERS = {k: Corner(k, c["section"], float(c["vdd_v"]), float(c["temp_c"])) for k, c in spec.corners().items()}


def corner_header(c: Corner) -> str:
    return "\n".join([f".lib cornerMOSlv.lib {c.lib_section}", f".temp {c.temp_c}",
                      f".param vdd_v={c.vdd}", ".option method=gear reltol=1e-4", ""])


def _spiceinit(work: Path) -> None:
    src = kit.kit_dir() / "libs.tech/ngspice/.spiceinit"
    if not src.exists():
        raise ToolError(f"the kit's {src} is missing")
    text = src.read_text() + "\nset num_threads=1\n"
    (work / ".spiceinit").write_text(text)


_MEAS = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)", re.M)
_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def deck_corner(deck: str, where: str = "the deck") -> kit.KitCorner:
    """The kit corner a deck simulates: its one `.lib cornerMOSlv.lib <section>`, one `.temp` and one
    `.param vdd_v=` (corner_header's lines) must together be a corner of the kit (kit.kit_corner, read back
    from the kit's files), else a ToolError: a deck that mixes one corner's section with another's supply
    or temperature is never run."""
    def one(pattern: str, what: str) -> str:
        found = re.findall(pattern, deck, re.M | re.I)
        if len(found) != 1:
            raise ToolError(f"{where}: {len(found)} {what} lines, one is needed (corner_header's)")
        return found[0]

    section = one(r"^\s*\.lib\s+\S*cornerMOSlv\.lib\s+(\S+)\s*$", ".lib cornerMOSlv.lib")
    try:
        temp = float(one(r"^\s*\.temp\s+(\S+)\s*$", ".temp"))
        vdd = float(one(r"^\s*\.param\s+vdd_v\s*=\s*(\S+)\s*$", ".param vdd_v"))
    except ValueError:
        raise ToolError(f"{where}: its .temp or vdd_v is not a number") from None
    corners = [kit.kit_corner(k) for k in kit.KIT_CORNERS]
    for c in corners:
        if c.section == section and abs(c.vdd - vdd) < 1e-9 and abs(c.temp_c - temp) < 1e-9:
            return c
    raise ToolError(f"{where}: {section} at {vdd:g} V, {temp:g} C is no corner of the kit "
                    f"({'; '.join(c.line() for c in corners)})")


def run(deck: str, work: Path, name: str = "deck", timeout_s: float = 600) -> dict[str, float]:
    """Run `deck` (a complete netlist with .end) in `work`; returns every `.meas` result by lower-case name.
    A failed measurement is absent from the dict (callers decide whether that is an error). The deck must
    simulate one of the kit's corners (deck_corner)."""
    work = work.resolve()
    deck_corner(deck, str(work / f"{name}.sp"))
    work.mkdir(parents=True, exist_ok=True)
    _spiceinit(work)
    path = work / f"{name}.sp"
    path.write_text(deck)
    log = work / f"{name}.log"
    if shutil.which("ngspice") is None:
        raise ToolError("ngspice is not on PATH")
    proc = subprocess.run(["ngspice", "-b", "-o", str(log), str(path)], cwd=work, capture_output=True, text=True,
                          env=kit.tool_env(), timeout=timeout_s)
    out = log.read_text() if log.exists() else proc.stdout
    if proc.returncode != 0 or "Error" in out and "fatal" in out.lower():
        raise ToolError(f"ngspice failed on {path} (exit {proc.returncode}); see {log}")
    # a measurement ngspice could not make prints `failed` (or another word) where the number goes: it is
    # left out of the dict, and the caller that needs it raises naming it
    return {m.group(1).lower(): float(m.group(2)) for m in _MEAS.finditer(out) if _NUMBER.fullmatch(m.group(2))}


def subckt_to_ngspice(text: str, cell: str, pins: list[str], rename: str | None = None,
                      origin: str = "<text>") -> str:
    """Subcircuit `cell` of a CDL or SPICE text in ngspice form: `M<name> d g s b model ...` becomes
    `XM<name> d g s b model ...` (the kit's sg13_lv_* models are subcircuits); X, C, R, D lines pass;
    comments and *.PININFO are dropped. Ports must be `pins` in order. `rename` gives the subcircuit a new
    name (so a DUT and its neighbours can come from different netlists of the same cell)."""
    from abrail.errors import NetlistError

    lines = join_continuations(text)
    out: list[str] = []
    inside = False
    for ln in lines:
        w = ln.split()
        if not w:
            continue
        if w[0].lower() == ".subckt" and len(w) > 1 and w[1] == cell:
            if w[2:] != pins:
                raise NetlistError(f"{origin}: .subckt {cell} has ports {w[2:]}, the bench needs {pins}")
            inside = True
            out.append(f".subckt {rename or cell} {' '.join(pins)}")
            continue
        if not inside:
            continue
        if w[0].lower().startswith(".ends"):
            out.append(f".ends {rename or cell}")
            break
        if ln.startswith("*"):
            continue
        head = w[0][0].upper()
        if head == "M":
            if len(w) < 6 or w[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
                raise NetlistError(f"{origin}: cannot convert {ln!r} (needs name d g s b sg13_lv_nmos|pmos ...)")
            out.append("X" + " ".join(w))
        elif head in "XCRD":
            out.append(" ".join(w))
        else:
            raise NetlistError(f"{origin}: the bench cannot simulate the line {ln!r}")
    if not inside:
        raise NetlistError(f"{origin}: no .subckt {cell}")
    if not out[-1].lower().startswith(".ends"):
        raise NetlistError(f"{origin}: .subckt {cell} has no .ends")
    return "\n".join(out) + "\n"


def join_continuations(text: str) -> list[str]:
    """SPICE lines with `+` continuation lines joined onto the line they continue."""
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


class Waves:
    """Waveforms written by `wrdata` with wr_singlescale and wr_vecnames: time plus one column per vector."""

    def __init__(self, t, v: dict):
        self.t = t
        self.v = v

    @classmethod
    def read(cls, path: Path) -> "Waves":
        import numpy as np

        if not path.exists():
            raise ToolError(f"ngspice wrote no waveforms ({path}); see the log beside it")
        with path.open() as f:
            head = f.readline().split()
        data = np.loadtxt(path, skiprows=1)
        if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != len(head):
            raise ToolError(f"{path}: unreadable or too short")
        cols = {name.lower(): data[:, i] for i, name in enumerate(head)}
        return cls(cols.pop("time"), cols)
