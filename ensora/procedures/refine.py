"""Breakpoint refinement, one loop for delay and constraint tables.

Each round runs the table's held-out points between breakpoints (procedures/heldout.py)
of the kinds the procedure names; a point whose interpolation misses its direct run by
more than the procedure's REFINE_AT becomes a breakpoint of its axis ("slew": the first,
"load": the second, "center": both), and the tables are rebuilt on the new axes. The loop
stops after REFINE_ROUNDS rounds or when no point misses. Then the grid-cell centres of
the final grid (new points) give each table its "heldout" summary (worst, median,
points); constraint tables also get the fold guard (ensora.fit.fold_guard).

Times in s, loads in F, errors relative.
"""

from __future__ import annotations

import statistics
from dataclasses import dataclass
from typing import Callable

from ensora import bounds
from ensora.fit import fold_guard
from ensora.procedures import constraint, delay, heldout
from ensora.procedures.common import Context


@dataclass(frozen=True)
class Refinable:
    """How one procedure's tables are refined."""

    key: str  # the list in results.json per cell: "arcs" or "constraints"
    kinds: tuple[str, ...]  # held-out kinds that insert breakpoints
    at: float  # relative miss that inserts a breakpoint
    rounds: int
    errors: Callable  # (ctx, {"cells": ...}, runner, kinds) -> rows
    name: Callable  # (cell name, table dict) -> ctx.axes key
    module: object  # the procedure (build, collect)


def _delay_name(cname: str, a: dict) -> str:
    return f"{cname} {a['related_pin']}->{a['pin']}"


def _constraint_name(cname: str, c: dict) -> str:
    return f"{cname} {c['pin']} {c['timing_type']} {c['table']}"


def _row_name(r: dict, proc: Refinable) -> str:
    if proc.key == "arcs":
        return f"{r['cell']} {r['arc']}"
    related, rest = r["arc"].split("->", 1)
    pin, ttype = rest.split(" ", 1)
    return f"{r['cell']} {pin} {ttype} {r['table']}"


DELAY = Refinable("arcs", ("slew", "load", "center"), delay.REFINE_AT, delay.REFINE_ROUNDS,
                  lambda ctx, lib, runner, kinds: heldout.midpoint_errors(ctx, lib, runner, kinds),
                  _delay_name, delay)
CONSTRAINT = Refinable("constraints", ("slew", "load", "center"), constraint.REFINE_AT, constraint.REFINE_ROUNDS,
                       lambda ctx, lib, runner, kinds: heldout.constraint_errors(ctx, lib, runner, 0, kinds),
                       _constraint_name, constraint)
#: Procedure name (procedures.REGISTRY) -> how its tables are refined.
REFINABLE = {"delay": DELAY, "constraint": CONSTRAINT}


def refine_tables(ctx: Context, runner, proc: Refinable, cells_results: dict) -> tuple[int, dict]:
    """The loop of the module docstring; `cells_results` ({cell: {key: [...]}}) is updated
    in place. Returns (rounds run, {table name: (inserted first-axis, second-axis values)})."""
    inserted: dict[str, tuple[set, set]] = {}
    rounds = 0
    for rounds in range(1, proc.rounds + 1):
        runner.phase = f"refinement of {proc.key}, round {rounds} of {proc.rounds}"
        add: dict[str, tuple[set, set]] = {}
        for r in proc.errors(ctx, {"cells": cells_results}, runner, proc.kinds):
            if abs(r["error"]) <= proc.at:
                continue
            entry = add.setdefault(_row_name(r, proc), (set(), set()))
            if r["which"] in ("slew", "center"):
                entry[0].add(r["slew"])
            if r["which"] in ("load", "center") and r["load"] is not None:
                entry[1].add(r["load"])
        if not add:
            break
        for cname, cres in cells_results.items():
            for t in cres.get(proc.key, []):
                k = proc.name(cname, t)
                if k in add:
                    ctx.axes[k] = (tuple(sorted(set(t["index_1"]) | add[k][0])),
                                   tuple(sorted(set(t["index_2"]) | add[k][1])))
                    ins = inserted.setdefault(k, (set(), set()))
                    ins[0].update(add[k][0])
                    ins[1].update(add[k][1])
        runner.phase = f"tables of {proc.key} on refined axes, round {rounds}"
        got = runner.run(proc.module.build(ctx), **proc.module.runner_hooks(ctx))
        for cname, data in proc.module.collect(ctx, got).items():
            cells_results[cname][proc.key] = data[proc.key]
    runner.phase = ""
    return rounds, inserted


