"""Where the IHP SG13G2 kit lies. Every path into $PDK_ROOT goes through here."""

from __future__ import annotations

import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from abrail.errors import KitError

KIT_NAME = "ihp-sg13g2"

HANG_GUARD_S = 1800
"""A tool run (Magic, netgen, klayout-pex) still running after this long is taken as hung and stopped with an
error. A guard against a hang, never a budget: no result depends on it (those tools take seconds here)."""


def pdk_root() -> Path:
    """$PDK_ROOT, checked to hold ihp-sg13g2; a clear error otherwise."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2 (e.g. /opt/pdk)")
    path = Path(root)
    if not (path / KIT_NAME).is_dir():
        raise KitError(f"PDK_ROOT={root} has no {KIT_NAME} folder: abrail builds for IHP SG13G2 only")
    return path


def kit_dir() -> Path:
    return pdk_root() / KIT_NAME


def _must(path: Path) -> Path:
    if not path.exists():
        raise KitError(f"the kit file {path} is missing: is PDK_ROOT the SG13G2 kit abrail was written for?")
    return path


def layer_properties() -> Path:
    return _must(kit_dir() / "libs.tech/klayout/tech/sg13g2.lyp")


def drc_rules_json() -> Path:
    return _must(kit_dir() / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")


def drc_runner() -> Path:
    return _must(kit_dir() / "libs.tech/klayout/tech/drc/run_drc.py")


def lvs_runner() -> Path:
    return _must(kit_dir() / "libs.tech/klayout/tech/lvs/run_lvs.py")


def magicrc() -> Path:
    return _must(kit_dir() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc")


def magic_cifin() -> Path:
    """Magic's GDS input style for the kit (how Magic turns GDS layers into its own)."""
    return _must(kit_dir() / "libs.tech" / "magic" / "ihp-sg13g2-cifin.tech")


def netgen_setup() -> Path:
    return _must(kit_dir() / "libs.tech" / "netgen" / "ihp-sg13g2_setup.tcl")


