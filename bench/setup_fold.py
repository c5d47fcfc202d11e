"""The fold of setup_falling fall_constraint (lpflow_inputisolatch_1): scans of the
criterion against b_x, not bisections, on a grid of (SLEEP_B slew, D slew) where both
transitions are slow.

Usage:
    python bench/setup_fold.py [--jobs N]

For each point: the D-to-Q delay far ahead (the push-out reference), the peak of the
delay's bump in the pass region against that reference (nan: no bump, the delay only rises), the boundary found scanning
from the far side (first failure) and from the near side (last failure), and whether the
pass region is contiguous. Prints one line a point; slews and times in ns. About 15 CPU s a
point (41 transients each).
"""

from __future__ import annotations

import argparse
import dataclasses
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from ensora.kit.cells import canonical_name, load_cell
from ensora.kit.corners import select_corner
from ensora.kit.paths import Kit
from ensora.spice.runner import Point, Runner, deck_text
from ensora.procedures import constraint
from ensora.procedures.common import Context

RELATED = (3.5e-9, 4.2e-9, 4.6e-9, 5.0e-9)  # s, SLEEP_B slew (20-80 %)
DATA = (2.5e-9, 2.85e-9, 3.24e-9, 3.54e-9, 4.2e-9)  # s, D slew
XS = np.linspace(4.5e-9, 1.0e-9, 36)  # s, b_x from far to near
_SCAN = re.compile(r"^scan\s+(\S+)\s+(\S+)\s+(\S+)", re.M)


def scan(runner: Runner, ctx: Context, table: constraint.Table, rs: float, ds: float) -> dict:
    """One scan at (rs, ds) in s; returns the figures in s."""
    t = dataclasses.replace(table, index_1=(rs,), index_2=(ds,))
    text = deck_text(constraint.circuit(ctx, t), [Point("scan", constraint.scan_text(ctx, t, 0, 0, "scan", XS), ())])
    stdout, _, _ = runner.run_text(f"scan {t.name} {rs:.4g} {ds:.4g}", text)
    rows = [tuple(float(v) for v in m) for m in _SCAN.findall(stdout)]
    if len(rows) != len(XS) + 1:
        raise SystemExit(f"scan at {rs:.4g}/{ds:.4g} s: {len(rows)} of {len(XS) + 1} steps printed")
    ref = rows[0][2]
    x = np.array([r[0] for r in rows[1:]])
    ok = np.array([r[1] == 1 and 0 <= r[2] <= constraint.PUSH_OUT * ref for r in rows[1:]])
    m = np.array([r[2] for r in rows[1:]])
    first_fail = int(np.argmax(~ok))  # from the far side
    last_pass = len(ok) - 1 - int(np.argmax(ok[::-1]))  # from the near side
    return {"ref": ref, "far": x[first_fail - 1], "near": x[last_pass], "contiguous": not ok[first_fail:].any(),
            "bump": bump_peak(m[: last_pass + 1]) / ref}


def bump_peak(m: np.ndarray) -> float:
    """The highest interior local maximum of the delay along the scan (far to near), s;
    nan where the delay only rises toward the boundary."""
    peaks = [m[k] for k in range(1, len(m) - 1) if m[k] > m[k - 1] and m[k] >= m[k + 1]]
    return max(peaks) if peaks else float("nan")


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=None)
    args = ap.parse_args()
    kit = Kit.from_env()
    corner = select_corner(kit, "lowest")
    name = canonical_name("lpflow_inputisolatch_1")
    cell = load_cell(kit, corner, name)
    ctx = Context(kit, corner, {name: cell})
    table = [t for t in constraint.tables(cell) if (t.timing_type, t.table) == ("setup_falling", "fall_constraint")][0]
    runner = Runner(kit, jobs=args.jobs)
    pts = [(r, d) for r in RELATED for d in DATA]
    with ThreadPoolExecutor(max_workers=runner.jobs) as pool:
        got = list(pool.map(lambda p: scan(runner, ctx, table, *p), pts))
    print(f"{table.name} at {corner.name}: criterion {constraint.CRITERION}")
    print("SLEEP_B slew  D slew   ref delay  bump peak/ref  boundary far-side  near-side  contiguous")
    for (r, d), g in zip(pts, got):
        print(f"{r * 1e9:12.3f} {d * 1e9:7.3f} {g['ref'] * 1e9:10.4f} {g['bump']:14.5f} "
              f"{g['far'] * 1e9:18.3f} {g['near'] * 1e9:10.3f}  {g['contiguous']}")
    print(f"ngspice: {runner.stats.processes} processes, {runner.stats.cpu_s:.0f} CPU s")


if __name__ == "__main__":
    main()
