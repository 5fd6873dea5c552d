"""abrail command line (`python -m abrail.cli all`): builds every cell, signs each off and writes the reports."""

from __future__ import annotations

import argparse
import json
import math
import os
import sys
from pathlib import Path

from abrail.errors import AbrailError


def _main_job(args) -> int:
    """Build and sign off every cell, the views, the placement study, the benches, the planted faults and
    the reports; each stage timed. Non-zero when anything fails sign-off or a damage goes uncaught."""
    import time

    from abrail import flow
    from abrail.report import adlbl_slice, cells, comparison, energy_compare, first_release, placement
    from abrail.simulation import adlbl_energy, wddl_bench
    from abrail.technology import spec
    from abrail.verification import damage

    stages: dict[str, float] = {}

    def stage(name, fn, *a, **kw):
        print(f"abrail: {name} ...", flush=True)
        t0 = time.time()
        out = fn(*a, **kw)
        stages[name] = time.time() - t0
        print(f"abrail: {name}: done in {stages[name]:.0f} s", flush=True)
        return out

    reports = args.report.parent
    started = time.time()
    results = stage("cells: build, DRC, LVS, XOR, spec, abutment", flow.run_all, args.build, args.workers)
    cells.write(results, args.report, args.made_by)
    print(args.report.read_text())
    print(cells.stage_times(results))
    views = stage("views: extraction, functional, Liberty, LEF, block", flow.run_views, args.build)
    comp = reports / "inv-buf-vs-kit.md"
    comparison.write(views, comp, args.made_by)
    print(comp.read_text())
    print(comparison.stage_times(views))
    rows = stage("placement study: z3, greedy, bound", flow.placement_study, args.build)
    placement.write(rows, reports / "placement.md", args.made_by)
    z3_ok = all(r["z3"]["ok"] for r in rows.values())
    names = spec.cell_names()
    extra = placement_figures(rows, names)
    stage("WDDL bench and energy sweep", wddl_bench.run_study, args.build, reports, command=args.made_by)
    # the ADLBL in a chain of its own extracted netlist (the views stage extracted it)
    from abrail.extraction.engines import STUDY_ENGINE

    adlbl_pex = args.build / "pex" / STUDY_ENGINE / "abrail_adlbl_buf_1" / "abrail_adlbl_buf_1.pex.spice"
    adlbl_rc = stage("ADLBL handshake bench and energy sweep (extracted chain, schematic neighbours, floor)",
                     adlbl_energy.main, ["--out", str(reports), "--netlist", str(adlbl_pex),
                                         "--jobs", str(args.workers or os.cpu_count() or 2)])
    adlbl_slice.write(views, results, reports / "adlbl-slice.md", args.made_by)
    adlbl_json = adlbl_energy.BUILD / "adlbl-energy.json"
    energy_compare.write(args.build / "wddl-energy.json", adlbl_json, reports / "energy-compare.md", args.made_by)
    extra.update(energy_table_figures({"WDDL": json.loads((args.build / "wddl-energy.json").read_text())["rows"],
                                       "ADLBL": json.loads(adlbl_json.read_text())["rows"]}))
    extra["release.reports_not_written"] = len(reports_not_written(reports, started))
    _write_figures(json.loads(adlbl_json.read_text()), args.build / "figures.json", extra)
    damages = stage("planted faults", damage.run_generic, names, args.build / "cells", args.build / "damage",
                    args.build / "lib")
    from abrail.verification import adlbl_faults

    damages += stage("ADLBL layout faults (LVS, extracted bench)", adlbl_faults.run_all,
                     args.build / "cells" / "abrail_adlbl_buf_1.gds", args.build / "cells", adlbl_pex,
                     args.build / "adlbl_faults")
    damages += first_release.adlbl_fault_rows(json.loads(adlbl_json.read_text()))
    uncaught = [d for d in damages if not d.as_expected]
    from abrail.report import not_met

    evidence = not_met.Evidence.read(not_met.EVIDENCE, args.build / "figures.json")
    open_rows = not_met.text(not_met.standing(evidence))
    if not not_met.EVIDENCE.exists():
        open_rows = (f"(no test run's evidence: {not_met.EVIDENCE.relative_to(not_met.ROOT)} is missing, so every "
                     "row that needs a test reads 'did not run'; `make all` runs the test suite first)\n" + open_rows)
    first_release.write(reports / "first-release.md", build=args.build, command=args.made_by, damages=damages,
                        adlbl_json=adlbl_json, not_met_text=open_rows)
    print((reports / "first-release.md").read_text())
    print("main-job stage seconds: " + ", ".join(f"{k} {v:.0f}" for k, v in stages.items()))
    print(open_rows)
    if not flow.ok(results) or not flow.views_ok(views) or not z3_ok or adlbl_rc or uncaught:
        print("abrail: at least one cell or view fails sign-off, or a planted fault went uncaught (see the reports)",
              file=sys.stderr)
        return 1
    return 0


