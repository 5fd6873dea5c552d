"""The abrail block: a small design that instantiates every abrail cell, placed and routed by
OpenROAD-flow-scripts (ORFS) on ihp-sg13g2, then signed off with the kit's own DRC and LVS.

Why: a cell is only usable when a real flow can place it, reach its pins and route to it, and the routed
result is still DRC and LVS clean. The block is generated from the spec's cell list, so it grows with it.

Stages (each timed, results in build/block):
  1. views: every cell's GDS built, the LEF regenerated and required equal to the committed lef/abrail.lef,
     the GDS merged into one file, the hand-written CDLs concatenated into one;
  2. ORFS: `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/config.mk` with WORK_HOME in build/block;
  3. our cells counted in the final netlist and the final GDS (they must all survive), and every input and
     inout signal pin of theirs in the final netlist required to have a driver (undriven_pins);
  4. OpenSTA reads our Liberty files (lib/*.lib) and reports every cell, then times the routed netlist;
  5. OpenROAD write_cdl -include_fillers with the kit CDL and ours; the kit's run_drc.py (--no_density)
     and run_lvs.py on 6_final.gds.
"""

from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import tempfile
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

import klayout.db as db

from abrail.errors import AbrailError, ToolError
from abrail.layout.writer import build_cell
from abrail.netlists.circuit import CELL_DIR, SUPPLIES
from abrail.technology import kit, spec
from abrail.verification.kitrun import run_drc, run_lvs, run_lvs_netgen
from abrail.views import lef

ROOT = Path(__file__).resolve().parents[3]
BLOCK_SRC = ROOT / "block"
BLOCK_V = BLOCK_SRC / "abrail_block.v"
LIB_DIR = ROOT / "lib"
TYP_LIB = LIB_DIR / "abrail_typ_1p20V_25C.lib"
BUILD = ROOT / "build" / "block"
TOP = "abrail_block"
LANES = 2    # independent chains per cell
STAGES = 4   # cells chained in each lane
ORFS_TIMEOUT_S = 1800


# ------------------------------------------------------------------------------------------------ Verilog

# The kit cell that drives a chain's first inout (spec B) signal pin: a tri-state buffer with its data and its
# active-low enable on the same register bit, so it pulls the pin low while the bit is 0 and releases it while
# the bit is 1. Why not the register alone: the flow's eliminate_dead_logic walks back from what it keeps to
# the one pin it takes as each net's driver, and it took the ADLBL's own inout AT/AF there, so it removed the
# registers and the rails floated (LVS still matched: both sides float). block/dont_touch.tcl keeps every
# instance whose output reaches an abrail inout pin; this driver's inputs are loads, so its register stays.
# Why a released pull-down rather than a push-pull buffer: an inout pin is one the cell drives too (the ADLBL
# precharges its own input rails and pulls the second one low once the first has fallen); a driver that only
# pulls low and otherwise lets go never fights it, as the cell's own fanin (another ADLBL's ZT/ZF, which only
# ever pull low) would drive it.
RAIL_DRIVER = "sg13g2_ebufn_2"
RAIL_DRIVER_PINS = {"data": "A", "enable_n": "TE_B", "out": "Z"}


def _signal_pins(name: str) -> dict[str, str]:
    """The cell's signal pins with their spec directions (I, O, B); supplies left out."""
    return {p: d for p, d in spec.pins(name).items() if p not in SUPPLIES}


def _io(name: str) -> tuple[list[str], list[str]]:
    """A static cell's pins to be driven (inputs and inouts, in spec order) and its outputs."""
    pins = _signal_pins(name)
    ins = [p for p, d in pins.items() if d in ("I", "B")]
    outs = [p for p, d in pins.items() if d == "O"]
    if not ins or not outs:
        raise AbrailError(f"{name}: the block needs at least one input and one output pin (spec pins I/O)")
    return ins, outs


def _head_net(name: str, tag: str, pin: str, bit: int, body: list[str]) -> str:
    """The net that drives `pin` of the chain's first instance `tag` from input register bit `bit`: the
    register itself for an input pin; for an inout pin, RAIL_DRIVER fed by that register (see there)."""
    q = f"q_in[{bit}]"
    if _signal_pins(name)[pin] == "I":
        return q
    net = f"n_{tag}_in{pin}"
    d = RAIL_DRIVER_PINS
    body.append(f"  wire {net};")
    body.append(f"  {RAIL_DRIVER} u_{tag}_drv{pin} (.{d['data']}({q}), .{d['enable_n']}({q}), .{d['out']}({net}));")
    return net


