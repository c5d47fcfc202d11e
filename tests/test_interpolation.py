"""Every interpolation of a table or an edge, checked against values worked out by hand on
tables whose values all differ, with unequal axis spacings: off the grid in both axes,
inside the last interval of each axis, and outside the grid (bilinear extrapolates
linearly; the one-axis lookups, np.interp, hold the end values). A transposed table and a
read one interval off give other values, so a swapped or shifted lookup fails here.

No simulator runs: the held-out estimators get a stand-in runner that returns fixed
direct values, and the kit cells are built from liberty/read.py's dataclasses.
"""

import pytest

from ensora.kit.cells import Cell, PgPin, Pin
from ensora.liberty.read import CellData, InternalPower, PinData, Table, Timing

# ---------------------------------------------------------------- the tables

#: A 3 x 4 table: index_1 steps 0.03 then 0.11, index_2 steps 2, 5 then 12; no two values
#: equal, no symmetry, curved along both axes (so a read in the wrong cell is far off).
#: Units do not matter to bilinear.
I1 = [0.01, 0.04, 0.15]
I2 = [1.0, 3.0, 8.0, 20.0]
VALS = [[0.10, 0.14, 0.35, 1.20],
        [0.17, 0.22, 0.46, 1.45],
        [0.52, 0.61, 0.98, 2.41]]
#: (x, y) in the last interval of both axes and its value by hand: u = (0.1225 - 0.04) / 0.11
#: = 0.75, v = (17 - 8) / 12 = 0.75; corners VALS[1][2] = 0.46, VALS[2][2] = 0.98,
#: VALS[1][3] = 1.45, VALS[2][3] = 2.41.
LAST = (0.1225, 17.0)
LAST_VALUE = 0.25 * 0.25 * 0.46 + 0.75 * 0.25 * 0.98 + 0.25 * 0.75 * 1.45 + 0.75 * 0.75 * 2.41  # = 1.84

#: A one-axis table: breakpoints 1, 4, 9, 36 (x 1e-11 s; steps 3, 5, 27), values all
#: different. Its geometric midpoints are 2, 6 and 18 (x 1e-11 s).
AXIS = [1e-11, 4e-11, 9e-11, 3.6e-10]
ONE = [0.5, 0.9, 1.6, 2.2]


def _scaled(values, unit):
    return [v * unit for v in values]


# one-axis values at x (x 1e-11 s), by hand:
#   x = 2  (first interval 1..4):  0.5 + (2 - 1) / (4 - 1) x (0.9 - 0.5) = 0.5 + 0.4 / 3 = 0.633333...
#   x = 6  (second, 4..9):         0.9 + (6 - 4) / (9 - 4) x (1.6 - 0.9) = 0.9 + 0.28    = 1.18
#   x = 18 (last, 9..36):          1.6 + (18 - 9) / (36 - 9) x (2.2 - 1.6) = 1.6 + 0.2   = 1.8
#   x = 45 (past the last):        held at 2.2 (extrapolated it would be 1.6 + 36/27 x 0.6 = 2.4)
#   x = 0.5 (before the first):    held at 0.5 (extrapolated: 0.5 - 0.5/3 x 0.4 = 0.43333)
ONE_AT = {2e-11: 0.5 + 0.4 / 3, 6e-11: 1.18, 1.8e-10: 1.8, 4.5e-10: 2.2, 5e-12: 0.5}
#: x = 18 read in the interval before the last (4..9), extrapolated: 0.9 + 14/5 x 0.7.
ONE_OFF_BY_ONE = 0.9 + (18 - 4) / (9 - 4) * 0.7


def _cell(pins: dict, lib_pins: dict) -> Cell:
    """A kit cell built from the reader's dataclasses: VPWR at 1.8 V, VGND at 0 V."""
    pg = {"VPWR": PgPin("VPWR", "primary_power", "VPWR", 1.8), "VGND": PgPin("VGND", "primary_ground", "VGND", 0.0)}
    return Cell("cellA", None, pins, pg, 1.0, CellData("cellA", {}, lib_pins, {}, None))


