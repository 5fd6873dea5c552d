"""The LEF view of every abrail cell, written from the built GDS, and the check of a LEF against the GDS.

Why from the GDS: the LEF is what the router trusts about a cell. Writing it from the very shapes that the
kit's DRC and LVS signed off (and checking it against them again) keeps the two from drifting apart.

What a macro holds (following the kit's sg13g2_stdcell.lef conventions, e.g. sg13g2_inv_1):
- CLASS CORE, ORIGIN 0 0, FOREIGN, SIZE from the prBoundary (189/4), SYMMETRY X Y, SITE CoreSite;
- one PIN per Metal1.text label that sits on a Metal1.pin shape; DIRECTION from the schematic's PININFO,
  USE POWER / GROUND for VDD / VSS (with SHAPE ABUTMENT, as the kit's rails), SIGNAL otherwise; the PORT
  is every Metal1, Via1 and Metal2 shape of the pin's net (the net traced through Metal1, Via1 and Metal2),
  as drawn;
- OBS: the Metal1, Via1 and Metal2 of no pin net.
Why the pin's own Via1 and Metal2 are in its PORT and not in OBS: a router takes an OBS shape for another
net's metal. A pin whose own Metal2 runs beside its Metal1 (the ADLBL's RReq) then has no Via1 site that
keeps Mn.b from that "obstruction", and OpenROAD stops in pin access (DRT-0073); in the PORT the same metal
is the pin's and can even be reached on Metal2 directly.
Numbers are written from the GDS database units, shapes sorted, so the same GDS gives the same bytes.
"""

from __future__ import annotations

import difflib
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from abrail.errors import AbrailError, ToolError
from abrail.netlists.circuit import SUPPLIES, load_cell
from abrail.technology import rules, spec
from abrail.technology.rules import rule
from abrail.technology.tech import TECH

ROOT = Path(__file__).resolve().parents[3]
LEF_PATH = ROOT / "lef" / "abrail.lef"
"""The committed LEF: one file with every abrail macro."""

SITE = "CoreSite"  # the kit's core site (defined in the kit's stdcell LEF, not repeated here)
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
USES = {"VDD": "POWER", "VSS": "GROUND"}
ROUTING_LAYERS = ("Metal1", "Via1", "Metal2")  # the layers a cell may draw that the router sees


class LefError(AbrailError):
    """A cell's GDS cannot be turned into a LEF macro (missing boundary, unlabelled pin, ...)."""


# --------------------------------------------------------------------------------------------- reading GDS

@dataclass
class Shape:
    """One drawn shape in database units: a box (x1, y1, x2, y2) or a polygon's point list."""
    box: tuple[int, int, int, int] | None = None
    points: tuple[tuple[int, int], ...] | None = None

    def key(self):
        return (0, self.box) if self.box else (1, self.points)


@dataclass
class CellGeometry:
    """What the LEF needs from one cell's GDS, plus the traced nets (for the check)."""
    name: str
    dbu: float
    boundary: db.Box
    pin_shapes: dict[str, db.Region]           # label -> Metal1.pin region under it
    net_metal1: dict[str, db.Region]           # pin label -> Metal1 of the whole traced net
    net_metal2: dict[str, db.Region]           # pin label -> Metal2 of that net
    net_via1: dict[str, db.Region]             # pin label -> Via1 of that net
    port_shapes: dict[str, dict[str, list[Shape]]]  # pin label -> layer -> drawn shapes of that net
    obs: dict[str, list[Shape]] = field(default_factory=dict)  # layer -> drawn shapes not in a pin
    layer_regions: dict[str, db.Region] = field(default_factory=dict)


def _shape_of(poly: db.Polygon) -> Shape:
    if poly.is_box():
        b = poly.bbox()
        return Shape(box=(b.left, b.bottom, b.right, b.top))
    if poly.holes():
        raise LefError(f"a shape with holes ({poly}) cannot be written as one LEF POLYGON")
    return Shape(points=tuple((p.x, p.y) for p in poly.each_point_hull()))


def _region_of(shape: Shape) -> db.Region:
    if shape.box:
        return db.Region(db.Box(*shape.box))
    return db.Region(db.Polygon([db.Point(x, y) for x, y in shape.points]))