def expected_instances(cells: list[str] | None = None) -> dict[str, int]:
    return {n: LANES * STAGES for n in (cells or spec.block_cells())}


def block_verilog(cells: list[str] | None = None) -> str:
    """The block's Verilog: for every cell, LANES chains of STAGES instances between input registers and
    output registers. Stage k's inputs and inouts take stage k-1's outputs (cyclically when the counts differ),
    so every instance drives a used net and synthesis keeps it; the first stage's take input registers (an
    inout through RAIL_DRIVER). Deterministic text."""
    cells = cells or spec.block_cells()
    body: list[str] = []
    n_in = n_out = 0
    for name in cells:
        if spec.is_handshake(name):
            n_in, n_out = _handshake_lanes(name, body, n_in, n_out)
            continue
        ins, outs = _io(name)
        for lane in range(LANES):
            head = f"{name}_l{lane}_s0"
            prev = []
            for p in ins:
                prev.append(_head_net(name, head, p, n_in, body))
                n_in += 1
            for s in range(STAGES):
                tag = f"{name}_l{lane}_s{s}"
                nets = [f"n_{tag}_{p}" for p in outs]
                body.append(f"  wire {', '.join(nets)};")
                conns = [f".{p}({prev[i % len(prev)]})" for i, p in enumerate(ins)]
                conns += [f".{p}({net})" for p, net in zip(outs, nets)]
                body.append(f"  {name} u_{tag} ({', '.join(conns)});")
                prev = nets
            for net in prev:
                body.append(f"  always @(posedge clk) q_out[{n_out}] <= {net};")
                n_out += 1
    head = [
        "// The abrail test block: every abrail cell, placed and routed by ORFS and signed off by the kit.",
        "// Generated by abrail.verification.block.block_verilog() from the spec's cell list; do not edit.",
        f"// {LANES} lanes x {STAGES} chained instances per cell, between input and output registers;",
        f"// a first stage's inout pin is pulled low by a kit {RAIL_DRIVER} from its register (kept dont_touch).",
        f"module {TOP} (clk, din, dout);",
        "  input clk;",
        f"  input [{n_in - 1}:0] din;",
        f"  output [{n_out - 1}:0] dout;",
        f"  reg [{n_in - 1}:0] q_in;",
        f"  reg [{n_out - 1}:0] q_out;",
        "  always @(posedge clk) q_in <= din;",
        "  assign dout = q_out;",
    ]
    return "\n".join(head + body + ["endmodule"]) + "\n"


HANDSHAKE_PINS = ("AT", "AF", "ZT", "ZF", "LReq", "LAck", "RReq", "RAck")


def _handshake_lanes(name: str, body: list[str], n_in: int, n_out: int) -> tuple[int, int]:
    """LANES chains of STAGES handshake cells connected as the protocol connects them: stage k's data rails
    AT/AF are stage k-1's ZT/ZF, its LReq is stage k-1's RReq, and stage k-1's RAck is stage k's LAck. The
    first stage's AT, AF and LReq and the last stage's RAck come from input registers (an inout rail through
    RAIL_DRIVER, as a fanin stage would pull it); the last stage's ZT, ZF and RReq and the first stage's LAck
    go to output registers."""
    pins = _signal_pins(name)
    if set(pins) != set(HANDSHAKE_PINS):
        raise AbrailError(f"{name}: a handshake cell has exactly the signal pins {list(HANDSHAKE_PINS)}, "
                          f"the spec gives {list(pins)}")
    for lane in range(LANES):
        tags = [f"{name}_l{lane}_s{s}" for s in range(STAGES)]
        nets = {t: {p: f"n_{t}_{p}" for p in ("ZT", "ZF", "RReq", "LAck")} for t in tags}
        first_in = {p: _head_net(name, tags[0], p, n_in + i, body) for i, p in enumerate(("AT", "AF", "LReq"))}
        last_rack = _head_net(name, tags[-1], "RAck", n_in + 3, body)
        n_in += 4
        for t in tags:
            body.append(f"  wire {', '.join(nets[t].values())};")
        for k, t in enumerate(tags):
            prev = nets[tags[k - 1]] if k else None
            conns = {"AT": prev["ZT"] if prev else first_in["AT"], "AF": prev["ZF"] if prev else first_in["AF"],
                     "LReq": prev["RReq"] if prev else first_in["LReq"],
                     "RAck": nets[tags[k + 1]]["LAck"] if k + 1 < len(tags) else last_rack,
                     **nets[t]}
            body.append(f"  {name} u_{t} ({', '.join(f'.{p}({conns[p]})' for p in pins)});")
        last, first = nets[tags[-1]], nets[tags[0]]
        for net in (last["ZT"], last["ZF"], last["RReq"], first["LAck"]):
            body.append(f"  always @(posedge clk) q_out[{n_out}] <= {net};")
            n_out += 1
    return n_in, n_out


