"""Held-out points: direct ngspice runs where a table never ran, against the table's
interpolation. The refinement (procedures/refine.py), `ensora validate` and `ensora check`
all take their points and errors from here.

Points between breakpoints (:func:`midpoints`): "center" the geometric centre of every
grid cell, "slew" the first axis' geometric midpoints on every second-axis breakpoint,
"load" the second axis' midpoints on every first-axis breakpoint (named as the delay
tables' axes); "random" log-uniform inside the grid, seeded by the table (:func:`random_points`).

Delay arcs (:func:`delay_errors`): error = (interpolated - direct) / direct; their internal
energies (rise_power, fall_power, from the same runs): error relative to
max(|direct|, liberty.compare.energy_floor). Constraint
tables (:func:`constraint_errors`): the bisection of procedures/constraint.py at each
point, error = (interpolated - direct) / max(|direct|, bounds.CONSTRAINT_FLOOR).

The arc's claims (timing_sense, which table is rise and which is fall) decide how the
direct run is measured; a wrong claim shows as a value outside tolerance or as a
measurement that cannot be made (:func:`arc_against_direct`). Leakage
(:func:`leakage_errors`): each state's value against an independent operating point.
Input pins' internal energy (:func:`input_power_errors`): midpoints and random slews.
Times in s, loads in F, power in W, energy in J.
"""

from __future__ import annotations

import dataclasses
import math
import zlib

import numpy as np

from ensora import bounds
from ensora.errors import EnsoraError, MeasurementError
from ensora.kit.cells import Cell
from ensora.liberty.compare import bilinear, energy_floor, same_when
from ensora.procedures import constraint, delay, power
from ensora.procedures.common import Context
from ensora.spice.runner import Deck, Runner, deck_text, parse_points

#: Seeded random points per table (delay arc, constraint table, input energy table) that
#: the unseen-point gate runs after refinement, and `ensora validate` with them; the seed.
RANDOM_PER_ARC = 8
SEED = 6


def midpoints(index_1, index_2, which: str = "center") -> list[tuple]:
    """Points between breakpoints of a table (see the module docstring); (x, None) on a
    one-axis table, which has no "load" points.

    >>> [(round(s, 20), round(c, 24)) for s, c in midpoints([1e-11, 4e-11], [1e-15, 9e-15])]
    [(2e-11, 3e-15)]
    >>> [(round(s, 20), c) for s, c in midpoints([1e-11, 4e-11], [1e-15, 9e-15], "slew")]
    [(2e-11, 1e-15), (2e-11, 9e-15)]
    >>> midpoints([1e-11, 4e-11], [])
    [(2e-11, None)]
    """
    s, c = index_1, index_2
    sm = [math.sqrt(s[i] * s[i + 1]) for i in range(len(s) - 1)]
    if not c:
        return [] if which == "load" else [(x, None) for x in sm]
    cm = [math.sqrt(c[j] * c[j + 1]) for j in range(len(c) - 1)]
    if which == "slew":
        return [(x, y) for x in sm for y in c]
    if which == "load":
        return [(x, y) for x in s for y in cm]
    return [(x, y) for x in sm for y in cm]


def _log_uniform(rng, axis) -> float:
    return float(math.exp(rng.uniform(math.log(axis[0]), math.log(axis[-1]))))


def random_points(index_1, index_2, n: int, seed_text: str, seed: int = SEED) -> list[tuple]:
    """`n` points log-uniform inside the grid, seeded by `seed` (default SEED) and `seed_text`.

    >>> pts = random_points([1e-11, 4e-11], [1e-11, 3e-11], 2, "D")
    >>> len(pts), all(1e-11 <= x <= 4e-11 and 1e-11 <= y <= 3e-11 for x, y in pts), pts == random_points(
    ...     [1e-11, 4e-11], [1e-11, 3e-11], 2, "D")
    (2, True, True)
    >>> random_points([1e-11, 4e-11], [1e-11, 3e-11], 2, "D", seed=7) != pts  # another seed, another set
    True
    """
    rng = np.random.default_rng(seed + zlib.crc32(seed_text.encode()))
    return [(_log_uniform(rng, index_1), _log_uniform(rng, index_2) if index_2 else None) for _ in range(n)]