def read_cell(gds: Path, name: str) -> CellGeometry:
    """Read cell `name` from `gds` and trace its nets through Metal1, Via1 and Metal2 with klayout.db."""
    if not Path(gds).exists():
        raise LefError(f"{gds} does not exist: build the cell first (abrail.layout.writer.build_cell)")
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(name)
    if cell is None:
        raise LefError(f"{gds} has no cell {name}")
    idx = {k: ly.layer(*TECH.L[k]) for k in ("Metal1", "Metal1.pin", "Metal1.text", "Via1", "Metal2",
                                             "prBoundary")}
    bnd = db.Region(cell.begin_shapes_rec(idx["prBoundary"]))
    if bnd.count() != 1 or not bnd.is_box():
        raise LefError(f"{name}: needs exactly one rectangular prBoundary {TECH.L['prBoundary']}, "
                       f"found {bnd.count()} shapes")
    boundary = bnd.bbox()
    if boundary.left != 0 or boundary.bottom != 0:
        raise LefError(f"{name}: prBoundary {boundary} does not start at the origin (LEF ORIGIN 0 0)")

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    m1 = l2n.make_layer(idx["Metal1"], "Metal1")
    txt = l2n.make_text_layer(idx["Metal1.text"], "Metal1.text")
    v1 = l2n.make_layer(idx["Via1"], "Via1")
    m2 = l2n.make_layer(idx["Metal2"], "Metal2")
    l2n.connect(m1)
    l2n.connect(v1)
    l2n.connect(m2)
    l2n.connect(m1, v1)
    l2n.connect(v1, m2)
    l2n.connect(m1, txt)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(name) or next(iter(l2n.netlist().each_circuit_top_down()))

    pin_region = db.Region(cell.begin_shapes_rec(idx["Metal1.pin"]))
    labels: dict[str, db.Point] = {}
    for it in cell.begin_shapes_rec(idx["Metal1.text"]).each():
        t = it.shape().text.transformed(it.trans())
        if t.string in labels:
            raise LefError(f"{name}: label {t.string} appears twice on Metal1.text")
        labels[t.string] = db.Point(t.x, t.y)
    pin_shapes: dict[str, db.Region] = {}
    net_metal1: dict[str, db.Region] = {}
    net_metal2: dict[str, db.Region] = {}
    net_via1: dict[str, db.Region] = {}
    for label, pt in sorted(labels.items()):
        under = pin_region.interacting(db.Region(db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1)))
        if under.is_empty():
            raise LefError(f"{name}: label {label} at {pt} is on no Metal1.pin shape")
        net = circuit.net_by_name(label)
        if net is None:
            raise LefError(f"{name}: label {label} names no traced Metal1 net (is it on Metal1?)")
        pin_shapes[label] = under
        net_metal1[label] = l2n.shapes_of_net(net, m1, True)
        net_metal2[label] = l2n.shapes_of_net(net, m2, True)
        net_via1[label] = l2n.shapes_of_net(net, v1, True)

    def drawn(key: str) -> list[Shape]:
        seen, out = set(), []
        for it in cell.begin_shapes_rec(idx[key]).each():
            s = _shape_of(it.shape().polygon.transformed(it.trans()))
            if s.key() not in seen:
                seen.add(s.key())
                out.append(s)
        return sorted(out, key=Shape.key)

    nets = {"Metal1": net_metal1, "Via1": net_via1, "Metal2": net_metal2}
    port_shapes: dict[str, dict[str, list[Shape]]] = {p: {k: [] for k in ROUTING_LAYERS} for p in pin_shapes}
    obs: dict[str, list[Shape]] = {k: [] for k in ROUTING_LAYERS}
    for layer in ROUTING_LAYERS:
        for s in drawn(layer):
            r = _region_of(s)
            owners = [p for p, reg in nets[layer].items() if not (r & reg).is_empty()]
            if len(owners) > 1:
                raise LefError(f"{name}: one {layer} shape {s} lies on the nets {owners}: pins are shorted")
            (port_shapes[owners[0]][layer] if owners else obs[layer]).append(s)
    layer_regions = {k: db.Region(cell.begin_shapes_rec(idx[k])).merged() for k in ROUTING_LAYERS}
    return CellGeometry(name, ly.dbu, boundary, pin_shapes, net_metal1, net_metal2, net_via1, port_shapes,
                        {k: v for k, v in obs.items() if v}, layer_regions)


