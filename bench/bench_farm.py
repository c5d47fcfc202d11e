"""Benchmark: the Dask farm (--scheduler) on this machine, and a simulated schedule beyond it.

Characterizes one sample (default lpflow_isobufsrc_1 at the lowest corner, kit netlist:
both delay arcs on the kit's 7x7 breakpoints with the flow's refinement and held-out
checks, and the pin capacitances; no cache) through the local pool and through a local
Dask cluster of 1, 2 and 4 worker processes on 127.0.0.1 (started and stopped here), and
prints for each run the wall time, ngspice's CPU time, the batches and rounds, the
median per-batch wall time beyond ngspice's CPU (Dask's transfers, and the other jobs of a
shared machine), and the share of worker time spent waiting (1 - CPU / (workers x wall)).

Then a simulated schedule (pure Python, no ngspice) of the whole family, 34 cells x 18
corners, on 8, 64 and 256 cores: the makespan and the share of core-time waiting.
Scaling assumption: every (cell, corner) costs what the sample cost, batch for batch and
round for round: its batches are those of the 1-worker Dask run (the largest batches, as at
the family's scale, where batches reach the runner's 100-point limit), each lasting the
wall time the client waited for it (ngspice plus Dask's transfers). A corner is one
`ensora characterize` run of the 34 cells: a round's batches of all 34 cells are ready
together, and the corner's next round starts when the last of them ends (the runner's
barrier); the 18 corners run at once on the same cores, independently. A free core takes
the costliest ready batch (the runner's order). The sample's corner, ss_n40C_1v28, is the
slowest process and the lowest voltage, so the other corners are overstated; cells larger
than the sample and the latch's constraint bisections are understated.

Run: python bench/bench_farm.py [--cell NAME] [--workers 1 2 4] [--cores 8 64 256] [--no-refine]
"""

from __future__ import annotations

import argparse
import heapq
import os
import statistics
import tempfile
import time

from ensora.flows.characterize import characterize_cells
from ensora.kit.cells import load_cell
from ensora.kit.corners import select_corner
from ensora.kit.paths import Kit
from ensora.spice.runner import Runner

FAMILY_CELLS = 34
FAMILY_CORNERS = 18
PROCEDURES = ["delay", "capacitance"]


def simulate(chains, cores: int) -> tuple[float, float]:
    """(makespan s, share of core-time waiting) of `chains` on `cores` cores.

    `chains`: independent runs, each a list of rounds, each round a list of batch
    durations (s). A run's round is ready when its previous round has ended; a free core
    takes the longest ready batch.

    >>> simulate([[[4.0, 2.0, 2.0]]], 2)
    (4.0, 0.0)
    >>> simulate([[[3.0]]], 4)
    (3.0, 0.75)
    >>> simulate([[[1.0, 1.0], [2.0]], [[2.0]]], 2)  # run 0's second round waits for its first
    (4.0, 0.25)
    """
    ready: list[tuple[float, int, int]] = []  # (-duration, run, round)
    running: list[tuple[float, int, int]] = []  # (end time, run, round)
    left = [0] * len(chains)  # batches of the run's current round not yet ended
    busy = 0.0

    def release(run: int, rnd: int) -> None:
        while rnd < len(chains[run]) and not chains[run][rnd]:
            rnd += 1
        if rnd < len(chains[run]):
            left[run] = len(chains[run][rnd])
            for d in chains[run][rnd]:
                heapq.heappush(ready, (-d, run, rnd))

    for run in range(len(chains)):
        release(run, 0)
    now, idle = 0.0, cores
    while ready or running:
        while idle and ready:
            d, run, rnd = heapq.heappop(ready)
            heapq.heappush(running, (now - d, run, rnd))
            busy -= d
            idle -= 1
        now, run, rnd = heapq.heappop(running)
        idle += 1
        left[run] -= 1
        if left[run] == 0:
            release(run, rnd + 1)
    return now, 1.0 - busy / (cores * now)


def run_sample(kit, corner, cell, scheduler: str | None, jobs: int, refine: bool) -> Runner:
    """One characterization of the sample without cache; returns its Runner (stats, batch_log)."""
    runner = Runner(kit, jobs=jobs, use_cache=False, progress=False, scheduler=scheduler)
    try:
        characterize_cells(kit, corner, {cell.name: cell}, runner, refine=refine, procedures=PROCEDURES)
    finally:
        runner.close()
    return runner