def _arc_rng(arc: dict, seed: int, salt: str = ""):
    return np.random.default_rng(seed + zlib.crc32(f"{arc['related_pin']}{arc['pin']}{arc['timing_type']}"
                                                   f"{len(arc['index_1'])}{salt}".encode()))


def unseen_arc_points(arc: dict, n: int = RANDOM_PER_ARC, seed: int = SEED) -> list[tuple[str, float, float]]:
    """("random", slew s, load F): `n` points log-uniform inside a delay arc's grid, seeded by
    `seed` and the arc (its pins, timing_type and first-axis size). Drawn after refinement,
    they are points that neither the fit nor the refinement ran: the unseen-point gate's
    (flows/gates.py), and `ensora validate`'s random points with the same seed."""
    rng = _arc_rng(arc, seed)
    s, c = arc["index_1"], arc["index_2"]
    return [("random", _log_uniform(rng, s), _log_uniform(rng, c)) for _ in range(n)]


def arc_points(arc: dict, sample: int, seed: int = SEED) -> list[tuple[str, float, float]]:
    """(kind, slew s, load F) held-out points of a delay arc for validation: every grid-cell
    centre, the refinement's own points (or `sample` of them, chosen by a generator seeded by
    `seed`), and :func:`unseen_arc_points` (RANDOM_PER_ARC, or `sample`)."""
    cen = midpoints(arc["index_1"], arc["index_2"], "center")
    if 0 < sample < len(cen):
        rng = _arc_rng(arc, seed, "centres")
        cen = [cen[k] for k in sorted(rng.choice(len(cen), size=sample, replace=False))]
    n = sample if sample > 0 else RANDOM_PER_ARC
    return [("center", x, y) for x, y in cen] + unseen_arc_points(arc, n, seed)


def constraint_points(c: dict, sample: int, which: str = "center",
                      seed: int = SEED) -> list[tuple[float, float | None]]:
    """(related slew s, constrained slew s or None) held-out points of a constraint table;
    "random": RANDOM_PER_ARC points (`sample` when sample > 0) log-uniform inside the grid,
    seeded by `seed` and the table (the unseen-point gate's, drawn after refinement);
    otherwise :func:`midpoints` (the first `sample` when sample > 0).

    >>> constraint_points({"index_1": [1e-11, 4e-11], "index_2": []}, 0)
    [(2e-11, None)]
    """
    i1, i2 = c["index_1"], c["index_2"]
    if which == "random":
        n = sample if sample > 0 else RANDOM_PER_ARC
        return random_points(i1, i2, n, f"{c.get('pin')}{c.get('timing_type')}{c.get('table')}{len(i1)}{len(i2)}",
                             seed)
    pts = midpoints(i1, i2, which)
    return pts[:sample] if sample > 0 else pts


