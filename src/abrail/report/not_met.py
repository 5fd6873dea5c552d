"""The one list of what is not met: every row of abrail requirements and every goal figure of the
specification (not_met.toml beside this file, each row naming its source), each row's status computed from
what this run's tests and build measured or found built.

Evidence is build/test/evidence.json, written at the end of every test session (tests/conftest.py): the
outcome of every test that ran (node id -> passed / failed / skipped) and the figures tests recorded; and
build/figures.json, the figures `make all` measured (the ADLBL energy sweep on its extracted netlist). A row
stands (is not met) when its probe finds it not built, not measured, failing or outside its limit; it is met
only when the evidence shows it. `python -m abrail.report.not_met` prints the rows still standing under a
line `Not yet met: N`; with `--release` it exits 1 while N > 0 (the Makefile's release target).
"""

from __future__ import annotations

import argparse
import json
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from abrail.errors import AbrailError
from abrail.technology import spec

ROWS = Path(__file__).with_name("not_met.toml")
ROOT = Path(__file__).resolve().parents[3]
EVIDENCE = ROOT / "build" / "test" / "evidence.json"
MAIN_JOB_FIGURES = ROOT / "build" / "figures.json"  # figures `make all` measured (the energy sweeps)
LIB_FILES = {"typ": "abrail_typ_1p20V_25C.lib", "slow": "abrail_slow_1p08V_125C.lib",
             "fast": "abrail_fast_1p32V_m40C.lib"}


@dataclass
class Evidence:
    outcomes: dict[str, str] = field(default_factory=dict)  # "file.py::test[params]" -> passed/failed/...
    figures: dict[str, float] = field(default_factory=dict)

    @classmethod
    def read(cls, path: Path = EVIDENCE, main_job: Path = MAIN_JOB_FIGURES) -> "Evidence":
        """The test run's evidence, with the figures the main job measured (a test's figure wins)."""
        data = json.loads(path.read_text()) if path.exists() else {}
        figures = json.loads(main_job.read_text()) if main_job.exists() else {}
        figures.update(data.get("figures", {}))
        return cls(dict(data.get("outcomes", {})), figures)

    def find(self, name: str) -> list[str]:
        """Outcomes of the tests called `name` (file::function[params], params in any order)."""
        file_func, _, params = name.partition("[")
        want = set(params.rstrip("]").split("-")) if params else None
        out = []
        for node, outcome in self.outcomes.items():
            nf, _, np_ = node.split("/")[-1].partition("[")
            if nf != file_func:
                continue
            if (set(np_.rstrip("]").split("-")) if np_ else None) == want:
                out.append(outcome)
        return out


@dataclass
class Status:
    row: dict
    met: bool
    why: str  # what stands in the way ("" when met)


def _finite(v) -> bool:
    """A figure is a measurement only when it is a finite number (bool is not a figure)."""
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def _tests(ev: Evidence, names: list[str]) -> str:
    """"" when every named test ran and passed, else the first reason."""
    for n in names:
        got = ev.find(n)
        if not got:
            return f"not measured: {n} did not run"
        if any(o != "passed" for o in got):
            return f"failing: {n} {sorted(set(got))}"
    return ""


def _expand(names: list[str]) -> list[str]:
    """{cell}, {static} and {handshake} stand for every spec cell of that kind."""
    cells = spec.cell_names()
    kinds = {"{cell}": cells, "{static}": spec.static_cells(),
             "{handshake}": [c for c in cells if spec.is_handshake(c)]}
    out = []
    for n in names:
        key = next((k for k in kinds if k in n), None)
        out += [n.replace(key, c) for c in kinds[key]] if key else [n]
    return out


# a dual-rail cell without a handshake: its protocol bench on the extracted cell, per corner
PROTOCOL_TESTS = {"abrail_wddl_buf_1": [
    "test_11_wddl_bench.py::test_protocol_completes_with_valid_code_words_and_spacers[{corner}]"]}


def cell_checks(cell: str) -> list[str]:
    """The tests a counted cell passes (by name): what 'counted' means."""
    names = [f"test_04_signoff.py::test_kit_drc_clean[{cell}]",
             "test_04_signoff.py::test_abutment_array_drc_clean",
             f"test_04_signoff.py::test_kit_lvs_matches_hand_written_schematic[{cell}]",
             f"test_04_signoff.py::test_lvs_verdict_is_the_same_in_runs_started_together[{cell}]",
             f"test_04_signoff.py::test_lvs_fails_on_any_two_ports_exchanged[{cell}]",
             f"test_04_signoff.py::test_lvs_fails_just_past_the_engines_tolerance[{cell}]",
             "test_04_signoff.py::test_lvs_cases_of_ports_and_tolerance_give_their_stated_verdicts",
             f"test_04_signoff.py::test_no_kit_cell_is_equal[{cell}]",
             f"test_13_report.py::test_measured_slice_numbers_equal_the_spec[{cell}]",
             f"test_01_netlists.py::test_ports_agree_in_every_view[{cell}]",
             f"test_08_lef.py::test_lef_agrees_with_gds[{cell}]",
             f"test_08_lef.py::test_signal_pins_reachable_from_metal2[{cell}]",
             f"test_05_damage.py::test_metal1_space_cut_fails_drc[{cell}]",
             f"test_05_damage.py::test_removed_only_contact_fails_lvs[{cell}]",
             f"test_05_damage.py::test_swapped_pins_fail_lvs[{cell}]",
             f"test_08_lef.py::test_moved_pin_rect_is_caught[{cell}]"]
    for corner in ("typ", "slow"):
        names += [t.format(corner=corner) for t in PROTOCOL_TESTS.get(cell, [])]
        if spec.is_handshake(cell):
            names += [f"test_06_liberty.py::test_handshake_arc_resimulation_within_tolerance[{cell}-{corner}]",
                      f"test_10_adlbl_bench.py::test_extracted_chain_completes_32_random_cycles_and_agrees_with_the_model[{corner}]"]
        else:
            names += [f"test_06_liberty.py::test_arc_resimulation_within_tolerance[{cell}-{corner}]",
                      f"test_07_functional.py::test_extracted_netlist_matches_model[{cell}-{corner}]"]
    return names


