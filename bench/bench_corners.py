"""Benchmark: every corner the kit ships. At each, one combinational cell and the
latch are characterized on the landing check's windows (sample.toml: a 3x3 window of the
kit's delay axes and explicit constraint axes, refined as `ensora characterize` refines,
the windows and steps scaled by the corner's time scale), and one line is printed per
corner: the median and worst |error| against the shipped timing tables (cell_rise,
cell_fall, rise_transition, fall_transition at our points), the worst at the refinement's grid-cell centres (delay and
constraint tables at their final grid-cell centres, as refinement measures them), and the
cost (ngspice CPU s, processes, wall s). A corner that fails is printed with its error,
never with a number.

The two _ccsnoise files are corners by name with the PVT of their plain file; they are run
like any other corner (their decks need not be the plain file's: their tables' breakpoints
are their own).

Run: python bench/bench_corners.py [--corners NAME ...] [--cells A B] [--view extracted|schematic]
     [--jobs N] [--out build/bench_corners.json]
(docs/bench.md has the table and the time it took.)
"""

from __future__ import annotations

import argparse
import json
import statistics
import time
from pathlib import Path

from ensora.errors import EnsoraError
from ensora.flows.characterize import characterize_cells, corner_time_scale
from ensora.flows.check import read_sample, sample_axes
from ensora.kit.corners import corners, select_corner, select_corners
from ensora.kit.paths import Kit
from ensora.kit.views import load_cells
from ensora.liberty.compare import shipped_errors
from ensora.liberty.read import DELAY_TABLES
from ensora.spice.runner import Runner, RunStats

PROCEDURES = ("capacitance", "delay", "constraint")


def corner_row(kit: Kit, corner, lowest, names: list[str], view: str, runner: Runner) -> dict:
    """One corner's figures (fractions, s) and cost; raises EnsoraError when a run fails."""
    t0 = time.monotonic()
    runner.stats, runner.retries = RunStats(), []
    cells, _ = load_cells(kit, corner, names, view)
    scale = corner_time_scale(kit, corner, lowest, runner)["scale"]
    ctx, results = characterize_cells(kit, corner, cells, runner, refine=True,
                                      axes=sample_axes(cells, read_sample()), procedures=PROCEDURES,
                                      time_scale=scale)
    errs = shipped_errors(cells, results)
    timing = [abs(e) for t in DELAY_TABLES for e in errs.get(t, [])]
    held = {"delay": [a["heldout"]["worst"] for c in results["cells"].values() for a in c.get("arcs", [])
                      if "heldout" in a],
            "constraint": [x["heldout"]["worst"] for c in results["cells"].values()
                           for x in c.get("constraints", []) if "heldout" in x]}
    st = runner.stats.as_dict()
    return {"corner": corner.name, "voltage_V": corner.voltage, "temperature_C": corner.temperature,
            "process": corner.process, "variant": corner.variant, "time_scale": scale,
            "timing_median": statistics.median(timing) if timing else None,
            "timing_worst": max(timing) if timing else None, "points": len(timing),
            "heldout_delay": max(held["delay"]) if held["delay"] else None,
            "heldout_constraint": max(held["constraint"]) if held["constraint"] else None,
            "retries": len(runner.retries), "cpu_s": st["cpu_s"], "processes": st["processes"],
            "wall_s": time.monotonic() - t0}


def _pct(x) -> str:
    return f"{100 * x:6.1f} %" if x is not None else "   n/a"


def line(r: dict) -> str:
    if "error" in r:
        return f"{r['corner']:24s} error: {r['error']}"
    return (f"{r['corner']:24s} {r['voltage_V']:5.2f} V {r['temperature_C']:5g} C  scale {r['time_scale']:6.3f}  "
            f"shipped median {_pct(r['timing_median'])} worst {_pct(r['timing_worst'])}  centres delay "
            f"{_pct(r['heldout_delay'])} constraint {_pct(r['heldout_constraint'])}  {r['cpu_s']:7.0f} CPU s "
            f"{r['processes']:4d} processes {r['wall_s']:6.0f} s wall")


def main() -> None:
    ap = argparse.ArgumentParser()
    ap.add_argument("--corners", nargs="+", default=None, help="corner names (default: every corner file of the kit)")
    ap.add_argument("--cells", nargs="+", default=["lpflow_clkinvkapwr_2", "lpflow_inputisolatch_1"])
    ap.add_argument("--view", default="extracted")
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--out", type=Path, default=Path("build/bench_corners.json"))
    args = ap.parse_args()
    kit = Kit.from_env()
    picked = select_corners(kit, args.corners) if args.corners else corners(kit)
    lowest = select_corner(kit, "lowest")
    runner = Runner(kit, jobs=args.jobs, progress=False)
    rows = []
    t0 = time.monotonic()
    try:
        for c in sorted(picked, key=lambda c: (c.name != lowest.name, c.voltage, c.temperature, c.name)):
            try:
                r = corner_row(kit, c, lowest, args.cells, args.view, runner)
            except EnsoraError as exc:
                r = {"corner": c.name, "error": str(exc).splitlines()[0]}
            rows.append(r)
            print(line(r), flush=True)
    finally:
        runner.close()
    total = time.monotonic() - t0
    print(f"{len(rows)} corners, cells {', '.join(args.cells)} on the {args.view} view: {total:.0f} s wall, "
          f"{sum(r.get('cpu_s', 0) for r in rows):.0f} CPU s of ngspice", flush=True)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps({"rows": rows, "wall_s": total, "cells": args.cells, "view": args.view}, indent=1))


if __name__ == "__main__":
    main()
