"""Liberty (NLDM) views of the abrail cells, one file per corner, and the checks that keep them honest.

- `liberty_text` writes a library from characterized cells (abrail.simulation.characterize). The text is
  deterministic: fixed order, fixed number format (5 significant digits), no dates, no paths.
- `regenerate` characterizes every cell again into build/ and writes the libraries there;
  `compare_with_committed` says how they differ from lib/*.lib (empty list: byte-identical).
- the independent check (`simulate_library` / `compare_library`, `check_static_cell`): every entry type of every
  static cell (the four timing tables, both internal-energy tables, each input pin's capacitance, rise/fall
  capacitance and their ranges, each state's leakage and the cell's) against abrail.simulation.independent, a
  bench that shares no deck, setting or measurement with the characterizer, nor its corner (condition_of: the
  kit's corner of the library's name, read back from the kit's files) or netlist (the check's own klayout-pex
  extraction), at the first, a middle and the last grid point of the table's own index, each within the spec's
  [liberty_check] tolerance, and between grid points (bilinear interpolation, ARC_TOLERANCE: the requirement's
  arc re-simulation, also `check_arc` for one arc). Each failure is one line naming the corner, cell, pin,
  table, point and both values.

A cell may have several inputs and outputs: one `pin` group per input (its capacitance), one per output
(its function, then one `timing` and one `internal_power` group per related input), one `leakage_power`
group per input state, its `when` naming every input and output value of that state.

Units and conventions follow the kit's Liberty header (time ns, capacitance pF, leakage pW, energy pJ,
thresholds 50 % / 20-80 %); the operating conditions are named like the kit's (<lib>_<corner>_1p20V_25C).
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from abrail.errors import AbrailError, KitError
from abrail.simulation.bench import DELAY_AT, SLEW_HIGH, SLEW_LOW, Dut
from abrail.simulation.characterize import LOADS_PF, SLEWS_NS, TABLES, CellChar, characterize_library
from abrail.simulation.ngspice import CORNERS, Corner
from abrail.technology import kit, spec

LIB_DIR = Path(__file__).resolve().parents[3] / "lib"
LIBRARY = "abrail"
ARC_TOLERANCE = spec.liberty_check()["between_rel"]  # the requirement's arc re-simulation
DELAY_TEMPLATE = "abrail_delay_7x7"
POWER_TEMPLATE = "abrail_power_7x7"


def library_name(corner: Corner) -> str:
    """abrail_typ_1p20V_25C: the kit's naming (sg13g2_stdcell_typ_1p20V_25C)."""
    return _library_name(corner.name, corner.vdd, corner.temp_c)


def _library_name(name: str, vdd: float, temp_c: float) -> str:
    return f"{LIBRARY}_{name}_{vdd:.2f}V_{temp_c:.0f}C".replace(".", "p")


def _n(v: float, digits: int = 5) -> str:
    """The one number format of the file (5 significant digits; areas, exact on the 0.005 um grid, get
    more: 8 sites are 14.5152 um2, which 5 digits would round off)."""
    s = f"{v:.{digits}g}"
    return "0" if s in ("-0", "0") else s


def _row(vals) -> str:
    return ", ".join(_n(v) for v in vals)


def _table(name: str, template: str, t: list[list[float]], ind: str) -> list[str]:
    lines = [f"{ind}{name} ({template}) {{",
             f'{ind}  index_1 ("{_row(SLEWS_NS)}");',
             f'{ind}  index_2 ("{_row(LOADS_PF)}");',
             f"{ind}  values ( \\"]
    for i, r in enumerate(t):
        lines.append(f'{ind}    "{_row(r)}"' + (", \\" if i < len(t) - 1 else " \\"))
    lines += [f"{ind}  );", f"{ind}}}"]
    return lines


def _when(ch: CellChar, code: int) -> str:
    """The state's inputs, then the outputs they give, e.g. "!A&Y" (all pins, so STA needs no function)."""
    n = len(ch.inputs)
    vals = [(p, (code >> (n - 1 - i)) & 1) for i, p in enumerate(ch.inputs)]
    vals += [(o, ch.truth[code][o]) for o in ch.outputs]
    return "&".join(f"{'' if v else '!'}{p}" for p, v in vals)