def committed_verilog_diff() -> list[str]:
    """Empty when block/abrail_block.v equals what block_verilog() writes today."""
    if not BLOCK_V.exists():
        return [f"{BLOCK_V} is missing"]
    return [] if BLOCK_V.read_text() == block_verilog() else [f"{BLOCK_V} is stale: rewrite it from block_verilog()"]


# ------------------------------------------------------------------------------------------------ inputs

def merge_gds(gds_by_cell: dict[str, Path], out: Path) -> Path:
    """One GDS holding every abrail cell (ORFS's ADDITIONAL_GDS)."""
    ly = db.Layout()
    ly.dbu = 0.001
    for name, path in gds_by_cell.items():
        src = db.Layout()
        src.read(str(path))
        c = src.cell(name)
        if c is None:
            raise ToolError(f"{path} has no cell {name}")
        ly.create_cell(name).copy_tree(c)
    opts = db.SaveLayoutOptions()
    opts.gds2_write_timestamps = False
    opts.gds2_libname = "abrail"
    ly.write(str(out), opts)
    return out


def concat_cdl(cells: list[str], out: Path) -> Path:
    """Our hand-written CDLs in one file (write_cdl's -masters and the LVS reference)."""
    out.write_text("".join((CELL_DIR / f"{n}.cdl").read_text().rstrip("\n") + "\n\n" for n in cells))
    return out


def our_libs() -> list[Path]:
    """lib/*.lib, the typical one first; a clear error when the typical one is missing."""
    if not TYP_LIB.exists():
        raise ToolError(f"{TYP_LIB} is missing: the block needs our typical Liberty (abrail.views.liberty)")
    return [TYP_LIB] + sorted(p for p in LIB_DIR.glob("*.lib") if p != TYP_LIB)


def _lib_name(path: Path) -> str:
    m = re.search(r"^\s*library\s*\(\s*\"?([\w.\-]+)\"?\s*\)", path.read_text(), re.M)
    if not m:
        raise ToolError(f"{path}: no `library (name)` statement")
    return m.group(1)


# ------------------------------------------------------------------------------------------------ drivers

# Which pins count as drivers of a net: an output pin of a cell instance (our cells: spec direction O; kit
# cells: the kit Liberty's `direction : output`) and a top-level input port. An inout pin does not: it is a pin
# the cell both reads and conditions (the ADLBL precharges its input rails and pulls the second low once the
# first has fallen), but it does not bring the data; a net whose only other pins are inouts (or a bus keeper's
# inout) carries nothing the cell can evaluate. An "inout drives it" rule would also pass exactly the case
# the flow made: eliminate_dead_logic took the ADLBL's inout AT/AF as their nets' drivers and removed the
# registers. A constant written in the netlist is no driver either: nothing in the layout connects the pin.

KIT_TYP_LIB = Path("platforms") / "ihp-sg13g2" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
_LIB_DIR = {"input": "I", "output": "O", "inout": "B", "internal": "internal"}
_VTOKEN = re.compile(r"(\\\S+)|([A-Za-z_][\w$]*)|(\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)|(\d+)|([()\[\]:,;.={}#])|(\S)")


def kit_lib() -> Path:
    """The kit Liberty the flow maps with (the platform's typical one)."""
    path = kit.flow_home() / KIT_TYP_LIB
    if not path.exists():
        raise ToolError(f"the kit Liberty {path} is missing: the driver check reads the kit cells' pin "
                        "directions there")
    return path


_kit_dirs_cache: dict[tuple[Path, int, int], dict[str, dict[str, str]]] = {}


