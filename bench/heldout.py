"""Held-out points: direct ngspice runs at the geometric midpoints between breakpoints of
every delay table in a results.json, against the Liberty's bilinear interpolation.

Prints worst and median error per table type and the ten worst points.
Run: python bench/heldout.py build/results.json
"""

from __future__ import annotations

import json
import statistics
import sys
from pathlib import Path

from ensora.kit.cells import canonical_name, load_cell
from ensora.kit.corners import select_corner
from ensora.kit.paths import Kit
from ensora.spice.runner import Runner
from ensora.procedures.common import Context
from ensora.procedures.heldout import midpoint_errors


def main() -> None:
    res = json.loads(Path(sys.argv[1] if len(sys.argv) > 1 else "build/results.json").read_text())
    kit = Kit.from_env()
    corner = select_corner(kit, res["corner"])
    cells = {canonical_name(n): load_cell(kit, corner, n) for n in res["cells"]}
    rows = midpoint_errors(Context(kit, corner, cells), res, Runner(kit), ("center",))
    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        e = [abs(r["error"]) for r in rows if r["table"] == table]
        print(f"{table:16s} points {len(e):4d}  median {100 * statistics.median(e):5.2f} %  worst {100 * max(e):5.2f} %")
    print("worst points:")
    for r in sorted(rows, key=lambda r: -abs(r["error"]))[:10]:
        print(f"  {r['cell'][len('sky130_fd_sc_hd__'):]:24s} {r['arc']:12s} {r['table']:16s} slew {r['slew'] * 1e9:7.4f} ns "
              f"load {r['load'] * 1e15:8.3f} fF  liberty {r['liberty'] * 1e9:8.4f} ns  direct {r['direct'] * 1e9:8.4f} ns "
              f" error {100 * r['error']:+6.2f} %")


if __name__ == "__main__":
    main()
