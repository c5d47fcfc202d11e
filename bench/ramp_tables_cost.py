"""Benchmark: what the kit gate's ramp tables cost at `make lib`'s scope: the six cells, the
kit's full breakpoints, the delay procedure with the shipped ramp, no refinement, no cache
(flows/characterize.ramp_tables runs the same when the written tables are the pre-driver's).

Run: python bench/ramp_tables_cost.py [JOBS]   (default 2 workers)
"""

from __future__ import annotations

import sys
import time

from ensora.errors import EnsoraError
from ensora.flows.characterize import characterize_cells
from ensora.kit.cells import DEFAULT_CELLS
from ensora.kit.corners import select_corner
from ensora.kit.paths import Kit
from ensora.kit.views import load_cells
from ensora.spice.runner import Runner
from ensora.spice.waveform import ramp


def main() -> int:
    jobs = int(sys.argv[1]) if len(sys.argv) > 1 else 2
    kit = Kit.from_env()
    corner = select_corner(kit, "lowest")
    cells, _ = load_cells(kit, corner, list(DEFAULT_CELLS), "extracted")
    runner = Runner(kit, jobs=jobs, use_cache=False, progress=False)
    t0 = time.monotonic()
    characterize_cells(kit, corner, cells, runner, refine=False, procedures=["delay"], stimulus_used=ramp())
    st = runner.stats.as_dict()
    print(f"ramp tables, six cells, kit breakpoints: {st['points_run']} points, {st['processes']} processes, "
          f"{st['cpu_s']:.0f} CPU s, {time.monotonic() - t0:.0f} s wall on {jobs} workers")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except EnsoraError as exc:
        print(f"ramp_tables_cost: error: {exc}", file=sys.stderr)
        sys.exit(2)
