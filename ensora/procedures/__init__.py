"""Characterization procedures, one file each, registered by name in REGISTRY.

Each procedure module exposes `build(ctx) -> list[Deck]` and `collect(ctx, results) -> dict`
(per cell name, merged into results.json; a key "devices" holds device-level results),
and optionally `report(ctx, results)` (its report.md section), `runner_hooks(ctx)` (the
Runner's check and retry for its points: windows widened where an output did not settle)
and INDEPENDENT (it needs no earlier result, so it shares the first pool run). The flow
(flows/characterize.py) runs them in registry order and sets ctx.results, so later ones
read earlier ones: resistance uses the capacitances and checks itself against the delay
tables. The output pins' internal energy comes with the delay tables (delay.py, from the
same transients); power.py measures leakage and the input pins' internal energy.
Breakpoint refinement of the delay and constraint tables is procedures/refine.py;
held-out points are procedures/heldout.py.
"""

from ensora.procedures import capacitance, constraint, delay, devices, power, resistance

REGISTRY = {
    "capacitance": capacitance,
    "delay": delay,
    "constraint": constraint,
    "resistance": resistance,
    "devices": devices,
    "power": power,
}