def port_regions(geo: CellGeometry, pin: str) -> dict[str, db.Region]:
    """The pin's PORT metal per routing layer, as the LEF writes it."""
    out = {}
    for layer in ROUTING_LAYERS:
        r = db.Region()
        for sh in geo.port_shapes[pin][layer]:
            r += _region_of(sh)
        out[layer] = r.merged()
    return out


# --------------------------------------------------------------------------------------------- writing LEF

def _um(v: int, dbu: float) -> str:
    """A database-unit integer as um text, shortest exact form ('0', '3.56', '-0.22')."""
    digits = max(0, round(-math.log10(dbu)))
    text = f"{v * dbu:.{digits}f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def _shape_lines(shapes: list[Shape], dbu: float, indent: str) -> list[str]:
    out = []
    for s in shapes:
        if s.box:
            out.append(indent + "RECT " + " ".join(_um(v, dbu) for v in s.box) + " ;")
        else:
            out.append(indent + "POLYGON " + " ".join(f"{_um(x, dbu)} {_um(y, dbu)}" for x, y in s.points) + " ;")
    return out


def macro_text(geo: CellGeometry) -> str:
    """The MACRO block of one cell."""
    circuit = load_cell(geo.name)
    if set(circuit.pins) != set(geo.pin_shapes):
        raise LefError(f"{geo.name}: the layout's pin labels {sorted(geo.pin_shapes)} differ from the "
                       f"schematic's pins {sorted(circuit.pins)}")
    d = geo.dbu
    b = geo.boundary
    lines = [f"MACRO {geo.name}",
             "  CLASS CORE ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {geo.name} 0 0 ;",
             f"  SIZE {_um(b.width(), d)} BY {_um(b.height(), d)} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {SITE} ;"]
    for pin in circuit.pins:
        code = circuit.directions.get(pin)
        if code not in DIRECTIONS:
            raise LefError(f"{geo.name}: pin {pin} has no PININFO direction (I, O or B) in its schematic")
        lines += [f"  PIN {pin}",
                  f"    DIRECTION {DIRECTIONS[code]} ;",
                  f"    USE {USES.get(pin, 'SIGNAL')} ;"]
        if pin in SUPPLIES:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer in ROUTING_LAYERS:
            if geo.port_shapes[pin][layer]:
                lines.append(f"      LAYER {layer} ;")
                lines += _shape_lines(geo.port_shapes[pin][layer], d, "        ")
        lines += ["    END", f"  END {pin}"]
    if geo.obs:
        lines.append("  OBS")
        for layer in ROUTING_LAYERS:
            if layer in geo.obs:
                lines.append(f"    LAYER {layer} ;")
                lines += _shape_lines(geo.obs[layer], d, "      ")
        lines.append("  END")
    lines.append(f"END {geo.name}")
    return "\n".join(lines) + "\n"


HEADER = ("# abrail standard cells for IHP SG13G2: written by abrail.views.lef from the built GDS; do not edit.\n"
          "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n")


def write_lef(gds_by_cell: dict[str, Path], path: Path) -> Path:
    """One LEF file with a macro per cell, in the given cell order."""
    parts = [HEADER]
    for name, gds in gds_by_cell.items():
        parts.append("\n" + macro_text(read_cell(gds, name)))
    parts.append("\nEND LIBRARY\n")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(parts))
    return path


def build_lef(out_dir: Path, cells: list[str] | None = None) -> Path:
    """Build every spec cell's GDS into out_dir/cells and write out_dir/abrail.lef from them."""
    from abrail.layout.writer import build_cell

    names = cells or spec.cell_names()
    gds = {}
    for n in names:
        build_cell(n, out_dir / "cells")
        gds[n] = out_dir / "cells" / f"{n}.gds"
    return write_lef(gds, out_dir / "abrail.lef")