def _pin(name, direction, timings=(), internal_power=(), capacitance=None) -> PinData:
    return PinData(name, direction, None, "VPWR", "VGND", {}, capacitance or {}, tuple(timings), tuple(internal_power))


# ---------------------------------------------------------------- (a) bilinear


def test_bilinear_off_the_grid_and_in_the_last_intervals():
    """bilinear at points off both axes, in the last, the first and a middle interval of
    each axis, equals the hand computation (u, v the fractions along each interval)."""
    from ensora.liberty.compare import bilinear

    assert LAST_VALUE == pytest.approx(1.84, rel=1e-12)
    # x = 0.02 in 0.01..0.04: u = 1/3; y = 2 in 1..3: v = 0.5 (both first intervals)
    first = (2 / 3) * 0.5 * 0.10 + (1 / 3) * 0.5 * 0.17 + (2 / 3) * 0.5 * 0.14 + (1 / 3) * 0.5 * 0.22  # = 0.145
    # x = 0.0675 in 0.04..0.15: u = 0.25 (last of index_1); y = 5 in 3..8: v = 0.4 (middle of index_2)
    middle = 0.75 * 0.6 * 0.22 + 0.25 * 0.6 * 0.61 + 0.75 * 0.4 * 0.46 + 0.25 * 0.4 * 0.98  # = 0.4265
    assert first == pytest.approx(0.145, rel=1e-12) and middle == pytest.approx(0.4265, rel=1e-12)
    for (x, y), want in ((LAST, LAST_VALUE), ((0.02, 2.0), first), ((0.0675, 5.0), middle)):
        got = bilinear(I1, I2, VALS, x, y)
        assert got == pytest.approx(want, rel=1e-12), f"bilinear at ({x}, {y}): {got}, by hand {want}"


def test_bilinear_on_the_grid_gives_the_table():
    from ensora.liberty.compare import bilinear

    for a, x in enumerate(I1):
        for b, y in enumerate(I2):
            assert bilinear(I1, I2, VALS, x, y) == pytest.approx(VALS[a][b], rel=1e-12), (a, b)


def test_bilinear_extrapolates_linearly_outside_the_grid():
    """Past the last breakpoints of both axes, before the first ones, and past one axis
    only: the docstring's linear extrapolation from the nearest grid cell, not the edge
    value."""
    from ensora.liberty.compare import bilinear

    # x = 0.205: u = (0.205 - 0.04) / 0.11 = 1.5; y = 26: v = (26 - 8) / 12 = 1.5; the last cell's corners
    past = (-0.5) * (-0.5) * 0.46 + 1.5 * (-0.5) * 0.98 + (-0.5) * 1.5 * 1.45 + 1.5 * 1.5 * 2.41  # = 3.715
    # x = 0: u = (0 - 0.01) / 0.03 = -1/3; y = 0: v = (0 - 1) / 2 = -0.5; the first cell's corners
    before = (4 / 3) * 1.5 * 0.10 + (-1 / 3) * 1.5 * 0.17 + (4 / 3) * (-0.5) * 0.14 + (-1 / 3) * (-0.5) * 0.22
    # x = 0.0675 inside (u = 0.25), y = 26 past the last (v = 1.5)
    mixed = 0.75 * (-0.5) * 0.46 + 0.25 * (-0.5) * 0.98 + 0.75 * 1.5 * 1.45 + 0.25 * 1.5 * 2.41  # = 2.24
    assert past == pytest.approx(3.715, rel=1e-12) and before == pytest.approx(0.7 / 12, rel=1e-12)
    assert mixed == pytest.approx(2.24, rel=1e-12)
    for (x, y), want, clamped in (((0.205, 26.0), past, 2.41), ((0.0, 0.0), before, 0.10),
                                  ((0.0675, 26.0), mixed, 0.75 * 1.45 + 0.25 * 2.41)):
        got = bilinear(I1, I2, VALS, x, y)
        assert got == pytest.approx(want, rel=1e-12), f"bilinear at ({x}, {y}): {got}, by hand {want}"
        assert abs(got - clamped) > 0.02, f"at ({x}, {y}) the edge value {clamped} would be a clamp, not Liberty's"


