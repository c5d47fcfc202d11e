"""Characterization procedures, one file each, registered by name in REGISTRY.

Each procedure module exposes `build(ctx) -> list[Deck]` and `collect(ctx, results) -> dict`
(per cell name, merged into results.json). The CLI runs them in registry order:
capacitance first, so that later procedures (resistance) can use it.
"""

from ensora.procedures import capacitance, constraint, delay

REGISTRY = {
    "capacitance": capacitance,
    "delay": delay,
    "constraint": constraint,
}