def kit_pin_directions(path: Path) -> dict[str, dict[str, str]]:
    """cell -> pin -> direction (I, O, B, internal; supply for a pg_pin) as a Liberty file states them; every
    pin must state one."""
    from abrail.views.liberty import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise ToolError(f"{path}: no such Liberty file (the kit cells' pin directions)")
    st = path.stat()
    key = (path.resolve(), st.st_size, st.st_mtime_ns)
    if key in _kit_dirs_cache:
        return _kit_dirs_cache[key]
    try:
        lib = parse_liberty(path.read_text())
    except AbrailError as e:
        raise ToolError(f"{path}: {e}") from e
    out: dict[str, dict[str, str]] = {}
    for cell in lib.find("cell"):
        pins = {}
        for pin in cell.find("pin") + cell.find("bus"):
            d = pin.attrs.get("direction", "").strip()
            if d not in _LIB_DIR:
                raise ToolError(f"{path}: cell {cell.args[0]} pin {pin.args[0]} has no direction (read {d!r})")
            pins[pin.args[0]] = _LIB_DIR[d]
        for pg in cell.find("pg_pin"):   # supplies: never a signal's driver
            pins[pg.args[0]] = "supply"
        out[cell.args[0]] = pins
    if not out:
        raise ToolError(f"{path}: no cell in the Liberty file")
    _kit_dirs_cache[key] = out
    return out


@dataclass
class Netlist:
    """A flat structural Verilog module: its ports, its instances (pin -> net, None for an empty or constant
    connection) and the nets that `assign` joins."""
    top: str
    ports: dict[str, str] = field(default_factory=dict)                 # bit -> I, O, B
    instances: list[tuple[str, str, dict[str, str | None]]] = field(default_factory=list)
    constants: dict[tuple[str, str], str] = field(default_factory=dict)  # (inst, pin) -> the constant written
    joins: list[tuple[str, str]] = field(default_factory=list)
    constant_nets: set[str] = field(default_factory=set)


def read_netlist(path: Path, top: str = TOP) -> Netlist:
    """Module `top` of a gate-level Verilog file such as ORFS's 6_final.v. Anything this reader does not
    understand (a statement, a positional connection, a part-select, a concatenation) is an error: the driver
    check never judges a netlist it has only half read."""
    path = Path(path)
    if not path.is_file():
        raise ToolError(f"{path}: no such netlist")
    text = re.sub(r"//[^\n]*", " ", re.sub(r"/\*.*?\*/", " ", path.read_text(), flags=re.S))
    toks: list[tuple[str, str]] = []
    for m in _VTOKEN.finditer(text):
        kind = ("esc", "id", "const", "num", "punct", "bad")[m.lastindex - 1]
        if kind == "bad":
            line = text.count("\n", 0, m.start()) + 1
            raise ToolError(f"{path}:{line}: cannot read {m.group(0)!r} in a gate-level netlist")
        toks.append((kind, m.group(0)))
    pos = 0

    def bad(what: str):
        near = " ".join(t for _, t in toks[max(0, pos - 3):pos + 4])
        raise ToolError(f"{path}: {what} near '{near}' (module {top})")

    def peek(k: int = 0) -> str | None:
        return toks[pos + k][1] if pos + k < len(toks) else None

    def take(want: str | None = None) -> str:
        nonlocal pos
        if pos >= len(toks):
            bad(f"the text ends where {want or 'more'} was expected")
        t = toks[pos][1]
        if want is not None and t != want:
            bad(f"expected {want!r}, read {t!r}")
        pos += 1
        return t

    def ident() -> str:
        if pos >= len(toks) or toks[pos][0] not in ("esc", "id"):
            bad("expected a name")
        t = take()
        return t[1:] if t.startswith("\\") else t

    def rng() -> tuple[int, int] | None:
        if peek() != "[":
            return None
        take("[")
        hi = take()
        take(":")
        lo = take()
        take("]")
        if not (hi.isdigit() and lo.isdigit()):
            bad("a range that is not two numbers")
        return int(hi), int(lo)

    def bits(name: str, r: tuple[int, int] | None) -> list[str]:
        if r is None:
            return [name]
        step = 1 if r[1] >= r[0] else -1
        return [f"{name}[{i}]" for i in range(r[0], r[1] + step, step)]

    buses: set[str] = set()

    def expr() -> tuple[str, str] | None:
        """('net', name) or ('const', text) or None (nothing connected)."""
        if peek() == ")":
            return None
        if pos < len(toks) and toks[pos][0] == "const":
            return ("const", take())
        if peek() == "{":
            bad("a concatenation")
        name = ident()
        if peek() == "[":
            take("[")
            i = take()
            if peek() == ":" or not i.isdigit():
                bad("a part-select")
            take("]")
            return ("net", f"{name}[{i}]")
        if name in buses:
            bad(f"the whole bus {name} on one pin")
        return ("net", name)

    # find `module top`, skipping other modules
    while True:
        if pos >= len(toks):
            raise ToolError(f"{path}: no module {top}")
        if peek() == "module":
            take()
            name = ident()
            if name == top:
                break
            while pos < len(toks) and peek() != "endmodule":
                pos += 1
            if pos >= len(toks):
                bad("a module without endmodule")
            take()
        else:
            bad("text outside a module")
    nl = Netlist(top)
    if peek() == "(":
        take("(")
        while peek() != ")":
            d = None
            if peek() in ("input", "output", "inout"):
                d = {"input": "I", "output": "O", "inout": "B"}[take()]
                if peek() in ("wire", "reg"):
                    take()
            r = rng()
            name = ident()
            if d is not None:
                if r is not None:
                    buses.add(name)
                for b in bits(name, r):
                    nl.ports[b] = d
            if peek() == ",":
                take(",")
            elif peek() != ")":
                bad("a port list that is not names separated by commas")
        take(")")
    take(";")

    def declared() -> list[str]:
        """One declaration's names, after its keyword (`[msb:lsb] a, b, ... ;`), every bit of each; a bus's
        name is remembered."""
        r = rng()
        out = []
        while True:
            name = ident()
            if r is not None:
                buses.add(name)
            out += bits(name, r)
            if peek() != ",":
                break
            take(",")
        take(";")
        return out

    while True:
        if pos >= len(toks):
            bad("the module has no endmodule")
        word = peek()
        if word == "endmodule":
            break
        if word in ("input", "output", "inout"):
            d = {"input": "I", "output": "O", "inout": "B"}[take()]
            if peek() in ("wire", "reg"):
                take()
            for b in declared():
                nl.ports[b] = d
        elif word in ("wire", "tri"):
            take()
            declared()
        elif word == "assign":
            take()
            while True:
                lhs = expr()
                take("=")
                rhs = expr()
                if lhs is None or lhs[0] != "net" or rhs is None:
                    bad("an assign that is not net = net or net = constant")
                if rhs[0] == "const":
                    nl.constant_nets.add(lhs[1])
                else:
                    nl.joins.append((lhs[1], rhs[1]))
                if peek() != ",":
                    break
                take(",")
            take(";")
        elif pos < len(toks) and toks[pos][0] in ("esc", "id"):
            master = ident()
            if peek() == "#":
                bad("a parameter override in a gate-level netlist")
            inst = ident()
            take("(")
            conns: dict[str, str | None] = {}
            while peek() != ")":
                if peek() != ".":
                    bad(f"a positional connection on {inst}")
                take(".")
                pin = ident()
                take("(")
                e = expr()
                take(")")
                if pin in conns:
                    bad(f"pin {pin} of {inst} connected twice")
                conns[pin] = e[1] if e and e[0] == "net" else None
                if e and e[0] == "const":
                    nl.constants[(inst, pin)] = e[1]
                if peek() == ",":
                    take(",")
                elif peek() != ")":
                    bad(f"a connection list of {inst} that is not .pin(net) separated by commas")
            take(")")
            take(";")
            nl.instances.append((master, inst, conns))
        else:
            bad(f"a statement this reader does not know ({word!r})")
    return nl


