"""The lpflow family against the shipped library: from a results.json that
`ensora characterize --cells lpflow` wrote, the median |error| of every timing table point
(cell_rise, cell_fall, rise_transition, fall_transition at our index points) and of the pin
capacitances, over the family and per cell, beside the limit of the netlist view
(bounds.shipped_bounds: 10 % extracted, 25 % schematic). One line per cell, then the
family's line. A report: the kit gate itself is judged by `ensora characterize` (it leaves
a cell over the limit out of the written library; results.json's "gates" names it). A cell
with no timing point (the decaps, the bleeder) has no timing line.

Run: python bench/family_medians.py build/family/results.json
(docs/family.md has the run and its table.)
"""

from __future__ import annotations

import argparse
import json
import statistics
import sys
from pathlib import Path

from ensora import bounds, unmet
from ensora.errors import EnsoraError
from ensora.kit.corners import select_corner
from ensora.kit.paths import Kit
from ensora.kit.views import load_cells
from ensora.liberty.compare import shipped_errors
from ensora.liberty.read import DELAY_TABLES


def _short(name: str) -> str:
    return name.replace("sky130_fd_sc_hd__", "")


def figures(results: dict, cells: dict) -> tuple[list[unmet.Figure], list[str]]:
    """The family's and each cell's median figures, and one printed line per cell."""
    b_timing, b_cap = bounds.shipped_bounds(results.get("view", {}).get("name", "extracted"))
    figs, lines, every, caps = [], [], [], []
    for name, cell in cells.items():
        errs = shipped_errors({name: cell}, results)
        timing = [e for t in DELAY_TABLES for e in errs.get(t, [])]
        every += timing
        caps += errs.get("capacitance", [])
        if timing:
            f = unmet.median_figure(f"family.shipped.timing_median.{_short(name)}", f"{_short(name)} timing",
                                    timing, b_timing)
            figs.append(f)
            lines.append(f"{_short(name):36s} {len(timing):4d} points  median {100 * statistics.median(map(abs, timing)):5.1f} %"
                         f"  worst {100 * max(map(abs, timing)):5.1f} %")
        else:
            lines.append(f"{_short(name):36s}    0 points  (no timing arc)")
    figs.append(unmet.median_figure("family.shipped.timing_median", "family timing", every, b_timing))
    figs.append(unmet.median_figure("family.shipped.capacitance_median", "family pin capacitance", caps, b_cap))
    return figs, lines


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("results", type=Path)
    args = ap.parse_args()
    try:
        results = json.loads(args.results.read_text())
        kit = Kit.from_env()
        corner = select_corner(kit, results["corner"])
        if not corner.comparable:
            raise EnsoraError(f"{args.results}: corner {corner.name} has no shipped library to compare with")
        cells, _ = load_cells(kit, corner, list(results["cells"]), "schematic")  # the shipped cells' data
        figs, lines = figures(results, cells)
    except (EnsoraError, OSError, KeyError, ValueError) as exc:
        print(f"family_medians: error: {exc}", file=sys.stderr)
        return 2
    stim = results.get("stimulus", {}).get("name", "?")
    print(f"{results['corner']}, {len(cells)} cells, view {results.get('view', {}).get('name')}, stimulus {stim}")
    print("\n".join(lines))
    for f in figs[-2:]:
        print(f.text)
    left = results.get("gates", {}).get("left_out", {})
    print(f"left out by the run's gates: {len(left)} items" + (f" ({', '.join(sorted(left))})" if left else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
