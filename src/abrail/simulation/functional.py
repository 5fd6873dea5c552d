"""Functional check of an extracted cell against its hand-written Verilog model.

The same vector sequence drives two simulators: ngspice on the extracted (parasitic) netlist, with PWL
inputs of realistic edges and a small load on every output, and Icarus Verilog on the behavioural model in
views/verilog/<cell>.v. Each output is sampled near the end of every vector period; an analogue level above
0.8*VDD is a 1, below 0.2*VDD a 0, anything between an X, which is always a failure. The two sampled
sequences are then compared vector by vector.

The vectors follow from the model's port list alone: the sequence is a de Bruijn sequence of order 2 over
all 2^n input combinations, so every combination is applied and every ordered pair of combinations (each
transition, and each combination held for a second period) occurs once. For one input that is 0,0,1,1,0.
"""

from __future__ import annotations

import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from abrail.errors import NetlistError, ToolError
from abrail.netlists.circuit import Circuit, load_cell
from abrail.simulation import ngspice

MODEL_DIR = Path(__file__).resolve().parents[1] / "views" / "verilog"

PERIOD_PS = 1000.0    # one vector period
EDGE_PS = 50.0        # input rise/fall time (0-100 %)
SAMPLE_AT = 0.9       # sample point as a fraction of the period
LOAD_fF = 2.0         # load on every output
HIGH_FRACTION = 0.8   # logic 1 above this fraction of VDD
LOW_FRACTION = 0.2    # logic 0 below this fraction of VDD


@dataclass(frozen=True)
class VerilogModule:
    name: str
    ports: list[str]              # in the header's order
    directions: dict[str, str]    # port -> 'I' or 'O'
    path: Path

    @property
    def inputs(self) -> list[str]:
        return [p for p in self.ports if self.directions[p] == "I"]

    @property
    def outputs(self) -> list[str]:
        return [p for p in self.ports if self.directions[p] == "O"]


@dataclass(frozen=True)
class Mismatch:
    index: int                 # vector number, from 0
    inputs: dict[str, int]
    output: str
    expected: str              # from the Verilog model: '0', '1' (or 'x'/'z', itself a failure)
    measured: str              # from ngspice: '0', '1' or 'X'
    measured_v: float

    def __str__(self) -> str:
        ins = " ".join(f"{k}={v}" for k, v in self.inputs.items())
        return (f"vector {self.index} ({ins}): {self.output} expected {self.expected}, "
                f"measured {self.measured} ({self.measured_v:.3f} V)")


@dataclass
class FunctionalResult:
    cell: str
    corner: str
    vdd_v: float
    inputs: list[str]
    outputs: list[str]
    vectors: list[dict[str, int]]
    expected: list[dict[str, str]]
    measured: list[dict[str, str]]
    measured_v: list[dict[str, float]]
    mismatches: list[Mismatch] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return not self.mismatches

    def summary(self) -> str:
        head = (f"{self.cell} @ {self.corner}: {len(self.vectors)} vectors x {len(self.outputs)} outputs, "
                f"{len(self.mismatches)} mismatches")
        return "\n".join([head] + [f"  {m}" for m in self.mismatches])


# --- the Verilog model -------------------------------------------------------------------------------

_DIR_WORD = {"input": "I", "output": "O", "inout": "B"}