@dataclass
class DriverCheck:
    checked: int                 # input and inout signal pins of our cells' instances looked at
    undriven: list[str]          # one line per pin whose net has no driver: instance, cell, pin, net


def undriven_pins(netlist: Path, top: str = TOP, liberty: Path | None = None) -> DriverCheck:
    """Every input and inout signal pin (spec I and B, supplies excluded) of every instance of our cells in
    `netlist` whose net has no driver: no output pin of any instance (our cells by the spec, kit cells by the
    kit Liberty) and no top-level input port; an unconnected pin or one written as a constant counts too. An
    instance of a master that neither states, a pin its master does not have, or a netlist without any of
    our cells is an error."""
    nl = read_netlist(netlist, top)
    ours = {n: spec.pins(n) for n in spec.cell_names()}
    kit_dirs = kit_pin_directions(liberty or kit_lib())
    parent: dict[str, str] = {}

    def find(n: str) -> str:
        while parent.get(n, n) != n:
            parent[n] = parent.get(parent[n], parent[n])
            n = parent[n]
        return n

    for a, b in nl.joins:
        ra, rb = find(a), find(b)
        if ra != rb:
            parent[ra] = rb
    driven = {find(b) for b, d in nl.ports.items() if d == "I"}
    constant = {find(n) for n in nl.constant_nets}
    for master, inst, conns in nl.instances:
        dirs = ours.get(master) or kit_dirs.get(master)
        if dirs is None:
            raise ToolError(f"{netlist}: instance {inst} of {master}, a cell that neither the spec nor the kit "
                            "Liberty states: its drivers cannot be told")
        for pin, net in conns.items():
            if pin not in dirs:
                raise ToolError(f"{netlist}: instance {inst} connects pin {pin}, which {master} does not have")
            if dirs[pin] == "O" and net is not None:
                driven.add(find(net))
    checked = 0
    undriven: list[str] = []
    for master, inst, conns in nl.instances:
        if master not in ours:
            continue
        for pin, d in ours[master].items():
            if pin in SUPPLIES or d not in ("I", "B"):
                continue
            checked += 1
            kind = "input" if d == "I" else "inout"
            net = conns.get(pin)
            if (inst, pin) in nl.constants:
                undriven.append(f"{inst} ({master}) {kind} {pin}: tied to the constant {nl.constants[(inst, pin)]}, "
                                "which nothing in the layout drives")
            elif net is None:
                undriven.append(f"{inst} ({master}) {kind} {pin}: not connected")
            elif find(net) not in driven and find(net) in constant:
                undriven.append(f"{inst} ({master}) {kind} {pin}: net {net} is assigned a constant, which nothing "
                                "in the layout drives")
            elif find(net) not in driven:
                undriven.append(f"{inst} ({master}) {kind} {pin}: net {net} has no driver "
                                "(no cell output, no top-level input)")
    if not checked:
        raise ToolError(f"{netlist}: no input or inout pin of an abrail cell in module {top}: nothing to check")
    return DriverCheck(checked, undriven)


