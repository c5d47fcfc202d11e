"""Benchmark: the six-cell library at the lowest corner, against the limit and the naive way.

Runs `ensora characterize` (no cache) in-process and prints: wall time, ngspice CPU time
(the children's own), processes, pure analysis time (CPU minus processes x the CPU of a
load-only process), and wall x cores / analysis, the distance to the limit (1.0 would be
every core analysing all the time). Then times a sample of delay points the naive way,
one ngspice process per point as other open characterizers do, scales it to the same
point count and prints the speed-up. Targets (ensora/bounds.py SPEED_RATIO, NAIVE_SPEEDUP),
judged against UNMET.md like every figure: exit status 1 when one fails without its row or
holds with one.

Run: python bench/bench_library.py [--jobs N] [--sample 8]
"""

from __future__ import annotations

import argparse
import json
import os
import random
import tempfile
import time
from pathlib import Path

from ensora import bounds, unmet
from ensora.cli import main as ensora_main
from ensora.kit.cells import DEFAULT_CELLS, canonical_name, load_cell
from ensora.kit.corners import select_corner
from ensora.kit.paths import Kit
from ensora.spice.runner import Deck, Runner, deck_text
from ensora.procedures import delay
from ensora.procedures.common import Context


def main() -> None:
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    ap.add_argument("--sample", type=int, default=8)
    args = ap.parse_args()
    kit = Kit.from_env()
    corner = select_corner(kit)
    with tempfile.TemporaryDirectory() as out:
        t0 = time.monotonic()
        rc = ensora_main(["characterize", "--no-cache", "-q", "--jobs", str(args.jobs), "--out", out])
        wall = time.monotonic() - t0
        if rc:
            raise SystemExit(f"characterize failed ({rc})")
        stats = json.loads((Path(out) / "results.json").read_text())["ngspice"]
    cells = {canonical_name(n): load_cell(kit, corner, n) for n in DEFAULT_CELLS}
    ctx = Context(kit, corner, cells)
    decks = delay.build(ctx)
    r = Runner(kit, jobs=1, use_cache=False, progress=False)
    loads = []
    for _ in range(3):
        with tempfile.TemporaryDirectory() as d:
            loads.append(r.run_text("load only", deck_text(decks[0].circuit, []), Path(d))[2])
    load = min(loads)
    analysis = stats["cpu_s"] - stats["processes"] * load
    print(f"corner {corner.name}, {len(cells)} cells, {args.jobs} workers")
    print(f"wall                 {wall:8.1f} s")
    print(f"ngspice CPU          {stats['cpu_s']:8.1f} s in {stats['processes']} processes, "
          f"{stats['points_run']} points")
    print(f"load-only process    {load:8.2f} CPU s (min of 3)")
    print(f"pure analysis        {analysis:8.1f} s")
    ratio = wall * args.jobs / analysis
    print(f"wall x cores / analysis  {ratio:6.2f}  (target <= {bounds.SPEED_RATIO:g})")

    rng = random.Random(1)
    pool = [(d, p) for d in decks for p in d.points]
    sample = rng.sample(pool, args.sample)
    naive = Runner(kit, jobs=args.jobs, batch=1, use_cache=False, progress=False)
    t0 = time.monotonic()
    naive.run([Deck(d.name, d.circuit, (p,)) for d, p in sample])
    nwall = time.monotonic() - t0
    per_point_cpu = naive.stats.cpu_s / len(sample)
    naive_cpu = per_point_cpu * stats["points_run"]
    naive_wall = naive_cpu / args.jobs
    print(f"naive: {len(sample)} sampled points, {per_point_cpu:.2f} CPU s per point ({nwall:.1f} s wall); "
          f"scaled to {stats['points_run']} points: {naive_cpu:.0f} CPU s, {naive_wall:.0f} s wall on {args.jobs} cores")
    speedup = naive_wall / wall
    print(f"speed-up over the naive way: {speedup:5.1f}x (target >= {bounds.NAIVE_SPEEDUP:g})")
    verdict = unmet.judge([
        unmet.Figure("bench.library.speed_ratio", ratio <= bounds.SPEED_RATIO,
                     f"wall x cores / analysis {ratio:.2f} (bound {bounds.SPEED_RATIO:g})", listable=True),
        unmet.Figure("bench.library.naive_speedup", speedup >= bounds.NAIVE_SPEEDUP,
                     f"speed-up over one process per point {speedup:.1f}x (bound {bounds.NAIVE_SPEEDUP:g}x)",
                     listable=True)],
        unmet.read())
    for line in verdict.lines:
        print(line)
    raise SystemExit(1 if verdict.failed else 0)


if __name__ == "__main__":
    main()
