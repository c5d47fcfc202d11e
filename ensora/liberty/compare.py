"""Comparison against the shipped Liberty: a reference, never a source of values.

Looks up the shipped table of the same arc (cell, pin, related_pin, timing_type) in the
kit cell as liberty/read.py read it (SI, in the kit file's own units), interpolates it
bilinearly at our index points and returns relative errors.
"""

from __future__ import annotations

import numpy as np

from ensora import bounds
from ensora.kit.cells import Cell
from ensora.liberty.read import DELAY_TABLES


def _timing_table(cell: Cell, pin: str, related: str, timing_type: str, table: str):
    p = cell.lib.pins.get(pin)
    if p is None:
        return None
    for t in p.timings:
        if t.related_pin == related and t.timing_type == timing_type and table in t.tables:
            return t.tables[table]
    return None


def shipped_table(cell: Cell, pin: str, related: str, timing_type: str, table: str):
    """(index_1 in s, index_2 in F, values in s) of the shipped table, or None."""
    t = _timing_table(cell, pin, related, timing_type, table)
    if t is None:
        return None
    return np.array(t.index_1), np.array(t.index_2), np.array(t.values)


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
    t = _timing_table(cell, c["pin"], c["related_pin"], c["timing_type"], c["table"])
    if t is None:
        return None
    i1, vals = np.array(t.index_1), np.array(t.values)
    if not c["index_2"]:
        return [float(np.interp(x, i1, vals)) for x in c["index_1"]]
    i2 = np.array(t.index_2)
    return [[bilinear(i1, i2, vals, x, y) for y in c["index_2"]] for x in c["index_1"]]


def capacitance_errors(cell: Cell, caps: dict) -> list[float]:
    """Relative errors (ours - shipped) / shipped of the `capacitance` of every pin in `caps`
    ({pin: {"capacitance": F, ...}}) that the kit also states (the report's per-pin figure)."""
    out = []
    for pin, ours in caps.items():
        ref = cell.lib.pins[pin].capacitance.get("capacitance") if pin in cell.lib.pins else None
        if ref and "capacitance" in ours:
            out.append((ours["capacitance"] - ref) / ref)
    return out


def shipped_errors(cells: dict, lib: dict) -> dict[str, list[float]]:
    """Relative errors (ours - shipped) / shipped at every point of every table, per table
    type ("constraints" relative to max(|shipped|, bounds.CONSTRAINT_FLOOR)), and of every
    pin's capacitance ("capacitance"). `cells` {name: Cell}; `lib` in results.json's shape."""
    out: dict[str, list[float]] = {}
    for cname, cell in cells.items():
        entry = lib["cells"].get(cname, {})
        for arc in entry.get("arcs", []):
            for t in DELAY_TABLES:
                if t in arc:
                    out.setdefault(t, []).extend(arc_errors(cell, arc, t))
        for c in entry.get("constraints", []):
            ref = shipped_constraint(cell, c)
            if ref is None:
                continue
            out.setdefault("constraints", []).extend(
                float((a - b) / max(abs(b), bounds.CONSTRAINT_FLOOR))
                for a, b in zip(np.ravel(c["values"]), np.ravel(ref)))
        caps = capacitance_errors(cell, entry.get("capacitance", {}))
        if caps:
            out.setdefault("capacitance", []).extend(caps)
    return out


def when_literals(when: str | None) -> frozenset:
    """A `when` string's literals, in any order (the conjunction that names a state).

    >>> when_literals("A & !SLEEP") == when_literals("!SLEEP&A")
    True
    """
    return frozenset((when or "").replace(" ", "").split("&"))


def same_when(a: str | None, b: str | None) -> bool:
    """True when two `when` strings are the same conjunction of literals, in any order.

    >>> same_when("A&!SLEEP", "!SLEEP&A"), same_when("A", "!A")
    (True, False)
    """
    return when_literals(a) == when_literals(b)


def energy_floor(cap: float, volts: float) -> float:
    """The scale (J) below which an internal energy's error is taken relative to it instead
    of to the energy itself: the switching energy 0.5 x `cap` (F) x `volts` (V)^2 that a
    tool adds for the same edge (the load on an output, the pin's own capacitance on an
    input). An internal energy crosses zero where the load's half C V^2 that it gives back
    equals what the cell draws (a buffer's fall_power at its middle loads); there a
    relative error says nothing about the power a tool reports.

    >>> round(energy_floor(10e-15, 1.28) * 1e15, 4)
    8.192
    """
    return 0.5 * cap * volts * volts


def power_errors(cell: Cell, res: dict) -> dict[str, list[float]]:
    """Errors of our power against the shipped library's (a reference): "leakage" per state
    (ours summed over related_pg_pin, relative to the shipped state's value);
    "output rise_power" / "output fall_power" at our index points against the shipped
    internal_power of the same (pin, related_pin), "input rise_power" / "input fall_power"
    against the shipped input table interpolated at our slews; energies relative to
    max(|shipped|, 0.5 C V^2) with C the load (outputs) or the pin's shipped capacitance
    (inputs) and V the pin's swing. `res` is one cell of results.json (SI: W, J)."""
    out: dict[str, list[float]] = {}
    ours: dict[str, float] = {}
    for x in res.get("leakage_power", []):
        ours[x["when"]] = ours.get(x["when"], 0.0) + x["value"]
    for leak in cell.lib.leakage:
        mine = next((v for w, v in ours.items() if same_when(w, leak.when)), None)
        if mine is not None and leak.value:
            out.setdefault("leakage", []).append((mine - leak.value) / leak.value)
    for arc in res.get("arcs", []):
        pin = cell.lib.pins.get(arc["pin"])
        ref = next((ip for ip in (pin.internal_power if pin else ()) if ip.related_pin == arc["related_pin"]), None)
        if ref is None or not arc.get("power"):
            continue
        v = cell.pin_voltage(arc["pin"])
        for table in ("rise_power", "fall_power"):
            if table not in ref.tables:
                continue
            t = ref.tables[table]
            mine = np.sum([np.asarray(g[table], float) for g in arc["power"].values()], axis=0)
            for a, x in enumerate(arc["index_1"]):
                for b, y in enumerate(arc["index_2"]):
                    r = bilinear(t.index_1, t.index_2, t.values, x, y)
                    out.setdefault(f"output {table}", []).append(
                        float((mine[a][b] - r) / max(abs(r), energy_floor(y, v))))
    for x in res.get("input_power", []):
        pin = cell.lib.pins.get(x["pin"])
        if pin is None:
            continue
        refs = [ip for ip in pin.internal_power
                if ip.related_pin is None and (ip.when is None or same_when(ip.when, x["when"]))]
        if not refs:
            continue
        v = cell.pin_voltage(x["pin"])
        floor = energy_floor(pin.capacitance.get("capacitance", 0.0), v)
        for table in ("rise_power", "fall_power"):
            if table not in refs[0].tables:
                continue
            t = refs[0].tables[table]
            for s, e in zip(x["index_1"], x[table]):
                r = float(np.interp(s, t.index_1, t.values))
                out.setdefault(f"input {table}", []).append((e - r) / max(abs(r), floor))
    return out