def _strip_comments(text: str) -> str:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def read_model(cell: str, path: Path | None = None) -> VerilogModule:
    """Read the port list and directions of module `cell` from a Verilog file (ANSI or classic header).
    Only scalar input/output ports are accepted: a cell has no buses."""
    path = path or MODEL_DIR / f"{cell}.v"
    if not path.exists():
        raise NetlistError(f"no Verilog model {path} for cell {cell}: write views/verilog/{cell}.v")
    text = _strip_comments(path.read_text())
    m = re.search(rf"\bmodule\s+{re.escape(cell)}\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, flags=re.S)
    if not m:
        raise NetlistError(f"{path}: no `module {cell} (...); ... endmodule`")
    header, body = m.group(1), m.group(2)
    ports: list[str] = []
    directions: dict[str, str] = {}

    def declare(decl: str, where: str) -> list[str]:
        if "[" in decl:
            raise NetlistError(f"{path}: bus port in {where} {decl.strip()!r}; cell models have scalar ports")
        words = decl.split()
        direction = None
        if words and words[0] in _DIR_WORD:
            direction = _DIR_WORD[words[0]]
            words = [w for w in words[1:] if w not in ("wire", "reg", "logic")]
        if len(words) != 1 or not re.fullmatch(r"[A-Za-z_]\w*", words[0]):
            raise NetlistError(f"{path}: cannot read the port declaration {decl.strip()!r} in {where}")
        if direction is not None:
            if direction == "B":
                raise NetlistError(f"{path}: port {words[0]} is inout; cell models have inputs and outputs only")
            directions[words[0]] = direction
        return words[0]

    current = None
    for item in header.split(","):
        words = item.split()
        if not words:
            raise NetlistError(f"{path}: empty entry in the port list of {cell}")
        if words[0] not in _DIR_WORD and current is not None and len(words) == 1:
            item = f"{current} {item}"   # ANSI continuation: `input A, B`
        elif words[0] in _DIR_WORD:
            current = words[0]
        ports.append(declare(item, "the header"))
    for decl in re.finditer(r"\b(input|output|inout)\b([^;]*);", body):
        for name in decl.group(2).split(","):
            p = declare(f"{decl.group(1)} {name}", "the body")
            if p not in ports:
                raise NetlistError(f"{path}: {p} is declared {decl.group(1)} but is not in the port list")
    if len(set(ports)) != len(ports):
        raise NetlistError(f"{path}: a port appears twice in the port list {ports}")
    undeclared = [p for p in ports if p not in directions]
    if undeclared:
        raise NetlistError(f"{path}: ports {undeclared} have no input/output declaration")
    return VerilogModule(cell, ports, directions, path)


def check_ports(model: VerilogModule, circuit: Circuit) -> None:
    """The model must have exactly the schematic's signal pins, each in the schematic's direction."""
    pins = circuit.signal_pins()
    missing = [p for p in pins if p not in model.ports]
    extra = [p for p in model.ports if p not in pins]
    if missing or extra:
        raise NetlistError(f"{model.path}: ports {model.ports} differ from the schematic pins {pins} of "
                           f"{circuit.name} (missing {missing}, extra {extra}; supplies are left out)")
    wrong = [f"{p}: model {model.directions[p]}, schematic {circuit.directions.get(p)}"
             for p in pins if circuit.directions.get(p) != model.directions[p]]
    if wrong:
        raise NetlistError(f"{model.path}: port directions differ from the schematic's *.PININFO: {wrong}")
    if not model.outputs:
        raise NetlistError(f"{model.path}: {model.name} has no output to check")


# --- vectors -----------------------------------------------------------------------------------------

def de_bruijn_pairs(k: int) -> list[int]:
    """A de Bruijn sequence of order 2 over 0..k-1, opened into a line that starts at 0: every ordered
    pair (a, b), a == b included, occurs exactly once among consecutive entries. Length k*k + 1."""
    a = [0] * 3
    seq: list[int] = []

    def db(t: int, p: int) -> None:  # the classic FKM (Lyndon word) construction
        if t > 2:
            if 2 % p == 0:
                seq.extend(a[1:p + 1])
        else:
            a[t] = a[t - p]
            db(t + 1, p)
            for j in range(a[t - p] + 1, k):
                a[t] = j
                db(t + 1, t)

    db(1, 1)
    return seq + seq[:1]


def vectors_for(inputs: list[str]) -> list[dict[str, int]]:
    """Input vectors (first input = most significant bit) covering every combination and transition."""
    n = len(inputs)
    if n == 0:
        raise NetlistError("a cell without inputs has no vectors to apply")
    return [{name: (code >> (n - 1 - i)) & 1 for i, name in enumerate(inputs)}
            for code in de_bruijn_pairs(2 ** n)]


def _sample_times_ps(count: int) -> list[float]:
    return [(k + SAMPLE_AT) * PERIOD_PS for k in range(count)]


# --- the schematic's own logic: switch-level evaluation ----------------------------------------------
#
# Why a switch-level evaluation of the hand-written schematic (and not the Verilog model, nor a DC sweep in
# ngspice): the timing arcs and their sense must come from the circuit that is characterized, not from a
# second hand-written description of it; the Verilog model is checked against the extracted netlist
# separately (functional_check) and against this evaluation in the tests, so the two agree or a test fails.
# A switch-level evaluation is exact for static CMOS (every node has a full-swing path to one rail and
# none to the other), needs no simulator, and refuses everything else with a clear error: a ratioed fight
# between VDD and VSS, a floating or precharged output, a non-unate arc. Those cells (e.g. the ADLBL with
# its handshake) need their own bench, not this characterizer.

@dataclass(frozen=True)
class Arc:
    """A combinational timing arc of a static cell: `output` depends on `input`. `side` holds the other
    inputs at values that make the arc sensitive (the lowest such input code, first input most significant),
    as (pin, 0|1) pairs in pin order."""
    input: str
    output: str
    positive_unate: bool
    side: tuple[tuple[str, int], ...]


def io_pins(circuit: Circuit) -> tuple[list[str], list[str]]:
    """(inputs, outputs) in schematic order; every signal pin must be declared I or O in *.PININFO."""
    ins, outs, other = [], [], []
    for p in circuit.signal_pins():
        d = circuit.directions.get(p)
        (ins if d == "I" else outs if d == "O" else other).append(p)
    if other:
        raise NetlistError(f"{circuit.name}: signal pins {other} are not PININFO I or O; the combinational "
                           f"characterizer handles input and output pins only")
    if not ins or not outs:
        raise NetlistError(f"{circuit.name}: needs at least one input and one output pin (PININFO I/O)")
    return ins, outs


def switch_level(circuit: Circuit, values: dict[str, int]) -> dict[str, int]:
    """Every net's logic value with the inputs at `values` (a static CMOS evaluation to a fixed point).

    An NMOS conducts with its gate at 1, a PMOS at 0. A net takes the value of the driven nets (VDD, VSS,
    inputs) it reaches through devices that surely conduct, once no device that might conduct (gate not yet
    known) could join it to the opposite value. Nets still unknown at the fixed point are left out."""
    known = {"VDD": 1, "VSS": 0} | dict(values)
    driven = set(known)

    def conducts(d) -> bool | None:
        g = known.get(d.gate)
        return None if g is None else (g == 1) == (d.kind == "n")

    def reach(net: str, maybe: bool, state: dict) -> set[int]:
        """Values of the driven nets reachable from `net` through conducting (or maybe conducting) devices;
        a driven net ends a path (it is a source, not a wire)."""
        seen, todo, found = {net}, [net], set()
        while todo:
            n = todo.pop()
            for d in circuit.devices:
                c = state[d.name]
                if not (c or (maybe and c is None)):
                    continue
                for a, b in ((d.drain, d.source), (d.source, d.drain)):
                    if a == n and b not in seen:
                        seen.add(b)
                        if b in driven:
                            found.add(known[b])
                        else:
                            todo.append(b)
        return found

    while True:
        state = {d.name: conducts(d) for d in circuit.devices}
        changed = False
        for net in sorted(circuit.nets - driven - set(known)):
            sure = reach(net, False, state)
            if len(sure) > 1:
                raise NetlistError(f"{circuit.name}: with inputs {values} net {net} is pulled to both VDD and "
                                   f"VSS (ratioed or shorted); the characterizer handles static CMOS only")
            if sure and reach(net, True, state) == sure:
                known[net] = sure.pop()
                changed = True
        if not changed:
            return known


def truth_table(circuit: Circuit) -> dict[int, dict[str, int]]:
    """Input code (first input = most significant bit) -> {output: value}, from switch_level."""
    ins, outs = io_pins(circuit)
    n = len(ins)
    table = {}
    for code in range(2 ** n):
        vals = {p: (code >> (n - 1 - i)) & 1 for i, p in enumerate(ins)}
        net = switch_level(circuit, vals)
        undriven = [o for o in outs if o not in net]
        if undriven:
            raise NetlistError(f"{circuit.name}: with inputs {vals} outputs {undriven} are driven to no full "
                               f"level (floating or precharged); not a static combinational cell")
        table[code] = {o: net[o] for o in outs}
    return table


def arcs(circuit: Circuit, table: dict[int, dict[str, int]] | None = None) -> list[Arc]:
    """Every timing arc of a static combinational cell, outputs in pin order, then inputs in pin order.
    An arc input -> output exists when flipping the input flips the output for some value of the other
    inputs. A non-unate arc (the output follows the input for some side values and opposes it for
    others) is an error: characterizing it needs both senses, which this characterizer does not do."""
    ins, outs = io_pins(circuit)
    table = table or truth_table(circuit)
    n = len(ins)
    out = []
    for o in outs:
        for i, p in enumerate(ins):
            bit = 1 << (n - 1 - i)
            sensitive = [c for c in sorted(table) if not c & bit and table[c][o] != table[c | bit][o]]
            if not sensitive:
                continue
            senses = {table[c | bit][o] == 1 for c in sensitive}  # True: output rises with the input
            if len(senses) > 1:
                raise NetlistError(f"{circuit.name}: arc {p} -> {o} is non-unate; the characterizer handles "
                                   f"positive or negative unate arcs only")
            c0 = sensitive[0]
            side = tuple((q, (c0 >> (n - 1 - j)) & 1) for j, q in enumerate(ins) if q != p)
            out.append(Arc(p, o, senses.pop(), side))
    for o in outs:
        if not any(a.output == o for a in out):
            raise NetlistError(f"{circuit.name}: output {o} depends on no input (a constant output)")
    for p in ins:
        if not any(a.input == p for a in out):
            raise NetlistError(f"{circuit.name}: input {p} reaches no output (no timing arc starts there)")
    return out


def function_expr(inputs: list[str], table: dict[int, dict[str, int]], output: str) -> str:
    """A Liberty function for `output`: the input itself, its complement `!(A)`, or else the sum of the
    minterms where the output is 1, e.g. `(A&!B)|(!A&B)`."""
    n = len(inputs)
    col = [table[c][output] for c in range(2 ** n)]
    for i, p in enumerate(inputs):
        follows = [(c >> (n - 1 - i)) & 1 for c in range(2 ** n)]
        if col == follows:
            return p
        if col == [1 - v for v in follows]:
            return f"!({p})"
    terms = ["&".join(p if (c >> (n - 1 - i)) & 1 else f"!{p}" for i, p in enumerate(inputs))
             for c in range(2 ** n) if col[c]]
    if not terms or len(terms) == 2 ** n:
        raise NetlistError(f"output {output} is constant; a cell output must depend on an input")
    return "|".join(f"({t})" for t in terms)


# --- ngspice on the extracted netlist ---------------------------------------------------------------

def _subckt_ports(text: str, cell: str, path: Path) -> list[str]:
    for line in text.splitlines():
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1] == cell:
            return w[2:]
    raise ToolError(f"{path}: no `.subckt {cell}` in the extracted netlist")