def _cell(ch: CellChar) -> list[str]:
    out = [f"  cell ({ch.cell}) {{",
           f"    area : {_n(ch.area_um2, 10)};",
           f"    cell_leakage_power : {_n(ch.cell_leakage_pW)};"]
    for state in sorted(ch.leakage_pW):
        out += ["    leakage_power () {", f"      value : {_n(ch.leakage_pW[state])};",
                f'      when : "{_when(ch, state)}";', "    }"]
    for a in ch.inputs:
        c = ch.pin_caps[a]
        out += [f"    pin ({a}) {{",
                '      direction : "input";',
                f"      max_transition : {_n(SLEWS_NS[-1])};",
                f"      capacitance : {_n(c.cap_pF)};",
                f"      rise_capacitance : {_n(c.rise_pF)};",
                f"      rise_capacitance_range ({_n(c.rise_range_pF[0])}, {_n(c.rise_range_pF[1])});",
                f"      fall_capacitance : {_n(c.fall_pF)};",
                f"      fall_capacitance_range ({_n(c.fall_range_pF[0])}, {_n(c.fall_range_pF[1])});",
                "    }"]
    for y in ch.outputs:
        arcs = [a for a in ch.arcs if a.output_pin == y]
        out += [f"    pin ({y}) {{",
                '      direction : "output";',
                f'      function : "{ch.functions[y]}";',
                f"      min_capacitance : {_n(LOADS_PF[0])};",
                f"      max_capacitance : {_n(LOADS_PF[-1])};"]
        for arc in arcs:
            out += ["      timing () {",
                    f'        related_pin : "{arc.input_pin}";',
                    f"        timing_sense : {'positive_unate' if arc.positive_unate else 'negative_unate'};",
                    "        timing_type : combinational;"]
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                out += _table(name, DELAY_TEMPLATE, arc.tables[name], "        ")
            out += ["      }"]
        for arc in arcs:
            out += ["      internal_power () {", f'        related_pin : "{arc.input_pin}";']
            for name in ("rise_power", "fall_power"):
                out += _table(name, POWER_TEMPLATE, arc.tables[name], "        ")
            out += ["      }"]
        out += ["    }"]
    out += ["  }"]
    return out


def liberty_text(corner: Corner, chars: list[CellChar]) -> str:
    name = library_name(corner)
    pct = lambda f: _n(f * 100)  # noqa: E731
    head = [
        f"/* {name}: abrail standard cells for IHP SG13G2, NLDM tables from ngspice on klayout-pex extracted",
        "   netlists (abrail.simulation.characterize). Generated; do not edit. */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        f"  default_max_transition : {_n(SLEWS_NS[-1])};",
        f"  input_threshold_pct_fall : {pct(DELAY_AT)};",
        f"  input_threshold_pct_rise : {pct(DELAY_AT)};",
        f"  output_threshold_pct_fall : {pct(DELAY_AT)};",
        f"  output_threshold_pct_rise : {pct(DELAY_AT)};",
        f"  slew_lower_threshold_pct_fall : {pct(SLEW_LOW)};",
        f"  slew_lower_threshold_pct_rise : {pct(SLEW_LOW)};",
        f"  slew_upper_threshold_pct_fall : {pct(SLEW_HIGH)};",
        f"  slew_upper_threshold_pct_rise : {pct(SLEW_HIGH)};",
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;",
        f"  nom_temperature : {_n(corner.temp_c)};",
        f"  nom_voltage : {_n(corner.vdd)};",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {_n(corner.temp_c)};",
        f"    voltage : {_n(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {name};",
        f"  lu_table_template ({DELAY_TEMPLATE}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{_row(SLEWS_NS)}");',
        f'    index_2 ("{_row(LOADS_PF)}");',
        "  }",
        f"  power_lut_template ({POWER_TEMPLATE}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{_row(SLEWS_NS)}");',
        f'    index_2 ("{_row(LOADS_PF)}");',
        "  }",
    ]
    body = []
    for ch in sorted(chars, key=lambda c: c.cell):
        if ch.corner != corner.name:
            raise AbrailError(f"{ch.cell} was characterized at {ch.corner}, not {corner.name}")
        body += _cell(ch)
    return "\n".join(head + body + ["}", ""])


def lib_path(corner: Corner, folder: Path = LIB_DIR) -> Path:
    return folder / f"{library_name(corner)}.lib"


def kit_lib_path(corner: str, folder: Path = LIB_DIR) -> Path:
    """The library of the kit's corner `corner` (kit.kit_corner), named as the kit's corner is: the file the
    independent check reads, whatever the specification's corner table says."""
    kc = kit.kit_corner(corner)
    return folder / f"{_library_name(kc.name, kc.vdd, kc.temp_c)}.lib"


def regenerate(build_dir: Path, max_workers: int | None = None) -> dict[str, Path]:
    """Characterize every cell at every corner from source (build, extract, simulate) into build_dir and
    write the libraries to build_dir/lib; corner -> path."""
    from abrail.views import liberty_handshake

    chars = characterize_library(build_dir, max_workers=max_workers)
    handshake = {c: liberty_handshake.characterize_cell(c, build_dir, list(chars))
                 for c in spec.cell_names() if spec.is_handshake(c)}
    out = {}
    for k, cs in chars.items():
        p = lib_path(CORNERS[k], build_dir / "lib")
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(liberty_handshake.insert_into(liberty_text(CORNERS[k], cs), [h[k] for h in handshake.values()]))
        out[k] = p
    return out