# ------------------------------------------------------------------------------------------------ running

@dataclass
class BlockResult:
    seconds: dict[str, float] = field(default_factory=dict)
    expected: dict[str, int] = field(default_factory=dict)
    in_netlist: dict[str, int] = field(default_factory=dict)
    in_gds: dict[str, int] = field(default_factory=dict)
    pins_checked: int | None = None       # input and inout signal pins of our cells in the final netlist
    undriven_pins: list[str] | None = None  # those whose net has no driver (None: not checked)
    sta_cells: dict[str, list[str]] = field(default_factory=dict)   # lib file -> cells report_lib_cell showed
    sta_wns_ns: float | None = None
    drc_errors: int | None = None
    drc_by_rule: dict[str, int] = field(default_factory=dict)
    lvs_match: bool | None = None
    lvs_detail: str = ""
    lvs_engine: str = ""
    gds: str = ""
    cdl: str = ""


def _run(cmd: list[str], log: Path, env: dict, cwd: Path | None = None, timeout: float | None = None) -> str:
    try:
        proc = subprocess.run(cmd, capture_output=True, text=True, env=env, cwd=cwd, timeout=timeout)
    except FileNotFoundError as e:
        raise ToolError(f"{cmd[0]} is not on PATH: {e}") from e
    except subprocess.TimeoutExpired as e:
        raise ToolError(f"{' '.join(cmd[:3])} ran over {timeout} s; see {log}") from e
    text = proc.stdout + proc.stderr
    log.write_text(text)
    if proc.returncode != 0:
        tail = "\n".join(text.splitlines()[-25:])
        raise ToolError(f"{' '.join(cmd[:3])} failed (exit {proc.returncode}); see {log}\n{tail}")
    return text


def run_orfs(work: Path, lef_path: Path, typ_lib: Path, gds: Path, cells: list[str]) -> Path:
    """ORFS from Verilog to 6_final.gds; everything it writes lands in `work` (FLOW_HOME is only read)."""
    env = kit.tool_env()
    for var in ("DESIGN_CONFIG", "WORK_HOME", "PLATFORM", "DESIGN_NAME", "RESULTS_DIR", "LOG_DIR"):
        env.pop(var, None)
    tmp = Path(tempfile.mkdtemp(prefix="abr", dir="/tmp"))  # short: Yosys's abc hangs on a long TMPDIR
    env.update({
        "TMPDIR": str(tmp), "TERM": env.get("TERM") or "dumb",
        "ABRAIL_BLOCK_SRC": str(BLOCK_SRC), "ABRAIL_BLOCK_BUILD": str(work),
        "ABRAIL_LEF": str(lef_path), "ABRAIL_TYP_LIB": str(typ_lib), "ABRAIL_GDS": str(gds),
        "ABRAIL_CELLS": " ".join(cells),
    })
    cmd = ["make", "-f", str(kit.flow_home() / "Makefile"), f"DESIGN_CONFIG={BLOCK_SRC / 'config.mk'}",
           f"WORK_HOME={work / 'orfs'}", f"NUM_CORES={len(os.sched_getaffinity(0))}"]
    try:
        _run(cmd, work / "orfs.log", env, cwd=kit.flow_home(), timeout=ORFS_TIMEOUT_S)
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    results = work / "orfs" / "results" / "ihp-sg13g2" / TOP / "base"
    if not (results / "6_final.gds").exists():
        raise ToolError(f"ORFS finished without {results}/6_final.gds; see {work}/orfs.log")
    return results


