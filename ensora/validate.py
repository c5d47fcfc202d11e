"""Checks a written arc against direct ngspice runs of the transistor netlist.

The arc's claims (timing_sense, which table is rise and which is fall) decide how the
direct run is measured; a claim that is wrong shows as a value outside tolerance or as a
measurement that cannot be made, both reported as a mismatch, never as a pass.
"""

from __future__ import annotations

import dataclasses

from ensora.errors import EnsoraError, MeasurementError
from ensora.kit import Cell, Corner, Kit
from ensora.ngspice import Point, Runner, deck_text, parse_points
from ensora.procedures import delay
from ensora.procedures.common import Context


def arc_against_direct(kit: Kit, corner: Corner, cell: Cell, arc: dict, tolerance: float,
                       points=None) -> list[tuple]:
    """Mismatches (table, i, j, value s, direct s) of `arc` (a results.json arc) at `points`.

    `points` are (i, j) index pairs, default the middle of the table; `tolerance` is relative.
    """
    known = [a for a in delay.arcs(cell) if (a.related, a.output, a.timing_type) ==
             (arc["related_pin"], arc["pin"], arc["timing_type"])]
    if not known:
        raise EnsoraError(f"{cell.name}: no arc {arc['related_pin']}->{arc['pin']} ({arc['timing_type']})")
    claimed = dataclasses.replace(known[0], timing_sense=arc["timing_sense"],
                                  slews=tuple(arc["index_1"]), loads=tuple(arc["index_2"]))
    ctx = Context(kit, corner, {cell.name: cell})
    n1, n2 = len(arc["index_1"]), len(arc["index_2"])
    points = points or [(n1 // 2, n2 // 2)]
    runner = Runner(kit, jobs=1, use_cache=False, progress=False)
    bad = []
    for i, j in points:
        p = Point("v", delay.point_text(claimed, corner.voltage, claimed.slews[i], claimed.loads[j], "v"),
                  delay.MEASURES)
        try:
            stdout, _, _ = runner.run_text(f"validate {claimed.name}",
                                           deck_text(delay.circuit(ctx, claimed), [p]))
            r = parse_points(stdout, [p], f"validate {claimed.name}")["v"]
        except MeasurementError as exc:
            bad.append(("timing_sense", i, j, arc["timing_sense"], str(exc).splitlines()[0]))
            continue
        for table, ref in delay.table_values(claimed, r).items():
            value = arc[table][i][j]
            if abs(value - ref) > tolerance * abs(ref):
                bad.append((table, i, j, value, ref))
    return bad


def heldout_points(arc: dict, which: str = "center") -> list[tuple[float, float]]:
    """Points (slew s, load F) between breakpoints of an arc, where the table never ran.

    which = "center": the geometric midpoint of every grid cell; "slew": geometric slew
    midpoints on every load breakpoint; "load": load midpoints on every slew breakpoint.

    >>> [(round(s, 20), round(c, 24)) for s, c in heldout_points({"index_1": [1e-11, 4e-11], "index_2": [1e-15, 9e-15]})]
    [(2e-11, 3e-15)]
    >>> [(round(s, 20), c) for s, c in heldout_points({"index_1": [1e-11, 4e-11], "index_2": [1e-15, 9e-15]}, "slew")]
    [(2e-11, 1e-15), (2e-11, 9e-15)]
    """
    import math

    s, c = arc["index_1"], arc["index_2"]
    sm = [math.sqrt(s[i] * s[i + 1]) for i in range(len(s) - 1)]
    cm = [math.sqrt(c[j] * c[j + 1]) for j in range(len(c) - 1)]
    if which == "slew":
        return [(x, y) for x in sm for y in c]
    if which == "load":
        return [(x, y) for x in s for y in cm]
    return [(x, y) for x in sm for y in cm]


def heldout_errors(kit: Kit, corner: Corner, cells: dict, results: dict, runner: Runner,
                   which=("center",)) -> list[dict]:
    """Direct runs at held-out points (see heldout_points; `which` names one or more kinds)
    of every delay arc, against the bilinear interpolation of the written tables; one row
    per (arc, table, point), all run in one Runner call."""
    if isinstance(which, str):
        which = (which,)
    return direct_errors_at(kit, corner, cells, results, runner,
                            lambda cname, arc: [(k, s, c) for k in which for s, c in heldout_points(arc, k)],
                            name="heldout")


def direct_errors_at(kit: Kit, corner: Corner, cells: dict, results: dict, runner: Runner,
                     points_of, name: str = "validate") -> list[dict]:
    """Like heldout_errors, at the points that `points_of(cell name, arc)` returns as
    (kind, slew s, load F) triples: direct runs against the bilinear interpolation of the
    arc's tables in `results` ({"cells": {cell: {"arcs": [...]}}}, SI units); one row per
    (arc, table, point), all run in one Runner call."""
    from ensora.ngspice import Deck
    from ensora.reference import bilinear

    ctx = Context(kit, corner, cells)
    plan = []
    deck_list = []
    for cname, cell in cells.items():
        known = delay.arcs(cell)
        for arc in results["cells"].get(cname, {}).get("arcs", []):
            found = [k for k in known if (k.related, k.output, k.timing_type) ==
                     (arc["related_pin"], arc["pin"], arc["timing_type"])]
            if not found:
                raise EnsoraError(f"{cname}: the kit has no arc {arc['related_pin']}->{arc['pin']} "
                                  f"({arc['timing_type']})")
            a = found[0]
            pts = []
            for kind, s, c in points_of(cname, arc):
                pid = f"{kind}_{s:.6g}_{c:.6g}"  # named by its values: a rerun hits the cache
                pts.append(Point(pid, delay.point_text(a, corner.voltage, s, c, pid), delay.MEASURES))
                plan.append((cname, arc, a, pid, s, c, kind))
            if pts:
                deck_list.append(Deck(f"{name} {a.name}", delay.circuit(ctx, a), tuple(pts)))
    got = runner.run(deck_list)
    rows = []
    for cname, arc, a, pid, s, c, kind in plan:
        r = got[(f"{name} {a.name}", pid)]
        for table, ref in delay.table_values(a, r).items():
            if table not in arc:
                continue
            est = bilinear(arc["index_1"], arc["index_2"], arc[table], s, c)
            rows.append({"cell": cname, "arc": f"{arc['related_pin']}->{arc['pin']}", "table": table, "which": kind,
                         "timing_type": arc["timing_type"], "slew": s, "load": c, "liberty": est, "direct": ref,
                         "error": (est - ref) / ref})
    return rows
