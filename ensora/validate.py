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
        first, second = (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")) \
            if claimed.out_edge1 == "rise" else (("cell_fall", "fall_transition"), ("cell_rise", "rise_transition"))
        direct = {first[0]: r["delay1"], first[1]: r["slew1"], second[0]: r["delay2"], second[1]: r["slew2"]}
        for table, ref in direct.items():
            value = arc[table][i][j]
            if abs(value - ref) > tolerance * abs(ref):
                bad.append((table, i, j, value, ref))
    return bad