def compare_with_committed(built: Path, committed: Path = LEF_PATH) -> list[str]:
    """A unified diff (empty when the regenerated LEF equals the committed one byte for byte)."""
    if not committed.exists():
        return [f"the committed LEF {committed} is missing: copy {built} there"]
    a, b = committed.read_bytes(), built.read_bytes()
    if a == b:
        return []
    diff = list(difflib.unified_diff(a.decode().splitlines(), b.decode().splitlines(),
                                     str(committed), str(built), lineterm=""))
    return diff or ["the files differ in bytes (line endings?)"]


# --------------------------------------------------------------------------------------------- reading LEF

@dataclass
class LefPin:
    name: str
    direction: str | None = None
    use: str | None = None
    shapes: list[tuple[str, db.Region]] = field(default_factory=list)  # (layer, region in dbu)


@dataclass
class LefMacro:
    name: str
    size_um: tuple[float, float] | None = None
    pins: dict[str, LefPin] = field(default_factory=dict)
    obs: list[tuple[str, db.Region]] = field(default_factory=list)


_KEYWORDS = {"END", "MACRO", "PIN", "OBS", "PORT", "LAYER", "RECT", "POLYGON", "SIZE", "DIRECTION", "USE",
             "CLASS", "ORIGIN", "FOREIGN", "SYMMETRY", "SITE", "SHAPE", "PROPERTY", "ANTENNAMODEL"}


def read_lef(path: Path, dbu: float = 0.001) -> dict[str, LefMacro]:
    """The macros of a LEF file (the subset this module writes: SIZE, PIN/PORT/OBS with RECT/POLYGON)."""
    text = Path(path).read_text()
    statements = [s.strip() for s in re.sub(r"#[^\n]*", "", text).replace("\n", " ").split(";")]
    macros: dict[str, LefMacro] = {}
    mac: LefMacro | None = None
    pin: LefPin | None = None
    in_obs = False
    layer = None

    def to_dbu(v: str) -> int:
        return round(float(v) / dbu)

    for st in statements:
        toks = st.split()
        while toks:
            kw = toks[0]
            if kw == "MACRO":
                mac = macros.setdefault(toks[1], LefMacro(toks[1]))
                toks = toks[2:]
            elif kw == "PIN" and mac is not None:
                pin = mac.pins.setdefault(toks[1], LefPin(toks[1]))
                toks = toks[2:]
            elif kw == "OBS" and mac is not None:
                in_obs, layer = True, None
                toks = toks[1:]
            elif kw == "END":
                name = toks[1] if len(toks) > 1 else None
                if pin is not None and name == pin.name:
                    pin, layer = None, None
                    toks = toks[2:]
                elif mac is not None and name == mac.name:
                    mac, pin, in_obs, layer = None, None, False, None
                    toks = toks[2:]
                else:
                    if in_obs and pin is None:
                        in_obs = False
                    # a bare END closes PORT/OBS; `END <name>` closes anything else (SITE, PROPERTYDEFINITIONS)
                    named = len(toks) > 1 and toks[1] not in _KEYWORDS
                    toks = toks[2:] if named else toks[1:]
            elif kw == "PORT":
                toks = toks[1:]
            else:
                break
        if not toks or mac is None:
            continue
        kw = toks[0]
        if kw == "SIZE":
            mac.size_um = (float(toks[1]), float(toks[3]))
        elif kw == "DIRECTION" and pin is not None:
            pin.direction = toks[1]
        elif kw == "USE" and pin is not None:
            pin.use = toks[1]
        elif kw == "LAYER":
            layer = toks[1]
        elif kw in ("RECT", "POLYGON"):
            nums = [to_dbu(v) for v in toks[1:] if v not in ("MASK", "ITERATE")]
            if kw == "RECT":
                reg = db.Region(db.Box(*nums[:4]))
            else:
                reg = db.Region(db.Polygon([db.Point(nums[i], nums[i + 1]) for i in range(0, len(nums), 2)]))
            if layer is None:
                raise LefError(f"{path}: {kw} before any LAYER in macro {mac.name}")
            (pin.shapes if pin is not None else mac.obs).append((layer, reg))
    return macros


# --------------------------------------------------------------------------------------------- LEF vs GDS