def delay_errors(ctx: Context, lib: dict, runner: Runner, points_of, name: str = "validate") -> list[dict]:
    """Direct runs at the points that `points_of(cell name, arc)` returns as (kind, slew s,
    load F) triples, against the bilinear interpolation of each arc's tables in `lib`
    ({"cells": {cell: {"arcs": [...]}}}, SI); one row per (arc, table, point), all run in
    one Runner call (points that do not settle are widened, procedures/delay.py)."""
    plan, deck_list = [], []
    for cname, cell in ctx.cells.items():
        known = delay.arcs(cell)
        for arc in lib["cells"].get(cname, {}).get("arcs", []):
            found = [k for k in known if (k.related, k.output, k.timing_type) ==
                     (arc["related_pin"], arc["pin"], arc["timing_type"])]
            if not found:
                raise EnsoraError(f"{cname}: the kit has no arc {arc['related_pin']}->{arc['pin']} "
                                  f"({arc['timing_type']})")
            a = found[0]
            pts = []
            for kind, s, c in points_of(cname, arc):
                pid = f"{kind}_{s:.6g}_{c:.6g}"  # named by its values: a rerun hits the cache
                pts.append(delay.point(a, cell, s, c, pid, scale=ctx.time_scale, stimulus=ctx.stimulus))
                plan.append((cname, arc, a, pid, s, c, kind))
            if pts:
                deck_list.append(Deck(f"{name} {a.name}", delay.circuit(ctx, a), tuple(pts)))
    got = runner.run(deck_list, check=delay.settled, retry=delay.widener(ctx.cells))
    rows = []
    for cname, arc, a, pid, s, c, kind in plan:
        r = got[(f"{name} {a.name}", pid)]
        base = {"cell": cname, "arc": f"{arc['related_pin']}->{arc['pin']}", "which": kind,
                "timing_type": arc["timing_type"], "slew": s, "load": c}
        for table, ref in delay.table_values(a, r).items():
            if table not in arc:
                continue
            est = bilinear(arc["index_1"], arc["index_2"], arc[table], s, c)
            rows.append({**base, "table": table, "liberty": est, "direct": ref, "error": (est - ref) / ref})
        if arc.get("power"):
            cell = ctx.cells[cname]
            floor = energy_floor(c, cell.pin_voltage(a.output))
            for table, by_group in delay.energy_values(a, cell, c, r).items():
                for group, ref in by_group.items():
                    tab = arc["power"].get(group, {}).get(table)
                    if tab is None:
                        continue
                    est = bilinear(arc["index_1"], arc["index_2"], tab, s, c)
                    rows.append({**base, "table": table, "related_pg_pin": group, "liberty": est, "direct": ref,
                                 "floor": floor, "error": (est - ref) / max(abs(ref), floor)})
    return rows


def midpoint_errors(ctx: Context, lib: dict, runner: Runner, which=("center",), name: str = "heldout") -> list[dict]:
    """delay_errors at the :func:`midpoints` of each kind in `which` of every arc."""
    return delay_errors(ctx, lib, runner,
                        lambda _c, arc: [(k, s, c) for k in which for s, c in
                                         midpoints(arc["index_1"], arc["index_2"], k)], name=name)


def constraint_errors(ctx: Context, lib: dict, runner: Runner, sample: int, which=("center",),
                      seed: int = SEED) -> list[dict]:
    """Bisections (constraint.point_text) at constraint_points of each kind in `which`,
    against the table's (bi)linear interpolation in `lib` ({"cells": {cell: {"constraints":
    [...]}}}, s); error relative to max(|direct|, bounds.CONSTRAINT_FLOOR)."""
    plan, deck_list = [], []
    for cname, cell in ctx.cells.items():
        for c in lib["cells"].get(cname, {}).get("constraints", []):
            found = [t for t in constraint.tables(cell) if (t.pin, t.related, t.timing_type, t.table) ==
                     (c["pin"], c["related_pin"], c["timing_type"], c["table"])]
            if not found:
                raise EnsoraError(f"{cname}: the kit has no constraint {c['pin']} {c['timing_type']} {c['table']}")
            pts = []
            for kind in which:
                for x, y in constraint_points(c, sample, kind, seed):
                    t = dataclasses.replace(found[0], index_1=(x,), index_2=(y,) if y is not None else ())
                    pid = f"{kind}_{x:.6g}_{y if y is not None else 0:.6g}"  # by value: reruns hit the cache
                    pts.append(constraint.point(ctx, t, 0, 0, pid))
                    plan.append((cname, c, found[0].name, pid, x, y, kind))
            deck_list.append(Deck(f"validate {found[0].name}", constraint.circuit(ctx, found[0]), tuple(pts)))
    got = runner.run(deck_list, retry=constraint.widener(ctx))
    rows = []
    for cname, c, tname, pid, x, y, kind in plan:
        ref = got[(f"validate {tname}", pid)]["constraint"]
        if y is None:
            est = float(np.interp(x, c["index_1"], c["values"]))
        else:
            est = bilinear(c["index_1"], c["index_2"], c["values"], x, y)
        rows.append({"cell": cname, "arc": f"{c['related_pin']}->{c['pin']} {c['timing_type']}",
                     "table": c["table"], "which": kind, "slew": x, "load": y, "liberty": est,
                     "direct": ref, "error": (est - ref) / max(abs(ref), bounds.CONSTRAINT_FLOOR)})
    return rows


