"""The main job: build every cell in the spec, sign each off (kit DRC, kit LVS, XOR against the kit, spec
check), DRC the abutment array, and write the results the report is made from. Independent cells run in
parallel; every stage is timed."""

from __future__ import annotations

import json
import math
import os
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from abrail.errors import RoutingError
from abrail.layout.writer import build_cell
from abrail.netlists.circuit import CELL_DIR
from abrail.technology import spec
from abrail.verification.abutment import build_array
from abrail.verification.kitrun import run_cell_lvs, run_drc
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
    lvs, t_lvs = _timed(run_cell_lvs, gds, CELL_DIR / f"{name}.cdl", name, build / "lvs" / name)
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
        "xor_closest": xor.match(),
        "xor_closest_um2": xor.closest_xor_um2,
        "xor_compared": xor.compared,
        "xor_fraction": round(xor.fraction, 6),
        "xor_margin": round(xor.margin, 6),
        "xor_line": xor.line(),
        "spec_errors": spec_errors,
        "seconds": {"place_route_write": t_build, "drc": t_drc, "lvs": t_lvs, "xor": t_xor, "spec": t_spec},
    }


def run_all(build: Path = BUILD, workers: int | None = None) -> dict:
    build.mkdir(parents=True, exist_ok=True)
    names = spec.cell_names()
    workers = workers or max(1, min(len(names), os.cpu_count() or 2))
    t0 = time.perf_counter()
    with ProcessPoolExecutor(max_workers=workers) as ex:
        rows = []
        for r in ex.map(sign_off_cell, names, [build] * len(names)):
            rows.append(r)
            print(f"abrail: {r['cell']} signed off (DRC {r['drc_errors']}, LVS {'match' if r['lvs_match'] else 'NO MATCH'})",
                  flush=True)
            print(f"abrail: {r['xor_line']}", flush=True)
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


# --- extraction, function, views, comparison with the kit, routed block ------------------------

def _extract_all(build: Path) -> dict:
    """Both engines on our cells and on the kit's cells of the same function; capacitance of each output."""
    from abrail.extraction.engines import ENGINES, extract
    from abrail.netlists.circuit import load_cell, parse_cdl
    from abrail.technology import kit

    rows = []
    jobs = []
    for name in spec.cell_names():
        c = load_cell(name)
        jobs.append((name, build / "cells" / f"{name}.gds", CELL_DIR / f"{name}.cdl", c, "ours"))
        ref = spec.cell(name).kit_reference
        if ref:
            kc = parse_cdl(kit.stdcell_cdl().read_text(), ref, str(kit.stdcell_cdl()))
            jobs.append((ref, kit.stdcell_gds(), kit.stdcell_cdl(), kc, "kit"))
    seen = set()
    for name, gds, cdl, circ, who in jobs:
        if name in seen:
            continue
        seen.add(name)
        outs = [p for p in circ.pins if circ.directions.get(p) == "O"]
        per = {}
        for eng in ENGINES:
            x = extract(name, gds, cdl, circ.pins, eng, build / "pex" / eng / name)
            per[eng] = {o: {"total_fF": x.total_fF(o), "coupling_fF": x.coupling_fF(o)} for o in outs}
        rows.append({"cell": name, "who": who, "outputs": outs, "engines": per})
    return {"rows": rows}


SENSE_NETS = ("sT", "sF")  # the directional latch's sense-amplifier outputs
OUTPUT_RAILS = ("ZT", "ZF")


def pair_difference(a_fF: float, b_fF: float) -> tuple[float, float]:
    """A pair's capacitance difference: first minus second in aF (0.1 aF), and its size in % of the LARGER of
    the two (0.01 %), so the percentage is the same whichever net is named first."""
    d = a_fF - b_fF
    return round(1000 * d, 1), round(100 * abs(d) / max(a_fF, b_fF), 2)


def _sense_amp_caps(build: Path, cells: list[str] | None = None) -> dict:
    """Per handshake slice and engine: the extracted capacitance (to ground and every other net) of the two
    sense-amplifier outputs and of the two output rails, and each pair's difference in aF and % of the
    larger, from the extractions in build/pex/<engine>/<cell>. Internal nets are found by their place in the
    circuit (extraction/netcaps.py)."""
    from abrail.extraction.engines import ENGINES
    from abrail.extraction.netcaps import net_caps_fF
    from abrail.netlists.circuit import load_cell

    out = {}
    for name in (spec.cell_names() if cells is None else cells):
        if not spec.is_handshake(name):
            continue
        c = load_cell(name)
        per = {}
        for eng in ENGINES:
            caps = net_caps_fF(c, build / "pex" / eng / name / f"{name}.pex.spice", [*SENSE_NETS, *OUTPUT_RAILS])
            row = {n: round(v, 4) for n, v in caps.items()}
            for a, b in (SENSE_NETS, OUTPUT_RAILS):
                row[f"{a}-{b}_aF"], row[f"{a}-{b}_pct"] = pair_difference(caps[a], caps[b])
            per[eng] = row
        out[name] = per
    return out


