"""Comparison against the shipped Liberty: a reference, never a source of values.

Looks up the shipped table of the same arc (cell, pin, related_pin, timing_type) by
bilinear interpolation at our index points, and returns relative errors.
"""

from __future__ import annotations

import numpy as np

from ensora.liberty.format import floats
from ensora.kit import Cell


def shipped_table(cell: Cell, pin: str, related: str, timing_type: str, table: str):
    """(index_1 in s, index_2 in F, values in s) of the shipped table, or None."""
    for p in cell.reference.get_groups("pin"):
        if str(p.args[0]).strip('"') != pin:
            continue
        for t in p.get_groups("timing"):
            if (str(t["related_pin"]).strip('"') == related
                    and str(t["timing_type"] or "combinational").strip('"') == timing_type):
                for g in t.groups:
                    if g.group_name == table:
                        i1 = np.array(floats(g["index_1"])) * 1e-9
                        i2 = np.array(floats(g["index_2"])) * 1e-12
                        vals = np.array(floats(g["values"])).reshape(len(i1), len(i2)) * 1e-9
                        return i1, i2, vals
    return None


def bilinear(i1, i2, vals, x: float, y: float) -> float:
    """Liberty-style bilinear interpolation (extrapolating linearly outside the grid).

    >>> bilinear([0, 1], [0, 1], [[0, 1], [1, 2]], 0.5, 0.5)
    1.0
    """
    i1, i2, vals = np.asarray(i1, float), np.asarray(i2, float), np.asarray(vals, float)
    a = int(np.clip(np.searchsorted(i1, x) - 1, 0, len(i1) - 2))
    b = int(np.clip(np.searchsorted(i2, y) - 1, 0, len(i2) - 2))
    u = (x - i1[a]) / (i1[a + 1] - i1[a])
    v = (y - i2[b]) / (i2[b + 1] - i2[b])
    return float((1 - u) * (1 - v) * vals[a, b] + u * (1 - v) * vals[a + 1, b]
                 + (1 - u) * v * vals[a, b + 1] + u * v * vals[a + 1, b + 1])


def arc_errors(cell: Cell, arc: dict, table: str) -> list[float]:
    """Relative errors (ours - shipped) / shipped of one table at our points."""
    ref = shipped_table(cell, arc["pin"], arc["related_pin"], arc["timing_type"], table)
    if ref is None:
        return []
    out = []
    for a, x in enumerate(arc["index_1"]):
        for b, y in enumerate(arc["index_2"]):
            r = bilinear(*ref, x, y)
            out.append((arc[table][a][b] - r) / r)
    return out


def shipped_constraint(cell: Cell, c: dict):
    """The shipped constraint table of the same (pin, related_pin, timing_type, table), in s,
    at our index points (list of rows, or a list for a 1-D table); None if absent."""
    for p in cell.reference.get_groups("pin"):
        if str(p.args[0]).strip('"') != c["pin"]:
            continue
        for t in p.get_groups("timing"):
            if (str(t["related_pin"]).strip('"'), str(t["timing_type"]).strip('"')) != \
                    (c["related_pin"], c["timing_type"]):
                continue
            for g in t.groups:
                if g.group_name != c["table"]:
                    continue
                i1 = np.array(floats(g["index_1"])) * 1e-9
                vals = np.array(floats(g["values"])) * 1e-9
                if not c["index_2"]:
                    return [float(np.interp(x, i1, vals)) for x in c["index_1"]]
                i2 = np.array(floats(g["index_2"])) * 1e-9
                vals = vals.reshape(len(i1), len(i2))
                return [[bilinear(i1, i2, vals, x, y) for y in c["index_2"]] for x in c["index_1"]]
    return None
