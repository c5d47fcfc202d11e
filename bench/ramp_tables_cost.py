"""Benchmark: what the kit gate's ramp tables cost at `make lib`'s scope: the six cells, the
kit's full breakpoints, the delay procedure with the shipped ramp, no refinement, no cache
(flows/characterize.ramp_tables runs the same when the written tables are the pre-driver's).

Run: python bench/ramp_tables_cost.py [JOBS]
"""
import sys
import time
from ensora.kit.paths import Kit
from ensora.kit.corners import select_corner
from ensora.kit.cells import DEFAULT_CELLS
from ensora.kit.views import load_cells
from ensora.flows.characterize import characterize_cells
from ensora.spice.runner import Runner
from ensora.spice.waveform import ramp
kit = Kit.from_env(); corner = select_corner(kit, "lowest")
cells, _ = load_cells(kit, corner, list(DEFAULT_CELLS), "extracted")
jobs = int(sys.argv[1]) if len(sys.argv) > 1 else 2
r = Runner(kit, jobs=jobs, use_cache=False, progress=False)
t0 = time.monotonic()
_, res = characterize_cells(kit, corner, cells, r, refine=False, procedures=["delay"], stimulus_used=ramp())
st = r.stats.as_dict()
print(f"ramp tables, six cells, kit breakpoints: {st['points_run']} points, {st['processes']} processes, "
      f"{st['cpu_s']:.0f} CPU s, {time.monotonic() - t0:.0f} s wall on {jobs} workers")