def compare_with_committed(regenerated: dict[str, Path], committed: Path = LIB_DIR) -> list[str]:
    """Differences between regenerated libraries and the committed ones; empty when byte-identical."""
    problems = []
    for k, p in sorted(regenerated.items()):
        ref = lib_path(CORNERS[k], committed)
        if not ref.exists():
            problems.append(f"{ref} is missing (regenerated: {p})")
            continue
        new, old = p.read_bytes(), ref.read_bytes()
        if new != old:
            nl, ol = new.decode().splitlines(), old.decode().splitlines()
            first = next((i for i, (a, b) in enumerate(zip(nl, ol)) if a != b), min(len(nl), len(ol)))
            problems.append(f"{ref.name} differs from {p} first at line {first + 1}: "
                            f"committed {ol[first] if first < len(ol) else '<end>'!r}, "
                            f"regenerated {nl[first] if first < len(nl) else '<end>'!r}")
    return problems


def check_committed(build_dir: Path, max_workers: int | None = None) -> dict[str, Path]:
    """Regenerate into build_dir and fail (AbrailError) unless lib/*.lib are byte-identical."""
    regenerated = regenerate(build_dir, max_workers)
    problems = compare_with_committed(regenerated)
    if problems:
        raise AbrailError("committed Liberty is stale or not reproducible:\n  " + "\n  ".join(problems))
    return regenerated


def write_committed(build_dir: Path, max_workers: int | None = None) -> dict[str, Path]:
    """Regenerate and copy the libraries into lib/ (run after a change to a cell or the characterizer; the
    lead commits the result)."""
    out = {}
    for k, p in regenerate(build_dir, max_workers).items():
        ref = lib_path(CORNERS[k])
        ref.parent.mkdir(parents=True, exist_ok=True)
        ref.write_bytes(p.read_bytes())
        out[k] = ref
    return out


# --- reading Liberty back ---------------------------------------------------------------------------

@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict[str, str]
    complex: dict[str, list[str]]
    groups: list["Group"]

    def find(self, kind: str, arg: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (arg is None or (g.args and g.args[0] == arg))]


_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


