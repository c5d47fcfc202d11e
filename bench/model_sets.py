"""Benchmark: which of the kit's two model sets gives tables that agree with the kit's own,
per cell, per table type and per corner; and how many cells pass the kit gate with each.

For each corner and model set (kit/paths.MODEL_SETS: binned, combined) it runs the
capacitance and delay procedures on the kit's full breakpoints (no refinement: every point
is one of the shipped table's own points), with the shipped library's linear ramp (the
stimulus its header names), on the extracted view, for the six cells and the controls
(inv_1, inv_2, buf_1: plain cells of the same devices; a factor that moves them as much as
the lpflow cells lies in the devices, not in the lpflow netlists). Per cell it prints the
median |error| of the timing points and of the pin capacitances against the shipped tables
(flows/gates.kit_medians, what the kit gate judges), the signed median per table type, and
whether the cell passes the kit gate's bounds (bounds.shipped_bounds of the view); per
corner and set, how many of the six cells and of the controls pass.

Run: python bench/model_sets.py [--corners NAME ...] [--models binned combined] [--cells NAME ...]
     [--jobs N] [--out DIR]
(errors in %; writes DIR/model_sets.json; about 25 minutes on 8 cores from an empty cache)
"""

from __future__ import annotations

import argparse
import json
import os
import statistics
import sys
import time
from pathlib import Path

from ensora import bounds
from ensora.errors import EnsoraError
from ensora.files import atomic_write
from ensora.flows import gates
from ensora.flows.characterize import characterize_cells, corner_time_scale
from ensora.kit.cells import DEFAULT_CELLS, canonical_name
from ensora.kit.corners import select_corner
from ensora.kit.paths import MODEL_SETS, Kit
from ensora.kit.views import load_cells
from ensora.liberty.compare import shipped_errors
from ensora.liberty.write import TABLES
from ensora.spice.runner import Runner

REPO = Path(__file__).resolve().parent.parent
CORNERS = ("ss_n40C_1v28", "tt_025C_1v80", "ff_n40C_1v95")
CONTROLS = ("inv_1", "inv_2", "buf_1")
VIEW = "extracted"


def med(xs, signed=False):
    xs = list(xs)
    if not xs:
        return float("nan")
    return statistics.median(xs) if signed else statistics.median(abs(x) for x in xs)


def cell_figures(cells: dict, results: dict) -> dict:
    """{short cell name: figures} of one run: timing and pin-C median |error|, the signed
    median per table type, and the kit gate's verdict."""
    b_timing, b_cap = bounds.shipped_bounds(VIEW)
    meds = gates.kit_medians(cells, results)
    out = {}
    for name, cell in cells.items():
        errs = shipped_errors({name: cell}, results)
        t, c = med(meds[name]["timing"]), med(meds[name]["capacitance"])
        passes = (t <= b_timing) and (c <= b_cap or not meds[name]["capacitance"])
        out[gates.short(name)] = {"timing": t, "capacitance": c, "points": len(meds[name]["timing"]),
                                  **{k: med(errs.get(k, []), signed=True) for k in TABLES},
                                  "passes": bool(passes)}
    return out