def stdcell_gds() -> Path:
    return _must(kit_dir() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")


def stdcell_cdl() -> Path:
    return _must(kit_dir() / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl")


def stdcell_lef() -> Path:
    return _must(kit_dir() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")


def flow_home() -> Path:
    """OpenROAD-flow-scripts' flow folder ($FLOW_HOME)."""
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").exists():
        raise KitError("FLOW_HOME is not set to OpenROAD-flow-scripts' flow folder (with its Makefile)")
    return Path(home)


def platform_tech_lef() -> Path:
    """The flow's technology LEF for the kit: the vias its router draws are defined there."""
    return _must(flow_home() / "platforms" / KIT_NAME / "lef" / "sg13g2_tech.lef")


def kit_python() -> str:
    """The Python that runs the kit's run_drc.py / run_lvs.py (needs klayout, docopt, pyyaml)."""
    exe = os.environ.get("PYTHON_EXE")
    if exe and Path(exe).exists():
        return exe
    raise KitError("PYTHON_EXE is not set to a Python with klayout and docopt: the kit's DRC/LVS runners need it")


def tool_env() -> dict[str, str]:
    """The environment for the kit's tools: PDK must name ihp-sg13g2 (the machine default is sky130A)."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = KIT_NAME
    return env


# ------------------------------------------------------------------------------------- the kit's corners

@dataclass(frozen=True)
class KitCorner:
    """A corner as the kit defines it: the MOS section of libs.tech/ngspice/models/cornerMOSlv.lib (the
    file's own "Corner naming scheme" line names it by `scheme`), and the nominal voltage and temperature of
    the kit's standard-cell library of the same corner (`kit_library`)."""
    name: str
    section: str
    scheme: str
    kit_library: str
    vdd: float
    temp_c: float

    def line(self) -> str:
        return f"{self.name}: {self.section}, {self.vdd:g} V, {self.temp_c:g} C"


# The corners abrail simulates, stated here apart from the specification's (which the characterizer and the
# benches use), and read back from the kit's own files by kit_corner() each time they are used; the
# independent Liberty check simulates these, and ngspice.run refuses a deck that is not one of them.
KIT_CORNERS = {
    "typ": KitCorner("typ", "mos_tt", "typical mean", "sg13g2_stdcell_typ_1p20V_25C", 1.20, 25.0),
    "slow": KitCorner("slow", "mos_ss", "worst case", "sg13g2_stdcell_slow_1p08V_125C", 1.08, 125.0),
}


def corner_models() -> Path:
    return _must(kit_dir() / "libs.tech/ngspice/models/cornerMOSlv.lib")


def kit_corner(name: str) -> KitCorner:
    """The corner `name` of KIT_CORNERS, checked against the kit's files: cornerMOSlv.lib has the section
    once, and its naming-scheme line gives the section's suffix to the corner's scheme phrase ("worst
    case=ss"); the kit's standard-cell library of the corner is named so and states the same nom_voltage,
    nom_temperature and operating-condition voltage and temperature. Any difference is a KitError."""
    if name not in KIT_CORNERS:
        raise KitError(f"no kit corner {name!r} (abrail simulates {', '.join(KIT_CORNERS)})")
    return _kit_corner_checked(str(kit_dir()), name)


@lru_cache(maxsize=None)
def _kit_corner_checked(root: str, name: str) -> KitCorner:
    c = KIT_CORNERS[name]
    models = corner_models()
    text = models.read_text(errors="replace")
    scheme = re.search(r"^\*\s*Corner naming scheme:(.*)$", text, re.M)
    if not scheme:
        raise KitError(f"{models}: no 'Corner naming scheme' line: cannot tell which section is the {name} corner")
    pairs = {k.strip().lower(): v.strip().lower() for k, v in
             (p.split("=", 1) for p in scheme.group(1).split(",") if "=" in p)}
    if c.section != f"mos_{pairs.get(c.scheme, '?')}":
        raise KitError(f"{models}: its naming scheme gives {c.scheme!r} the section mos_{pairs.get(c.scheme, '?')}, "
                       f"abrail's {name} corner is {c.section}")
    found = len(re.findall(rf"^\.lib\s+{re.escape(c.section)}\s*$", text, re.M | re.I))
    if found != 1:
        raise KitError(f"{models}: {found} sections .LIB {c.section}, one is needed for the {name} corner")
    lib = _must(kit_dir() / "libs.ref/sg13g2_stdcell/lib" / f"{c.kit_library}.lib")
    head = lib.read_text(errors="replace")
    head = head[:head.find("cell (")] if "cell (" in head else head
    got = {}
    for key, pat in (("library", r"^\s*library\s*\(\s*([\w.]+)\s*\)"),
                     ("nom_voltage", r"^\s*nom_voltage\s*:\s*([-+0-9.eE]+)\s*;"),
                     ("nom_temperature", r"^\s*nom_temperature\s*:\s*([-+0-9.eE]+)\s*;"),
                     ("voltage", r"^\s*operating_conditions\s*\([^)]*\)\s*\{[^}]*?\bvoltage\s*:\s*([-+0-9.eE]+)\s*;"),
                     ("temperature", r"^\s*operating_conditions\s*\([^)]*\)\s*\{[^}]*?\btemperature\s*:\s*([-+0-9.eE]+)\s*;")):
        m = re.search(pat, head, re.M)
        if not m:
            raise KitError(f"{lib}: no readable {key}: cannot check the {name} corner against it")
        got[key] = m.group(1)
    try:
        nums = {k: float(v) for k, v in got.items() if k != "library"}
    except ValueError:
        raise KitError(f"{lib}: {got} are not numbers") from None
    want = {"nom_voltage": c.vdd, "voltage": c.vdd, "nom_temperature": c.temp_c, "temperature": c.temp_c}
    off = [f"{k} {nums[k]:g} (abrail: {v:g})" for k, v in want.items() if abs(nums[k] - v) > 1e-9]
    if got["library"] != c.kit_library or off:
        raise KitError(f"{lib}: library {got['library']}, {', '.join(off) or 'values as stated'}: not abrail's {name} "
                       f"corner ({c.line()})")
    return c


# ------------------------------------------------------------------------------------- the machine's tools

TOOLS = {
    "openroad": "OpenROAD (the routed block)", "sta": "OpenSTA (Liberty and block timing)",
    "yosys": "Yosys (the block's synthesis)", "magic": "Magic (extraction, netgen LVS)",
    "netgen": "netgen (LVS)", "ngspice": "ngspice (every bench)", "klayout": "KLayout (the kit's DRC/LVS)",
    "iverilog": "Icarus Verilog (model checks)", "vvp": "Icarus Verilog's vvp (model checks)",
}


def machine_problems() -> list[str]:
    """What this machine lacks of the tools and kit abrail runs (not served by a package registry): one
    line each; empty when everything is there."""
    import shutil
    import subprocess

    out: list[str] = []
    try:
        for f in (layer_properties, drc_rules_json, drc_runner, lvs_runner, magicrc, netgen_setup, stdcell_gds):
            f()
    except KitError as e:
        out.append(str(e))
    try:
        exe = kit_python()
        r = subprocess.run([exe, "-c", "import klayout.db, docopt"], capture_output=True, text=True)
        if r.returncode != 0:
            out.append(f"PYTHON_EXE={exe} cannot import klayout and docopt (the kit's run_drc.py / run_lvs.py)")
    except KitError as e:
        out.append(str(e))
    try:
        platform_tech_lef()
    except KitError as e:
        out.append(str(e))
    for tool, what in TOOLS.items():
        if shutil.which(tool) is None:
            out.append(f"{tool} is not on PATH: {what}")
    return out


def main() -> int:
    """`python -m abrail.technology.kit`: one line per missing tool or kit file; exit 1 if any."""
    import sys

    problems = machine_problems()
    for p in problems:
        print(f"abrail: {p}", file=sys.stderr)
    if not problems:
        print(f"machine: {KIT_NAME} kit, its runners, ORFS and {len(TOOLS)} tools found")
    return 1 if problems else 0


if __name__ == "__main__":
    raise SystemExit(main())