def parse_liberty(text: str) -> Group:
    """A small reader for Liberty's group/attribute syntax (enough for tables, pins and cells)."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    toks = _TOKEN.findall(text)
    pos = 0

    def unq(t: str) -> str:
        return t[1:-1] if t.startswith('"') else t

    def group_body(kind: str, args: list[str]) -> Group:
        nonlocal pos
        g = Group(kind, args, {}, {}, [])
        while pos < len(toks) and toks[pos] != "}":
            name = toks[pos]
            pos += 1
            if toks[pos] == ":":
                pos += 1
                val = []
                while toks[pos] not in (";", "}"):
                    val.append(unq(toks[pos]))
                    pos += 1
                if toks[pos] == ";":
                    pos += 1
                g.attrs[name] = " ".join(val)
            elif toks[pos] == "(":
                pos += 1
                vals = []
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        vals.append(unq(toks[pos]))
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    g.groups.append(group_body(name, vals))
                    pos += 1  # the closing brace
                else:
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
                    g.complex[name] = vals
            else:
                raise AbrailError(f"Liberty syntax: unexpected {toks[pos]!r} after {name!r}")
        return g

    try:
        top = group_body("<file>", [])
    except IndexError:
        raise AbrailError("Liberty syntax: the text ends inside a group") from None
    libs = top.find("library")
    if len(libs) != 1:
        raise AbrailError("Liberty text has no single library group")
    return libs[0]


def _floats(s: str) -> list[float]:
    return [float(x) for x in s.replace(",", " ").split()]


@dataclass
class Table:
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]

    def lookup(self, x1: float, x2: float) -> float:
        """Bilinear interpolation inside the grid (outside it is an error: no extrapolation here)."""
        def bracket(idx, x):
            if not idx[0] <= x <= idx[-1]:
                raise AbrailError(f"{x} lies outside the table's index {idx[0]}..{idx[-1]}")
            i = max(0, min(len(idx) - 2, next(i for i in range(len(idx) - 1) if x <= idx[i + 1])))
            return i, (x - idx[i]) / (idx[i + 1] - idx[i])
        i, u = bracket(self.index_1, x1)
        j, v = bracket(self.index_2, x2)
        t = self.values
        return ((1 - u) * (1 - v) * t[i][j] + u * (1 - v) * t[i + 1][j]
                + (1 - u) * v * t[i][j + 1] + u * v * t[i + 1][j + 1])


def arc_tables(lib: Group, cell: str) -> dict[tuple[str, str], dict[str, Table]]:
    """Every arc's timing and internal-power tables: (related input, output) -> {Liberty table name: Table}.
    A table name given twice for one arc is an error (the reader would otherwise keep only one)."""
    cells = lib.find("cell", cell)
    if not cells:
        raise AbrailError(f"the Liberty has no cell {cell}")
    out: dict[tuple[str, str], dict[str, Table]] = {}
    for pin in cells[0].find("pin"):
        for grp in pin.find("timing") + pin.find("internal_power"):
            related = grp.attrs.get("related_pin")
            if not related:
                raise AbrailError(f"cell {cell} pin {pin.args[0]}: a {grp.kind} group has no related_pin")
            tables = out.setdefault((related, pin.args[0]), {})
            for t in grp.groups:
                if t.kind in TABLES:
                    if t.kind in tables:
                        raise AbrailError(f"cell {cell}: arc {related} -> {pin.args[0]} has two {t.kind} tables")
                    try:
                        vals = [_floats(r) for r in t.complex["values"]]
                        tables[t.kind] = Table(_floats(t.complex["index_1"][0]), _floats(t.complex["index_2"][0]),
                                               vals)
                    except (KeyError, IndexError, ValueError):
                        raise AbrailError(f"cell {cell}: arc {related} -> {pin.args[0]} {t.kind}: its index_1, "
                                          "index_2 or values are missing or not numbers") from None
                    if len(vals) != len(tables[t.kind].index_1) or any(len(r) != len(tables[t.kind].index_2)
                                                                       for r in vals):
                        raise AbrailError(f"cell {cell}: arc {related} -> {pin.args[0]} {t.kind}: its values are not "
                                          "index_1 x index_2")
    return out


def cell_tables(lib: Group, cell: str, related_pin: str | None = None, output: str | None = None
                ) -> dict[str, Table]:
    """The tables of one arc by Liberty table name. Without `related_pin`/`output` the cell must have
    exactly one arc (a one-input, one-output cell)."""
    arcs = arc_tables(lib, cell)
    keys = [k for k in arcs if (related_pin is None or k[0] == related_pin) and (output is None or k[1] == output)]
    if len(keys) != 1:
        want = f"{related_pin or '*'} -> {output or '*'}"
        raise AbrailError(f"cell {cell}: {len(keys)} arcs match {want} (arcs: "
                          f"{', '.join(f'{a} -> {b}' for a, b in arcs)}); name the arc")
    return arcs[keys[0]]


# --- the independent check ----------------------------------------------------------------------------
#
# Every entry type of every static cell against abrail.simulation.independent (a bench that shares no deck,
# setting, measurement, corner or netlist with the characterizer), at the first, a middle and the last grid
# point of the Liberty's own index, and between grid points (DEFAULT_ARC_POINT, bilinear interpolation,
# ARC_TOLERANCE: the requirement's arc re-simulation). Tolerances: the spec's [liberty_check]. A finding is one
# line naming the corner, cell, pin, table, point and both values.

DEFAULT_ARC_POINT = (0.2394, 0.0519)  # ns, pF: between grid points 3 and 4 of each index
ENERGY_TABLES = ("rise_power", "fall_power")


@dataclass
class Entry:
    """One Liberty entry against the independent simulation."""
    corner: str
    cell: str
    pin: str  # the output pin (with its related input) or the input pin
    table: str
    point: str
    lib: float
    sim: float
    unit: str
    allowed: float  # |lib - sim| allowed
    limit: str  # the tolerance, in words

    @property
    def ok(self) -> bool:
        return abs(self.lib - self.sim) <= self.allowed

    @property
    def error(self) -> float:
        return (self.lib - self.sim) / abs(self.sim) if self.sim else float("inf")

    def line(self) -> str:
        return (f"{self.corner} {self.cell} {self.pin} {self.table} at {self.point}: Liberty {self.lib:.5g} {self.unit}, "
                f"independent simulation {self.sim:.5g} {self.unit} ({100 * self.error:+.2f} %; allowed {self.limit})")


@dataclass
class CheckResult:
    corner: str
    entries: list[Entry]
    findings: list[str]  # every failed entry's line and every structural fault, one line each

    @property
    def ok(self) -> bool:
        return not self.findings

    def add(self, e: Entry) -> None:
        self.entries.append(e)
        if not e.ok:
            self.findings.append(e.line())


def condition_of(lib: Group, corner: str):
    """The condition the independent check simulates a library on: the kit's corner of that name
    (kit.kit_corner: its own statement of the section, supply and temperature, read back from the kit's
    files), never the specification's table the characterizer used. The library's name, nom_voltage,
    nom_temperature and operating-condition voltage and temperature must be the kit corner's."""
    from abrail.simulation.independent import Condition

    try:
        kc = kit.kit_corner(corner)
    except KitError as e:
        raise AbrailError(f"unknown corner {corner!r}: {e}") from None
    name = _library_name(kc.name, kc.vdd, kc.temp_c)
    if lib.args != [name]:
        raise AbrailError(f"the library is named {lib.args}, a {corner} library of the kit's corner is {name}")
    got = {}
    cond = lib.find("operating_conditions")
    for key, g, attr in (("nom_voltage", lib, "nom_voltage"), ("nom_temperature", lib, "nom_temperature"),
                         ("operating voltage", cond[0] if len(cond) == 1 else None, "voltage"),
                         ("operating temperature", cond[0] if len(cond) == 1 else None, "temperature")):
        try:
            got[key] = float(g.attrs[attr])
        except (AttributeError, KeyError, ValueError):
            raise AbrailError(f"{name}: no readable {key} (one operating_conditions group is needed)") from None
    want = {"nom_voltage": kc.vdd, "nom_temperature": kc.temp_c, "operating voltage": kc.vdd,
            "operating temperature": kc.temp_c}
    off = [f"{k} {got[k]:g}" for k in want if abs(got[k] - want[k]) > 1e-9]
    if off:
        raise AbrailError(f"{name}: {', '.join(off)}; the kit's {corner} corner is {kc.vdd:g} V, {kc.temp_c:g} C")
    return Condition(kc.section, kc.vdd, kc.temp_c)