def pooled(cells: dict, results: dict, names) -> dict:
    """The pooled medians of the cells `names` (all their points together)."""
    meds = gates.kit_medians({n: c for n, c in cells.items() if gates.short(n) in names}, results)
    t = [e for m in meds.values() for e in m["timing"]]
    c = [e for m in meds.values() for e in m["capacitance"]]
    errs = shipped_errors({n: c for n, c in cells.items() if gates.short(n) in names}, results)
    return {"timing": med(t), "capacitance": med(c), **{k: med(errs.get(k, []), signed=True) for k in TABLES}}


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", nargs="+", default=list(CORNERS))
    ap.add_argument("--models", nargs="+", default=list(MODEL_SETS), choices=list(MODEL_SETS))
    ap.add_argument("--cells", nargs="+", default=[*DEFAULT_CELLS, *CONTROLS])
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    ap.add_argument("--out", default=str(REPO / "build" / "model_sets"))
    args = ap.parse_args()
    out = Path(args.out).resolve()
    names = [canonical_name(n) for n in args.cells]
    six = {gates.short(canonical_name(n)) for n in DEFAULT_CELLS}
    controls = {gates.short(n) for n in names} - six
    runs = []
    for cname in args.corners:
        for mset in args.models:
            t0 = time.monotonic()
            kit = Kit.from_env(models=mset)
            corner = select_corner(kit, cname)
            runner = Runner(kit, jobs=args.jobs, progress=False)
            scale = corner_time_scale(kit, corner, select_corner(kit, "lowest"), runner)["scale"]
            cells, _ = load_cells(kit, corner, names, VIEW)
            _, results = characterize_cells(kit, corner, cells, runner, refine=False,
                                            procedures=["capacitance", "delay"], time_scale=scale)
            figs = cell_figures(cells, results)
            run = {"corner": cname, "models": mset, "time_scale": scale, "cells": figs,
                   "six": pooled(cells, results, six), "controls": pooled(cells, results, controls),
                   "six_pass": sum(figs[n]["passes"] for n in figs if n in six),
                   "controls_pass": sum(figs[n]["passes"] for n in figs if n in controls),
                   "cpu_s": runner.stats.as_dict()["cpu_s"], "wall_s": time.monotonic() - t0}
            runner.close()
            runs.append(run)
            print(f"{cname} {mset}: six cells' timing median {100 * run['six']['timing']:.1f} %, "
                  f"{run['six_pass']} of {len(six)} pass ({run['cpu_s']:.0f} CPU s)", file=sys.stderr, flush=True)
            out.mkdir(parents=True, exist_ok=True)
            atomic_write(out / "model_sets.json", json.dumps(runs, indent=1))
    print(table(runs, six, controls))
    return 0


def table(runs, six, controls) -> str:
    b_timing, b_cap = bounds.shipped_bounds(VIEW)
    lines = [f"extracted view, shipped ramp, the kit's breakpoints; median |error| against the shipped tables "
             f"(timing, pin C), signed medians per table type; pass: timing <= {100 * b_timing:g} % and pin C <= "
             f"{100 * b_cap:g} % (the kit gate)", ""]
    head = ["corner", "models", "cell", "timing", "pin C", *TABLES, "pass"]
    lines += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for r in runs:
        for n, f in r["cells"].items():
            lines.append(f"| {r['corner']} | {r['models']} | {n} | {100 * f['timing']:.1f} % | "
                         f"{100 * f['capacitance']:.1f} % | "
                         + " | ".join(f"{100 * f[t]:+.1f} %" for t in TABLES) + f" | {'yes' if f['passes'] else 'no'} |")
        for what, group, key in (("six cells", six, "six_pass"), ("controls", controls, "controls_pass")):
            f = r["six" if what == "six cells" else "controls"]
            lines.append(f"| {r['corner']} | {r['models']} | **{what}** | {100 * f['timing']:.1f} % | "
                         f"{100 * f['capacitance']:.1f} % | "
                         + " | ".join(f"{100 * f[t]:+.1f} %" for t in TABLES)
                         + f" | {r[key]} of {len(group)} |")
    lines += ["", "| corner | models | six cells pass | controls pass | six timing | controls timing | CPU s |",
              "|---|---|---|---|---|---|---|"]
    for r in runs:
        lines.append(f"| {r['corner']} | {r['models']} | {r['six_pass']} of {len(six)} | "
                     f"{r['controls_pass']} of {len(controls)} | {100 * r['six']['timing']:.1f} % | "
                     f"{100 * r['controls']['timing']:.1f} % | {r['cpu_s']:.0f} |")
    return "\n".join(lines)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except EnsoraError as exc:
        print(f"model_sets: error: {exc}", file=sys.stderr)
        sys.exit(2)
