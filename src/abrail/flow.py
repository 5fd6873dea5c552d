"""The main job: build every cell in the spec, sign each off (kit DRC, kit LVS, XOR against the kit, spec
check), DRC the abutment array, and write the results the report is made from. Independent cells run in
parallel; every stage is timed."""

from __future__ import annotations

import json
import os
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from abrail.layout.writer import build_cell
from abrail.netlists.circuit import CELL_DIR
from abrail.technology import spec
from abrail.verification.abutment import build_array
from abrail.verification.kitrun import run_drc, run_lvs
from abrail.verification.speccheck import check_gds
from abrail.verification.xor import xor_against_kit

BUILD = Path(os.environ.get("ABRAIL_BUILD", "build"))


def _timed(fn, *args):
    t0 = time.perf_counter()
    out = fn(*args)
    return out, round(time.perf_counter() - t0, 2)


def sign_off_cell(name: str, build: Path) -> dict:
    """Build and check one cell; returns its row of results (JSON-able)."""
    cells = build / "cells"
    cl, t_build = _timed(build_cell, name, cells)
    gds = cells / f"{name}.gds"
    drc, t_drc = _timed(run_drc, gds, name, build / "drc" / name)
    lvs, t_lvs = _timed(run_lvs, gds, CELL_DIR / f"{name}.cdl", name, build / "lvs" / name)
    xor, t_xor = _timed(xor_against_kit, gds, name)
    spec_errors, t_spec = _timed(check_gds, gds, name)
    cs = spec.cell(name)
    return {
        "cell": name,
        "stats": cl.stats(),
        "kit_reference": cs.kit_reference,
        "kit_reference_sites": cs.kit_reference_sites,
        "drc_errors": drc.errors,
        "drc_by_rule": drc.by_rule,
        "lvs_match": lvs.match,
        "lvs_detail": lvs.detail,
        "xor_equal_to": xor.equal_to,
        "xor_closest": xor.closest,
        "xor_closest_um2": xor.closest_xor_um2,
        "xor_compared": xor.compared,
        "spec_errors": spec_errors,
        "seconds": {"place_route_write": t_build, "drc": t_drc, "lvs": t_lvs, "xor": t_xor, "spec": t_spec},
    }


def run_all(build: Path = BUILD, workers: int | None = None) -> dict:
    build.mkdir(parents=True, exist_ok=True)
    names = spec.cell_names()
    workers = workers or max(1, min(len(names), os.cpu_count() or 2))
    t0 = time.perf_counter()
    with ProcessPoolExecutor(max_workers=workers) as ex:
        rows = list(ex.map(sign_off_cell, names, [build] * len(names)))
    t_cells = round(time.perf_counter() - t0, 2)
    array_gds, t_arr_build = _timed(build_array, {n: build / "cells" / f"{n}.gds" for n in names},
                                    build / "abutment" / "abrail_abut_array.gds")
    arr, t_arr = _timed(run_drc, array_gds, "abrail_abut_array", build / "drc" / "abrail_abut_array")
    results = {
        "cells": rows,
        "abutment": {"drc_errors": arr.errors, "drc_by_rule": arr.by_rule, "cells": names},
        "timing_s": {"cells (parallel, %d workers)" % workers: t_cells, "abutment array build": t_arr_build,
                     "abutment array DRC": t_arr},
        "workers": workers,
    }
    (build / "results.json").write_text(json.dumps(results, indent=1, sort_keys=True) + "\n")
    return results


def ok(results: dict) -> bool:
    return results["abutment"]["drc_errors"] == 0 and all(
        r["drc_errors"] == 0 and r["lvs_match"] and not r["xor_equal_to"] and not r["spec_errors"]
        for r in results["cells"])