def test_bilinear_a_transposed_table_or_a_read_one_interval_off_differs():
    """The same table with its axes swapped and its values transposed, read at (y, x), is
    the same function; read at (x, y) as if not swapped, it is not. The last cell's value
    read from the cell one interval before it (in either axis or both) differs too."""
    import numpy as np

    from ensora.liberty.compare import bilinear

    (x, y), want = LAST, LAST_VALUE
    t = np.asarray(VALS).T.tolist()
    assert bilinear(I2, I1, t, y, x) == pytest.approx(want, rel=1e-12), "the transposed table read at (y, x)"
    wrong = bilinear(I2, I1, t, x, y)
    assert abs(wrong - want) > 0.5, f"a transposed read gives {wrong}, as the right one {want}"
    # sub-tables whose last cell is the one before: bilinear extrapolates from it to (x, y)
    off = {"both": bilinear(I1[:2], I2[1:3], [r[1:3] for r in VALS[:2]], x, y),
           "index_1": bilinear(I1[:2], I2[2:], [r[2:] for r in VALS[:2]], x, y),
           "index_2": bilinear(I1[1:], I2[1:3], [r[1:3] for r in VALS[1:]], x, y)}
    for axis, v in off.items():
        assert abs(v - want) > 0.02, f"{axis} one interval off gives {v}, as the right one {want}"


# ---------------------------------------------------------------- (b) one-axis lookups


def _constraint_cell() -> Cell:
    """D's shipped constraints against GATE: a one-axis min_pulse_width rise_constraint
    (AXIS, ONE x 1e-10 s) and a 3 x 4 setup_falling fall_constraint (I1, I2 x 1e-9 s,
    VALS x 1e-9 s)."""
    one = Table("rise_constraint", "c1", tuple(AXIS), (), tuple(_scaled(ONE, 1e-10)))
    two = Table("fall_constraint", "c2", tuple(_scaled(I1, 1e-9)), tuple(_scaled(I2, 1e-9)),
                tuple(tuple(_scaled(r, 1e-9)) for r in VALS))
    d = _pin("D", "input", [Timing("GATE", "min_pulse_width", None, {"rise_constraint": one}),
                            Timing("GATE", "setup_falling", None, {"fall_constraint": two})])
    return _cell({"D": Pin("D", "input", None, "VPWR", "VGND")}, {"D": d})


def test_shipped_constraint_one_axis_interpolates_and_holds_the_ends():
    """shipped_constraint of a one-axis table at our points (np.interp): by hand inside
    every interval, the last one included; outside the axis it holds the end values
    (np.interp's behaviour, unlike bilinear's extrapolation)."""
    from ensora.liberty.compare import shipped_constraint

    xs = list(ONE_AT)
    c = {"pin": "D", "related_pin": "GATE", "timing_type": "min_pulse_width", "table": "rise_constraint",
         "index_1": xs, "index_2": []}
    got = shipped_constraint(_constraint_cell(), c)
    for x, g in zip(xs, got):
        assert g == pytest.approx(ONE_AT[x] * 1e-10, rel=1e-12), f"at {x:g} s: {g}, by hand {ONE_AT[x] * 1e-10}"
    assert abs(got[2] - ONE_OFF_BY_ONE * 1e-10) > 0.5e-10, "a read one interval off is told"
    assert got[3] == pytest.approx(2.2e-10, rel=1e-12) and got[4] == pytest.approx(0.5e-10, rel=1e-12), got