def check_lef_against_gds(lef: Path, gds_by_cell: dict[str, Path]) -> list[str]:
    """Every problem found between the LEF and the GDS (empty list: they agree). Checked per cell:
    - the macro exists and SIZE equals the prBoundary;
    - the pin set equals the GDS's labelled pins; DIRECTION/USE agree with the schematic;
    - every pin shape lies on the GDS Metal1, Via1 or Metal2 of the net carrying that pin's label;
    - the pin's Metal1.pin shape, and all of its net's Metal1, Via1 and Metal2, are covered by the PORT;
    - every OBS shape lies on the GDS shapes of its layer and on no pin's net (a router takes OBS for
      another net's metal: a pin's own metal there can leave its pin with no access point, DRT-0073);
    - and every GDS Metal1, Via1 and Metal2 shape of no pin net lies in an OBS of its layer (else the router
      sees free room over the cell's own metal)."""
    macros = read_lef(lef)
    problems: list[str] = []
    for name, gds in gds_by_cell.items():
        if name not in macros:
            problems.append(f"{name}: no MACRO in {lef}")
            continue
        m = macros[name]
        geo = read_cell(gds, name)
        circuit = load_cell(name)
        want = (round(geo.boundary.width() * geo.dbu, 6), round(geo.boundary.height() * geo.dbu, 6))
        if m.size_um is None or tuple(round(v, 6) for v in m.size_um) != want:
            problems.append(f"{name}: SIZE {m.size_um} differs from the prBoundary {want}")
        if set(m.pins) != set(geo.pin_shapes):
            problems.append(f"{name}: LEF pins {sorted(m.pins)} differ from GDS pins {sorted(geo.pin_shapes)}")
        for pname, pin in sorted(m.pins.items()):
            code = circuit.directions.get(pname)
            if pin.direction != DIRECTIONS.get(code):
                problems.append(f"{name}.{pname}: DIRECTION {pin.direction}, schematic says {code}")
            if pin.use != USES.get(pname, "SIGNAL"):
                problems.append(f"{name}.{pname}: USE {pin.use}")
            if not pin.shapes:
                problems.append(f"{name}.{pname}: no PORT shape")
            if pname not in geo.net_metal1:
                continue
            nets = _pin_nets(geo, pname)
            cover = {layer: db.Region() for layer in ROUTING_LAYERS}
            for layer, reg in pin.shapes:
                if layer not in nets:
                    problems.append(f"{name}.{pname}: PORT on {layer}; abrail pins are on {'/'.join(ROUTING_LAYERS)}")
                    continue
                off = reg - nets[layer]
                if not off.is_empty():
                    problems.append(f"{name}.{pname}: LEF shape {reg.bbox()} is off the GDS {layer} of net "
                                    f"{pname} by {off.area() * geo.dbu ** 2:.4f} um2")
                cover[layer] += reg
            uncovered = geo.pin_shapes[pname] - cover["Metal1"]
            if not uncovered.is_empty():
                problems.append(f"{name}.{pname}: the GDS Metal1.pin shape is not covered by the LEF port "
                                f"({uncovered.bbox()})")
            for layer, reg in nets.items():
                left = reg - cover[layer]
                if not left.is_empty():
                    problems.append(f"{name}.{pname}: GDS {layer} of net {pname} at {left.bbox()} is not in "
                                    f"its PORT")
        for layer, reg in m.obs:
            if layer not in geo.layer_regions:
                problems.append(f"{name}: OBS on {layer}, a layer the cell does not draw")
                continue
            if not (reg - geo.layer_regions[layer]).is_empty():
                problems.append(f"{name}: OBS {layer} {reg.bbox()} is off the GDS {layer}")
            for pname in sorted(geo.net_metal1):
                if pname in m.pins and not (reg & _pin_nets(geo, pname)[layer]).is_empty():
                    problems.append(f"{name}: OBS {layer} {reg.bbox()} is metal of pin {pname}'s own net "
                                    f"(a router takes it for another net's: no access point, DRT-0073)")
        # the other way round: all drawn metal of no pin net must lie in an OBS of its layer, or a router
        # sees free room where the cell has metal and routes over it
        for layer in ROUTING_LAYERS:
            pins = db.Region()
            for pname in geo.net_metal1:
                pins += _pin_nets(geo, pname)[layer]
            obs = db.Region()
            for lay, reg in m.obs:
                if lay == layer:
                    obs += reg
            left = (geo.layer_regions.get(layer, db.Region()) - pins) - obs
            if not left.is_empty():
                problems.append(f"{name}: GDS {layer} of no pin net lies in no OBS: {left.merged().count()} "
                                f"shape(s), {left.area() * geo.dbu ** 2:.4f} um2, within {left.bbox()} (a router "
                                f"would route over the cell's own metal)")
    return problems


