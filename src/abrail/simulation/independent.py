"""An independent simulation of Liberty entries: a bench that shares no deck writer, settings or measurement
code with the characterizer (abrail.simulation.bench, characterize and liberty_handshake), so that an error
of the characterizer's bench cannot sit in both numbers a check compares.

What differs from the characterizer, on purpose:
- its corner: the caller gives a Condition, and the Liberty check's is the kit's corner of the library's
  name (abrail.views.liberty.condition_of: technology.kit.kit_corner, read back from the kit's own files),
  never the specification's table the characterizer and the benches use;
- its netlist: its own klayout-pex extraction of the cell (extract / extract_cells: its own command line,
  the extractor's file read here, every number as the extractor wrote it), never the characterizer's
  wrapped netlist; trace_findings reads a wrapped netlist back against the extractor's file (the
  extraction wrapper calls it on every netlist it writes);
- decks written here, one cell copy per deck and one input edge per deck (the cell starts from its DC
  operating point), the input a PULSE source (its 0-100 % time the 20-80 % slew / 0.6), the load a
  capacitor, side inputs on a supply of their own;
- ngspice run by its own runner (the kit's .spiceinit and one thread, nothing else), trapezoidal
  integration, reltol 1e-6, a largest step tied to the input ramp (RAMP_STEPS steps per ramp, at most
  MAX_STEP_PS), and a hold after the edge set by the load (SETTLE_NS + SETTLE_NS_PER_PF x load), checked:
  the output must end within SETTLED_FRACTION of VDD of its rail, else the run is an error;
- measurement by `.measure ... when` (each crossing time on its own, the differences taken here), charge
  by current-controlled charge meters (a 1 fF capacitor integrates each supply's and the input's
  current: 1 V = 1 fC), leakage by an operating point per input state;
- the handshake cell (abrail_adlbl_buf_1) in an environment of its own: a free-running ring of a sender
  copy, the cell and a receiver copy with transistor-level ends (a discharge device and a NOR on the
  sender's inputs, an inverter and a fanout's precharge and pass devices on the receiver's outputs; no
  state machine, no behavioural gates), the second evaluation measured; its pin capacitances from a deck
  of their own.

Definitions are the Liberty's (they are what is checked): delay input 50 % to output 50 %, transition
20-80 %, internal energy of an output edge (E_VDD + E_VSS) / 2 - C_load VDD^2 / 2 with E_VSS = VDD x the
charge leaving by VSS, input capacitance = charge into the pin over its full swing / VDD, leakage = VDD x the
static VDD current.
"""

from __future__ import annotations

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from abrail.errors import ToolError
from abrail.technology import kit

OPTIONS = ".options method=trap reltol=1e-6 abstol=1e-15 vntol=1e-8 chgtol=1e-18"
# the handshake cell's decks: with the tolerances above its three-copy runs stopped with "timestep too small"
# (where an ideal source's ramp ended); trapezoidal at reltol 1e-5 and ngspice's own absolute tolerances
HS_OPTIONS = ".options method=trap reltol=1e-5"
RAMP_STEPS = 40  # largest step: the input's 0-100 % ramp / this ...
MAX_STEP_PS = 2.0  # ... and never above this
LEAD_NS = 0.1  # the input edge starts here (the charge meters read from LEAD_NS / 2)
SETTLE_NS = 2.0  # hold after the input ramp: this ...
SETTLE_NS_PER_PF = 80.0  # ... plus this per pF of load
SETTLED_FRACTION = 1e-4  # the output must end within this fraction of VDD of its rail


@dataclass(frozen=True)
class Condition:
    """A process corner section of the kit's cornerMOSlv.lib, a supply and a temperature."""
    section: str
    vdd: float
    temp_c: float