def arc_against_direct(ctx: Context, cell: Cell, arc: dict, tolerance: float, points=None) -> list[tuple]:
    """Mismatches (table, i, j, value s, direct s) of `arc` (a results.json arc) at `points`
    ((i, j) index pairs, default the middle of the table); `tolerance` is relative. A
    measurement that cannot be made under the arc's claims is a mismatch ("timing_sense")."""
    known = [a for a in delay.arcs(cell) if (a.related, a.output, a.timing_type) ==
             (arc["related_pin"], arc["pin"], arc["timing_type"])]
    if not known:
        raise EnsoraError(f"{cell.name}: no arc {arc['related_pin']}->{arc['pin']} ({arc['timing_type']})")
    claimed = dataclasses.replace(known[0], timing_sense=arc["timing_sense"],
                                  slews=tuple(arc["index_1"]), loads=tuple(arc["index_2"]))
    n1, n2 = len(arc["index_1"]), len(arc["index_2"])
    points = points or [(n1 // 2, n2 // 2)]
    runner = Runner(ctx.kit, jobs=1, use_cache=False, progress=False)
    bad = []
    for i, j in points:
        p = delay.point(claimed, cell, claimed.slews[i], claimed.loads[j], "v", scale=ctx.time_scale,
                        stimulus=ctx.stimulus)
        try:
            stdout, _, _ = runner.run_text(f"validate {claimed.name}", deck_text(delay.circuit(ctx, claimed), [p]))
            r = parse_points(stdout, [p], f"validate {claimed.name}")["v"]
        except MeasurementError as exc:
            bad.append(("timing_sense", i, j, arc["timing_sense"], str(exc).splitlines()[0]))
            continue
        for table, ref in delay.table_values(claimed, r).items():
            value = arc[table][i][j]
            if abs(value - ref) > tolerance * abs(ref):
                bad.append((table, i, j, value, ref))
    return bad


def leakage_errors(ctx: Context, lib: dict, runner: Runner) -> list[dict]:
    """Every leakage_power value of `lib` ({"cells": ...}, W) against an independent
    operating point of its state (power.check_leak_deck: a deck per state, sources written
    at its values, another gmin), and each cell_leakage_power against the mean of those
    (error relative to max(|direct|, bounds.LEAKAGE_FLOOR)). A cell of `lib` whose states are
    not all listed is an error naming them (power.check_states); so is a `when` that names no state."""
    plan, decks = [], []
    for cname, cell in ctx.cells.items():
        entry = lib["cells"].get(cname, {})
        listed = entry.get("leakage_power", [])
        power.check_states(cell, [x.get("when") or "" for x in listed])
        states = power.leakage_states(cell)
        for st in states:
            deck = power.check_leak_deck(ctx, cell, st)
            decks.append(deck)
            plan.append((cname, cell, st, deck.name))
        for x in listed:
            if not any(same_when(x.get("when"), st.when()) for st in states):
                raise EnsoraError(f"{cname}: leakage_power when {x.get('when')!r} names no state of the cell")
    got = runner.run(decks, check=power.check)
    rows = []
    totals: dict[str, list[float]] = {}  # cell -> each state's whole power (W), for cell_leakage_power
    for cname, cell, st, dname in plan:
        groups, _ = power.state_power(cell, got[(dname, "op")])
        totals.setdefault(cname, []).append(sum(groups.values()))
        listed = [x for x in lib["cells"][cname].get("leakage_power", []) if same_when(x.get("when"), st.when())]
        for x in listed:
            ref = groups.get(x.get("related_pg_pin")) if x.get("related_pg_pin") else sum(groups.values())
            if ref is None:
                raise EnsoraError(f"{cname}: leakage_power related_pg_pin {x['related_pg_pin']!r} is not a power "
                                  f"group of the cell ({', '.join(groups)})")
            rows.append({"cell": cname, "arc": "leakage", "table": "leakage_power", "when": st.when(),
                         "related_pg_pin": x.get("related_pg_pin"), "liberty": x["value"], "direct": ref,
                         "error": (x["value"] - ref) / max(abs(ref), bounds.LEAKAGE_FLOOR)})
    for cname, direct in totals.items():
        mean = lib["cells"][cname].get("cell_leakage_power")
        if mean is None:
            continue
        ref = sum(direct) / len(direct)
        rows.append({"cell": cname, "arc": "leakage", "table": "cell_leakage_power", "when": None,
                     "related_pg_pin": None, "liberty": mean, "direct": ref,
                     "error": (mean - ref) / max(abs(ref), bounds.LEAKAGE_FLOOR)})
    return rows


def input_power_errors(ctx: Context, lib: dict, runner: Runner, sample: int = 0, seed: int = SEED,
                       which=("center", "random")) -> list[dict]:
    """Every input internal_power table of `lib` at the geometric midpoints of its slews
    ("center") and RANDOM_PER_ARC seeded random slews ("random"; `sample` of each when
    sample > 0), of the kinds in `which`, against direct runs of power.input_point in the
    table's `when` state; error relative to max(|direct|, energy_floor(the pin's capacitance
    in `lib`, its swing))."""
    plan, decks = [], []
    for cname, cell in ctx.cells.items():
        entry = lib["cells"].get(cname, {})
        by_stored: dict = {}
        for x in entry.get("input_power", []):
            quiet = [st for st in power.quiet_states(cell, x["pin"]) if same_when(st.when(), x.get("when"))]
            if not quiet:
                raise EnsoraError(f"{cname} pin {x['pin']}: internal_power when {x.get('when')!r} is not a state "
                                  "in which the pin switches no output")
            st = quiet[0]
            mids = [s for s, _ in midpoints(x["index_1"], [], "center")]
            rand = [s for s, _ in random_points(x["index_1"], [], RANDOM_PER_ARC, f"{x['pin']}{x.get('when')}", seed)]
            if sample > 0:
                mids, rand = mids[:sample], rand[:sample]
            for kind, slews in (("center", mids), ("random", rand)):
                if kind not in which:
                    continue
                for s in slews:
                    pid = f"{x['pin']}:{st.key()}:{kind}_{s:.6g}"
                    by_stored.setdefault(st.stored, []).append(power.input_point(ctx, cell, x["pin"], st, s, pid))
                    plan.append((cname, cell, x, st, s, kind, pid))
        decks += [Deck(f"validate {power.input_deck_name(cell, s)}", power.input_circuit(ctx, cell, s), tuple(pts))
                  for s, pts in by_stored.items()]
    got = runner.run(decks, check=power.check)
    rows = []
    for cname, cell, x, st, s, kind, pid in plan:
        r = got[(f"validate {power.input_deck_name(cell, st.stored)}", pid)]
        cap = lib["cells"][cname].get("capacitance", {}).get(x["pin"], {}).get("capacitance", 0.0)
        floor = energy_floor(cap, cell.pin_voltage(x["pin"]))
        for w, table in (("r", "rise_power"), ("f", "fall_power")):
            e = power.input_energy(ctx, cell, r, w, s)
            ref = e.get(x.get("related_pg_pin")) if x.get("related_pg_pin") else sum(e.values())
            est = float(np.interp(s, x["index_1"], x[table]))
            rows.append({"cell": cname, "arc": f"{x['pin']} when {x.get('when')}", "table": f"input {table}",
                         "which": kind, "slew": s, "load": None, "liberty": est, "direct": ref, "floor": floor,
                         "error": (est - ref) / max(abs(ref), floor)})
    return rows


def unseen_errors(ctx: Context, lib: dict, runner: Runner, seed: int = SEED, name: str = "unseen") -> list[dict]:
    """The unseen-point gate's rows: every delay arc (timing and internal energy tables) at
    its :func:`unseen_arc_points`, every constraint table at RANDOM_PER_ARC random points,
    every input energy table at RANDOM_PER_ARC random slews; `lib` as read back from the
    Liberty that would be written (read_liberty's shape, SI). Every row's "which" is "random"."""
    rows = delay_errors(ctx, lib, runner, lambda _c, arc: unseen_arc_points(arc, RANDOM_PER_ARC, seed), name=name)
    if any(lib["cells"].get(c, {}).get("constraints") for c in ctx.cells):
        rows += constraint_errors(ctx, lib, runner, RANDOM_PER_ARC, ("random",), seed)
    rows += input_power_errors(ctx, lib, runner, seed=seed, which=("random",))
    return rows
