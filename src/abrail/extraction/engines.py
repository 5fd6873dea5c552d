"""Parasitic extraction of one cell with Magic (the kit's magicrc) or klayout-pex 2.5D, wrapped as a
subcircuit whose ports follow the hand-written schematic's pin order; the wrapped netlist is read back against
the extractor's own file (abrail.simulation.independent.trace_findings) before any bench gets it.

Magic 8.3.629 double-counts same-layer sidewall coupling (the SG13G2 toolchain notes, "Read first: traps"),
so the study simulates the klayout-pex netlist and reports Magic's beside it.
"""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from abrail.errors import ToolError
from abrail.netlists.circuit import SUPPLIES
from abrail.technology import kit

ENGINES = ("kpex", "magic")
STUDY_ENGINE = "kpex"


@dataclass
class Extracted:
    cell: str
    engine: str
    path: Path  # SPICE file with .subckt <cell> <schematic pins>
    pins: list[str]
    caps_fF: dict[tuple[str, str], float] = field(default_factory=dict)  # unordered net pair -> total C

    def total_fF(self, net: str) -> float:
        # math.fsum: exact, so the sum does not depend on the order the extractor wrote the capacitors in
        return round(math.fsum(c for (a, b), c in self.caps_fF.items() if net in (a, b)), 4)

    def coupling_fF(self, net: str) -> float:
        """Capacitance from `net` to other signal nets (not to VDD/VSS)."""
        return round(math.fsum(c for (a, b), c in self.caps_fF.items()
                         if net in (a, b) and (b if a == net else a) not in SUPPLIES), 4)


def kpex_exe() -> Path:
    exe = Path(os.environ.get("ABRAIL_KPEX", Path(__file__).resolve().parents[3] / ".venv-kpex/bin/kpex"))
    if not exe.exists():
        raise ToolError(f"klayout-pex not found at {exe}: run `make install` (it makes .venv-kpex with Python 3.12)")
    return exe


def magicrc() -> Path:
    p = kit.kit_dir() / "libs.tech/magic/ihp-sg13g2.magicrc"
    if not p.exists():
        raise ToolError(f"the kit's magicrc {p} is missing")
    return p


def _parse(text: str, cell: str) -> tuple[list[str], list[str], dict[tuple[str, str], float]]:
    """Return (subckt ports, body lines, caps) of `cell` in a SPICE text (continuations joined)."""
    from abrail.simulation.ngspice import join_continuations

    lines = join_continuations(text)
    ports: list[str] | None = None
    body: list[str] = []
    parts: dict[tuple[str, str], list[float]] = {}
    for ln in lines:
        w = ln.split()
        if not w:
            continue
        if w[0].lower() == ".subckt" and w[1] == cell:
            ports = w[2:]
            continue
        if ports is None:
            continue
        if w[0].lower().startswith(".ends"):
            break
        if ln.startswith("*"):
            continue
        body.append(ln)
        if w[0][0] in "Cc" and len(w) >= 4:
            a, b = sorted(re.sub(r"\\?\$(\d+)", r"int_\1", t) for t in (w[1], w[2]))
            val = _value_fF(w[3])
            if a != b:
                parts.setdefault((a, b), []).append(val)
    if ports is None:
        raise ToolError(f"no .subckt {cell} in the extracted netlist")
    # exact sums (math.fsum), independent of the order the extractor wrote the capacitors in
    caps = {k: round(math.fsum(v), 6) for k, v in sorted(parts.items())}
    return ports, body, caps


def _value_fF(v: str) -> float:
    m = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", v)
    if not m:
        raise ToolError(f"cannot read capacitance {v!r}")
    scale = {"": 1e15, "f": 1.0, "p": 1e3, "a": 1e-3, "n": 1e6}[m.group(2).lower()[:1]]
    return float(m.group(1)) * scale


def _wrap(cell: str, engine: str, ports: list[str], body: list[str], pins: list[str], out: Path) -> None:
    missing = [p for p in pins if p not in ports]
    extra = [p for p in ports if p not in pins]
    if missing or extra:
        raise ToolError(f"{cell} ({engine}): extracted ports {ports} differ from the schematic pins {pins}")
    text = [f"* {cell}: parasitic netlist from {engine}; ports in the schematic's order", f".subckt {cell} {' '.join(pins)}"]
    for ln in body:
        # klayout-pex names unlabelled nets \$4 and devices X$1: make them plain SPICE names
        w = [re.sub(r"\\?\$(\d+)", r"int_\1", t) for t in ln.split()]
        if w[0][0] in "Xx":
            w[0] = w[0].replace("$", "_")
        text.append(" ".join(w))
    text.append(f".ends {cell}")
    out.write_text("\n".join(text) + "\n")


def extract(cell: str, gds: Path, schematic: Path, pins: list[str], engine: str, work: Path) -> Extracted:
    if engine not in ENGINES:
        raise ValueError(f"engine must be one of {ENGINES}")
    work = work.resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    env = kit.tool_env()
    if engine == "magic":
        script = work / "extract.tcl"
        script.write_text("\n".join([
            f"gds read {gds.resolve()}", f"load {cell}", "select top cell", "extract all", "ext2spice lvs",
            "ext2spice cthresh 0", "ext2spice subcircuit top on", "ext2spice format ngspice",
            f"ext2spice -o {cell}.magic.spice {cell}", "quit -noprompt", ""]))
        proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
                              cwd=work, capture_output=True, text=True, env=env, timeout=kit.HANG_GUARD_S)
        raw = work / f"{cell}.magic.spice"
    else:
        proc = subprocess.run([str(kpex_exe()), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds.resolve()),
                               "--cell", cell, "--schematic", str(schematic.resolve()), "--2.5D", "--mode", "CC",
                               "--out-dir", str(work / "kpex"), "-o", str(work / f"{cell}.kpex.spice")],
                              cwd=work, capture_output=True, text=True, env=env, timeout=kit.HANG_GUARD_S)
        raw = work / f"{cell}.kpex.spice"
    (work / "run.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not raw.exists():
        raise ToolError(f"{engine} extraction of {cell} failed (exit {proc.returncode}); see {work}/run.log")
    ports, body, caps = _parse(raw.read_text(), cell)
    out = work / f"{cell}.pex.spice"
    _wrap(cell, engine, ports, body, pins, out)
    # the netlist every bench simulates, read back by a reader of its own (not _parse) against the extractor's
    # file: every device and capacitor with the extractor's numbers, or an error
    from abrail.simulation.independent import trace_findings

    off = trace_findings(out, raw, cell)
    if off:
        raise ToolError(f"{cell} ({engine}): {out} is not the extractor's output {raw}: {len(off)} difference(s), "
                        f"first: {off[0]}")
    return Extracted(cell, engine, out, pins, caps)
