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
    root = ET.parse(path).getroot()
    counts: dict[str, int] = {}
    items = root.find("items")
    if items is None:
        return counts
    for item in items.findall("item"):
        cat = (item.findtext("category") or "?").strip().strip("'")
        counts[cat] = counts.get(cat, 0) + 1
    return counts


def run_drc(gds: Path, topcell: str, run_dir: Path) -> DrcResult:
    """The kit's run_drc.py --no_density on one top cell. Errors are counted from the .lyrdb files."""
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [kit.kit_python(), str(kit.drc_runner()), f"--path={gds}", f"--topcell={topcell}",
           f"--run_dir={run_dir}", "--no_density"]
    proc = subprocess.run(cmd, capture_output=True, text=True, env=kit.tool_env())
    (run_dir / "run.log").write_text(proc.stdout + proc.stderr)
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise ToolError(f"run_drc.py wrote no .lyrdb for {topcell} (exit {proc.returncode}); see {run_dir}/run.log")
    counts: dict[str, int] = {}
    for f in dbs:
        for k, v in _count_lyrdb(f).items():
            counts[k] = counts.get(k, 0) + v
    total = sum(counts.values())
    if proc.returncode != 0 and total == 0:
        raise ToolError(f"run_drc.py failed on {topcell} (exit {proc.returncode}) with no violations listed; "
                        f"see {run_dir}/run.log")
    return DrcResult(total, counts, dbs[0])


@dataclass
class LvsResult:
    match: bool
    detail: str
    lvsdb: Path | None = None


def run_lvs(gds: Path, cdl: Path, topcell: str, run_dir: Path) -> LvsResult:
    """The kit's run_lvs.py (deep mode). run_lvs.py exits 0 on a mismatch, so the verdict is read from the
    .lvsdb cross-reference: every circuit pair must be a Match."""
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
        raise ToolError(f"run_lvs.py wrote no .lvsdb for {topcell} (exit {proc.returncode}); see {run_dir}/run.log")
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
