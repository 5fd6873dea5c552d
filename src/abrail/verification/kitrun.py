"""Run the kit's own KLayout DRC and LVS decks, as the kit ships them, and read their results."""

from __future__ import annotations

import re
import shutil
import subprocess
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from abrail.errors import ToolError
from abrail.technology import kit


@dataclass
class DrcResult:
    errors: int
    by_rule: dict[str, int] = field(default_factory=dict)
    report: Path | None = None

    @property
    def clean(self) -> bool:
        return self.errors == 0


def _count_lyrdb(path: Path) -> dict[str, int]:
    """Items per rule of one KLayout report database. A report that cannot say how many errors it holds is
    an error, never zero: unreadable XML, no <categories> or no <items> section, an item without a category
    or naming a category the report does not declare."""
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise ToolError(f"{path}: not a readable KLayout report database ({e})") from None
    if root.tag != "report-database":
        raise ToolError(f"{path}: not a KLayout report database (root element <{root.tag}>)")
    cats = root.find("categories")
    if cats is None:
        raise ToolError(f"{path}: the DRC report has no <categories> section: its rules are unknown")
    declared = {(c.findtext("name") or "").strip() for c in cats.iter("category")}
    items = root.find("items")
    if items is None:
        raise ToolError(f"{path}: the DRC report has no <items> section: it says nothing about errors")
    counts: dict[str, int] = {}
    for item in items.findall("item"):
        raw = (item.findtext("category") or "").strip()
        parts = [a or b for a, b in re.findall(r"'([^']*)'|([^.']+)", raw)]
        if not parts:
            raise ToolError(f"{path}: an item without a category")
        if parts[-1] not in declared:
            raise ToolError(f"{path}: an item names the category {raw}, which the report does not declare")
        cat = ".".join(parts)
        counts[cat] = counts.get(cat, 0) + 1
    return counts


def count_reports(dbs: list[Path]) -> dict[str, int]:
    """Items per rule summed over a DRC run's report databases (no report at all is an error, never zero)."""
    if not dbs:
        raise ToolError("no DRC report database to count")
    counts: dict[str, int] = {}
    for f in dbs:
        for k, v in _count_lyrdb(f).items():
            counts[k] = counts.get(k, 0) + v
    return counts


DRC_THREADS = 1  # threads of every KLayout DRC deck (run_drc's docstring says why)


def run_drc(gds: Path, topcell: str, run_dir: Path) -> DrcResult:
    """The kit's run_drc.py --no_density on one top cell. Errors are counted from the .lyrdb files.

    Every deck runs on one thread: run_drc.py hands --density_thr to each deck as its thread count (the main
    deck's tiling, sg13g2_maximal's), by default the machine's core count. KLayout's threaded DRC has been
    reported to crash at random on the kit's decks (the KLayout issue "iHP DRC causes segfaults randomly");
    one thread gives a run whose verdict and whose finishing do not hang on how threads were scheduled. A
    run that does not finish is an error whose text carries the runner's own error lines."""
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [kit.kit_python(), str(kit.drc_runner()), f"--path={gds}", f"--topcell={topcell}",
           f"--run_dir={run_dir}", "--no_density", f"--density_thr={DRC_THREADS}"]
    proc = subprocess.run(cmd, capture_output=True, text=True, env=kit.tool_env())
    (run_dir / "run.log").write_text(proc.stdout + proc.stderr)
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise _runner_error(f"run_drc.py wrote no .lyrdb for {topcell}", proc, run_dir / "run.log")
    counts = count_reports(dbs)
    total = sum(counts.values())
    if proc.returncode != 0 and total == 0:
        raise _runner_error(f"run_drc.py failed on {topcell} with no violations listed", proc, run_dir / "run.log")
    return DrcResult(total, counts, dbs[0])


_ERROR_LINE = re.compile(r"^ERROR\b|\|\s*ERROR\s*\|")  # KLayout's own error lines, the kit runners' logged ones
_CRASH_LINE = re.compile(r"^[\w.]*(Error|Exception)\b|[Ss]egmentation fault|[Aa]borted|Killed|died with")


def _short(line: str, most: int = 300) -> str:
    return line if len(line) <= most else f"{line[:most - 100]} ... {line[-90:]}"