def test_shipped_constraint_two_axes_is_bilinear():
    """The two-axis branch (bilinear), x 1e-9 s: at LAST (last intervals) 1.84, at (0.205,
    26) (past both axes) 3.715, at (0.0675, 0.02) (before index_2's first breakpoint) by
    hand; the same table stored transposed gives another value at LAST."""
    import dataclasses

    from ensora.liberty.compare import shipped_constraint

    c = {"pin": "D", "related_pin": "GATE", "timing_type": "setup_falling", "table": "fall_constraint",
         "index_1": [0.1225e-9, 0.205e-9, 0.0675e-9], "index_2": [17e-9, 26e-9, 0.02e-9]}
    cell = _constraint_cell()
    got = shipped_constraint(cell, c)
    # (0.0675, 0.02): u = 0.25, v = (0.02 - 1) / 2 = -0.49; corners VALS[1][0], VALS[2][0], VALS[1][1], VALS[2][1]
    below = 0.75 * 1.49 * 0.17 + 0.25 * 1.49 * 0.52 + 0.75 * (-0.49) * 0.22 + 0.25 * (-0.49) * 0.61  # = 0.2281
    assert below == pytest.approx(0.2281, rel=1e-12)
    for (i, j), want in (((0, 0), LAST_VALUE), ((1, 1), 3.715), ((2, 2), below)):
        assert got[i][j] == pytest.approx(want * 1e-9, rel=1e-9), (i, j, got[i][j], want)
    timing = cell.lib.pins["D"].timings[1]
    t = timing.tables["fall_constraint"]
    flipped = dataclasses.replace(t, index_1=t.index_2, index_2=t.index_1, values=tuple(zip(*t.values)))
    pins = {"D": dataclasses.replace(cell.lib.pins["D"], timings=(dataclasses.replace(
        timing, tables={"fall_constraint": flipped}),))}
    other = shipped_constraint(dataclasses.replace(cell, lib=dataclasses.replace(cell.lib, pins=pins)), c)
    assert abs(other[0][0] - LAST_VALUE * 1e-9) > 0.5e-9, f"the transposed table gives {other[0][0]}"
    assert shipped_constraint(cell, dict(c, table="rise_constraint", timing_type="hold_falling")) is None


def _input_power_cell() -> Cell:
    """Pin A's shipped input internal_power: rise_power ONE x 1e-15 J and fall_power with
    other values (0.7, 1.1, 1.3, 2.9) x 1e-15 J, both over AXIS; no pin capacitance, so the
    error is relative to |shipped|."""
    rise = Table("rise_power", "p", tuple(AXIS), (), tuple(_scaled(ONE, 1e-15)))
    fall = Table("fall_power", "p", tuple(AXIS), (), tuple(_scaled([0.7, 1.1, 1.3, 2.9], 1e-15)))
    a = _pin("A", "input", internal_power=[InternalPower(None, "VPWR", None, {"rise_power": rise, "fall_power": fall})])
    return _cell({"A": Pin("A", "input", None, "VPWR", "VGND")}, {"A": a})


def test_power_errors_input_lookup_interpolates_the_shipped_table():
    """compare.power_errors' input lookup: ours 1 fJ at every slew against the shipped
    table at that slew, error (1 fJ - shipped) / shipped with shipped by hand; fall_power
    by hand: x = 18 in 9..36: 1.3 + 9/27 x 1.6 = 1.8333 fJ; outside the axis, the end values."""
    from ensora.liberty.compare import power_errors

    xs = list(ONE_AT)
    res = {"input_power": [{"pin": "A", "when": None, "index_1": xs, "rise_power": [1e-15] * len(xs),
                            "fall_power": [1e-15] * len(xs)}]}
    got = power_errors(_input_power_cell(), res)
    for x, e in zip(xs, got["input rise_power"]):
        r = ONE_AT[x]
        assert e == pytest.approx((1.0 - r) / r, rel=1e-9), f"rise at {x:g} s: error {e}, shipped by hand {r} fJ"
    fall_at = {2e-11: 0.7 + 0.4 / 3, 6e-11: 1.1 + 0.4 * 0.2, 1.8e-10: 1.3 + 1.6 / 3, 4.5e-10: 2.9, 5e-12: 0.7}
    for x, e in zip(xs, got["input fall_power"]):
        r = fall_at[x]
        assert e == pytest.approx((1.0 - r) / r, rel=1e-9), f"fall at {x:g} s: error {e}, shipped by hand {r} fJ"
    off = 1.1 + (18 - 4) / (9 - 4) * 0.2  # the last point read one interval early
    assert abs(got["input fall_power"][2] - (1.0 - off) / off) > 0.05, "a read one interval off is told"


