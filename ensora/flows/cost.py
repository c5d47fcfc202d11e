"""Where a run's ngspice CPU went: the Runner's batch log (spice/runner.py, one entry per
ngspice process) grouped by corner and phase, and what the same batches would take on
fewer cores.

Phases: the procedure that built a deck of the first, shared pool run (Deck.kind:
capacitance, delay tables, constraint bisections, devices, power) or the Runner's phase
(resistance, refinement, unseen points, paths, design power, faults, ...). CPU s are ngspice's
own (the children's user + system time), wall s the client's wait per process summed.

The projection to `cores` workers replays each pool round (a round's batches all finish
before the next starts) as the Runner schedules it, costliest first onto the first free
worker, with each batch's measured CPU s as its length, and adds the run's time outside
ngspice (Magic, Netgen, OpenSTA, Yosys, Python). The batches were cut for the run's own
worker count, so a run on more cores than projected has smaller batches (more model loads)
than the projected run would: the projection is a figure to compare runs by, not a limit.
"""

from __future__ import annotations

import heapq

#: Phase prefixes of the Runner (flows/*.py, procedures/refine.py) -> the table's phase.
_PHASES = (
    ("check: reference gate", "reference gate"),
    ("reference gate", "reference gate"),
    ("refinement of arcs", "refinement (delay)"),
    ("tables of arcs", "refinement (delay)"),
    ("centres of the refined arcs", "refinement centres (delay)"),
    ("refinement of constraints", "refinement (constraint)"),
    ("tables of constraints", "refinement (constraint)"),
    ("centres of the refined constraints", "refinement centres (constraint)"),
    ("unseen points", "unseen points (gate)"),
    ("check: leakage", "leakage"),
    ("check: timing senses", "timing senses"),
    ("check: path designs", "paths"),
    ("check: design power", "design power"),
    ("check: planted faults", "faults"),
)
#: Procedure names (Deck.kind) of the shared pool run -> the table's phase.
_KINDS = {"delay": "delay tables", "constraint": "constraint bisections"}


def phase_of(phase: str, kind: str) -> str:
    """The cost table's phase of one batch (the Runner's `phase`, the deck's `kind`).

    >>> phase_of("tables and bisections", "constraint"), phase_of("resistance", "resistance")
    ('constraint bisections', 'resistance')
    >>> phase_of("refinement of arcs, round 2 of 3", "delay"), phase_of("check: planted faults", "")
    ('refinement (delay)', 'faults')
    """
    if phase == "tables and bisections" or (kind and phase == kind):
        return _KINDS.get(kind, kind or "unnamed")
    for prefix, name in _PHASES:
        if phase.startswith(prefix):
            return name
    return phase or kind or "unnamed"


def cost_rows(batch_log: list[dict]) -> list[dict]:
    """One row per (corner, phase), in the order first run: {"corner", "phase", "processes",
    "points", "cpu_s", "wall_s", "longest_s" (the longest process's wall s)}."""
    rows: dict[tuple[str, str], dict] = {}
    for b in batch_log:
        key = (b.get("corner") or "", phase_of(b.get("phase", ""), b.get("kind", "")))
        r = rows.setdefault(key, {"corner": key[0], "phase": key[1], "processes": 0, "points": 0,
                                  "cpu_s": 0.0, "wall_s": 0.0, "longest_s": 0.0})
        r["processes"] += 1
        r["points"] += b["points"]
        r["cpu_s"] += b["cpu_s"]
        r["wall_s"] += b["wall_s"]
        r["longest_s"] = max(r["longest_s"], b["wall_s"])
    return list(rows.values())


def makespan(lengths: list[float], workers: int) -> float:
    """Wall s of jobs of `lengths` s on `workers`, costliest first onto the first free one.

    >>> makespan([3.0, 1.0, 2.0], 2), makespan([3.0, 1.0, 2.0], 1), makespan([], 2)
    (3.0, 6.0, 0.0)
    """
    free = [0.0] * max(1, workers)
    for x in sorted(lengths, reverse=True):
        heapq.heappush(free, heapq.heappop(free) + x)
    return max(free)


def projection(batch_log: list[dict], cores: int, outside_s: float) -> float:
    """Wall s of the same batches on `cores` workers: per round the makespan of its batches'
    CPU s (:func:`makespan`), summed, plus `outside_s` (the run's wall s outside ngspice)."""
    rounds: dict[int, list[float]] = {}
    for b in batch_log:
        rounds.setdefault(b.get("round", 0), []).append(b["cpu_s"])
    return sum(makespan(v, cores) for v in rounds.values()) + outside_s


def table_lines(rows: list[dict]) -> list[str]:
    """Markdown lines of :func:`cost_rows`, with each corner's and the whole run's totals."""
    out = ["| corner | phase | processes | points | CPU s | longest process s |", "|---|---|---|---|---|---|"]
    corners: dict[str, list[dict]] = {}
    for r in rows:
        corners.setdefault(r["corner"], []).append(r)
    for corner, rs in corners.items():
        for r in sorted(rs, key=lambda r: -r["cpu_s"]):
            out.append(f"| {corner or '-'} | {r['phase']} | {r['processes']} | {r['points']} | {r['cpu_s']:.0f} | "
                       f"{r['longest_s']:.0f} |")
        out.append(f"| {corner or '-'} | **all** | {sum(r['processes'] for r in rs)} | "
                   f"{sum(r['points'] for r in rs)} | {sum(r['cpu_s'] for r in rs):.0f} | "
                   f"{max(r['longest_s'] for r in rs):.0f} |")
    out.append(f"| **run** | **all** | {sum(r['processes'] for r in rows)} | {sum(r['points'] for r in rows)} | "
               f"{sum(r['cpu_s'] for r in rows):.0f} | {max((r['longest_s'] for r in rows), default=0):.0f} |")
    return out