# what the main job writes from its runs (the first-release page, written last, names them)
RUN_REPORTS = ("cells.md", "inv-buf-vs-kit.md", "placement.md", "wddl-energy.md", "adlbl-energy.md",
               "adlbl-slice.md", "energy-compare.md")


def reports_not_written(reports: Path, since: float) -> list[str]:
    """The run's reports that this run did not write (missing, or last written before `since`)."""
    return [n for n in RUN_REPORTS if not (reports / n).exists() or (reports / n).stat().st_mtime < since]


def placement_figures(rows: dict, cells: list[str]) -> dict[str, int]:
    """From the placement study (flow.placement_study): drawn slices whose saved placement the z3 rerun does
    not confirm, and slices with no greedy placement beside the solver's (a slice missing from the study
    counts in both)."""
    return {"placement.z3_unconfirmed_cells": sum(not rows.get(c, {}).get("z3", {}).get("ok") for c in cells),
            "placement.greedy_uncompared_cells": sum(not rows.get(c, {}).get("greedy", {}).get("sites")
                                                     for c in cells)}


def energy_table_figures(rows_by_topology: dict[str, list[dict]], corners=("typ", "slow"),
                         heavy_fF: tuple[float, float] = (2.0, 26.0)) -> dict[str, int]:
    """energy_table.<topology>.spans: the (corner, heavy rail) pairs, both rails at typ and slow, for which the
    energy table holds the DUT's NED from the balanced point (both rails at the light load) to the heavy
    end of the requirements' sweep (one rail 2 fF, the other 2 to 26 fF). The ADLBL's table is its chain of
    its own extracted netlist (the neighbours='extracted' rows)."""
    out = {}
    for topo, rows in rows_by_topology.items():
        rows = [r for r in rows if r.get("neighbours", "extracted") == "extracted" and r["supply"] == "DUT"
                and isinstance(r.get("NED"), (int, float)) and math.isfinite(r["NED"])]
        spans = 0
        for c in corners:
            balanced = any(r["corner"] == c and r["heavy_fF"] == heavy_fF[0] for r in rows)
            for rail in ("ZT", "ZF"):
                heavy = {r["heavy_fF"] for r in rows if r["corner"] == c and r["load_heavy_rail"] == rail}
                spans += balanced and heavy_fF[1] in heavy
        out[f"energy_table.{topo}.spans"] = spans
    return out


def _write_figures(adlbl: dict, out: Path, extra: dict | None = None) -> None:
    """build/figures.json: main_job_figures of the ADLBL sweep's row file, and the main job's other figures
    (`extra`: placement, energy tables, reports written)."""
    out.write_text(json.dumps({**main_job_figures(adlbl), **(extra or {})}, indent=1, sort_keys=True) + "\n")