def corner_findings(corner: str) -> list[str]:
    """The specification's corner `corner` (the characterizer's and the benches') against the kit's
    (kit.kit_corner): one line per difference, empty when they agree."""
    kc = kit.kit_corner(corner)
    if corner not in CORNERS:
        return [f"{corner}: the specification states no {corner} corner; the kit's is {kc.line()}"]
    c = CORNERS[corner]
    if (c.lib_section, c.vdd, c.temp_c) == (kc.section, kc.vdd, kc.temp_c):
        return []
    return [f"{corner}: the specification's {corner} corner (the characterizer's) is {c.lib_section}, {c.vdd:g} V, "
            f"{c.temp_c:g} C; the kit's is {kc.section}, {kc.vdd:g} V, {kc.temp_c:g} C"]


def _lib_cell(lib: Group, cell: str) -> Group:
    found = lib.find("cell", cell)
    if len(found) != 1:
        raise AbrailError(f"the Liberty has {len(found)} cell groups {cell}, one is needed")
    return found[0]


def _number(g: Group, attr: str, where: str) -> float:
    if attr not in g.attrs:
        raise AbrailError(f"{where}: no {attr}")
    try:
        return float(g.attrs[attr])
    except ValueError:
        raise AbrailError(f"{where}: {attr} {g.attrs[attr]!r} is not a number") from None


def _pct(x: float) -> str:
    return f"{100 * x:g} %"