def count_in_netlist(verilog: Path, cells: list[str]) -> dict[str, int]:
    text = verilog.read_text()
    return {n: len(re.findall(rf"^\s*{re.escape(n)}\s+\S+\s*\(", text, re.M)) for n in cells}


def count_in_gds(gds: Path, top: str, cells: list[str]) -> dict[str, int]:
    ly = db.Layout()
    ly.read(str(gds))
    t = ly.cell(top)
    if t is None:
        raise ToolError(f"{gds} has no top cell {top}")
    counts = dict.fromkeys(cells, 0)
    for inst in t.each_inst():
        name = inst.cell.name
        if name in counts:
            counts[name] += inst.size()
    return counts


def run_sta(work: Path, libs: list[Path], results: Path, cells: list[str]) -> tuple[dict[str, list[str]], float]:
    """OpenSTA: report_lib_cell for every cell of every lib/*.lib, then the routed netlist timed with the
    kit's and our typical libraries (worst setup slack, ns)."""
    kit_typ = kit.flow_home() / "platforms" / "ihp-sg13g2" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    lines = [f"read_liberty {kit_typ}"]
    for lib in libs:
        lines.append(f"read_liberty {lib}")
    for lib in libs:
        for c in cells:
            lines += [f'puts "ABRAIL_LIB {lib.name} {c}"', f"report_lib_cell {_lib_name(lib)}/{c}"]
    lines += [f"read_verilog {results / '6_final.v'}", f"link_design {TOP}",
              f"read_sdc {results / '6_final.sdc'}", "report_checks -path_delay max",
              'puts "ABRAIL_WNS [sta::format_time [sta::worst_slack_cmd max] 4]"']
    script = work / "sta.tcl"
    script.write_text("\n".join(lines) + "\n")
    out = _run(["sta", "-no_init", "-no_splash", "-exit", str(script)], work / "sta.log", kit.tool_env())
    shown: dict[str, list[str]] = {lib.name: [] for lib in libs}
    for part in out.split("ABRAIL_LIB ")[1:]:
        libname, cell = part.split()[:2]
        if re.search(rf"^Cell {re.escape(cell)}\s*$", part, re.M) and re.search(r"^Library ", part, re.M):
            shown[libname].append(cell)
    m = re.search(r"ABRAIL_WNS\s+(-?[0-9.]+)", out)
    if not m:
        raise ToolError(f"OpenSTA printed no worst slack; see {work}/sta.log")
    return shown, float(m.group(1))


def write_cdl(work: Path, results: Path, our_cdl: Path) -> Path:
    """OpenROAD write_cdl with fillers included (the kit's LVS needs them; trap 6)."""
    out = work / f"{TOP}.cdl"
    script = work / "write_cdl.tcl"
    script.write_text(f"read_db {results / '6_final.odb'}\n"
                      f"write_cdl -include_fillers -masters \"{kit.stdcell_cdl()} {our_cdl}\" {out}\n")
    _run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], work / "write_cdl.log", kit.tool_env())
    if not out.exists():
        raise ToolError(f"write_cdl wrote no {out}; see {work}/write_cdl.log")
    return out


def lvs_netlist(work: Path, top_cdl: Path, our_cdl: Path) -> Path:
    """The LVS reference: write_cdl's top circuit (it names the masters but does not define them), then the
    kit's cell CDL and ours (a run-time copy in build/, as ORFS's own 6_final_concat.cdl)."""
    out = work / f"{TOP}_lvs.cdl"
    out.write_text(top_cdl.read_text().rstrip("\n") + "\n\n" + kit.stdcell_cdl().read_text().rstrip("\n")
                   + "\n\n" + our_cdl.read_text())
    return out