def main_job_figures(adlbl: dict) -> dict[str, float]:
    """The goal figures of the not-met list that the main job measures (report/not_met.toml), from the ADLBL
    sweep's row file (adlbl_energy.write_rows): from the sweep on its extracted netlist in a chain of itself
    (every point, typ and slow, both orientations), the largest NED of the DUT supply and of DUT+fanout and
    the largest |dE| of the DUT at equal 2/2 fF loads; from both sweeps (extracted and schematic neighbours)
    the smallest timing margin at slow (a point without one counts as -inf, a NaN margin gives NaN); the
    bench's floor (the mirror-averaged netlist's largest NED, both supplies, both corners). A NED that is not
    a finite number >= 0 (its definition, (Emax-Emin)/Emax of positive energies), a |dE| that is not finite,
    or a figure with nothing to take it from is refused in one line."""
    import math

    from abrail.simulation.balance import smallest

    def checked(vals: list, what: str, ned: bool) -> list[float]:
        if not vals:
            raise AbrailError(f"the ADLBL row file has no value for {what}")
        for v in vals:
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or (ned and v < 0):
                raise AbrailError(f"the ADLBL row file gives {what} a value {v!r}: "
                                  + ("a NED is a finite number >= 0" if ned else "not a finite number"))
        return vals

    own = [r for r in adlbl["rows"] if r["neighbours"] == "extracted"]
    dut = [r for r in own if r["supply"] == "DUT"]
    fanout = [r for r in own if r["supply"] == "DUT+neighbours"]
    slow = [p["min_margin_ps"] for p in adlbl["points"] if p["corner"] == "slow"]
    if not slow:
        raise AbrailError("the ADLBL row file has no point at slow (adlbl.min_margin_slow_ps)")
    return {"adlbl.ned_dut_max": round(max(checked([r["NED"] for r in dut], "adlbl.ned_dut_max", True)), 6),
            "adlbl.ned_dut_fanout_max": round(max(checked([r["NED"] for r in fanout], "adlbl.ned_dut_fanout_max",
                                                          True)), 6),
            "adlbl.abs_de_2_2_fj": round(max(abs(v) for v in checked(
                [r["dE_fJ"] for r in dut if r["heavy_fF"] == 2.0], "adlbl.abs_de_2_2_fj", False)), 6),
            "adlbl.min_margin_slow_ps": round(smallest(float("-inf") if m is None else m for m in slow), 1),
            "adlbl.ned_floor": round(max(checked([v for c in adlbl["floor"].values() for v in c.values()],
                                                 "adlbl.ned_floor", True)), 6)}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="abrail")
    sub = ap.add_subparsers(dest="cmd", required=True)
    a = sub.add_parser("all", help="build and sign off every cell, write the report")
    a.add_argument("--build", type=Path, default=Path("build"))
    a.add_argument("--report", type=Path, default=Path("reports/cells.md"))
    a.add_argument("--workers", type=int, default=None)
    a.add_argument("--made-by", default="python -m abrail.cli all",
                   help="the command the reports name as the one that made them (the Makefile passes its target)")
    c = sub.add_parser("cell", help="build one cell's GDS")
    c.add_argument("name")
    c.add_argument("--build", type=Path, default=Path("build"))
    c.add_argument("--placer", choices=("cpsat", "greedy"), default="cpsat")
    h = sub.add_parser("route-hint", help="solve a spine-routed cell anew (several workers) and commit its "
                                           "solution as the router's starting point")
    h.add_argument("name")
    h.add_argument("--workers", type=int, default=8)
    h.add_argument("--seconds", type=float, default=600.0)
    k = sub.add_parser("check-copy", help="is a cell in a GDS a copy of a kit cell? (XOR on Activ, GatPoly, "
                                          "Metal1; exit 1 when it is)")
    k.add_argument("gds", type=Path)
    k.add_argument("cell")
    v = sub.add_parser("views", help="regenerate the committed LEF and Liberty (after a cell changes)")
    v.add_argument("--build", type=Path, default=Path("build/views"))
    args = ap.parse_args(argv)
    try:
        if args.cmd == "all":
            return _main_job(args)
        if args.cmd == "check-copy":
            from abrail.verification.xor import xor_against_kit

            verdict = xor_against_kit(args.gds, args.cell)
            print(verdict.line())
            return 0 if verdict.unique else 1
        if args.cmd == "views":
            from abrail.views import lef, liberty

            built = lef.build_lef(args.build)
            lef.LEF_PATH.write_bytes(built.read_bytes())
            for k, p in sorted(liberty.write_committed(args.build).items()):
                print(f"{k}: {p}")
            print(f"LEF: {lef.LEF_PATH}")
            return 0
        if args.cmd == "route-hint":
            from abrail.layout.writer import create_cell_layout, hint_path
            from abrail.netlists.circuit import load_cell
            from abrail.placement.spine_router import save_hint
            from abrail.technology import spec

            spec.cell(args.name)

            cl = create_cell_layout(load_cell(args.name),
                                    fresh_route={"workers": args.workers, "seconds": args.seconds})
            cmd = f"python -m abrail.cli route-hint {args.name} --workers {args.workers} --seconds {args.seconds:g}"
            path = save_hint(cl.route, cl.geometry, hint_path(args.name), cl.rejected, cl.attempts, cmd)
            for slots, verdict in cl.attempts:
                print(f"{slots} slots: {verdict}")
            print(f"routed at {cl.placement.slots} slots ({cl.sites} sites) in {cl.seconds:.0f} s; hint: {path}")
            return 0
        if args.cmd == "cell":
            from abrail.layout.writer import build_cell
            from abrail.technology import spec

            spec.cell(args.name)  # an unknown name fails here, listing the known cells

            cl = build_cell(args.name, args.build / "cells", args.placer)
            print(json.dumps(cl.stats(), indent=1))
            return 0
    except AbrailError as e:
        print(f"abrail: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