def _pin_nets(geo: CellGeometry, pin: str) -> dict[str, db.Region]:
    """The GDS shapes of one pin's net, per routing layer."""
    return {"Metal1": geo.net_metal1[pin], "Via1": geo.net_via1[pin], "Metal2": geo.net_metal2[pin]}


def check_or_raise(lef: Path, gds_by_cell: dict[str, Path]) -> None:
    problems = check_lef_against_gds(lef, gds_by_cell)
    if problems:
        raise ToolError(f"{lef} disagrees with the GDS:\n  " + "\n  ".join(problems))


# --------------------------------------------------------------------------------------------- pin access

def _keepout(region: db.Region, space: int, box: db.Box) -> db.Region:
    """Centres where a shape `box` (relative to its centre) comes closer than `space` to `region`, with
    square corners (stricter than a Euclidean corner check); an exact fit is allowed."""
    if region.is_empty():
        return db.Region()
    return region.minkowski_sum(db.Box(-box.right - space + 1, -box.top - space + 1,
                                       -box.left + space - 1, -box.bottom + space - 1))


def _pad(cut: int, enc: tuple[int, int]) -> db.Box:
    half = cut // 2
    return db.Box(-half - enc[0], -half - enc[1], half + enc[0], half + enc[1])


def pin_access_sites(geo: CellGeometry, pin: str) -> db.Region:
    """Where a router may drop a Via1 onto `pin` (the region of possible cut centres; empty: none).

    Why: ORFS routes from Metal2 up (the platform's MIN_ROUTING_LAYER), so a pin is reachable through a
    Via1 on its Metal1 (or a Via2 on its own Metal2: `via2_landing_sites`). A site needs: the cut (V1.a) on
    the pin's Metal1; the via's Metal1 pad (V1.c on one axis, V1.c1 on the other; it may stick out of the
    pin, as a router's via does) at least M1.b from the Metal1 of any other net; its Metal2 pad (M2.c /
    M2.c1) at least Mn.b from the cell's Metal2 of any other net; the cut at least V1.b from any other net's
    Via1. Spacing is taken with square corners (stricter than a Euclidean corner check). Sites are regions
    with a tolerance of one database unit, so an exact fit counts. On the kit's own cells
    (sg13g2_stdcell.gds) it finds a site on all 277 signal pins."""
    u = lambda um: round(um / geo.dbu)  # noqa: E731 - um to database units
    cut = u(rule("V1.a"))
    half = cut // 2
    m1 = geo.net_metal1[pin].merged()
    other = _other_nets(geo, pin)
    on_pin = m1.sized(-(half - 1), -(half - 1), 2)
    free = on_pin - _keepout(other["Via1"], u(rule("V1.b")), _pad(cut, (0, 0)))
    enc_m1 = (u(rule("V1.c")), u(rule("V1.c1")))
    enc_m2 = (u(rule("M2.c")), u(rule("M2.c1")))
    sites = db.Region()
    for e1 in (enc_m1, enc_m1[::-1]):
        m1_ok = free - _keepout(other["Metal1"], u(rule("M1.b")), _pad(cut, e1))
        for e2 in (enc_m2, enc_m2[::-1]):
            sites += m1_ok - _keepout(other["Metal2"], u(rule("Mn.b")), _pad(cut, e2))
    return sites.merged()