def _pwl(values: list[int], vdd_v: float) -> str:
    pts = [(0.0, values[0] * vdd_v)]
    for k in range(1, len(values)):
        t0 = k * PERIOD_PS
        pts += [(t0, values[k - 1] * vdd_v), (t0 + EDGE_PS, values[k] * vdd_v)]
    return "PWL(" + " ".join(f"{t:g}p {v:g}" for t, v in pts) + ")"


def spice_deck(cell: str, extracted: Path, ports: list[str], model: VerilogModule,
               vectors: list[dict[str, int]], corner: ngspice.Corner) -> str:
    net = {p: f"n_{p}" for p in model.ports} | {"VDD": "vdd", "VSS": "vss"}
    lines = [f"* functional check of {cell} ({corner.name}), extracted netlist {extracted}",
             ngspice.corner_header(corner), f".include {extracted.resolve()}",
             f"VVDD vdd 0 {corner.vdd}", "VVSS vss 0 0"]
    for p in model.inputs:
        lines.append(f"V_{p} n_{p} 0 {_pwl([v[p] for v in vectors], corner.vdd)}")
    lines.append(f"XDUT {' '.join(net[p] for p in ports)} {cell}")
    for p in model.outputs:
        lines.append(f"C_load_{p} n_{p} 0 {LOAD_fF}f")
    stop_ps = len(vectors) * PERIOD_PS
    lines.append(f".tran 1p {stop_ps:g}p")
    for k, t in enumerate(_sample_times_ps(len(vectors))):
        for p in model.outputs:
            lines.append(f".meas tran s{k}_{p} FIND v(n_{p}) AT={t:g}p")
    lines += [".end", ""]
    return "\n".join(lines)


