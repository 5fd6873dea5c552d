"""Shared fixtures: every cell of the spec is built once per test session, from source, into build/test."""

from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from abrail.layout.writer import build_cell
from abrail.technology import spec

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")
# cases for the checks written outside the project (../shared/cases beside the checkout, as CI has it)
SHARED_CASES = ROOT.parent / "shared" / "cases"
BUILD = ROOT / "build" / "test"
CELLS = spec.cell_names()
STATIC = spec.static_cells()  # cells with a combinational function (NLDM Liberty, Verilog check)


def pytest_sessionstart(session):
    """One check of the machine before any test: a missing kit or tool is one line each, not a failure in
    every test that needs it."""
    from abrail.technology import kit

    problems = kit.machine_problems()
    if problems:
        pytest.exit("abrail: this machine cannot run the tests:\n" + "\n".join(f"abrail: {p}" for p in problems),
                    returncode=2)


@pytest.fixture(scope="session")
def build_dir() -> Path:
    if BUILD.exists():
        shutil.rmtree(BUILD)
    BUILD.mkdir(parents=True)
    return BUILD


@pytest.fixture(scope="session")
def built(build_dir) -> dict:
    """name -> CellLayout, with <name>.gds in build_dir/cells."""
    return {name: build_cell(name, build_dir / "cells") for name in CELLS}


def shared_case(name: str) -> Path:
    """The folder of one shared case (../shared/cases/<name>); a missing folder fails the test that needs it."""
    path = SHARED_CASES / name
    if not (path / "README.md").is_file():
        pytest.fail(f"abrail: shared case {name} not found at {path} (../shared must sit beside the checkout)")
    return path


def case_tables(name: str) -> list[list[dict[str, str]]]:
    """Every table in a shared case's README (a run of lines starting with "|"), each a list of rows, each row a
    dict keyed by the header's column names (cells stripped of spaces and backticks); a README without a
    table, a table without rows, or a row with another number of columns than its header, fails the test
    that needs it."""
    path = shared_case(name) / "README.md"
    tables: list[list[dict[str, str]]] = []
    head = None
    for ln in path.read_text().splitlines():
        if not ln.lstrip().startswith("|"):
            if head is not None and not tables[-1]:
                pytest.fail(f"abrail: {path}: a table with no rows under its header {head}")
            head = None
            continue
        cols = [c.strip().strip("`").strip() for c in ln.strip().strip("|").split("|")]
        if head is None:
            head = cols
            tables.append([])
        elif not set("".join(cols)) <= {"-", ":"}:
            if len(cols) != len(head):
                pytest.fail(f"abrail: {path}: a table row with {len(cols)} columns, the header has {len(head)}: {ln}")
            tables[-1].append(dict(zip(head, cols)))
    if head is not None and not tables[-1]:
        pytest.fail(f"abrail: {path}: a table with no rows under its header {head}")
    if not tables:
        pytest.fail(f"abrail: {path} holds no table rows")
    return tables


def case_table(name: str) -> list[dict[str, str]]:
    """The rows of the one table in a shared case's README (case_tables); a README with more than one table
    fails the test that needs it."""
    tables = case_tables(name)
    if len(tables) != 1:
        pytest.fail(f"abrail: {shared_case(name) / 'README.md'} holds {len(tables)} tables, one was expected")
    return tables[0]


def apply_patch(text: str, patch: str) -> str:
    """`text` with the hunks of a unified diff applied; each hunk's old lines must occur exactly once."""
    import re

    for hunk in re.split(r"^@@[^\n]*@@[^\n]*\n", patch, flags=re.M)[1:]:
        old, new = [], []
        for ln in hunk.splitlines():
            if ln.startswith("\\"):
                continue
            tag, body = (ln[:1], ln[1:]) if ln else (" ", "")
            if tag in " -":
                old.append(body)
            if tag in " +":
                new.append(body)
        o, n = "\n".join(old) + "\n", "\n".join(new) + "\n"
        assert text.count(o) == 1, f"a hunk's old lines occur {text.count(o)} times:\n{o}"
        text = text.replace(o, n)
    return text


_FILE_SECONDS: dict[str, float] = {}
_OUTCOMES: dict[str, str] = {}
_FIGURES: dict[str, float] = {}


@pytest.fixture(scope="session")
def record_figure():
    """record_figure(name, value): a figure this run measured, for the not-met list (not_met.toml)."""
    def rec(name: str, value: float) -> None:
        _FIGURES[name] = float(value)
    return rec


def pytest_runtest_logreport(report):
    """Wall time per test file (setup, call and teardown, fixtures included): the CI stage table (information,
    never a verdict); and each test's outcome, the evidence of the not-met list."""
    name = report.nodeid.split("::")[0]
    _FILE_SECONDS[name] = _FILE_SECONDS.get(name, 0.0) + report.duration
    if report.failed:
        _OUTCOMES[report.nodeid] = "failed"
    elif report.skipped:
        _OUTCOMES.setdefault(report.nodeid, "skipped")
    elif report.when == "call":
        _OUTCOMES.setdefault(report.nodeid, "passed")


def pytest_terminal_summary(terminalreporter):
    import json

    from abrail.report import not_met

    tr = terminalreporter
    if _FILE_SECONDS:
        tr.write_sep("-", "stage times (s) by test level")
        tr.write_line("| test level | seconds |")
        tr.write_line("|---|---|")
        for name in sorted(_FILE_SECONDS):
            tr.write_line(f"| {name} | {_FILE_SECONDS[name]:.0f} |")
        tr.write_line(f"| all levels | {sum(_FILE_SECONDS.values()):.0f} |")
    not_met.EVIDENCE.parent.mkdir(parents=True, exist_ok=True)
    not_met.EVIDENCE.write_text(json.dumps({"outcomes": _OUTCOMES, "figures": _FIGURES}, indent=0,
                                           sort_keys=True) + "\n")
    tr.write_sep("-", "rows not yet met (src/abrail/report/not_met.toml)")
    tr.write_line(not_met.text(not_met.standing(not_met.Evidence(_OUTCOMES, _FIGURES))))


def extracted_names(circuit) -> dict[str, str]:
    """Every internal net of `circuit` named as an extractor names it (int_N); pins keep their names."""
    internal = sorted({n for d in circuit.devices for n in (d.drain, d.gate, d.source)} - set(circuit.pins))
    return {n: f"int_{i}" for i, n in enumerate(internal)}


def write_as_extracted(circuit, path: Path, rename: dict[str, str], extra=()) -> Path:
    """`circuit` written as an extracted netlist: X-lines, nets renamed by `rename`, `extra` lines (capacitors,
    stray devices) before .ENDS."""
    lines = [f".SUBCKT {circuit.name} " + " ".join(circuit.pins)]
    for i, d in enumerate(circuit.devices):
        n = lambda x: rename.get(x, x)  # noqa: E731
        lines.append(f"X{i} {n(d.drain)} {n(d.gate)} {n(d.source)} {d.bulk} {d.model} w={d.w_um}u l=0.13u")
    path.write_text("\n".join(lines + list(extra) + [".ENDS"]) + "\n")
    return path