def failure_reason(proc: subprocess.CompletedProcess) -> str:
    """One line on why a kit runner failed, for the error a gate raises: its exit status (a signal named),
    the last two error lines of the tools and the last exception or crash line (else its last two lines),
    so that a failure on another machine tells its cause in the CI log itself."""
    rc = proc.returncode
    status = f"exit {rc}" if rc >= 0 else f"killed by signal {-rc}"
    lines = [ln.strip() for ln in (proc.stdout + proc.stderr).splitlines() if ln.strip()]
    errors = [ln for ln in lines if _ERROR_LINE.search(ln)][-2:]
    crash = [ln for ln in lines if _CRASH_LINE.search(ln) and ln not in errors][-1:]
    said = errors + crash or lines[-2:]
    return f"{status}: " + " | ".join(_short(ln) for ln in said) if said else f"{status}, no output"


def _runner_error(what: str, proc: subprocess.CompletedProcess, log: Path) -> ToolError:
    return ToolError(f"{what} ({failure_reason(proc)}); see {log}")


@dataclass
class LvsResult:
    match: bool
    detail: str
    lvsdb: Path | None = None


def run_lvs(gds: Path, cdl: Path, topcell: str, run_dir: Path) -> LvsResult:
    """The kit's run_lvs.py (deep mode). run_lvs.py exits 0 on a mismatch, so the verdict is read from the
    .lvsdb cross-reference: every circuit pair must be a Match. A non-zero exit (KLayout failed, or the
    runner itself) is an error, whatever the .lvsdb it left says."""
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [kit.kit_python(), str(kit.lvs_runner()), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={topcell}", f"--run_dir={run_dir}", "--run_mode=deep"]
    proc = subprocess.run(cmd, capture_output=True, text=True, env=kit.tool_env())
    log = proc.stdout + proc.stderr
    (run_dir / "run.log").write_text(log)
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if not dbs:
        raise _runner_error(f"run_lvs.py wrote no .lvsdb for {topcell}", proc, run_dir / "run.log")
    if proc.returncode != 0:  # run_lvs.py exits 0 on a mismatch: anything else is a run that did not finish
        raise _runner_error(f"run_lvs.py failed on {topcell}", proc, run_dir / "run.log")
    import klayout.db as db

    lvs = db.LayoutVsSchematic()
    lvs.read(str(dbs[0]))
    xref = lvs.xref()
    pairs = list(xref.each_circuit_pair())
    statuses = []
    for cp in pairs:
        a, b = cp.first(), cp.second()
        name = (a.name if a else None) or (b.name if b else "?")
        statuses.append((name, str(cp.status())))
    ok = bool(pairs) and all(st.endswith("Match") and "NoMatch" not in st for _, st in statuses)
    if re.search(r"Netlists don't match|Status\s*\|\s*FAIL", log):
        ok = False
    detail = "; ".join(f"{n}: {st.split('.')[-1]}" for n, st in statuses) or "no circuits compared"
    return LvsResult(ok, detail, dbs[0])


def run_lvs_netgen(gds: Path, cdl: Path, topcell: str, run_dir: Path) -> LvsResult:
    """LVS with Magic (the kit's magicrc) and netgen (the kit's setup): Magic extracts the layout for LVS,
    the hand-written CDL is given to netgen in its subcircuit form (netgen reads CDL M-lines as built-in
    MOSFETs, which the kit's setup does not match to sg13_lv_*). netgen exits 0 whatever the verdict, so
    the verdict is read from its report: "Circuits match uniquely." and no property error (a wrong W shows
    only there)."""
    run_dir = run_dir.resolve()  # the tools run in run_dir: every path handed to them is absolute
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    env = kit.tool_env()
    script = run_dir / "extract.tcl"
    script.write_text("\n".join([f"gds read {gds.resolve()}", f"load {topcell}", "select top cell", "extract all",
                                  "ext2spice lvs", f"ext2spice -o layout.spice {topcell}", "quit -noprompt", ""]))
    proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), str(script)],
                          cwd=run_dir, capture_output=True, text=True, env=env, timeout=kit.HANG_GUARD_S)
    (run_dir / "magic.log").write_text(proc.stdout + proc.stderr)
    layout = run_dir / "layout.spice"
    if not layout.exists():
        raise _runner_error(f"Magic wrote no LVS netlist for {topcell}", proc, run_dir / "magic.log")
    sch = run_dir / "schematic.spice"
    sch.write_text(_cdl_as_subcircuits(cdl.read_text()))
    report = run_dir / "netgen.out"
    proc = subprocess.run(["netgen", "-batch", "lvs", f"{layout.name} {topcell}", f"{sch.name} {topcell}",
                           str(kit.netgen_setup()), report.name], cwd=run_dir, capture_output=True, text=True,
                          env=env, timeout=kit.HANG_GUARD_S)
    (run_dir / "netgen.log").write_text(proc.stdout + proc.stderr)
    if not report.exists():
        raise _runner_error(f"netgen wrote no report for {topcell}", proc, run_dir / "netgen.log")
    text = report.read_text()
    unique = "Circuits match uniquely." in text
    prop = "Property errors were found" in text
    ok = unique and not prop
    lines = [ln.strip() for ln in text.splitlines() if "match" in ln.lower() or "error" in ln.lower()]
    return LvsResult(ok, f"{topcell}: netgen: " + ("; ".join(lines[-3:]) or "no verdict"), report)