def run_block(build: Path = BUILD, typ_lib: Path | None = None, sign_off: bool = True,
              cells: list[str] | None = None) -> BlockResult:
    """The whole block stage; every step timed. `typ_lib` defaults to lib/abrail_typ_1p20V_25C.lib (the
    committed one); the OpenSTA step reads all of lib/*.lib. `cells` (default: every spec cell) picks the
    cells the block instantiates, for diagnosis; the LEF and the merged GDS always hold every cell."""
    all_cells = spec.cell_names()
    cells = cells or spec.block_cells()
    res = BlockResult(expected=expected_instances(cells))
    t_all = time.perf_counter()

    def lap(key: str, t0: float):
        res.seconds[key] = round(time.perf_counter() - t0, 1)

    if build.exists():
        shutil.rmtree(build)
    build.mkdir(parents=True)

    t0 = time.perf_counter()
    libs = our_libs() if typ_lib is None else [typ_lib]
    typ = libs[0]
    gds_by_cell = {}
    for n in all_cells:
        build_cell(n, build / "cells")
        gds_by_cell[n] = build / "cells" / f"{n}.gds"
    built_lef = lef.write_lef(gds_by_cell, build / "abrail.lef")
    diff = lef.compare_with_committed(built_lef)
    if diff:
        raise ToolError(f"the committed {lef.LEF_PATH} differs from the LEF of today's GDS; regenerate it:\n"
                        + "\n".join(diff[:20]))
    problems = lef.check_lef_against_gds(lef.LEF_PATH, gds_by_cell)
    if problems:
        raise ToolError("the LEF disagrees with the GDS:\n" + "\n".join(problems))
    unreachable = lef.check_pin_access({n: gds_by_cell[n] for n in cells})
    if unreachable:
        raise ToolError("a pin of a block cell cannot be reached from Metal2, so ORFS's detailed router would "
                        "stop in pin access (DRT-0073):\n" + "\n".join(unreachable))
    gds = merge_gds(gds_by_cell, build / "abrail_cells.gds")
    our_cdl = concat_cdl(all_cells, build / "abrail_cells.cdl")
    (build / f"{TOP}.v").write_text(block_verilog(cells))
    lap("views", t0)

    t0 = time.perf_counter()
    results = run_orfs(build, lef.LEF_PATH, typ, gds, all_cells)
    lap("orfs", t0)
    final_gds = results / "6_final.gds"
    res.gds = str(final_gds)
    res.in_netlist = count_in_netlist(results / "6_final.v", cells)
    res.in_gds = count_in_gds(final_gds, TOP, cells)
    drive = undriven_pins(results / "6_final.v")
    res.pins_checked, res.undriven_pins = drive.checked, drive.undriven

    t0 = time.perf_counter()
    res.sta_cells, res.sta_wns_ns = run_sta(build, libs, results, all_cells)
    lap("sta", t0)

    if sign_off:
        t0 = time.perf_counter()
        cdl = lvs_netlist(build, write_cdl(build, results, our_cdl), our_cdl)
        res.cdl = str(cdl)
        lap("write_cdl", t0)
        t0 = time.perf_counter()
        drc = run_drc(final_gds, TOP, build / "drc")
        res.drc_errors, res.drc_by_rule = drc.errors, drc.by_rule
        lap("drc", t0)
        t0 = time.perf_counter()
        # the kit's KLayout deck, unless a cell of the block is signed off with netgen (its spec says why)
        netgen = [c for c in cells if spec.lvs_engine(c) == "netgen"]
        res.lvs_engine = "netgen" if netgen else "klayout"
        lvs = (run_lvs_netgen if netgen else run_lvs)(final_gds, cdl, TOP, build / "lvs")
        res.lvs_match, res.lvs_detail = lvs.match, lvs.detail
        lap("lvs", t0)
    lap("total", t_all)
    (build / "summary.json").write_text(json.dumps(asdict(res), indent=1, sort_keys=True) + "\n")
    return res


def main(argv: list[str] | None = None) -> int:
    """`python -m abrail.verification.block [--typ-lib F] [--cells a b]`: run the block stage, print the
    summary; exit 1 unless every cell survives, every input and inout pin of our cells has a driver, and DRC
    and LVS are clean."""
    import argparse

    ap = argparse.ArgumentParser(prog="abrail.verification.block")
    ap.add_argument("--typ-lib", type=Path, default=None)
    ap.add_argument("--cells", nargs="*", default=None)
    ap.add_argument("--build", type=Path, default=BUILD)
    args = ap.parse_args(argv)
    res = run_block(args.build.resolve(), args.typ_lib.resolve() if args.typ_lib else None, cells=args.cells)
    print(json.dumps(asdict(res), indent=1, sort_keys=True))
    ok = (res.in_netlist == res.expected == res.in_gds and res.undriven_pins == [] and res.drc_errors == 0
          and res.lvs_match)
    return 0 if ok else 1


if __name__ == "__main__":
    raise SystemExit(main())