def logic_level(v: float, vdd_v: float) -> str:
    if v > HIGH_FRACTION * vdd_v:
        return "1"
    if v < LOW_FRACTION * vdd_v:
        return "0"
    return "X"


# --- Icarus Verilog on the model --------------------------------------------------------------------

def testbench(model: VerilogModule, vectors: list[dict[str, int]]) -> str:
    """A testbench applying the same vectors with the same period and sampling at the same points."""
    sample = SAMPLE_AT * PERIOD_PS
    lines = ["`timescale 1ps/1ps", "module abrail_functional_tb;"]
    lines += [f"  reg {p};" for p in model.inputs] + [f"  wire {p};" for p in model.outputs]
    lines.append(f"  {model.name} dut ({', '.join(f'.{p}({p})' for p in model.ports)});")
    lines.append("  initial begin")
    fmt = " ".join("%b" for _ in model.outputs)
    for k, vec in enumerate(vectors):
        lines.append("    " + " ".join(f"{p} = 1'b{vec[p]};" for p in model.inputs))
        lines.append(f'    #{sample:g} $display("S {k} {fmt}", {", ".join(model.outputs)});')
        lines.append(f"    #{PERIOD_PS - sample:g};")
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def run_model(model: VerilogModule, vectors: list[dict[str, int]], work: Path,
              timeout_s: float = 120) -> list[dict[str, str]]:
    """Simulate the model in Icarus Verilog; returns per vector {output: '0'|'1'|'x'|'z'}."""
    for exe in ("iverilog", "vvp"):
        if shutil.which(exe) is None:
            raise ToolError(f"{exe} (Icarus Verilog) is not on PATH")
    work.mkdir(parents=True, exist_ok=True)
    tb = work / "tb.v"
    tb.write_text(testbench(model, vectors))
    image = work / "tb.vvp"
    comp = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(tb), str(model.path.resolve())],
                          cwd=work, capture_output=True, text=True, timeout=timeout_s)
    (work / "iverilog.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0 or not image.exists():
        raise ToolError(f"iverilog failed on {model.path} (exit {comp.returncode}): "
                        f"{comp.stderr.strip()[:500]}; see {work}/iverilog.log")
    sim = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True, timeout=timeout_s)
    (work / "vvp.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise ToolError(f"vvp failed on {image} (exit {sim.returncode}); see {work}/vvp.log")
    rows: dict[int, dict[str, str]] = {}
    for line in sim.stdout.splitlines():
        w = line.split()
        if w and w[0] == "S" and len(w) == 2 + len(model.outputs):
            rows[int(w[1])] = dict(zip(model.outputs, (x.lower() for x in w[2:])))
    if sorted(rows) != list(range(len(vectors))):
        raise ToolError(f"vvp printed {len(rows)} of {len(vectors)} samples; see {work}/vvp.log")
    return [rows[k] for k in range(len(vectors))]


# --- the check ---------------------------------------------------------------------------------------

def functional_check(cell: str, extracted_spice_path: Path, corner_name: str, work_dir: Path,
                     model_path: Path | None = None, circuit: Circuit | None = None) -> FunctionalResult:
    """Drive the extracted netlist and the Verilog model with the same vectors at one corner and compare
    the sampled outputs vector by vector. `model_path` and `circuit` default to the cell's own files."""
    if corner_name not in ngspice.CORNERS:
        raise ValueError(f"corner must be one of {list(ngspice.CORNERS)}")
    corner = ngspice.CORNERS[corner_name]
    circuit = circuit or load_cell(cell)
    model = read_model(cell, model_path)
    check_ports(model, circuit)
    extracted = Path(extracted_spice_path)
    if not extracted.exists():
        raise ToolError(f"extracted netlist {extracted} is missing")
    ports = _subckt_ports(extracted.read_text(), cell, extracted)
    if sorted(ports) != sorted(circuit.pins):
        raise ToolError(f"{extracted}: .subckt {cell} ports {ports} differ from the schematic pins {circuit.pins}")
    vectors = vectors_for(model.inputs)
    work = Path(work_dir).resolve() / corner_name
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    expected = run_model(model, vectors, work / "icarus")
    meas = ngspice.run(spice_deck(cell, extracted, ports, model, vectors, corner), work / "ngspice", "functional")
    measured_v: list[dict[str, float]] = []
    for k in range(len(vectors)):
        row = {}
        for p in model.outputs:
            key = f"s{k}_{p}".lower()
            if key not in meas:
                raise ToolError(f"ngspice gave no sample {key} for {cell} at {corner_name}; "
                                f"see {work}/ngspice/functional.log")
            row[p] = meas[key]
        measured_v.append(row)
    measured = [{p: logic_level(v, corner.vdd) for p, v in row.items()} for row in measured_v]

    mismatches = [Mismatch(k, vectors[k], p, expected[k][p], measured[k][p], measured_v[k][p])
                  for k in range(len(vectors)) for p in model.outputs
                  if expected[k][p] not in ("0", "1") or measured[k][p] != expected[k][p]]
    return FunctionalResult(cell, corner_name, corner.vdd, model.inputs, model.outputs, vectors, expected,
                            measured, measured_v, mismatches)


def functional_check_corners(cell: str, extracted_spice_path: Path, work_dir: Path,
                             corners: list[str] | None = None) -> dict[str, FunctionalResult]:
    """functional_check at every corner (default: all of ngspice.CORNERS), run in parallel."""
    names = corners or list(ngspice.CORNERS)
    with ThreadPoolExecutor(max_workers=len(names)) as pool:
        futures = {c: pool.submit(functional_check, cell, extracted_spice_path, c, work_dir) for c in names}
        return {c: f.result() for c, f in futures.items()}