def via1_exit_sites(geo: CellGeometry, pin: str) -> db.Region:
    """The Via1 sites (`pin_access_sites`) from which a Metal2 stub leaves in the layer's preferred
    (vertical) direction, up or down: a wire of minimum width (Mn.a) long enough to hold the minimum Metal2
    area (Mn.d) alone, at least Mn.b from the cell's Metal2 of any other net.

    Why: a Via1 pad alone is under the minimum Metal2 area, so a router must draw a stub with it, and it
    then leaves on Metal2. Measured in the block (OpenROAD 26Q2): the ADLBL's RAck had Via1 sites only
    between other nets' horizontal Metal2; it passed pin access, but every route out of it shorted a
    neighbour's Metal2 (20 violations left after 64 detailed-routing iterations)."""
    u = lambda um: round(um / geo.dbu)  # noqa: E731
    w = u(rule("Mn.a"))
    length = -(-u(rule("Mn.d") / rule("Mn.a")) // 1)  # the stub's length holding Mn.d alone
    other = _other_nets(geo, pin)["Metal2"]
    sites = pin_access_sites(geo, pin)
    out = db.Region()
    for stub in (db.Box(-w // 2, -w // 2, w // 2, length - w // 2), db.Box(-w // 2, w // 2 - length, w // 2, w // 2)):
        out += sites - _keepout(other, u(rule("Mn.b")), stub)
    return out.merged()


def via2_landing_sites(geo: CellGeometry, pin: str) -> db.Region:
    """Where a router's Via2 may land from Metal3 on the pin's own Metal2 (cut centres; the cells draw no
    Metal3): the cut (Vn.a) on the pin's Metal2, the Metal2 pad of one of the Via2 the flow's router draws
    (rules.router_via_pads: 0.21 um across, not the rule minimum) at least Mn.b from the Metal2 of any other
    net.

    Why the router's own pads: measured in the block (OpenROAD 26Q2), a landing that fitted a pad of the
    rule minimum (0.20 um) between two other nets' Metal2 one Metal2 pitch above and below left 16 Metal2
    spacing violations that detailed routing could not remove: the router's Via2 pad (0.21 x 0.29 um)
    reached 0.045 um past the wire on each side."""
    u = lambda um: round(um / geo.dbu)  # noqa: E731
    cut = u(rule("Vn.a"))
    m2 = port_regions(geo, pin)["Metal2"]
    if m2.is_empty():
        return db.Region()
    on_pin = m2.sized(-(cut // 2 - 1), -(cut // 2 - 1), 2)
    other = _other_nets(geo, pin)["Metal2"]
    sites = db.Region()
    for w, h in rules.router_via_pads("Via2", "Metal2"):
        pad = db.Box(-u(w) // 2, -u(h) // 2, u(w) - u(w) // 2, u(h) - u(h) // 2)
        sites += on_pin - _keepout(other, u(rule("Mn.b")), pad)
    return sites.merged()


def _other_nets(geo: CellGeometry, pin: str) -> dict[str, db.Region]:
    """What a router sees as obstruction when it reaches `pin`: the cell's Metal1, Metal2 and Via1 that are
    not in the pin's PORT (other nets' metal)."""
    return {layer: geo.layer_regions[layer] - own for layer, own in port_regions(geo, pin).items()}


def unreachable_why(geo: CellGeometry, pin: str) -> str | None:
    """None when a router working from Metal2 up can reach `pin`: through a Via2 landing on its own Metal2
    (`via2_landing_sites`) or a Via1 with a way out on Metal2 (`via1_exit_sites`); else why not."""
    if not via2_landing_sites(geo, pin).is_empty() or not via1_exit_sites(geo, pin).is_empty():
        return None
    why = ("a Via1 fits but no Metal2 stub of the minimum area leaves it up or down"
           if not pin_access_sites(geo, pin).is_empty() else
           "no Via1 site on the pin keeps M1.b / Mn.b / V1.b from the other nets' Metal1 / Metal2 / Via1")
    return (f"{why}, and no Via2 lands on its own Metal2 with Mn.b kept (pin Metal1 "
            f"{geo.net_metal1[pin].bbox()}); a router working from Metal2 cannot reach it")


def check_pin_access(gds_by_cell: dict[str, Path]) -> list[str]:
    """Every signal pin that a router working from Metal2 up cannot reach (`unreachable_why`; empty list:
    all reachable). Supplies are reached by abutment and the power grid, not by the signal router, and are
    not checked."""
    problems = []
    for name, gds in gds_by_cell.items():
        geo = read_cell(gds, name)
        for pin in sorted(geo.net_metal1):
            if pin in SUPPLIES:
                continue
            why = unreachable_why(geo, pin)
            if why:
                problems.append(f"{name}.{pin}: {why}")
    return problems