def main() -> None:
    ap = argparse.ArgumentParser()
    ap.add_argument("--cell", default="lpflow_isobufsrc_1")
    ap.add_argument("--workers", type=int, nargs="+", default=[1, 2, 4])
    ap.add_argument("--cores", type=int, nargs="+", default=[8, 64, 256])
    ap.add_argument("--no-refine", action="store_true", help="the kit's breakpoints only (one round)")
    args = ap.parse_args()
    import distributed

    kit = Kit.from_env()
    corner = select_corner(kit, "lowest")
    cell = load_cell(kit, corner, args.cell)
    refine = not args.no_refine
    rows = []
    t0 = time.monotonic()
    local = run_sample(kit, corner, cell, None, max(args.workers), refine)
    rows.append(("local pool", max(args.workers), time.monotonic() - t0, local))
    by_workers = {}
    for n in args.workers:
        with tempfile.TemporaryDirectory() as tmp, \
                distributed.LocalCluster(n_workers=n, processes=True, host="127.0.0.1", threads_per_worker=1,
                                         dashboard_address="127.0.0.1:0", local_directory=tmp) as cluster:
            t0 = time.monotonic()
            r = run_sample(kit, corner, cell, cluster.scheduler_address, n, refine)
            rows.append(("dask, loopback", n, time.monotonic() - t0, r))
            by_workers[n] = r
    load = os.getloadavg()[0]
    print(f"Dask farm benchmark: {cell.short} at {corner.name}, kit netlist, delay arcs on the kit's breakpoints"
          f"{' with refinement and held-out checks' if refine else ''} + pin capacitance, no cache; "
          f"{os.cpu_count()} cores, load average {load:.1f} at the end")
    print(f"{'run':<16} {'workers':>7} {'wall_s':>8} {'cpu_s':>8} {'batches':>7} {'rounds':>6} {'points':>6} "
          f"{'batch wall-cpu':>14} {'waiting':>8}")
    for name, n, wall, r in rows:
        waiting = 1.0 - r.stats.cpu_s / (n * wall)
        extra = statistics.median(b["wall_s"] - b["cpu_s"] for b in r.batch_log)
        rounds = len({b["round"] for b in r.batch_log})
        print(f"{name:<16} {n:>7} {wall:>8.1f} {r.stats.cpu_s:>8.1f} {len(r.batch_log):>7} {rounds:>6} "
              f"{r.stats.points_run:>6} {extra:>12.2f} s {waiting:>8.1%}")
    base = by_workers[min(by_workers)]
    walls = [b["wall_s"] for b in base.batch_log]
    print(f"per batch (dask, {min(by_workers)} worker): {len(walls)} batches, wall {min(walls):.2f} to "
          f"{max(walls):.2f} s, median {statistics.median(walls):.2f} s, {sum(walls):.0f} s in all")
    rounds = sorted({b["round"] for b in base.batch_log})
    per_round = [[b["wall_s"] for b in base.batch_log if b["round"] == k] * FAMILY_CELLS for k in rounds]
    chains = [per_round] * FAMILY_CORNERS
    flat = [[[d for rnd in per_round for d in rnd] * FAMILY_CORNERS]]
    total = sum(walls) * FAMILY_CELLS * FAMILY_CORNERS
    print(f"simulated: {FAMILY_CELLS} cells x {FAMILY_CORNERS} corners, {len(walls) * FAMILY_CELLS * FAMILY_CORNERS} "
          f"batches, {total:.0f} core-s; each corner one run of {len(rounds)} rounds (barriers), the corners at once")
    print(f"{'cores':>7} {'makespan_s':>11} {'makespan_h':>11} {'waiting':>8}   {'no barriers: makespan_s':>23} "
          f"{'waiting':>8}")
    for cores in args.cores:
        span, idle = simulate(chains, cores)
        span0, idle0 = simulate(flat, cores)
        print(f"{cores:>7} {span:>11.0f} {span / 3600:>11.2f} {idle:>8.1%}   {span0:>23.0f} {idle0:>8.1%}")


if __name__ == "__main__":
    main()