def _functional(build: Path) -> dict:
    from abrail.extraction.engines import STUDY_ENGINE
    from abrail.simulation.functional import functional_check_corners

    out = {}
    for name in spec.static_cells():
        netlist = build / "pex" / STUDY_ENGINE / name / f"{name}.pex.spice"
        res = functional_check_corners(name, netlist, build / "functional" / name)
        out[name] = {k: {"ok": r.ok, "vectors": len(r.vectors), "summary": r.summary()} for k, r in res.items()}
    return out


def worst_differences(entries, corner: str) -> tuple[dict[str, float], dict[str, dict]]:
    """From the independent check's entries at one corner: the LARGEST |relative difference| (%) of each
    table (the between-grid points gathered as one kind), and per arc its between-grid entries (ok when all
    are, the largest difference and the point). A difference that is not a number is the largest."""
    worst: dict[str, float] = {}
    arcs: dict[str, dict] = {}

    def larger(a: float, b: float) -> float:
        return b if math.isnan(b) or b > a else a

    for e in entries:
        pct = round(100 * abs(e.error), 2)
        kind = "between grid points" if "between" in e.point else e.table
        worst[kind] = larger(worst.get(kind, 0.0), pct)
        if "between" in e.point:
            name = f"{e.cell} {e.pin.replace(' (from ', '<-').rstrip(')')}/{corner}"
            a = arcs.setdefault(name, {"ok": True, "worst_pct": 0.0, "point": e.point})
            a["ok"] = a["ok"] and e.ok
            a["worst_pct"] = larger(a["worst_pct"], pct)
    return worst, arcs


def _liberty(build: Path) -> dict:
    """Regenerate the libraries and compare them with lib/*.lib; check every entry of the committed ones
    against the independent simulation (views/liberty.py): per corner the entries compared, the findings
    and the worst relative difference of each entry type; `arcs` is the requirement's arc re-simulation
    between grid points (limit 10 %), from the same runs."""
    from abrail.simulation import independent as indep
    from abrail.simulation.bench import pool_size
    from abrail.technology import kit
    from abrail.views import liberty, liberty_handshake

    regenerated = liberty.regenerate(build / "lib")
    diff = liberty.compare_with_committed(regenerated)
    # the independent check's own extraction of the cells the characterizer built (never the characterizer's
    # netlists)
    netlists = indep.extract_cells(spec.cell_names(), build / "lib" / "cells", build / "independent" / "pex",
                                   pool_size())
    arcs, independent = {}, {}
    for k in kit.KIT_CORNERS:  # the kit's corners, read back from its files (not the specification's table)
        text = liberty.kit_lib_path(k).read_text()
        res = liberty.check_library(text, k, {n: netlists[n] for n in spec.static_cells()}, build / "independent")
        for n in spec.cell_names():
            if spec.is_handshake(n):
                r = liberty_handshake.independent_check(text, k, netlists[n], build / "independent" / n, n)
                res.entries += r.entries
                res.findings += r.findings
        worst, between = worst_differences(res.entries, k)
        arcs.update(between)
        independent[k] = {"entries": len(res.entries), "findings": res.findings, "worst_pct": worst}
    return {"regenerated_equal": not diff, "diff": diff, "arcs": arcs, "independent": independent}


def _lef(build: Path) -> dict:
    from abrail.views import lef

    gds = {n: build / "cells" / f"{n}.gds" for n in spec.cell_names()}
    built = lef.write_lef(gds, build / "views" / "abrail.lef")
    return {"regenerated_equal": not lef.compare_with_committed(built),
            "lef_vs_gds": lef.check_lef_against_gds(lef.LEF_PATH, gds),
            "pin_access": lef.check_pin_access(gds)}


