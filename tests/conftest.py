"""Shared fixtures: every cell of the spec is built once per test session, from source, into build/test."""

from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from abrail.layout.writer import build_cell
from abrail.technology import spec

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")
BUILD = ROOT / "build" / "test"
CELLS = spec.cell_names()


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