class _Runner:
    """Stands in for spice.runner.Runner: every point's direct value is `value`."""

    def __init__(self, key: str, value: float):
        self.key, self.value, self.phase = key, value, ""

    def run(self, decks, **_):
        return {(d.name, p): {self.key: self.value} for d in decks for p in d.points}


def _constraint_results(values, index_2=()):
    return {"pin": "D", "related_pin": "GATE", "timing_type": "min_pulse_width", "table": "rise_constraint",
            "index_1": list(AXIS) if not index_2 else _scaled(I1, 1e-9), "index_2": list(index_2),
            "values": values}


def test_heldout_constraint_estimate_one_and_two_axes(monkeypatch):
    """heldout.constraint_errors' estimate ("liberty") of a one-axis table is np.interp on
    index_1 (by hand in the first and last intervals, held outside); of a two-axis one,
    bilinear (hand value in the last intervals). The points are set; no bisection runs."""
    import dataclasses
    from types import SimpleNamespace

    from ensora.procedures import constraint, heldout

    cell = _constraint_cell()
    table = constraint.Table(cell.name, "D", "GATE", "Q", "D", "min_pulse_width", "rise_constraint", tuple(AXIS), ())
    monkeypatch.setattr(constraint, "tables", lambda _c: [table, dataclasses.replace(
        table, timing_type="setup_falling", table="fall_constraint")])
    monkeypatch.setattr(constraint, "point", lambda _ctx, _t, _i, _j, pid: pid)
    monkeypatch.setattr(constraint, "circuit", lambda _ctx, _t: "")
    monkeypatch.setattr(constraint, "widener", lambda _ctx: None)
    pts = {1: [(2e-11, None), (1.8e-10, None), (4.5e-10, None), (5e-12, None)],
           2: [(LAST[0] * 1e-9, LAST[1] * 1e-9), (0.02e-9, 2e-9)]}
    monkeypatch.setattr(heldout, "constraint_points", lambda c, *_: pts[2 if c["index_2"] else 1])
    ctx = SimpleNamespace(cells={cell.name: cell})
    one = _constraint_results(_scaled(ONE, 1e-10))
    two = dict(_constraint_results([_scaled(r, 1e-9) for r in VALS], _scaled(I2, 1e-9)),
               timing_type="setup_falling", table="fall_constraint")
    rows = heldout.constraint_errors(ctx, {"cells": {cell.name: {"constraints": [one, two]}}},
                                     _Runner("constraint", 1e-10), 0, ("center",))
    got = [r["liberty"] for r in rows]
    want = [ONE_AT[x] * 1e-10 for x, _ in pts[1]] + [LAST_VALUE * 1e-9, 0.145e-9]
    assert got == pytest.approx(want, rel=1e-9), f"estimates {got}, by hand {want}"
    # error relative to max(|direct| = 100 ps, CONSTRAINT_FLOOR = 100 ps): last interval (180 - 100) / 100
    assert rows[1]["error"] == pytest.approx(0.8, rel=1e-9), rows[1]
    assert abs(got[1] - ONE_OFF_BY_ONE * 1e-10) > 0.5e-10, "a read one interval off is told"