def _run(deck: str, work: Path, name: str, timeout_s: float = 900) -> str:
    """Run `deck` in `work` (the kit's .spiceinit beside it, one thread) and return ngspice's output."""
    if shutil.which("ngspice") is None:
        raise ToolError("ngspice is not on PATH")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    init = kit.kit_dir() / "libs.tech/ngspice/.spiceinit"
    if not init.exists():
        raise ToolError(f"the kit's {init} is missing")
    (work / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    (work / f"{name}.cir").write_text(deck)
    log = work / f"{name}.out"
    proc = subprocess.run(["ngspice", "-b", "-o", str(log), f"{name}.cir"], cwd=work, capture_output=True,
                          text=True, env=kit.tool_env(), timeout=timeout_s)
    out = log.read_text() if log.exists() else proc.stdout + proc.stderr
    if proc.returncode != 0:
        raise ToolError(f"ngspice failed on {work / name}.cir (exit {proc.returncode}); see {log}")
    return out


def _run_tran(lines: list[str], step_ps: float, stop_ns: float, work: Path, name: str) -> str:
    """Run a deck whose "TRAN_LINE" becomes a transient to 1.5 largest steps past `stop_ns` (nothing is read
    after it). ngspice 45 now and then stops a run with "timestep too small" (a step of ~1e-24 s beside a
    source's corner or at the stop time, the same deck every time); such a run is repeated with the largest
    step 3 % and then 6 % shorter."""
    for k, f in enumerate((1.0, 0.97, 0.94)):
        step = float(f"{step_ps * f:.6g}")
        tran = f".tran {step:.6g}p {stop_ns + 1.5 * step * 1e-3:.9g}n 0 {step:.6g}p"
        try:
            return _run("\n".join(tran if ln == "TRAN_LINE" else ln for ln in lines), work, name)
        except ToolError:
            log = Path(work).resolve() / f"{name}.out"
            if k == 2 or not log.exists() or "Timestep too small" not in log.read_text():
                raise
    raise AssertionError("unreachable")


_VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s", re.M | re.I)


def _values(out: str, names: list[str], where: str) -> dict[str, float]:
    """The named results from ngspice's output; a name ngspice did not give a number for is an error."""
    got = {m.group(1).lower(): float(m.group(2)) for m in _VALUE.finditer(out)}
    missing = [n for n in names if n not in got]
    if missing:
        raise ToolError(f"{where}: ngspice gave no value for {', '.join(missing)} (a crossing that did not "
                        "happen, or a run that stopped)")
    return {n: got[n] for n in names}


def _header(c: Condition, title: str, options: str = OPTIONS) -> list[str]:
    return [f"* {title}", f".lib cornerMOSlv.lib {c.section}", f".temp {c.temp_c:g}", options]


# --- the parasitic netlist: its own extraction ----------------------------------------------------

KPEX_ARGS = ("--2.5D", "--mode", "CC")  # klayout-pex 2.5D, coupling capacitances (the study's extraction)
_KPEX_NET = re.compile(r"\\?\$(\d+)")  # klayout-pex's unlabelled nets (\$4) and device names (X$1)


@dataclass(frozen=True)
class RawElement:
    """One element of a parasitic netlist as the extractor wrote it: name, nets, model (devices) and its
    numbers (a device's parameters, a capacitor's value in F)."""
    name: str
    nets: tuple
    model: str
    values: tuple


def _si(v: str, where: str) -> float:
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumk])?", v.strip().lower())
    if not m:
        raise ToolError(f"{where}: {v!r} is not a number")
    scale = {None: 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(m.group(1)) * scale[m.group(2)]


def read_parasitic(text: str, cell: str, where: str, net_names=lambda n: n) -> tuple[list[str], list[RawElement]]:
    """The ports and elements of `.subckt cell` in a SPICE text (continuation lines joined). `net_names` maps
    each net and element name to a common form. A device is X (its parameters name=value), a capacitor C
    (two nets and a value); any other element, or a subcircuit that is missing or unended, is an error."""
    lines: list[str] = []
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:].strip()
        else:
            lines.append(ln.strip())
    ports, elements, ended = None, [], False
    for ln in lines:
        w = ln.split()
        if not w or w[0].startswith("*"):
            continue
        if ports is None:
            if w[0].lower() == ".subckt" and len(w) > 1 and w[1] == cell:
                ports = [net_names(t) for t in w[2:]]
            continue
        if w[0].lower().startswith(".ends"):
            ended = True
            break
        name = net_names(w[0])
        if w[0][0] in "Xx":
            nets = tuple(net_names(t) for t in w[1:] if "=" not in t)
            params = tuple(sorted((k.lower(), _si(v, where)) for k, v in (t.split("=", 1) for t in w[1:] if "=" in t)))
            if len(nets) < 2:
                raise ToolError(f"{where}: device line {ln!r} has no model")
            elements.append(RawElement(name, nets[:-1], nets[-1], params))
        elif w[0][0] in "Cc" and len(w) == 4:
            elements.append(RawElement(name, tuple(sorted(net_names(t) for t in w[1:3])), "C", (("c", _si(w[3], where)),)))
        else:
            raise ToolError(f"{where}: line {ln!r} is neither a device (X) nor a capacitor (C)")
    if ports is None or not ended:
        raise ToolError(f"{where}: no complete .subckt {cell} ... .ends")
    return ports, elements


