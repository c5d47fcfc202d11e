"""Characterization procedures, one file each, registered by name in REGISTRY.

Each procedure module exposes `build(ctx) -> list[Deck]` and `collect(ctx, results) -> dict`
(see procedures/delay.py). The CLI runs them in registry order.
"""

from ensora.procedures import delay

REGISTRY = {
    "delay": delay,
}