def grid_points(t: Table) -> list[tuple[int, int]]:
    """The grid points the check simulates: the first, a middle and the last of the table's own index."""
    return [(0, 0), (len(t.index_1) // 2, len(t.index_2) // 2), (len(t.index_1) - 1, len(t.index_2) - 1)]


def _when_levels(when: str, inputs: list[str], where: str) -> dict[str, int]:
    lits = {}
    for w in when.split("&"):
        name = w.strip().lstrip("!")
        if not name:
            raise AbrailError(f"{where}: unreadable when {when!r}")
        lits[name] = 0 if w.strip().startswith("!") else 1
    if not set(inputs) <= set(lits):
        raise AbrailError(f"{where}: when {when!r} does not give every input ({', '.join(inputs)})")
    return {p: lits[p] for p in inputs}


@dataclass
class CellSims:
    """The independent simulation of one static cell at one corner: edges by (input, output, slew ns, load pF,
    input rising) and the leakage (pW) by input levels (in the schematic's input order)."""
    cell: str
    corner: str
    edges: dict
    leakage: dict


def simulate_static_cell(lib: Group, corner: str, cell: str, netlist: Path, work: Path, pool=None) -> CellSims:
    """Run the independent bench for one static cell: every schematic arc at the grid points of its
    cell_rise table's index (grid_points) and at DEFAULT_ARC_POINT, both input edges; the leakage of every
    input state. `pool`: a ThreadPoolExecutor for the runs."""
    from concurrent.futures import ThreadPoolExecutor
    from itertools import product

    from abrail.netlists.circuit import load_cell
    from abrail.simulation import functional, independent

    cond = condition_of(lib, corner)
    circuit = load_cell(cell)
    pins = list(circuit.pins)
    ins, _ = functional.io_pins(circuit)
    lib_arcs = arc_tables(lib, cell)
    own = ThreadPoolExecutor(max_workers=2) if pool is None else None
    ex = pool or own
    try:
        jobs, leak = {}, {}
        for a in functional.arcs(circuit):
            ref = lib_arcs.get((a.input, a.output), {}).get("cell_rise")
            if ref is None:
                raise AbrailError(f"{corner} {cell}: no cell_rise table for {a.input} -> {a.output}: no grid to simulate")
            for slew, load in [(ref.index_1[i], ref.index_2[j]) for i, j in grid_points(ref)] + [DEFAULT_ARC_POINT]:
                for rising in (True, False):
                    w = work / cell / corner / f"{a.input}_{a.output}" / f"{slew:g}_{load:g}_{'r' if rising else 'f'}"
                    jobs[(a.input, a.output, slew, load, rising)] = ex.submit(
                        independent.static_edge, netlist, cell, pins, a.input, a.output, dict(a.side), cond, slew,
                        load, rising, w)
        for k, levels in enumerate(product((0, 1), repeat=len(ins))):
            leak[levels] = ex.submit(independent.leakage_pW, netlist, cell, pins, dict(zip(ins, levels)), cond,
                                     work / cell / corner / f"leak{k}")
        return CellSims(cell, corner, {k: f.result() for k, f in jobs.items()}, {k: f.result() for k, f in leak.items()})
    finally:
        if own:
            own.shutdown()


def check_static_cell(lib: Group, corner: str, cell: str, netlist: Path, work: Path, pool=None) -> CheckResult:
    """simulate_static_cell, then compare_static_cell."""
    return compare_static_cell(lib, corner, cell, simulate_static_cell(lib, corner, cell, netlist, work, pool))


def compare_static_cell(lib: Group, corner: str, cell: str, sims: CellSims) -> CheckResult:
    """Every entry of one static cell in `lib` against its independent simulation `sims`: each arc's timing
    sense, its delay and transition tables at the grid points and between them, its internal-energy tables
    at the grid points, each input pin's capacitances and ranges, the leakage of every state and the cell's
    leakage. A point the simulation does not hold (an index that moved) is a finding, and so is a
    specification corner that is not the kit's (corner_findings)."""
    res = _compare_static_cell(lib, corner, cell, sims)
    res.findings += corner_findings(corner)
    return res


def _compare_static_cell(lib: Group, corner: str, cell: str, sims: CellSims) -> CheckResult:
    from abrail.netlists.circuit import load_cell
    from abrail.simulation import functional

    if (sims.cell, sims.corner) != (cell, corner):
        raise AbrailError(f"simulations of {sims.cell} at {sims.corner} given to check {cell} at {corner}")
    tol = spec.liberty_check()
    cond = condition_of(lib, corner)
    grp = _lib_cell(lib, cell)
    circuit = load_cell(cell)
    ins, _ = functional.io_pins(circuit)
    arcs = functional.arcs(circuit)
    res = CheckResult(corner, [], [])
    lib_arcs = arc_tables(lib, cell)
    senses = {(t.attrs.get("related_pin"), pin.args[0]): t.attrs.get("timing_sense")
              for pin in grp.find("pin") for t in pin.find("timing")}
    for key in sorted(set(lib_arcs) - {(a.input, a.output) for a in arcs}):
        res.findings.append(f"{corner} {cell} {key[1]}: an arc from {key[0]} that the schematic does not have")
    for a in arcs:
        tables = lib_arcs.get((a.input, a.output), {})
        missing = [n for n in TABLES if n not in tables]
        if missing:
            res.findings.append(f"{corner} {cell} {a.output} (from {a.input}): no {', '.join(missing)} table")
            continue
        ref = tables["cell_rise"]
        for n in TABLES:
            if tables[n].index_1 != ref.index_1 or tables[n].index_2 != ref.index_2:
                res.findings.append(f"{corner} {cell} {a.output} {n} (from {a.input}): its index differs from cell_rise's")
        for s_, l_ in [(ref.index_1[i], ref.index_2[j]) for i, j in grid_points(ref)] + [DEFAULT_ARC_POINT]:
            if any((a.input, a.output, s_, l_, r) not in sims.edges for r in (True, False)):
                res.findings.append(f"{corner} {cell} {a.output} (from {a.input}) at ({s_:g} ns, {l_:g} pF): not "
                                    "simulated (the table's index is not the one simulated)")
    if res.findings:
        return res
    leak, sims = sims.leakage, sims.edges
    caps: dict[str, tuple[list[float], list[float]]] = {p: ([], []) for p in ins}
    for a in arcs:
        if (a.input, a.output) not in lib_arcs or any(n not in lib_arcs[(a.input, a.output)] for n in TABLES):
            continue
        tables = lib_arcs[(a.input, a.output)]
        pin = f"{a.output} (from {a.input})"
        ref = tables["cell_rise"]
        grid = [(ref.index_1[i], ref.index_2[j], (i, j)) for i, j in grid_points(ref)]
        # the sense: the output follows the input (positive) or opposes it, on both input edges
        dirs = {sims[(a.input, a.output, s, l, r)].output_rising == r for s, l, _ in grid for r in (True, False)}
        sim_sense = ("positive_unate" if dirs == {True} else "negative_unate" if dirs == {False} else "non_unate")
        lib_sense = senses.get((a.input, a.output))
        if lib_sense != sim_sense:
            res.findings.append(f"{corner} {cell} {pin} timing_sense: Liberty {lib_sense}, independent simulation "
                                f"{sim_sense}")
        for s, l, ij in grid + [(*DEFAULT_ARC_POINT, None)]:
            i, j = ij if ij else (None, None)
            by_out = {sims[(a.input, a.output, s, l, r)].output_rising: sims[(a.input, a.output, s, l, r)]
                      for r in (True, False)}
            if set(by_out) != {True, False}:
                res.findings.append(f"{corner} {cell} {pin} at ({s:g} ns, {l:g} pF): the output does not rise on one "
                                    "input edge and fall on the other")
                continue
            point = f"({s:g} ns, {l:g} pF)"
            for name, attr, rel_k, abs_k in (("cell_rise", "delay_ns", "delay_rel", "delay_abs_ns"),
                                             ("cell_fall", "delay_ns", "delay_rel", "delay_abs_ns"),
                                             ("rise_transition", "transition_ns", "transition_rel", "transition_abs_ns"),
                                             ("fall_transition", "transition_ns", "transition_rel", "transition_abs_ns")):
                e = by_out["rise" in name]
                sim = getattr(e, attr)
                if i is None:  # between grid points: the requirement's arc check, interpolated bilinearly
                    lib_v = tables[name].lookup(s, l)
                    res.add(Entry(corner, cell, pin, name, point + " between grid points", lib_v, sim, "ns",
                                  tol["between_rel"] * abs(sim), _pct(tol["between_rel"])))
                else:
                    res.add(Entry(corner, cell, pin, name, point, tables[name].values[i][j], sim, "ns",
                                  tol[rel_k] * abs(sim) + tol[abs_k], f"{_pct(tol[rel_k])} + {tol[abs_k] * 1e3:g} ps"))
            if i is None:
                continue
            load_share_pJ = l * cond.vdd * cond.vdd / 2
            for name in ENERGY_TABLES:
                sim = by_out[name == "rise_power"].energy_pJ
                res.add(Entry(corner, cell, pin, name, point, tables[name].values[i][j], sim, "pJ",
                              tol["power_rel"] * abs(sim) + tol["power_abs_load_fraction"] * load_share_pJ,
                              f"{_pct(tol['power_rel'])} + {_pct(tol['power_abs_load_fraction'])} of C VDD^2 / 2"))
            for r in (True, False):
                caps[a.input][0 if r else 1].append(sims[(a.input, a.output, s, l, r)].input_charge_fC / cond.vdd * 1e-3)
    for p in ins:
        rise, fall = caps[p]
        if not rise:
            res.findings.append(f"{corner} {cell} {p}: no arc starts at this input, so its capacitance was not simulated")
            continue
        pg = grp.find("pin", p)
        if len(pg) != 1:
            res.findings.append(f"{corner} {cell} {p}: {len(pg)} pin groups, one is needed")
            continue
        pg = pg[0]
        where = f"{corner} {cell} {p}"
        limit, rel = _pct(tol["capacitance_rel"]), tol["capacitance_rel"]
        mean = lambda v: sum(v) / len(v)  # noqa: E731
        for attr, sim in (("capacitance", mean(rise + fall)), ("rise_capacitance", mean(rise)),
                          ("fall_capacitance", mean(fall))):
            res.add(Entry(corner, cell, p, attr, "the grid points", _number(pg, attr, where), sim, "pF",
                          rel * sim, limit))
        for attr, vals in (("rise_capacitance_range", rise), ("fall_capacitance_range", fall)):
            rng = pg.complex.get(attr)
            try:
                lo, hi = (float(x) for x in rng)
            except (TypeError, ValueError):
                res.findings.append(f"{where} {attr}: {rng!r} is not a (min, max) pair")
                continue
            if lo > hi:
                res.findings.append(f"{where} {attr} ({lo:.5g}, {hi:.5g}): min above max")
            res.add(Entry(corner, cell, p, f"{attr} min", "the grid points", lo, min(vals), "pF", rel * min(vals), limit))
            res.add(Entry(corner, cell, p, f"{attr} max", "the grid points", hi, max(vals), "pF", rel * max(vals), limit))
    states = set()
    for k, g in enumerate(grp.find("leakage_power")):
        where = f"{corner} {cell} leakage_power {k + 1}"
        try:
            levels = _when_levels(g.attrs.get("when", ""), ins, where)
        except AbrailError as e:
            res.findings.append(str(e))
            continue
        code = tuple(levels[p] for p in ins)
        if code in states:
            res.findings.append(f"{corner} {cell} leakage_power: state {g.attrs.get('when')} given twice")
        states.add(code)
        res.add(Entry(corner, cell, "-", "leakage_power", f"when {g.attrs.get('when')}", _number(g, "value", where),
                      leak[code], "pW", tol["leakage_rel"] * abs(leak[code]), _pct(tol["leakage_rel"])))
    if len(states) != 2 ** len(ins):
        res.findings.append(f"{corner} {cell} leakage_power: {len(states)} states, the cell has {2 ** len(ins)}")
    sim = sum(leak.values()) / len(leak)
    res.add(Entry(corner, cell, "-", "cell_leakage_power", "mean of the states",
                  _number(grp, "cell_leakage_power", f"{corner} {cell}"), sim, "pW", tol["leakage_rel"] * abs(sim),
                  _pct(tol["leakage_rel"])))
    return res


def simulate_library(lib_text: str, corner: str, netlists: dict[str, Path], work: Path,
                     max_workers: int | None = None) -> dict[str, CellSims]:
    """The independent simulation of every static cell of the spec (netlists: cell -> its extracted
    netlist) at the points of `lib_text`'s tables: cell -> CellSims."""
    from concurrent.futures import ThreadPoolExecutor

    from abrail.simulation.bench import pool_size

    lib = parse_liberty(lib_text)
    missing = [c for c in spec.static_cells() if c not in netlists]
    if missing:
        raise AbrailError(f"no extracted netlist given for {', '.join(missing)}")
    with ThreadPoolExecutor(max_workers=max_workers or pool_size()) as pool:
        return {c: simulate_static_cell(lib, corner, c, netlists[c], work, pool) for c in spec.static_cells()}


def compare_library(lib_text: str, corner: str, sims: dict[str, CellSims]) -> CheckResult:
    """Every static cell of the spec in `lib_text` against its independent simulation; a library that does
    not parse or lacks a cell is an error (AbrailError), every entry out of tolerance a finding."""
    lib = parse_liberty(lib_text)
    out = CheckResult(corner, [], [])
    for cell in spec.static_cells():
        if cell not in sims:
            raise AbrailError(f"no independent simulation of {cell} at {corner}")
        r = compare_static_cell(lib, corner, cell, sims[cell])
        out.entries += r.entries
        out.findings += [f for f in r.findings if f not in out.findings]
    return out


def check_library(lib_text: str, corner: str, netlists: dict[str, Path], work: Path,
                  max_workers: int | None = None) -> CheckResult:
    """simulate_library, then compare_library."""
    return compare_library(lib_text, corner, simulate_library(lib_text, corner, netlists, work, max_workers))


@dataclass
class ArcCheck:
    cell: str
    input_pin: str
    output_pin: str
    corner: str
    slew_ns: float
    load_pF: float
    rows: dict[str, tuple[float, float, float]]  # table -> (liberty interpolated, simulated, relative error)

    @property
    def ok(self) -> bool:
        return all(abs(err) <= ARC_TOLERANCE for _, _, err in self.rows.values())


def check_arc(lib_file: Path, dut: Dut, corner: Corner, work: Path,
              point: tuple[float, float] = DEFAULT_ARC_POINT) -> ArcCheck:
    """The requirement's arc re-simulation: `dut`'s arc simulated by the independent bench at (input slew
    ns, load pF) between grid points, against the Liberty tables of the same arc in `lib_file` interpolated
    bilinearly (ARC_TOLERANCE). The point must lie strictly between grid points, else the check would only
    compare the grid with itself."""
    from abrail.simulation import independent

    slew_ns, load_pF = point
    if slew_ns in SLEWS_NS or load_pF in LOADS_PF:
        raise AbrailError(f"arc check point {point} lies on the grid: choose one between grid points")
    lib = parse_liberty(lib_file.read_text())
    cond = condition_of(lib, corner.name)
    tables = cell_tables(lib, dut.name, dut.input_pin, dut.output_pin)
    sims = [independent.static_edge(dut.netlist, dut.name, dut.pins, dut.input_pin, dut.output_pin, dict(dut.side),
                                    cond, slew_ns, load_pF, r, work / ("rise" if r else "fall"), dut.vdd_pin,
                                    dut.vss_pin) for r in (True, False)]
    by_out = {e.output_rising: e for e in sims}
    if set(by_out) != {True, False}:
        raise AbrailError(f"{dut.name} {dut.label}: the output does not rise on one input edge and fall on the other")
    sim = {"cell_rise": by_out[True].delay_ns, "cell_fall": by_out[False].delay_ns,
           "rise_transition": by_out[True].transition_ns, "fall_transition": by_out[False].transition_ns}
    rows = {}
    for name, s in sim.items():
        if name not in tables:
            raise AbrailError(f"{lib_file}: cell {dut.name} arc {dut.label} has no {name} table")
        lib_v = tables[name].lookup(slew_ns, load_pF)
        rows[name] = (lib_v, s, (lib_v - s) / s)
    return ArcCheck(dut.name, dut.input_pin, dut.output_pin, corner.name, slew_ns, load_pF, rows)