def refine_delay(ctx: Context, runner, cells_results: dict) -> dict:
    """Refine the delay tables; each arc gets "heldout": {worst, median, points, rounds,
    inserted_slews, inserted_loads, worst_point} at the final grid-cell centres."""
    rounds, inserted = refine_tables(ctx, runner, DELAY, cells_results)
    runner.phase = "centres of the refined arcs"
    rows = heldout.midpoint_errors(ctx, {"cells": cells_results}, runner, ("center",))
    runner.phase = ""
    for cname, cres in cells_results.items():
        for arc in cres.get("arcs", []):
            name = _delay_name(cname, arc)
            every = [r for r in rows if f"{r['cell']} {r['arc']}" == name]
            mine = [r for r in every if r["table"] not in delay.POWER_TABLES]
            energy = [abs(r["error"]) for r in every if r["table"] in delay.POWER_TABLES]
            errs = [abs(r["error"]) for r in mine]
            ins = inserted.get(name, (set(), set()))
            if energy:
                arc["power_heldout"] = {"worst": max(energy), "median": statistics.median(energy),
                                        "points": len(energy), "method": "the same centres; error relative to "
                                        "max(|direct|, 0.5 x load x swing^2)"}
            arc["heldout"] = {
                "worst": max(errs), "median": statistics.median(errs), "points": len(errs), "rounds": rounds,
                "inserted_slews": sorted(ins[0]), "inserted_loads": sorted(ins[1]), "refine_at": DELAY.at,
                "worst_point": max(mine, key=lambda r: abs(r["error"])),
                "method": "direct runs at the geometric centres of the grid cells vs bilinear interpolation"}
    return cells_results


def refine_constraint(ctx: Context, runner, cells_results: dict) -> dict:
    """Refine the constraint tables, then the fold guard; each table gets "heldout"
    ({worst, median, points} at the final grid-cell centres, before the guard, which these
    centres set) and "guard"."""
    rounds, inserted = refine_tables(ctx, runner, CONSTRAINT, cells_results)
    runner.phase = "centres of the refined constraints"
    rows = heldout.constraint_errors(ctx, {"cells": cells_results}, runner, 0, ("center",))
    runner.phase = ""
    for cname, cres in cells_results.items():
        for c in cres.get("constraints", []):
            mine = [r for r in rows if r["cell"] == cname and r["table"] == c["table"]
                    and r["arc"] == f"{c['related_pin']}->{c['pin']} {c['timing_type']}"]
            errs = [abs(r["error"]) for r in mine]
            ins = inserted.get(_constraint_name(cname, c), (set(), set()))
            values, cells_guarded = fold_guard(c["index_1"], c["index_2"], c["values"],
                                               [(r["slew"], r["load"], r["direct"]) for r in mine],
                                               CONSTRAINT.at, bounds.CONSTRAINT_FLOOR)
            c["values"] = values
            c["guard"] = {"cells": [{"related": x, "constrained": y, "direct": d, "interpolated": e}
                                    for x, y, d, e in cells_guarded], "tolerance": CONSTRAINT.at,
                          "method": constraint.GUARD_METHOD}
            c["heldout"] = {"worst": max(errs), "median": statistics.median(errs), "points": len(errs),
                            "rounds": rounds, "inserted_related": sorted(ins[0]),
                            "inserted_constrained": sorted(ins[1]), "refine_at": CONSTRAINT.at,
                            "method": "bisections at the geometric centres of the grid cells vs interpolation, "
                                      "error relative to max(|direct|, 100 ps)"}
    return cells_results


#: Procedure name -> its refinement with summaries.
REFINE = {"delay": refine_delay, "constraint": refine_constraint}