def test_heldout_input_power_estimate(monkeypatch):
    """heldout.input_power_errors' estimate ("liberty") is np.interp of the table's energies
    on index_1: by hand at the geometric midpoints 2, 6 and 18 (x 1e-11 s, the last in the
    last interval) and at points outside the axis (held at the end values)."""
    from types import SimpleNamespace

    from ensora.procedures import heldout, power

    cell = _input_power_cell()
    state = SimpleNamespace(when=lambda: "", stored=None, key=lambda: "s")
    monkeypatch.setattr(power, "quiet_states", lambda _c, _p: [state])
    monkeypatch.setattr(power, "input_point", lambda _ctx, _c, _p, _st, _s, pid: pid)
    monkeypatch.setattr(power, "input_deck_name", lambda _c, _s: "in")
    monkeypatch.setattr(power, "input_circuit", lambda _ctx, _c, _s: "")
    monkeypatch.setattr(power, "input_energy", lambda _ctx, _c, _r, _w, _s: {"VPWR": 1e-15})
    ctx = SimpleNamespace(cells={cell.name: cell})
    entry = {"pin": "A", "when": None, "related_pg_pin": "VPWR", "index_1": list(AXIS),
             "rise_power": _scaled(ONE, 1e-15), "fall_power": _scaled([0.7, 1.1, 1.3, 2.9], 1e-15)}
    lib = {"cells": {cell.name: {"input_power": [entry]}}}
    rows = heldout.input_power_errors(ctx, lib, _Runner("unused", 0.0), which=("center",))
    mids = [r["slew"] for r in rows if r["table"] == "input rise_power"]
    assert mids == pytest.approx([2e-11, 6e-11, 1.8e-10], rel=1e-12), f"geometric midpoints {mids}"
    rise = [r["liberty"] for r in rows if r["table"] == "input rise_power"]
    fall = [r["liberty"] for r in rows if r["table"] == "input fall_power"]
    assert rise == pytest.approx([ONE_AT[x] * 1e-15 for x in (2e-11, 6e-11, 1.8e-10)], rel=1e-9), rise
    assert fall == pytest.approx([(0.7 + 0.4 / 3) * 1e-15, 1.18e-15, (1.3 + 1.6 / 3) * 1e-15], rel=1e-9), fall
    # outside the axis: the midpoints replaced by points before the first and past the last breakpoint
    monkeypatch.setattr(heldout, "midpoints", lambda _i1, _i2, _w: [(5e-12, None), (4.5e-10, None)])
    rows = heldout.input_power_errors(ctx, lib, _Runner("unused", 0.0), which=("center",))
    got = {(r["table"], r["slew"]): r["liberty"] for r in rows}
    assert got == pytest.approx({("input rise_power", 5e-12): 0.5e-15, ("input rise_power", 4.5e-10): 2.2e-15,
                                 ("input fall_power", 5e-12): 0.7e-15, ("input fall_power", 4.5e-10): 2.9e-15},
                                rel=1e-9), got


# ---------------------------------------------------------------- (c) the input edge


def _stimulus():
    """A recorded-like edge: levels 0, 0.1, 0.3, 0.6, 1 (steps 0.1, 0.2, 0.3, 0.4), rise
    and fall times (units of the 20-80 % time) all different past level 0."""
    from ensora.spice.waveform import Stimulus

    return Stimulus("test_edge", (0.0, 0.1, 0.3, 0.6, 1.0), (0.0, 0.4, 0.7, 1.5, 3.1), (0.0, 0.25, 0.9, 1.6, 2.8),
                    "made up for the test")


def test_at_level_interpolates_between_unequal_levels():
    """at_level by hand: rise at 0.9 (last interval 0.6..1): 1.5 + 0.75 x 1.6 = 2.7; at
    0.2 (0.1..0.3): 0.4 + 0.5 x 0.3 = 0.55; fall at 0.9: 1.6 + 0.75 x 1.2 = 2.5; fall at
    0.5 (0.3..0.6): 0.9 + (2/3) x 0.7. Levels beyond the rails hold the edge's ends."""
    from ensora.spice.waveform import Stimulus, at_level

    s = _stimulus()
    want = {("rise", 0.9): 2.7, ("rise", 0.2): 0.55, ("fall", 0.9): 2.5, ("fall", 0.5): 0.9 + 0.7 * 2 / 3,
            ("rise", 1.2): 3.1, ("fall", -0.1): 0.0}
    for (edge, level), w in want.items():
        got = at_level(s, edge, level)
        assert got == pytest.approx(w, rel=1e-12, abs=1e-15), f"{edge} at level {level}: {got}, by hand {w}"
    swapped = Stimulus(s.name, s.levels, s.fall, s.rise)
    assert abs(at_level(swapped, "rise", 0.9) - 2.7) > 0.1, "rise and fall swapped are told apart"
    off = 0.7 + (0.9 - 0.3) / (0.6 - 0.3) * (1.5 - 0.7)  # level 0.9 read in 0.3..0.6: 2.3
    assert abs(at_level(s, "rise", 0.9) - off) > 0.1, "a read one interval off is told"


