"""Benchmark: do the delay decks' time windows and steps, tuned at the lowest corner, hold
at other corners?

First the reference gate's delay (kit inv_1, delay.reference_delay) at every corner of
`all`, which gives each corner's time scale and names the fastest and the slowest. Then
for each corner asked (default: the lowest, the fastest shipped one ff_n40C_1v95, and the
slowest by the reference gate) and each cell's first arc, at the corners of its quick grid (smallest and
largest slew and load): the delay procedure's point as it is (its maximum step from
delay.max_step) against the same point with a 0.5 ps maximum step (the reference), as
relative differences of delay1/slew1/delay2/slew2, for the rule as tuned at the lowest
corner ("rule") and at the corner's time scale ("derived"), with the retries (widened
pulses) counted. Schematic view (the step's effect is the
simulator's, not the netlist's).

Run: python bench/corner_steps.py [--corners NAME ...] [--cells NAME ...] [--jobs 2]
(about 10 minutes on 2 cores from an empty cache, most of it the 0.5 ps runs; measured in
docs/corners.md).
"""

from __future__ import annotations

import argparse

from ensora.kit.cells import load_cell
from ensora.kit.corners import select_corners
from ensora.kit.paths import Kit
from ensora.procedures import delay
from ensora.procedures.common import Context
from ensora.spice.runner import Deck, Runner

REF_TMAX = 0.5e-12  # s


def points(ctx: Context, cell, kind: str, scale: float = 1.0) -> Deck:
    """The points of `cell`'s first arc: "rule" (as tuned at the lowest corner), "derived"
    (the rule at the corner's time scale `scale`) or "fine" (REF_TMAX steps)."""
    arc = delay.arcs(cell)[0]
    grid = [(i, j) for i in (0, len(arc.slews) - 1) for j in (0, len(arc.loads) - 1)]
    saved = delay.TMAX_MIN, delay.TMAX_MAX
    if kind == "fine":
        delay.TMAX_MIN = delay.TMAX_MAX = REF_TMAX
    try:
        pts = tuple(delay.point(arc, cell, arc.slews[i], arc.loads[j], f"s{i}l{j}",
                                scale=scale if kind == "derived" else 1.0) for i, j in grid)
    finally:
        delay.TMAX_MIN, delay.TMAX_MAX = saved
    return Deck(f"{arc.name} {kind} at {ctx.corner.name}", delay.circuit(ctx, arc), pts)


def main() -> None:
    ap = argparse.ArgumentParser()
    ap.add_argument("--corners", nargs="+", default=["lowest", "ff_n40C_1v95", "slowest"],
                    help="corner names, lowest, slowest (by the reference gate)")
    ap.add_argument("--cells", nargs="+", default=["lpflow_clkbufkapwr_8", "lpflow_clkinvkapwr_2"])
    ap.add_argument("--jobs", type=int, default=2)
    args = ap.parse_args()
    kit = Kit.from_env()
    runner = Runner(kit, jobs=args.jobs, progress=False)
    lowest = select_corners(kit, ["lowest"])[0]
    ref0 = delay.reference_delay(Context(kit, lowest, {}), runner)
    refs = {c.name: delay.reference_delay(Context(kit, c, {}), runner) for c in select_corners(kit, ["all"])}
    for name, t in sorted(refs.items(), key=lambda x: x[1]):
        print(f"reference {delay.REF_CELL} delay at {name}: {t * 1e12:.1f} ps (time scale {t / ref0:.4f})")
    slowest = max(refs, key=refs.get)
    print(f"fastest {min(refs, key=refs.get)}, slowest {slowest}")
    for corner in select_corners(kit, [slowest if n == "slowest" else n for n in args.corners]):
        cells = {c.name: c for c in (load_cell(kit, corner, n) for n in args.cells)}
        ctx = Context(kit, corner, cells)
        ref = delay.reference_delay(ctx, runner)
        scale = ref / ref0
        print(f"{corner.name}: reference {delay.REF_CELL} delay {ref * 1e12:.1f} ps, time scale {scale:.4f}")
        for cell in cells.values():
            decks = {k: points(ctx, cell, k, scale) for k in ("rule", "derived", "fine")}
            got = runner.run(list(decks.values()), check=delay.settled, retry=delay.widener(cells))
            for p in decks["rule"].points:
                fine = got[(decks["fine"].name, p.id)]
                for kind in ("rule", "derived"):
                    q = next(x for x in decks[kind].points if x.id == p.id)
                    a = got[(decks[kind].name, p.id)]
                    diffs = {m: (a[m] - fine[m]) / fine[m] for m in delay.MEASURES}
                    worst = max(diffs.values(), key=abs)
                    print(f"  {cell.short} {p.id} {kind:7s}: tmax {_tmax(q):.3g} ps, pulse "
                          f"{dict(q.info)['pw'] * 1e9:.3g} ns, delay1 {a['delay1'] * 1e12:.1f} ps slew1 "
                          f"{a['slew1'] * 1e12:.1f} ps; vs {REF_TMAX * 1e12:g} ps step: "
                          + ", ".join(f"{m} {100 * d:+.2f} %" for m, d in diffs.items())
                          + f"; worst {100 * worst:+.2f} %")
            if runner.retries:
                print(f"  retries so far: {len(runner.retries)}")
    print(f"ngspice: {runner.stats.as_dict()}")


def _tmax(p) -> float:
    """The point's maximum step (ps), read from its control lines."""
    import re

    m = re.search(r"tran\s+\S+\s+\S+\s+\S+\s+(\S+)", p.text)
    return float(m.group(1)) * 1e12 if m else float("nan")


if __name__ == "__main__":
    main()