def _kpex_name(t: str) -> str:
    return _KPEX_NET.sub(r"kpex_\1", t)


def extract(cell: str, gds: Path, schematic: Path, pins: list[str], work: Path) -> Path:
    """The independent check's own parasitic netlist of `cell`: klayout-pex (KPEX_ARGS) run here on `gds`
    with a command line of its own, its output read here (read_parasitic) and written back with every device
    and capacitor value as the extractor wrote it, names made plain (\\$4 -> kpex_4, X$1 -> Xkpex_1) and the
    ports in `pins` order (the extractor's ports must be the same set). Returns the netlist's path."""
    from abrail.extraction.engines import kpex_exe

    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    raw = work / f"{cell}.kpex.spice"
    raw.unlink(missing_ok=True)
    proc = subprocess.run([str(kpex_exe()), "extract", "--pdk", kit.KIT_NAME, "--gds", str(Path(gds).resolve()),
                           "--cell", cell, "--schematic", str(Path(schematic).resolve()), *KPEX_ARGS,
                           "--out-dir", str(work / "kpex"), "-o", str(raw)],
                          cwd=work, capture_output=True, text=True, env=kit.tool_env(), timeout=kit.HANG_GUARD_S)
    (work / "kpex.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not raw.exists():
        raise ToolError(f"independent klayout-pex extraction of {cell} failed (exit {proc.returncode}); see "
                        f"{work / 'kpex.log'}")
    return write_netlist(raw, cell, pins, work / f"{cell}.independent.spice")


def extract_cells(cells: list[str], gds_dir: Path, work: Path, max_workers: int = 2) -> dict[str, Path]:
    """extract for each of `cells` from gds_dir/<cell>.gds (its schematic's pins, its hand-written
    schematic), into work/<cell>, in parallel: cell -> its own parasitic netlist."""
    from concurrent.futures import ThreadPoolExecutor

    from abrail.netlists.circuit import CELL_DIR, load_cell

    with ThreadPoolExecutor(max_workers=max_workers) as ex:
        futs = {c: ex.submit(extract, c, Path(gds_dir) / f"{c}.gds", CELL_DIR / f"{c}.cdl", list(load_cell(c).pins),
                             Path(work) / c) for c in cells}
        return {c: f.result() for c, f in futs.items()}


def write_netlist(raw: Path, cell: str, pins: list[str], out: Path) -> Path:
    """klayout-pex's netlist `raw` of `cell` as a subcircuit with ports `pins` (see extract)."""
    ports, elements = read_parasitic(Path(raw).read_text(), cell, str(raw), _kpex_name)
    if sorted(ports) != sorted(pins):
        raise ToolError(f"{raw}: .subckt {cell} ports {ports}, the schematic's pins are {pins}")
    lines = [f"* {cell}: klayout-pex's {raw} as the independent check reads it", f".subckt {cell} {' '.join(pins)}"]
    for e in elements:
        letter = "C" if e.model == "C" else "X"
        name = e.name if e.name[0].upper() == letter else letter + e.name
        if e.model == "C":
            lines.append(f"{name} {' '.join(e.nets)} {e.values[0][1]!r}")  # repr: the same float read back
        else:
            lines.append(f"{name} {' '.join(e.nets)} {e.model} " + " ".join(f"{k}={v!r}" for k, v in e.values))
    lines += [f".ends {cell}", ""]
    Path(out).write_text("\n".join(lines))
    return Path(out)


def trace_findings(netlist: Path, raw: Path, cell: str) -> list[str]:
    """The parasitic netlist the benches simulate (`netlist`, abrail.extraction.engines's wrapping) against
    the extractor's own output `raw` it was made from: the same ports, and every device (nets, model, each
    parameter) and capacitor (nets, value) of one in the other with the same numbers, once klayout-pex's
    and the wrapper's names are both brought to one form. One line per difference; empty when they agree."""
    def common(t: str) -> str:  # the wrapper's int_4 and Xint_1 for klayout-pex's \\$4 and X$1
        return re.sub(r"^([Xx]?)int_(\d+)$", r"\1kpex_\2", t)

    want_ports, want = read_parasitic(Path(raw).read_text(), cell, str(raw), _kpex_name)
    got_ports, got = read_parasitic(Path(netlist).read_text(), cell, str(netlist), common)
    out = []
    if sorted(got_ports) != sorted(want_ports):
        out.append(f"{cell}: ports {got_ports} in {netlist}, {want_ports} in the extractor's output {raw}")
    a, b = {e.name: e for e in got}, {e.name: e for e in want}
    if len(a) != len(got) or len(b) != len(want):
        out.append(f"{cell}: an element name is used twice")
    for n in sorted(set(a) | set(b)):
        if n not in a:
            out.append(f"{cell}: {n} {b[n].nets} of the extractor's output is not in {netlist}")
        elif n not in b:
            out.append(f"{cell}: {n} {a[n].nets} in {netlist} is not in the extractor's output")
        elif a[n] != b[n]:
            def said(e: RawElement) -> str:
                return f"{' '.join(e.nets)} {e.model} " + " ".join(f"{k}={v:.6g}" for k, v in e.values)
            out.append(f"{cell}: {n} is {said(a[n])} in {netlist}, {said(b[n])} in the extractor's output")
    return out


# --- static cells ---------------------------------------------------------------------------------

@dataclass(frozen=True)
class EdgeSim:
    """One input edge of one arc at one point: what the output did and what it cost."""
    input_rising: bool
    output_rising: bool  # the output's direction (its sense follows from it)
    delay_ns: float
    transition_ns: float
    energy_pJ: float  # internal energy of the output edge, the Liberty's convention
    input_charge_fC: float  # charge into the input over its swing (positive both ways)


def static_edge(netlist: Path, cell: str, pins: list[str], input_pin: str, output_pin: str,
                ties: dict[str, int], c: Condition, slew_ns: float, load_pF: float, input_rising: bool,
                work: Path, vdd_pin: str = "VDD", vss_pin: str = "VSS") -> EdgeSim:
    """Simulate one input edge of `cell` (subcircuit ports `pins`) from its DC operating point: `input_pin`
    ramps with a 20-80 % time of `slew_ns`, `output_pin` drives `load_pF`, the inputs in `ties` are held at
    0/1, every other pin is left open."""
    vdd = c.vdd
    ramp = slew_ns / 0.6
    v0, v1 = (0.0, vdd) if input_rising else (vdd, 0.0)
    stop = LEAD_NS + ramp + SETTLE_NS + SETTLE_NS_PER_PF * load_pF
    step_ps = min(MAX_STEP_PS, ramp * 1e3 / RAMP_STEPS)
    nets = {p: f"open_{p.lower()}" for p in pins}
    nets |= {input_pin: "inp", output_pin: "outp", vdd_pin: "sup", vss_pin: "cellvss"}
    nets |= {p: ("tiehi" if v else "0") for p, v in ties.items()}
    t_from = LEAD_NS / 2
    lines = _header(c, f"independent edge: {cell} {input_pin}->{output_pin}, input {'rising' if input_rising else 'falling'}, "
                    f"slew {slew_ns:g} ns, load {load_pF:g} pF")
    lines += [f".include {Path(netlist).resolve()}",
              f"vsup sup 0 dc {vdd}", "vgnd cellvss 0 dc 0", f"vtie tiehi 0 dc {vdd}",
              f"vinp inp 0 pulse({v0} {v1} {LEAD_NS}n {ramp:.9g}n {ramp:.9g}n 1 2)",
              f"xcell {' '.join(nets[p] for p in pins)} {cell}",
              f"cload outp 0 {load_pF:.9g}p",
              # charge meters: 1 V on a 1 fF capacitor is 1 fC; a source delivering charge reads positive
              "fmsup 0 msup vsup -1", "cmsup msup 0 1f", "rmsup msup 0 1e18",
              "fmgnd 0 mgnd vgnd 1", "cmgnd mgnd 0 1f", "rmgnd mgnd 0 1e18",
              "fminp 0 minp vinp -1", "cminp minp 0 1f", "rminp minp 0 1e18",
              ".ic v(msup)=0 v(mgnd)=0 v(minp)=0",
              "TRAN_LINE",
              f".measure tran tin when v(inp)={vdd / 2:.9g} cross=1",
              f".measure tran tmid when v(outp)={vdd / 2:.9g} cross=last",
              f".measure tran tlo when v(outp)={0.2 * vdd:.9g} cross=last",
              f".measure tran thi when v(outp)={0.8 * vdd:.9g} cross=last",
              f".measure tran vbegin find v(outp) at={t_from:.9g}n",
              f".measure tran vend find v(outp) at={stop:.9g}n",
              f".measure tran sup0 find v(msup) at={t_from:.9g}n",
              f".measure tran sup1 find v(msup) at={stop:.9g}n",
              f".measure tran gnd0 find v(mgnd) at={t_from:.9g}n",
              f".measure tran gnd1 find v(mgnd) at={stop:.9g}n",
              f".measure tran inp0 find v(minp) at={t_from:.9g}n",
              f".measure tran inp1 find v(minp) at={stop:.9g}n",
              ".end", ""]
    name = "edge"
    where = f"independent bench {cell} {input_pin}->{output_pin} ({work}/{name}.cir)"
    r = _values(_run_tran(lines, step_ps, stop, work, name),
                ["tin", "tmid", "tlo", "thi", "vbegin", "vend", "sup0", "sup1", "gnd0", "gnd1", "inp0", "inp1"], where)
    rising = r["vend"] > r["vbegin"]
    rail = vdd if rising else 0.0
    if abs(r["vend"] - rail) > SETTLED_FRACTION * vdd or abs(r["vbegin"] - (vdd - rail)) > 0.01 * vdd:
        raise ToolError(f"{where}: the output went from {r['vbegin']:.6g} V to {r['vend']:.6g} V: not a full, "
                        f"settled swing within {stop:.3g} ns")
    e_vdd_fJ = vdd * (r["sup1"] - r["sup0"])
    e_vss_fJ = vdd * (r["gnd1"] - r["gnd0"])
    internal_fJ = (e_vdd_fJ + e_vss_fJ) / 2 - load_pF * 1e3 * vdd * vdd / 2
    return EdgeSim(input_rising, rising, (r["tmid"] - r["tin"]) * 1e9, abs(r["thi"] - r["tlo"]) * 1e9,
                   internal_fJ * 1e-3, abs(r["inp1"] - r["inp0"]))


def leakage_pW(netlist: Path, cell: str, pins: list[str], levels: dict[str, int], c: Condition, work: Path,
               vdd_pin: str = "VDD", vss_pin: str = "VSS") -> float:
    """VDD x the static VDD current (pW) with the inputs at `levels` (the rest open), from an operating
    point."""
    nets = {p: f"open_{p.lower()}" for p in pins}
    nets |= {vdd_pin: "sup", vss_pin: "0"}
    nets |= {p: ("tiehi" if v else "0") for p, v in levels.items()}
    lines = _header(c, f"independent leakage: {cell} {levels}")
    lines += [f".include {Path(netlist).resolve()}", f"vsup sup 0 dc {c.vdd}", f"vtie tiehi 0 dc {c.vdd}",
              f"xcell {' '.join(nets[p] for p in pins)} {cell}",
              ".control", "op", f"let leak_pw = -i(vsup) * {c.vdd} * 1e12", "print leak_pw", ".endc", ".end", ""]
    return _values(_run("\n".join(lines), work, "leak"), ["leak_pw"], f"independent leakage {cell} ({work})")["leak_pw"]


# --- the handshake cell ---------------------------------------------------------------------------

HS_PINS = ["AT", "AF", "ZT", "ZF", "LReq", "LAck", "RReq", "RAck", "VDD", "VSS"]
HS_WIRE_FF = 2.0  # the input rails' and the receiver's output rails' wire capacitance
HS_CYCLE = 2  # the evaluation measured (the first one after a full cycle)
HS_RING_NS = {"typ": 10.5, "slow": 20.0}  # the ring's run: past the measured cycle's LAck falling (a run too
# short for a slower cell is repeated once at twice the length)
HS_MAX_STEP_PS = 5.0  # the ring's largest step (its fastest edge, LAck falling, takes over 100 ps)
HS_CAP_RAMP_PS = 100.0  # the pin-capacitance decks' 0-100 % ramp


def _hs_subckt(netlist: Path, name: str, cell: str) -> str:
    """The extracted subcircuit renamed `name` (its lines passed as they are: X devices, C, R)."""
    text = Path(netlist).read_text()
    m = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise ToolError(f"{netlist}: no .subckt {cell}")
    if m.group(1).split() != HS_PINS:
        raise ToolError(f"{netlist}: .subckt {cell} ports {m.group(1).split()}, the bench needs {HS_PINS}")
    body = text[m.end():]
    end = re.search(r"^\.ends", body, re.M | re.I)
    if not end:
        raise ToolError(f"{netlist}: .subckt {cell} has no .ends")
    return f".subckt {name} {' '.join(HS_PINS)}{body[:end.start()]}.ends {name}\n"


@dataclass(frozen=True)
class HandshakeSim:
    """One evaluation of the handshake cell: per output, (direction rising?, delay ns from LReq 50 %,
    20-80 % transition ns)."""
    bit: int
    load_fF: float
    outputs: dict[str, tuple[bool, float, float]]


def handshake_pin_cap_pF(netlist: Path, cell: str, pin: str, other: str, c: Condition, corner: str,
                         work: Path) -> float:
    """Charge drawn by a 0 -> VDD ramp on `pin` with the cell idle (its rails held high by sources, `other`
    input low), over VDD, pF."""
    vdd = c.vdd
    ramp = HS_CAP_RAMP_PS * 1e-3
    stop = LEAD_NS + ramp + SETTLE_NS
    src = {p: f"vhold_{p.lower()}" for p in ("AT", "AF", "ZT", "ZF")}
    lines = _header(c, f"independent pin capacitance: {cell} {pin}", HS_OPTIONS)
    lines += [_hs_subckt(netlist, "hs_cell", cell), f"vsup sup 0 dc {vdd}"]
    lines += [f"v{n} {n} 0 dc {vdd}" for n in src.values()]
    lines += [f"vother nother 0 dc 0", f"vpin npin 0 pulse(0 {vdd} {LEAD_NS}n {ramp:.6g}n {ramp:.6g}n 1 2)"]
    nets = {**src, "LReq": None, "RAck": None, "LAck": "lack", "RReq": "rreq", "VDD": "sup", "VSS": "0"}
    nets[pin], nets[other] = "npin", "nother"
    lines += [f"xcell {' '.join(nets[p] for p in HS_PINS)} hs_cell",
              "fmpin 0 mpin vpin -1", "cmpin mpin 0 1f", "rmpin mpin 0 1e18", ".ic v(mpin)=0", "TRAN_LINE",
              f".measure tran q0 find v(mpin) at={LEAD_NS / 2:.6g}n",
              f".measure tran q1 find v(mpin) at={stop:.6g}n", ".end", ""]
    r = _values(_run_tran(lines, 1.0, stop, work, "cap"), ["q0", "q1"], f"independent {pin} capacitance ({work})")
    return (r["q1"] - r["q0"]) / vdd * 1e-3


def handshake_eval(netlist: Path, cell: str, c: Condition, corner: str, bit: int, load_fF: float,
                   work: Path) -> HandshakeSim:
    """The cell's second evaluation in a free-running ring of its own: a sender copy, the cell and a receiver
    copy, started from the idle state (acknowledges high, rails precharged). The sender's input rail of the
    bit (its AT for a 1) is discharged whenever the sender's LAck is high (an NMOS gated by it, after a start
    enable), the other by the sender's pass transistor; the sender's LReq is a CMOS NOR of its input rails;
    the receiver's acknowledge is a CMOS inverter of its request, with a precharge PMOS and a pass NMOS on its
    output rails (a fanout's input). So every stage cycles as fast as it can, the same bit each cycle; the
    second cycle is measured, after a full precharge (a first evaluation from the operating point starts
    with the output rails at VDD, a later one with them lifted above it by the receiver's acknowledge).
    The cell's LReq is driven by the sender's completion (a real driver's shape); its outputs carry
    `load_fF` each and the receiver; its LAck drives the sender's RAck. Delays from the cell's LReq 50 %
    crossing; the cell's LReq 20-80 % time under "LReq"."""
    try:
        return _ring(netlist, cell, c, corner, bit, load_fF, work, HS_RING_NS[corner])
    except ToolError:
        return _ring(netlist, cell, c, corner, bit, load_fF, work, 2 * HS_RING_NS[corner])


def _ring(netlist: Path, cell: str, c: Condition, corner: str, bit: int, load_fF: float, work: Path,
          stop: float) -> HandshakeSim:
    vdd = c.vdd
    first, second = ("sat", "saf") if bit else ("saf", "sat")
    w = f"{HS_WIRE_FF:g}f"
    n, pm = "sg13_lv_nmos", "sg13_lv_pmos"
    lines = _header(c, f"independent handshake ring: {cell} bit {bit}, {load_fF:g} fF", HS_OPTIONS)
    lines += [_hs_subckt(netlist, "hs_cell", cell), f"vsup sup 0 dc {vdd}", f"vsups sups 0 dc {vdd}",
              f"vsupr supr 0 dc {vdd}", f"venv env 0 dc {vdd}",
              f"vstart start 0 pwl(0 0 {LEAD_NS}n 0 {LEAD_NS + 0.02:.6g}n {vdd})",
              # the sender's fanin: the bit's rail discharged while the sender's LAck is high
              f"xdis_a {first} start dis_m 0 {n} w=0.5u l=0.13u", f"xdis_b dis_m lacks 0 0 {n} w=0.5u l=0.13u",
              # the sender's LReq: NOR of its input rails
              f"xnor_p1 nor_m sat env env {pm} w=1u l=0.13u", f"xnor_p2 lreqs saf nor_m env {pm} w=1u l=0.13u",
              f"xnor_n1 lreqs sat 0 0 {n} w=0.5u l=0.13u", f"xnor_n2 lreqs saf 0 0 {n} w=0.5u l=0.13u",
              f"csat sat 0 {w}", f"csaf saf 0 {w}",
              # pins: AT AF ZT ZF LReq LAck RReq RAck VDD VSS
              "xsend sat saf at af lreqs lacks lreq lack sups 0 hs_cell",
              "xcell at af zt zf lreq lack rreq rack sup 0 hs_cell",
              "xrecv zt zf rt rf rreq rack rreqr ackr supr 0 hs_cell",
              f"cat at 0 {w}", f"caf af 0 {w}", f"czt zt 0 {load_fF:g}f", f"czf zf 0 {load_fF:g}f",
              f"crt rt 0 {w}", f"crf rf 0 {w}",
              # the receiver's fanout: acknowledge = NOT request; its input rails precharged while it is low
              # and joined by a pass transistor while it is high
              f"xsink_p ackr rreqr env env {pm} w=0.5u l=0.13u", f"xsink_n ackr rreqr 0 0 {n} w=0.3u l=0.13u",
              f"xkeep_t rt ackr env env {pm} w=0.5u l=0.13u", f"xkeep_f rf ackr env env {pm} w=0.5u l=0.13u",
              f"xpass rt ackr rf 0 {n} w=0.3u l=0.13u",
              f".ic v(lacks)={vdd} v(lack)={vdd} v(rack)={vdd} v(ackr)={vdd} v(lreqs)=0 v(lreq)=0 v(rreq)=0 "
              f"v(rreqr)=0 v(sat)={vdd} v(saf)={vdd} v(at)={vdd} v(af)={vdd} v(zt)={vdd} v(zf)={vdd} v(rt)={vdd} "
              f"v(rf)={vdd}",
              "TRAN_LINE",
              f".measure tran tlreq when v(lreq)={vdd / 2:.9g} rise={HS_CYCLE}",
              f".measure tran lreq_lo when v(lreq)={0.2 * vdd:.9g} rise={HS_CYCLE}",
              f".measure tran lreq_hi when v(lreq)={0.8 * vdd:.9g} rise={HS_CYCLE}"]
    names = ["tlreq", "lreq_lo", "lreq_hi"]
    for node in ("zt", "zf", "rreq", "lack"):
        edge = "rise" if node == "rreq" else "fall"
        lines += [f".measure tran {node}_a find v({node}) when v(lreq)={vdd / 2:.9g} rise={HS_CYCLE}",
                  f".measure tran {node}_mid when v({node})={vdd / 2:.9g} {edge}={HS_CYCLE}",
                  f".measure tran {node}_lo when v({node})={0.2 * vdd:.9g} {edge}={HS_CYCLE}",
                  f".measure tran {node}_hi when v({node})={0.8 * vdd:.9g} {edge}={HS_CYCLE}"]
        names += [f"{node}_a", f"{node}_mid", f"{node}_lo", f"{node}_hi"]
    lines += [".end", ""]
    where = f"independent handshake ring {cell} bit {bit} {load_fF:g} fF ({work})"
    r = _values(_run_tran(lines, HS_MAX_STEP_PS, stop, work, "ring"), names, where)
    outs = {"LReq": (True, 0.0, abs(r["lreq_hi"] - r["lreq_lo"]) * 1e9)}
    for pin, node in (("ZT", "zt"), ("ZF", "zf"), ("RReq", "rreq"), ("LAck", "lack")):
        rising = r[f"{node}_a"] < vdd / 2  # low when LReq rises: its edge after LReq is a rise
        delay = r[f"{node}_mid"] - r["tlreq"]
        if not 0 < delay < stop * 1e-9 / (HS_CYCLE + 1):
            raise ToolError(f"{where}: {pin} crosses 50 % {delay * 1e9:.4g} ns after LReq in cycle {HS_CYCLE}: not "
                            "that cycle's edge (a ring that did not cycle?)")
        outs[pin] = (rising, delay * 1e9, abs(r[f"{node}_hi"] - r[f"{node}_lo"]) * 1e9)
    return HandshakeSim(bit, load_fF, outs)