BLOCK_TESTS = ["test_09_block.py::test_our_cells_survive_place_and_route",
               "test_09_block.py::test_opensta_reads_our_libs",
               "test_09_block.py::test_block_kit_drc_clean",
               "test_09_block.py::test_block_kit_lvs_matches"]


def _block(ev: Evidence, cell: str) -> str:
    if cell not in spec.block_cells():
        why = spec.load()["cells"].get(cell, {}).get("not_in_block_why", "")
        return "not in the routed block" + (f": {why}" if why else "")
    return _tests(ev, BLOCK_TESTS)


def evaluate(row: dict, ev: Evidence) -> Status:
    probe = row.get("probe")
    cell = row.get("cell")
    if probe is None:
        return Status(row, False, "not built")
    if cell is not None and cell not in spec.cell_names():
        return Status(row, False, "not built")
    if probe == "cell":
        why = _tests(ev, cell_checks(cell)) or _block(ev, cell)
    elif probe == "tests":
        why = _tests(ev, _expand(row["tests"]))
    elif probe == "block":
        why = _block(ev, cell)
    elif probe == "corner":
        corner = row["corner"]
        if not (ROOT / "lib" / LIB_FILES[corner]).exists():
            why = "not built"
        else:
            why = _tests(ev, [f"test_06_liberty.py::test_opensta_reads_the_library[{corner}]"]
                         + [f"test_06_liberty.py::test_arc_resimulation_within_tolerance[{c}-{corner}]"
                            for c in spec.static_cells()])
    elif probe == "width":
        sites = spec.cell(cell).width_sites
        why = (_tests(ev, [f"test_13_report.py::test_measured_slice_numbers_equal_the_spec[{cell}]"])
               or (f"{sites} sites drawn, the goal is at most {row['max']}" if sites > row["max"] else ""))
    elif probe == "figure":
        v = ev.figures.get(row["figure"])
        if v is None:
            why = f"not measured ({row['figure']})"
        elif not _finite(v):  # NaN compares false with any limit: it would read as met
            why = f"not measured ({row['figure']} = {v!r} is not a finite number)"
        elif "max" in row and v > row["max"]:
            why = f"{row['figure']} = {v:g}, the goal is at most {row['max']:g}"
        elif "min" in row and v < row["min"]:
            why = f"{row['figure']} = {v:g}, the goal is at least {row['min']:g}"
        else:
            why = ""
    elif probe == "deviation":
        if not row.get("deviation"):
            raise AbrailError(f"{ROWS.name}: row {row['id']} is a deviation without its reason (deviation = ...)")
        why = f"deviation: {row['deviation']}"
    else:
        raise AbrailError(f"{ROWS.name}: row {row['id']} names an unknown probe {probe!r}")
    return Status(row, not why, why)


def rows(path: Path = ROWS) -> list[dict]:
    data = tomllib.loads(path.read_text())
    out = data.get("row", [])
    ids = [r.get("id") for r in out]
    if len(set(ids)) != len(ids) or None in ids:
        raise AbrailError(f"{path.name}: every row needs its own id")
    return out


def standing(ev: Evidence | None = None, path: Path = ROWS) -> list[Status]:
    """The rows not yet met, in the file's order."""
    ev = Evidence.read() if ev is None else ev
    return [s for s in (evaluate(r, ev) for r in rows(path)) if not s.met]


def text(statuses: list[Status]) -> str:
    lines = [f"Not yet met: {len(statuses)}"]
    lines += [f"- {s.row['id']}: {s.row['what']} ({s.row['source']}): {s.why}" for s in statuses]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="abrail.report.not_met", description=__doc__.splitlines()[0])
    ap.add_argument("--evidence", type=Path, default=EVIDENCE)
    ap.add_argument("--figures", type=Path, default=MAIN_JOB_FIGURES)
    ap.add_argument("--release", action="store_true", help="exit 1 while any row stands")
    args = ap.parse_args(argv)
    st = standing(Evidence.read(args.evidence, args.figures))
    print(text(st))
    if args.release and st:
        print(f"abrail: no release while {len(st)} row(s) of the not-met list stand", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
