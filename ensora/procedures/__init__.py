"""Characterization procedures, one file each, registered by name in REGISTRY.

Each procedure module exposes `build(ctx) -> list[Deck]` and `collect(ctx, results) -> dict`
(per cell name, merged into results.json; a key "devices" holds device-level results),
and optionally `report(ctx, results)` (its report.md section) and `refine(ctx, runner,
collected)`. The CLI runs them in registry order and sets ctx.results, so later ones read
earlier ones: resistance uses the capacitances and checks itself against the delay tables.
"""

from ensora.procedures import capacitance, constraint, delay, resistance

REGISTRY = {
    "capacitance": capacitance,
    "delay": delay,
    "constraint": constraint,
    "resistance": resistance,
}
