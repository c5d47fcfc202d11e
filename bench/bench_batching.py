"""Benchmark: model-loading share of ngspice CPU time for 7x7 tables, by batch size.

Prints, for lpflow_isobufsrc_4 (its deck holds both arcs, A->X and SLEEP->X: 2 x 49
points, one circuit) and for the A->X table alone: the CPU seconds of a load-only
process (models and cell, no analysis), and for each batch size the processes, total
ngspice CPU s, wall s and the loading share = processes x load CPU / total CPU. The
target is a share under 20 % (the specification's). Batch 1 is the naive way (one
process per point), timed on a sample of points and scaled to 49.

Run: python bench/bench_batching.py [--jobs N]   (no cache; about 3-5 minutes on 8 cores)
"""

from __future__ import annotations

import argparse
import os
import tempfile
import time
from pathlib import Path

from ensora.kit.cells import load_cell
from ensora.kit.corners import select_corner
from ensora.kit.paths import Kit
from ensora.spice.runner import Deck, Runner, deck_text
from ensora.procedures import delay
from ensora.procedures.common import Context


def main() -> None:
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    ap.add_argument("--batches", type=int, nargs="+", default=[13, 25, 49, 98])
    ap.add_argument("--naive-sample", type=int, default=6)
    args = ap.parse_args()
    kit = Kit.from_env()
    corner = select_corner(kit)
    cell = load_cell(kit, corner, "lpflow_isobufsrc_4")
    ctx = Context(kit, corner, {cell.name: cell})
    deck = delay.build(ctx)[0]
    one = Deck(deck.name + " (A only)", deck.circuit, tuple(p for p in deck.points if p.id.startswith("A:")))
    print(f"deck: {deck.name}, {len(deck.points)} points, corner {corner.name}, {args.jobs} workers")

    r = Runner(kit, jobs=1, use_cache=False, progress=False)
    loads = []
    for _ in range(3):
        with tempfile.TemporaryDirectory() as d:
            _, _, cpu = r.run_text("load only", deck_text(deck.circuit, []), Path(d))
            loads.append(cpu)
    load = min(loads)
    print(f"load-only process: {load:.2f} CPU s (min of 3: {', '.join(f'{x:.2f}' for x in loads)})")
    print(f"{'batch':>6} {'procs':>6} {'cpu_s':>8} {'wall_s':>7} {'analysis_s':>10} {'load_share':>10}")
    runs = [(b, deck) for b in args.batches] + [(49, one)]
    for b, d in runs:
        r = Runner(kit, jobs=args.jobs, batch=b, use_cache=False, progress=False)
        t0 = time.monotonic()
        r.run([d])
        wall = time.monotonic() - t0
        s = r.stats
        share = s.processes * load / s.cpu_s
        print(f"{b:>6} {s.processes:>6} {s.cpu_s:>8.1f} {wall:>7.1f} {s.cpu_s - s.processes * load:>10.1f} "
              f"{100 * share:>9.1f}%   {d.name}, {len(d.points)} points")
    n = args.naive_sample
    step = max(1, len(deck.points) // n)
    sample = Deck(deck.name, deck.circuit, deck.points[::step][:n])
    # naive: one process per point, as other open characterizers do
    r = Runner(kit, jobs=args.jobs, batch=1, use_cache=False, progress=False)
    r.run([sample])
    s = r.stats
    scale = len(deck.points) / len(sample.points)
    print(f"{'naive':>6} {len(deck.points):>6} {s.cpu_s * scale:>8.1f} {'':>7} "
          f"{(s.cpu_s - s.processes * load) * scale:>10.1f} {100 * s.processes * load / s.cpu_s:>9.1f}%"
          f"   (from {len(sample.points)} sampled points, scaled)")


if __name__ == "__main__":
    main()
