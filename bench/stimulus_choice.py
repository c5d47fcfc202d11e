"""Why the pre-driver waveform is recorded once and scaled, not a kit gate chain tuned per slew
(docs/stimulus.md).

Usage:
    python bench/stimulus_choice.py [--jobs N]

Prints, at the lowest corner (schematic netlists, no point cache):
1. reach: the 20-80 % times of the fastest edges that kit inverters give when each drives
   one copy of itself and no wire (stimulus.recording_deck with a fanout of 1: the least
   load a pre-driver chain can have), against the smallest index slew of the delay tables;
2. cost: ngspice CPU s of one delay point of clkinvkapwr_2 (5 fF, both edges) driven by the
   ramp, by the recorded waveform scaled to the slew (PWL), and by the pre-driver chain
   itself in the deck (what every point of a tuned chain carries, before any tuning); the
   least of REPEATS runs each.
Times in s, printed in ps; CPU in s.
"""

from __future__ import annotations

import argparse
import time

from ensora.kit.corners import select_corner
from ensora.kit.paths import Kit
from ensora.kit.views import load_cells
from ensora.procedures import delay, stimulus
from ensora.procedures.common import Context
from ensora.spice import templates
from ensora.spice.runner import Deck, Point, Runner, RunStats

INV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
DRIVERS = ("inv_1", "inv_2", "inv_4", "inv_8", "inv_16", "clkinv_2", "clkinv_8")
LOAD = 5e-15


REPEATS = 5


def _cpu(runner: Runner, decks, **hooks) -> tuple[float, dict]:
    """The least ngspice CPU s of REPEATS runs of `decks` (the machine may be busy), and the results."""
    best = None
    for _ in range(REPEATS):
        runner.stats = RunStats()
        got = runner.run(decks, **hooks)
        best = runner.stats.cpu_s if best is None else min(best, runner.stats.cpu_s)
    return best, got


def reach(kit, corner, runner: Runner) -> list[tuple[str, float, float]]:
    """(driver, 20-80 % rise s, fall s) of each driver's chain with a fanout of 1."""
    out = []
    fanout, driver, wire = stimulus.FANOUT, stimulus.DRIVER, stimulus.WIRE
    try:
        stimulus.FANOUT, stimulus.WIRE = 1, 0.0
        for d in DRIVERS:
            stimulus.DRIVER = d
            deck = stimulus.recording_deck(Context(kit, corner, {}))
            got = runner.run([deck])[(deck.name, stimulus.POINT)]
            out.append((d, got["last_rise"], got["last_fall"]))
    finally:
        stimulus.FANOUT, stimulus.DRIVER, stimulus.WIRE = fanout, driver, wire
    return out


def cost(kit, corner, runner: Runner, stim) -> dict[str, float]:
    """CPU s of one clkinvkapwr_2 point per drive (ramp, scaled waveform, chain in the deck)."""
    cells, _ = load_cells(kit, corner, [INV], "schematic")
    cell = cells[INV]
    arc = delay.arcs(cell)[0]
    slew = 0.2236e-9
    out = {}
    for name, shape in (("ramp", None), ("recorded waveform, scaled (PWL)", stim)):
        ctx = Context(kit, corner, cells)
        if shape is not None:
            ctx.stimulus = shape
        deck = Deck(f"cost {name}", delay.circuit(ctx, arc),
                    (delay.point(arc, cell, slew, LOAD, "p", stimulus=shape),))
        out[name], _ = _cpu(runner, [deck], check=delay.settled)
    rec = stimulus.recording_deck(Context(kit, corner, {}), [cell])
    node = stimulus.nodes()[-1]
    v = cell.pin_voltage("A")
    dut = stimulus.dut_on_recorded_node(cell, LOAD)
    meas = [templates.render("val_meas_delay.sp", meas=f"d_{a}", vmid_from=0.5 * v, vmid_to=0.5 * v,
                             **{"from": node, "to": "dut_y", "from_edge": a, "to_edge": b}).rstrip()
            for a, b in (("rise", "fall"), ("fall", "rise"))]
    # the delay point's own maximum step, over the chain's 10.5 ns (the point's window is 10.8 ns)
    text = templates.render("val_path_point.sp", id="real", what="clkinvkapwr_2 driven by the chain", tstep=1e-11,
                            tstop=10.5e-9, tmax=delay.max_step(slew / 0.6, LOAD), measures="\n".join(meas))
    deck = Deck("cost chain in the deck", rec.circuit + dut + "\n", (Point("real", text, ("d_rise", "d_fall")),))
    out["pre-driver chain in the deck (untuned)"], _ = _cpu(runner, [deck])
    return out


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=2)
    args = ap.parse_args()
    kit = Kit.from_env()
    corner = select_corner(kit, "lowest")
    runner = Runner(kit, jobs=args.jobs, use_cache=False, progress=False)
    t0 = time.monotonic()
    try:
        print(f"reach at {corner.name}: fastest 20-80 % of kit inverters driving one copy of themselves "
              f"(4-stage chain); the delay tables' smallest index slew is 10.0 ps")
        for d, r, f in reach(kit, corner, runner):
            print(f"  {d:6s}  rise {r * 1e12:7.1f} ps  fall {f * 1e12:7.1f} ps")
        stim, _ = stimulus.record(Context(kit, corner, {}), runner)
        print(f"cost of one clkinvkapwr_2 point (0.2236 ns, {LOAD * 1e15:g} fF, both edges), ngspice CPU s "
              f"(process start and model loading included; least of {REPEATS} runs):")
        for name, cpu in cost(kit, corner, runner, stim).items():
            print(f"  {name:40s} {cpu:6.2f} s")
    finally:
        runner.close()
    print(f"wall {time.monotonic() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
