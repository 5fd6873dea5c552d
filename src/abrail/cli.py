"""abrail command line: `abrail all` builds every cell, signs each off and writes reports/cells.md."""

from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from abrail.errors import AbrailError


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="abrail")
    sub = ap.add_subparsers(dest="cmd", required=True)
    a = sub.add_parser("all", help="build and sign off every cell, write the report")
    a.add_argument("--build", type=Path, default=Path("build"))
    a.add_argument("--report", type=Path, default=Path("reports/cells.md"))
    a.add_argument("--workers", type=int, default=None)
    c = sub.add_parser("cell", help="build one cell's GDS")
    c.add_argument("name")
    c.add_argument("--build", type=Path, default=Path("build"))
    c.add_argument("--placer", choices=("cpsat", "greedy"), default="cpsat")
    v = sub.add_parser("views", help="regenerate the committed LEF and Liberty (after a cell changes)")
    v.add_argument("--build", type=Path, default=Path("build/views"))
    args = ap.parse_args(argv)
    try:
        if args.cmd == "all":
            from abrail import flow
            from abrail.report import cells

            from abrail.report import comparison

            results = flow.run_all(args.build, args.workers)
            cells.write(results, args.report, "make all")
            print(args.report.read_text())
            views = flow.run_views(args.build)
            comp = args.report.with_name("inv-buf-vs-kit.md")
            comparison.write(views, comp, "make all")
            print(comp.read_text())
            from abrail.report import placement

            rows = flow.placement_study(args.build)
            placement.write(rows, args.report.with_name("placement.md"), "make all")
            z3_ok = all(r["z3"]["ok"] for r in rows.values())
            from abrail.simulation import wddl_bench

            wddl_bench.run_study(args.build, args.report.parent, command="make all")
            from abrail.simulation import adlbl_energy

            # schematic-level until the ADLBL slice is drawn (reports/adlbl-energy.md says which netlist)
            adlbl_rc = adlbl_energy.main(["--out", str(args.report.parent)])
            from abrail.report import energy_compare

            energy_compare.write(args.build / "wddl-energy.json", adlbl_energy.BUILD / "adlbl-energy.json",
                                 args.report.with_name("energy-compare.md"), "make all")
            if not flow.ok(results) or not flow.views_ok(views) or not z3_ok or adlbl_rc:
                print("abrail: at least one cell or view fails sign-off (see the reports)", file=sys.stderr)
                return 1
            return 0
        if args.cmd == "views":
            from abrail.views import lef, liberty

            built = lef.build_lef(args.build)
            lef.LEF_PATH.write_bytes(built.read_bytes())
            for k, p in sorted(liberty.write_committed(args.build).items()):
                print(f"{k}: {p}")
            print(f"LEF: {lef.LEF_PATH}")
            return 0
        if args.cmd == "cell":
            from abrail.layout.writer import build_cell

            cl = build_cell(args.name, args.build / "cells", args.placer)
            print(json.dumps(cl.stats(), indent=1))
            return 0
    except AbrailError as e:
        print(f"abrail: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