def test_transition_between_unequal_levels():
    """transition (20-80 % by default) of the rise scaled to s: at 0.8 1.5 + 0.5 x 1.6 =
    2.3, at 0.2 0.55, so 1.75 x 1e-10 s; 10-90 %: 2.7 - 0.4 = 2.3; the fall's 20-80 %:
    (1.6 + 0.5 x 1.2) - (0.25 + 0.5 x 0.65) = 1.625. Thresholds beyond the rails hold the
    ends (0-100 %, 3.1); levels that do not increase are an error."""
    from ensora.errors import MeasurementError
    from ensora.spice.waveform import transition

    s = _stimulus()
    rise = _scaled(s.rise, 1e-10)
    assert transition(s.levels, rise) == pytest.approx(1.75e-10, rel=1e-12)
    assert transition(s.levels, rise, 0.1, 0.9) == pytest.approx(2.3e-10, rel=1e-12)
    assert transition(s.levels, s.fall) == pytest.approx(1.625, rel=1e-12)
    assert transition(s.levels, rise, -0.5, 1.5) == pytest.approx(3.1e-10, rel=1e-12)
    # times and levels swapped (a transposed call) is not the same edge
    assert abs(transition(s.rise, s.levels) - 1.75) > 0.1
    with pytest.raises(MeasurementError, match="not increasing"):
        transition(s.levels[::-1], s.rise)


def test_edge_times_and_points_scale_the_shape():
    """edge_times: the fall's times x a 2e-10 s slew; edge_points from t0 = 1 ns, 1.8 V
    down to 0 V: v = 1.8 x (1 - level) at each level; the rise from 0 to 1.28 V: 1.28 x
    level. The points cross 50 % where at_level says."""
    import numpy as np

    from ensora.spice.waveform import at_level, edge_points, edge_times

    s = _stimulus()
    assert list(edge_times(s, "fall", 2e-10)) == pytest.approx([0.0, 0.5e-10, 1.8e-10, 3.2e-10, 5.6e-10], rel=1e-12)
    pts = edge_points(s, "fall", 2e-10, 1e-9, 1.8, 0.0)
    assert [t for t, _ in pts] == pytest.approx([1e-9, 1.05e-9, 1.18e-9, 1.32e-9, 1.56e-9], rel=1e-12), pts
    assert [v for _, v in pts] == pytest.approx([1.8, 1.62, 1.26, 0.72, 0.0], rel=1e-12, abs=1e-15), pts
    up = edge_points(s, "rise", 1e-10, 0.0, 0.0, 1.28)
    assert [t for t, _ in up] == pytest.approx([0.0, 0.4e-10, 0.7e-10, 1.5e-10, 3.1e-10], rel=1e-12), up
    assert [v for _, v in up] == pytest.approx([0.0, 0.128, 0.384, 0.768, 1.28], rel=1e-12, abs=1e-15), up
    # 50 % of the fall is 0.9 V, between 1.26 V (t 1.18 ns) and 0.72 V (t 1.32 ns): 1.18 + (0.36/0.54) x 0.14 ns
    t50 = float(np.interp(0.9, [v for _, v in pts][::-1], [t for t, _ in pts][::-1]))
    assert t50 == pytest.approx(1e-9 + at_level(s, "fall", 0.5) * 2e-10, rel=1e-12)
    assert t50 == pytest.approx(1.18e-9 + 0.36 / 0.54 * 0.14e-9, rel=1e-12)