def run_views(build: Path = BUILD) -> dict:
    """Extraction, functional check, Liberty and LEF regeneration checks, kit comparison, routed block."""
    from dataclasses import asdict

    from abrail.simulation.bench import compare
    from abrail.verification.block import run_block

    out: dict = {"timing_s": {}}
    for key, fn in (("extraction", _extract_all), ("sense_amp", _sense_amp_caps), ("functional", _functional),
                    ("liberty", _liberty),
                    ("lef", _lef), ("compare", compare)):
        res, t = _timed(fn, build)
        out[key] = res
        out["timing_s"][key] = t
    blk, t = _timed(run_block, (build / "block").resolve())
    out["block"] = asdict(blk)
    out["timing_s"]["block (ORFS, STA, DRC, LVS)"] = t
    (build / "views.json").write_text(json.dumps(out, indent=1, sort_keys=True, default=str) + "\n")
    return out


def views_ok(v: dict) -> bool:
    b = v["block"]
    return (v["liberty"]["regenerated_equal"] and all(a["ok"] for a in v["liberty"]["arcs"].values())
            and not any(c["findings"] for c in v["liberty"]["independent"].values())
            and v["lef"]["regenerated_equal"] and not v["lef"]["lef_vs_gds"] and not v["lef"]["pin_access"]
            and all(r["ok"] for c in v["functional"].values() for r in c.values())
            and b["drc_errors"] == 0 and b["lvs_match"] and b["in_netlist"] == b["expected"]
            and b["undriven_pins"] == [])


# --- the z3 re-run, the greedy placer beside the solver, and the diffusion-break bound ---------

def _greedy_row(name: str, build: Path) -> dict:
    from abrail.layout.writer import build_cell as build_one

    out = build / "greedy" / "cells"
    try:
        cl, t = _timed(build_one, name, out, "greedy")
    except RoutingError as e:  # the greedy placement is compared, routed or not
        return _greedy_unrouted(name, str(e))
    gds = out / f"{name}.gds"
    drc = run_drc(gds, name, build / "greedy" / "drc" / name)
    lvs = run_cell_lvs(gds, CELL_DIR / f"{name}.cdl", name, build / "greedy" / "lvs" / name)
    return {**cl.stats(), "seconds": t, "drc_errors": drc.errors, "lvs_match": lvs.match}


def _greedy_unrouted(name: str, why: str) -> dict:
    """The greedy placement of a cell whose greedy layout does not route: its width and breaks, no routing."""
    from abrail.layout.geometry import width_sites
    from abrail.layout.writer import mirror_pairs
    from abrail.netlists.circuit import load_cell
    from abrail.placement import greedy
    from abrail.placement.problem import Problem, diffusion_breaks

    c = load_cell(name)
    plan = spec.row_plan(name)
    pr = Problem.from_circuit(c, plan["middle_tracks"], mirror_pairs(c), plan["nmos_max_width_um"],
                              plan["pmos_max_width_um"])
    t0 = time.perf_counter()
    pl = next(greedy.solutions(pr))
    return {"sites": width_sites(pl.slots), "slots": pl.slots, "diffusion_breaks": diffusion_breaks(pr, pl),
            "tracks_used": {"Metal1": None}, "m2_stubs": None, "wirelength_um": None,
            "place_route_s": round(time.perf_counter() - t0, 3), "drc_errors": None, "lvs_match": None,
            "not_routed": why}


def placement_study(build: Path = BUILD, workers: int | None = None) -> dict:
    from abrail.layout.geometry import width_sites
    from abrail.placement import bounds
    from abrail.placement.problem import load, load_rejections
    from abrail.placement.z3check import check_cell

    names = spec.cell_names()
    rows = {}
    with ProcessPoolExecutor(max_workers=workers or max(1, min(len(names), os.cpu_count() or 2))) as ex:
        greedy = dict(zip(names, ex.map(_greedy_row, names, [build] * len(names))))
    for name in names:
        path = build / "cells" / f"{name}.placement.json"
        pr, pl = load(path)
        rejected, exhausted = load_rejections(path)
        z = check_cell(name, pr, pl, rejected)
        solver = json.loads((build / "cells" / f"{name}.stats.json").read_text())
        bound_slots = bounds.min_slots_bound(pr)
        rows[name] = {"solver": solver, "greedy": greedy[name],
                      "z3": {"satisfies": z.satisfies, "narrower_unsat": z.narrower_is_unsat, "ok": z.ok,
                             "seconds": round(z.seconds, 3), "detail": z.detail},
                      "bound_slots": bound_slots, "bound_sites": width_sites(max(1, bound_slots)),
                      "rejected": len(rejected), "exhausted_slots": exhausted}
    (build / "placement.json").write_text(json.dumps(rows, indent=1, sort_keys=True) + "\n")
    return rows