def netgen_mos_tolerance(model: str) -> dict[str, float]:
    """The relative tolerances the kit's netgen setup gives a MOS model's properties ({"w": 0.01, "l": 0.01}),
    read from the setup file: the block of `set devices {}` whose `lappend devices` names the model."""
    text = kit.netgen_setup().read_text()
    for block in text.split("set devices {}")[1:]:
        if model in re.findall(r"lappend devices (\S+)", block):
            m = re.search(r'property "-circuit1 \$dev" tolerance((?:\s*\{\w+ [0-9.]+\})+)', block)
            if m:
                return {k: float(v) for k, v in re.findall(r"\{(\w+) ([0-9.]+)\}", m.group(1))}
    raise ToolError(f"{kit.netgen_setup()}: no tolerance stated for {model}")


def _cdl_as_subcircuits(text: str) -> str:
    """CDL device lines M<name> ... <model> ... as X<name> ... for netgen (trap 4 of the toolchain notes)."""
    out = []
    for ln in text.splitlines():
        if ln[:1] in "Mm":
            ln = "X" + ln
        out.append(ln)
    return "\n".join(out) + "\n"


def schematic_port_order(cdl: Path, topcell: str) -> list[str]:
    """The ports of `.SUBCKT <topcell>` in the schematic, in their order (continuation lines joined)."""
    from abrail.verification.ports import schematic_ports

    return list(schematic_ports(topcell, cdl)[0])


def run_cell_lvs(gds: Path, cdl: Path, topcell: str, run_dir: Path, cell: str | None = None) -> LvsResult:
    """The LVS the spec names for the cell (the kit's KLayout deck unless it states netgen and why), after
    the one comparison neither engine makes: both pair the layout's pins with the schematic's by name, so
    the order of the `.SUBCKT` line is never compared. A cell's port list is ordered (an instance line, a
    SPICE bench or a netlister connects by position), so a schematic whose ports stand in another order
    than the cell's one order (the spec's `pins`) is another cell: a mismatch, named, without running an
    engine."""
    from abrail.technology import spec

    name = cell or topcell
    want = list(spec.pins(name))
    got = schematic_port_order(cdl, topcell)
    if got != want:
        return LvsResult(False, f"{topcell}: the schematic's .SUBCKT line lists the ports {' '.join(got)}; "
                                f"the cell's order is {' '.join(want)} (slice_spec.toml pins)")
    if spec.lvs_engine(name) == "netgen":
        return run_lvs_netgen(gds, cdl, topcell, run_dir)
    return run_lvs(gds, cdl, topcell, run_dir)


def repeated_lvs(gds: Path, cdl: Path, cell: str, run_dir: Path, times: int, lvs=None) -> list[LvsResult]:
    """`times` runs of the cell's LVS (`lvs`, default run_cell_lvs) on the same inputs, started together,
    each in its own folder run_dir/run<i>."""
    from concurrent.futures import ThreadPoolExecutor

    lvs = lvs or run_cell_lvs
    with ThreadPoolExecutor(max_workers=times) as ex:
        return list(ex.map(lambda i: lvs(gds, cdl, cell, run_dir / f"run{i}"), range(times)))


def repeat_problem(cell: str, runs: list[LvsResult]) -> str:
    """"" when every run matched; else one line with the count and each distinct detail (a verdict that
    differs between runs on the same inputs cannot gate)."""
    n = sum(r.match for r in runs)
    if runs and n == len(runs):
        return ""
    return f"{cell}: {n} of {len(runs)} LVS runs on the same inputs match; " + "; ".join(sorted({r.detail for r in runs}))

