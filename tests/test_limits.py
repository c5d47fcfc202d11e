"""The specification's limits (ensora/bounds.py) at their edges, on synthetic inputs: no
simulator and no external tool runs (each run is answered by a stand-in with the value the
test plants).

For every limit that some code judges: an error just past it (the limit + 0.05 percentage
points) fails and one just inside (the limit - 0.05 points) passes, on each side that applies;
where an error is relative to max(|direct|, a floor), both where the floor governs and where
the value does; a gate's input removed or garbled fails naming it (the cases where the code
does not yet are marked xfail with what was measured); and among several items (cells, pins,
device models, corners, designs, paths) exactly the one planted past the limit is left out or
fails. Limits that no code judges (only a simulator run's test does) are not here.
"""

import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from ensora import bounds, unmet
from ensora.errors import EnsoraError
from ensora.flows import gates
from ensora.kit.cells import canonical_name, load_cell
from ensora.spice.runner import Deck, Point
from tests.test_gates import _kit_tables

#: Just past / just inside a limit: 0.05 percentage points either way (5.05 % and 4.95 % of a 5 % limit).
STEP = 0.0005
SIDES = (1, -1)
#: UNMET.md's table header.
HEADER = "| id | kind | figure | bound | measured | command | reason |\n|---|---|---|---|---|---|---|\n"
INV, BUF, ISO, LATCH = "lpflow_clkinvkapwr_2", "lpflow_clkbufkapwr_8", "lpflow_isobufsrc_4", "lpflow_inputisolatch_1"


def past(bound: float) -> float:
    return bound + STEP


def inside(bound: float) -> float:
    return bound - STEP


class FakeRunner:
    """Stands in for spice.runner.Runner: every point of every deck is answered by
    `answer(deck, point)`; nothing is simulated."""

    def __init__(self, answer=lambda d, p: {}):
        self.answer = answer
        self.phase = ""
        self.corner = ""
        self.stats = SimpleNamespace(as_dict=lambda: {"processes": 0, "points_run": 0, "points_cached": 0,
                                                      "cpu_s": 0.0, "wall_s": 0.0})
        self.retries, self.batch_log = [], []

    def run(self, decks, check=None, retry=None):
        return {(d.name, p.id): self.answer(d, p) for d in decks for p in d.points}


def _cells(kit, corner, names):
    return {canonical_name(n): load_cell(kit, corner, n) for n in names}


def _judge_unseen(scope, corner, cells, rows) -> gates.Decision:
    j = gates.Judgement(scope, corner, list(cells))
    gates.unseen(j, rows)
    return gates.decide(j)


# --------------------------------------------------------------------------- unseen gate: the floors


def _energy_case(governs: str, k: float, floor: float) -> tuple[float, float]:
    """(Liberty, direct) energies (J) whose error relative to max(|direct|, floor) is `k`:
    `governs` "floor" puts |direct| at a quarter of the floor, "value" at three times it,
    "negative value" at minus three times it."""
    direct = {"floor": 0.25 * floor, "value": 3 * floor, "negative value": -3 * floor}[governs]
    return direct + k * max(abs(direct), floor), direct


@pytest.mark.parametrize("governs", ["floor", "value", "negative value"])
@pytest.mark.parametrize("table", ["rise_power", "fall_power"])
def test_the_output_energy_bound_relative_to_the_half_cv2_floor(kit, corner, monkeypatch, table, governs):
    """procedures/heldout.delay_errors on a real arc (clkinvkapwr_2 A->Y, 10 fF: floor
    0.5 x 10 fF x 1.28 V^2 = 8.19 fJ), the run's energies planted: an internal energy
    +-5.05 % of max(|direct|, floor) off is left out by the unseen gate, +-4.95 % is kept,
    where the floor governs (|direct| a quarter of it: 4.95 % of the floor is 19.8 % of the
    value, and passes) and where the value governs (either sign of direct)."""
    from ensora.liberty.compare import energy_floor
    from ensora.procedures import delay, heldout
    from ensora.procedures.common import Context

    cells = _cells(kit, corner, [INV])
    name = canonical_name(INV)
    cell = cells[name]
    group = cell.pins["Y"].related_power_pin
    load = 10e-15
    floor = energy_floor(load, cell.pin_voltage("Y"))
    assert floor == pytest.approx(0.5 * load * 1.28 ** 2, rel=1e-12), floor
    monkeypatch.setattr(delay, "circuit", lambda ctx, a: "* no circuit: nothing is simulated\n")
    for sign in SIDES:
        for k, out in ((past(bounds.HELDOUT_ENERGY), True), (inside(bounds.HELDOUT_ENERGY), False)):
            lib_e, direct = _energy_case(governs, sign * k, floor)
            energies = {t: direct if t == table else 1e-14 for t in ("rise_power", "fall_power")}
            monkeypatch.setattr(delay, "energy_values",
                                lambda a, c, ld, r, e=energies: {t: {group: v} for t, v in e.items()})
            arc = {"related_pin": "A", "pin": "Y", "timing_type": "combinational", "timing_sense": "negative_unate",
                   "index_1": [1e-11, 1e-9], "index_2": [1e-15, 1e-13],
                   "power": {group: {t: [[lib_e if t == table else 1e-14] * 2] * 2
                                     for t in ("rise_power", "fall_power")}}}
            runner = FakeRunner(lambda d, p: {"delay1": 1e-10, "slew1": 1e-10, "delay2": 1e-10, "slew2": 1e-10})
            rows = heldout.delay_errors(Context(kit, corner, cells), {"cells": {name: {"arcs": [arc]}}}, runner,
                                        lambda _c, a: [("random", 1e-10, load)])
            mine = [r for r in rows if r["table"] == table]
            assert len(mine) == 1 and mine[0]["floor"] == pytest.approx(floor, rel=1e-12), rows
            assert mine[0]["error"] == pytest.approx(sign * k, rel=1e-9), (governs, sign * k, mine[0])
            d = _judge_unseen("lib", corner.name, cells, rows)
            it = gates.item("lib", corner.name, name)
            assert (it in d.left_out) is out, (f"{table} {100 * sign * k:+.2f} % of max(|direct|, floor), "
                                               f"{governs} governs: left out {d.left_out}")
            if out:
                (m,) = d.left_out[it]
                assert m.what == f"A->Y {table} ({group})" and m.bound == bounds.HELDOUT_ENERGY, m
            if governs == "floor" and not out:
                assert abs(lib_e - direct) / abs(direct) > bounds.HELDOUT_ENERGY, "the floor, not the value, decides"


@pytest.mark.parametrize("governs", ["floor", "value", "negative value"])
def test_the_constraint_bound_relative_to_its_100_ps_floor(kit, corner, monkeypatch, governs):
    """procedures/heldout.constraint_errors on the latch's setup_falling fall_constraint,
    the bisection's answer planted: +-5.05 % of max(|direct|, 100 ps) off is left out,
    +-4.95 % kept; with the direct value at 25 ps (the floor governs: 4.95 ps off is 19.8 %
    of it, and passes), at 300 ps and at -300 ps (the value governs)."""
    from ensora.procedures import constraint, heldout
    from ensora.procedures.common import Context

    cells = _cells(kit, corner, [LATCH])
    name = canonical_name(LATCH)
    t = next(x for x in constraint.tables(cells[name]) if (x.timing_type, x.table) == ("setup_falling",
                                                                                       "fall_constraint"))
    monkeypatch.setattr(constraint, "circuit", lambda ctx, tab: "* no circuit\n")
    monkeypatch.setattr(constraint, "point", lambda ctx, tab, i, j, pid, window=1.0: Point(pid, "", ("constraint",)))
    floor = bounds.CONSTRAINT_FLOOR
    assert floor == 100e-12
    for sign in SIDES:
        for k, out in ((past(bounds.CONSTRAINT), True), (inside(bounds.CONSTRAINT), False)):
            direct = {"floor": 0.25 * floor, "value": 3 * floor, "negative value": -3 * floor}[governs]
            value = direct + sign * k * max(abs(direct), floor)
            table = {"pin": t.pin, "related_pin": t.related, "timing_type": t.timing_type, "table": t.table,
                     "index_1": [1e-11, 1e-9], "index_2": [1e-11, 1e-9] if t.index_2 else [],
                     "values": [[value, value], [value, value]] if t.index_2 else [value, value]}
            rows = heldout.constraint_errors(Context(kit, corner, cells), {"cells": {name: {"constraints": [table]}}},
                                             FakeRunner(lambda d, p: {"constraint": direct}), 2, ("random",))
            assert len(rows) == 2 and all(r["error"] == pytest.approx(sign * k, rel=1e-9) for r in rows), rows
            d = _judge_unseen("lib", corner.name, cells, rows)
            it = gates.item("lib", corner.name, name)
            assert (it in d.left_out) is out, (f"constraint {100 * sign * k:+.2f} % of max(|direct|, 100 ps), "
                                               f"{governs} governs: left out {d.left_out}")
            if out:
                assert [m.bound for m in d.left_out[it]] == [bounds.CONSTRAINT], d.left_out[it]
                assert "fall_constraint" in d.left_out[it][0].what, d.left_out[it]


@pytest.mark.parametrize("governs", ["floor", "value", "negative value"])
def test_the_input_energy_bound_relative_to_the_pins_half_cv2_floor(kit, corner, monkeypatch, governs):
    """procedures/heldout.input_power_errors on isobufsrc_4's pin A in its quiet state SLEEP
    (its Liberty capacitance 2 fF: floor 0.5 x 2 fF x 1.28 V^2), the run's energy planted:
    an input rise_power +-5.05 % of max(|direct|, floor) off is left out, +-4.95 % kept."""
    from ensora.liberty.compare import energy_floor
    from ensora.procedures import heldout, power
    from ensora.procedures.common import Context

    cells = _cells(kit, corner, [ISO])
    name = canonical_name(ISO)
    cell = cells[name]
    group = cell.pins["A"].related_power_pin
    cap = 2e-15
    floor = energy_floor(cap, cell.pin_voltage("A"))
    monkeypatch.setattr(power, "input_circuit", lambda ctx, c, stored: "* no circuit\n")
    monkeypatch.setattr(power, "input_point", lambda ctx, c, pin, st, s, pid: Point(pid, "", ()))
    for sign in SIDES:
        for k, out in ((past(bounds.HELDOUT_ENERGY), True), (inside(bounds.HELDOUT_ENERGY), False)):
            lib_e, direct = _energy_case(governs, sign * k, floor)
            monkeypatch.setattr(power, "input_energy",
                                lambda ctx, c, r, w, s, d=direct: {group: d if w == "r" else 0.0})
            slews = list(power.input_slews(cell, "A"))
            entry = {"capacitance": {"A": {"capacitance": cap}},
                     "input_power": [{"pin": "A", "when": "SLEEP", "related_pg_pin": group, "index_1": slews,
                                      "rise_power": [lib_e] * len(slews), "fall_power": [0.0] * len(slews)}]}
            rows = heldout.input_power_errors(Context(kit, corner, cells), {"cells": {name: entry}}, FakeRunner(),
                                              which=("random",))
            rise = [r for r in rows if r["table"] == "input rise_power"]
            assert rise and all(r["error"] == pytest.approx(sign * k, rel=1e-9) for r in rise), rows
            assert all(r["floor"] == pytest.approx(floor, rel=1e-12) for r in rise), rise[0]
            d = _judge_unseen("lib", corner.name, cells, rows)
            it = gates.item("lib", corner.name, name)
            assert (it in d.left_out) is out, (f"input rise_power {100 * sign * k:+.2f} %, {governs} governs: "
                                               f"{d.left_out}")
            if out:
                assert [m.what for m in d.left_out[it]] == ["A when SLEEP input rise_power"], d.left_out


# --------------------------------------------------------------------------- unseen gate: several items, garbled rows


def _unseen_rows(cell: str, errors: dict) -> list[dict]:
    """One row per table type as procedures/heldout writes them ({table type: error})."""
    shapes = {
        "cell_rise": {"arc": "A->X", "table": "cell_rise"},
        "fall_transition": {"arc": "SLEEP->X", "table": "fall_transition"},
        "rise_power": {"arc": "A->X", "table": "rise_power", "related_pg_pin": "VPWR"},
        "input fall_power": {"arc": "A when SLEEP", "table": "input fall_power", "load": None},
        "rise_constraint": {"arc": "SLEEP_B->D hold_falling", "table": "rise_constraint", "load": 2e-10},
    }
    return [{"cell": cell, "which": "random", "slew": 1e-10, "load": 1e-14, "liberty": 1.0, "direct": 1.0,
             **shapes[t], "error": e} for t, e in errors.items()]


BOUND_OF = {"cell_rise": bounds.HELDOUT, "fall_transition": bounds.HELDOUT, "rise_power": bounds.HELDOUT_ENERGY,
            "input fall_power": bounds.HELDOUT_ENERGY, "rise_constraint": bounds.CONSTRAINT}


@pytest.mark.parametrize("planted", list(BOUND_OF))
def test_the_unseen_gate_leaves_out_exactly_the_planted_cell_and_table(planted):
    """Three cells, each with every table type (two delay arcs, an output energy per power
    group, an input energy, a constraint) just inside its limit, signs alternating; one
    table of the middle cell planted just past (+ then -): that cell alone is left out, by
    that table alone."""
    names = ["cellA", "cellB", "cellC"]
    for sign in SIDES:
        rows = []
        for k, c in enumerate(names):
            errs = {t: (-1) ** (k + n) * inside(b) for n, (t, b) in enumerate(BOUND_OF.items())}
            if c == "cellB":
                errs[planted] = sign * past(BOUND_OF[planted])
            rows += _unseen_rows(c, errs)
        d = _judge_unseen("check", "ss_n40C_1v28", names, rows)
        assert d.kept == ("cellA", "cellC") and list(d.left_out) == ["check.ss_n40C_1v28.cellB"], (planted, sign, d)
        (m,) = d.left_out["check.ss_n40C_1v28.cellB"]
        want = next(r for r in rows if r["cell"] == "cellB" and r["table"] == planted)
        assert m.what.startswith(f"{want['arc']} {planted}") and m.error == want["error"], m
        assert m.bound == BOUND_OF[planted], m


def test_the_unseen_gate_keeps_each_power_group_apart():
    """The same arc and energy table for two power groups: the group 5.05 % off is named,
    the other at 4.95 % is not (the worst is per related_pg_pin)."""
    rows = _unseen_rows("c", {"rise_power": inside(bounds.HELDOUT_ENERGY)})
    rows += [dict(rows[0], related_pg_pin="KAPWR", error=-past(bounds.HELDOUT_ENERGY))]
    d = _judge_unseen("lib", "x", ["c"], rows)
    assert [m.what for m in d.left_out["lib.x.c"]] == ["A->X rise_power (KAPWR)"], d.left_out


def test_an_unseen_row_without_its_error_is_an_error_naming_it():
    """A held-out row that lost its "error" key: the gate cannot judge it and must say so."""
    rows = _unseen_rows("c", {"cell_rise": 0.0})
    del rows[0]["error"]
    j = gates.Judgement("lib", "x", ["c"])
    with pytest.raises(EnsoraError, match="error"):
        gates.unseen(j, rows)


def test_an_unseen_row_with_a_nan_error_is_never_a_pass():
    """A NaN error is no measurement: the cell is left out or the gate raises, never kept."""
    rows = _unseen_rows("c", {"cell_rise": math.nan}) + _unseen_rows("d", {"cell_rise": 0.0})
    try:
        d = _judge_unseen("lib", "x", ["c", "d"], rows)
    except EnsoraError:
        return
    assert "lib.x.c" in d.left_out, f"a NaN error kept the cell: kept {d.kept}"


def test_an_empty_unseen_row_set_is_named():
    """No held-out row at all, and rows of the refinement's centres only: the unseen gate
    judged no point and empty_gates names it; with one random row it does not."""
    j = gates.Judgement("lib", "x", ["c"])
    gates.unseen(j, [])
    assert gates.empty_gates(j, ["unseen"]) == ["unseen"], j.judged
    gates.unseen(j, [dict(r, which="center") for r in _unseen_rows("c", {"cell_rise": 0.5})])
    assert gates.empty_gates(j, ["unseen"]) == ["unseen"], j.judged
    gates.unseen(j, _unseen_rows("c", {"cell_rise": 0.0}))
    assert gates.empty_gates(j, ["unseen"]) == [], j.judged


# --------------------------------------------------------------------------- the kit gate


def _kit_judge(cells, res, view="extracted") -> gates.Decision:
    j = gates.Judgement("lib", "ss_n40C_1v28", list(cells))
    gates.kit(j, cells, {"cells": res}, view, True)
    return gates.decide(j)


def _plant_kit(cells, planted: str, term: str, sign: int, bound: float) -> dict:
    """The kit's own tables and pin capacitances, every cell's timing and capacitance scaled
    just inside `bound` (signs alternating between cells and terms), and the `planted` cell's
    `term` just past it on `sign`'s side."""
    factors = {n: 1 + (-1) ** k * inside(bound) for k, n in enumerate(cells)}
    factors[planted] = 1 + sign * past(bound) if term == "timing" else factors[planted]
    res = _kit_tables(cells, factors)
    for k, n in enumerate(cells):
        f = 1 - (-1) ** k * inside(bound)
        if n == planted and term == "capacitance":
            f = 1 + sign * past(bound)
        for cap in res[n]["capacitance"].values():
            cap["capacitance"] *= f
    return res


@pytest.mark.parametrize("term", ["timing", "capacitance"])
def test_the_kit_gate_leaves_out_exactly_the_planted_cell(kit, corner, term):
    """Three cells at the kit's tables, each median just inside 10 % (signs alternating);
    one cell's timing or pin capacitance planted 10.05 % above or below: that cell alone is
    left out, by that term alone, whichever cell it is."""
    cells = _cells(kit, corner, [INV, ISO, BUF])
    for planted in cells:
        for sign in SIDES:
            d = _kit_judge(cells, _plant_kit(cells, planted, term, sign, bounds.SHIPPED_MEDIAN_EXTRACTED))
            it = gates.item("lib", "ss_n40C_1v28", planted)
            assert list(d.left_out) == [it], (term, sign, planted, d.left_out)
            assert d.kept == tuple(n for n in cells if n != planted), d.kept
            (m,) = d.left_out[it]
            want = "pin capacitance" if term == "capacitance" else "fall_transition)"
            assert m.what.endswith(want) and m.error == pytest.approx(past(bounds.SHIPPED_MEDIAN_EXTRACTED),
                                                                      rel=1e-9), m


@pytest.mark.parametrize("term, sign", [("timing", -1), ("capacitance", 1), ("capacitance", -1)])
def test_the_schematic_views_25_percent_medians(kit, corner, term, sign):
    """On the schematic view the medians' limit is 25 %: 25.05 % (this side) leaves the
    planted cell out, 24.95 % on the other cells keeps them. (+25.05 % timing is in
    tests/test_gates.py.)"""
    cells = _cells(kit, corner, [INV, ISO])
    planted = canonical_name(ISO)
    d = _kit_judge(cells, _plant_kit(cells, planted, term, sign, bounds.SHIPPED_MEDIAN), "schematic")
    assert d.kept == (canonical_name(INV),) and list(d.left_out) == [gates.item("lib", "ss_n40C_1v28", planted)], d
    (m,) = d.left_out[gates.item("lib", "ss_n40C_1v28", planted)]
    assert m.bound == 0.25 and m.error == pytest.approx(0.2505, rel=1e-9), m


@pytest.mark.parametrize("table", ["cell_rise", "rise_transition", "fall_transition"])
def test_a_kit_liberty_without_a_timing_table_is_an_error_naming_it(kit, corner, table):
    """The kit's `table` of clkinvkapwr_2's A->Y removed (a copy of its data), beside a
    cell whose tables are whole: the kit gate raises naming the cell, arc and table, and
    judges nothing (cell_fall is in tests/test_gates.py)."""
    import copy
    import dataclasses

    cells = _cells(kit, corner, [ISO, INV])
    res = _kit_tables(cells, {n: 1.0 for n in cells})
    name = canonical_name(INV)
    data = copy.deepcopy(cells[name].lib)
    del data.pins["Y"].timings[0].tables[table]
    garbled = dict(cells, **{name: dataclasses.replace(cells[name], lib=data)})
    j = gates.Judgement("lib", corner.name, list(garbled))
    with pytest.raises(EnsoraError, match=rf"kit gate: .*{INV}'s A->Y combinational {table} with; "
                                          "the gate cannot decide"):
        gates.kit(j, garbled, {"cells": res}, "extracted", True)
    assert not j.judged and not j.misses, (j.judged, j.misses)


def test_results_without_their_cells_section_are_an_error_naming_it(kit, corner):
    """results.json's shape without "cells": the kit gate cannot judge and says what is missing."""
    cells = _cells(kit, corner, [INV])
    j = gates.Judgement("lib", corner.name, list(cells))
    with pytest.raises(EnsoraError, match="cells"):
        gates.kit(j, cells, {}, "extracted", True)


def test_a_cell_missing_from_the_results_is_not_passed_by_the_kit_gate(kit, corner):
    """Two cells, the results holding one: the other, which the kit has tables for, is
    named as missing (EnsoraError) or left out, never kept."""
    cells = _cells(kit, corner, [INV, ISO])
    res = _kit_tables({canonical_name(INV): cells[canonical_name(INV)]}, {canonical_name(INV): 1.0})
    j = gates.Judgement("lib", corner.name, list(cells))
    try:
        gates.kit(j, cells, {"cells": res}, "extracted", True)
    except EnsoraError as exc:
        assert ISO in str(exc), exc
        return
    d = gates.decide(j)
    assert canonical_name(ISO) not in d.kept, f"kept without its results: {d.kept}; not judged {d.not_judged}"


def test_screen_fails_when_the_results_hold_no_kit_comparable_table(kit, corner, monkeypatch):
    """characterize.screen on results whose arcs lost their four timing tables and whose
    pins lost their capacitance: the kit gate judges no point and screen raises naming it."""
    from ensora.flows import characterize
    from ensora.liberty.read import DELAY_TABLES
    from ensora.procedures.common import Context

    cells = _cells(kit, corner, [INV])
    name = canonical_name(INV)
    res = _kit_tables(cells, {name: 1.0})
    for arc in res[name]["arcs"]:
        for t in DELAY_TABLES:
            arc.pop(t)
    for cap in res[name]["capacitance"].values():
        cap.pop("capacitance")
    monkeypatch.setattr(characterize.heldout, "unseen_errors",
                        lambda *a, **k: [dict(r, cell=name) for r in _unseen_rows(name, {"cell_rise": 0.0})])
    with pytest.raises(EnsoraError, match=f"{corner.name}: the kit gate judged no point"):
        characterize.screen(Context(kit, corner, cells), {"cells": res, "view": {"name": "extracted"}},
                            FakeRunner(), {"cells": res}, "lib")


# --------------------------------------------------------------------------- rows as the flows build them


def _stage(cell: str, error: float, design: str = "d1", path: int = 1, what: str = "delay",
           arc: str = "i1/A->i1/Y") -> dict:
    """A stage row as flows/paths.run_design writes it (s): STA against the ramp replay."""
    return {"design": design, "path": path, "cell": cell, "arc": arc, "edges": "rise->fall", "what": what,
            "sta": 1e-10 * (1 + error), "ramp": 1e-10, "spice": 1e-10, "in_slew": 5e-11, "error": error,
            "path_error": error, "waveform": 0.0}


def _path(error: float, design: str = "d1", path: int = 1) -> dict:
    return {"design": design, "path": path, "start": "a", "endpoint": "y", "edge": "rise", "stages": 2,
            "sta": 1e-9 * (1 + error), "spice": 1e-9, "error": error}


def _power(error: float, design: str = "d1") -> dict:
    """A design power row as flows/design_power.run_design_power writes it (W)."""
    total = 1e-6 * (1 + error)
    return {"design": design, "sta": {"total": total, "internal": 0.6 * total, "switching": 0.4 * total,
                                      "leakage": 1e-12}, "spice": 1e-6, "error": error, "warnings": [],
            "toggled": ["a"], "period": 1e-8}


def _sense(cell: str, error: float, arc: str = "A->Y") -> dict:
    """A timing_sense row as flows/faults.sense_rows writes it: swing / VDD - claimed sign."""
    return {"cell": cell, "arc": arc, "claimed": "negative_unate", "swing": 1.28 * (-1 + error),
            "reference": -1.28, "error": error}


def _leak(cell: str, error: float, when: str | None = "A", table: str = "leakage_power") -> dict:
    """A leakage row as procedures/heldout.leakage_errors writes it (W)."""
    return {"cell": cell, "arc": "leakage", "table": table, "when": when, "related_pg_pin": None,
            "liberty": 2e-14 * (1 + error), "direct": 2e-14, "error": error}


def _edges_of(errors: dict, cell: str, pin: str, edge: str) -> float:
    return errors.get((cell, pin, edge), 0.0)


class Flow:
    """`ensora check`'s check_corner or `ensora validate`'s validate on three kit cells, every
    simulator and tool run replaced by planted rows (tests set what they plant); every other
    line of the flow (its gates, figures and verdict) runs as written."""

    NAMES = (INV, ISO, BUF)

    def __init__(self, kit, corner, tmp_path, monkeypatch, cells):
        self.kit, self.corner, self.tmp, self.mp = kit, corner, tmp_path, monkeypatch
        self.cells = cells
        self.lib = {"library": f"ensora_{corner.name}", "cells": _kit_tables(self.cells, {n: 1.0 for n in self.cells})}
        self.unseen = [r for n in self.cells for r in _unseen_rows(n, {"cell_rise": 0.0})]
        self.stages = [_stage(n, 0.0, path=k + 1, what=w) for k, n in enumerate(self.cells) for w in ("delay", "slew")]
        self.paths = [_path(0.0, path=k + 1) for k in range(len(self.cells))]
        self.powers = [_power(0.0)]
        self.senses = [_sense(n, 0.0) for n in self.cells]
        self.leak = [_leak(n, 0.0, w) for n in self.cells for w in ("A", "!A")]
        self.cap: dict = {}  # (cell, pin, edge): error of the Liberty against delay matching
        self.charge: dict = {}  # the same against the charge method
        self.playback = {n: {"rise": 0.0, "fall": 0.0} for n in self.cells}  # R at h = 5
        self.devices = {"sky130_fd_pr__nfet_01v8": {"playback": 0.0, "cg": 0.0},
                        "sky130_fd_pr__pfet_01v8_hvt": {"playback": 0.0, "cg": 0.0}}

    def results(self) -> dict:
        """results.json's "cells" and "devices" that measured_caps and playback_rows read."""
        cells = {}
        for n in self.cells:
            caps = {}
            for pin, c in self.lib["cells"][n]["capacitance"].items():
                caps[pin] = {f"{e}_capacitance": c[f"{e}_capacitance"] / (1 + _edges_of(self.cap, n, pin, e))
                             for e in ("rise", "fall")}
                caps[pin]["charge"] = {e: c[f"{e}_capacitance"] / (1 + _edges_of(self.charge, n, pin, e))
                                       for e in ("rise", "fall")}
            pb = {e: {"h=5": {"predicted": 1e4 * (1 + x), "simulated": 1e4, "error": x}}
                  for e, x in self.playback.get(n, {}).items()}
            cells[n] = {"capacitance": caps, "resistance": {"playback": pb}}
        devices = {}
        for model, x in self.devices.items():
            edge = "fall" if "nfet" in model else "rise"
            devices[model] = {"playback": {"h=5": {"predicted": 2e3 * (1 + x["playback"]), "simulated": 2e3,
                                                   "error": x["playback"]}},
                              "c_in_from_devices_cg": 3e-15 * (1 + x["cg"]), f"c_in_{edge}": 3e-15,
                              "r_method": "R_n = ..." if edge == "fall" else "R_p = ..."}
        return {"cells": cells, "devices": devices}

    def check(self):
        """check_corner at the corner: (its CornerCheck, the figures it appended)."""
        import dataclasses

        from ensora.flows import characterize, check
        from ensora.procedures.common import Context

        mp, cells = self.mp, self.cells
        results = self.results()
        measured = self.tmp / "models" / "measured" / "measured.lib"
        measured.parent.mkdir(parents=True, exist_ok=True)
        measured.write_text(f"library ({self.lib['library']}) {{ }}\n")
        mp.setattr(check, "load_cells", lambda *a, **k: (cells, {"name": "extracted", "cells": {}}))
        mp.setattr(check, "corner_time_scale", lambda *a, **k: {"scale": 1.0})
        mp.setattr(check, "characterize_cells",
                   lambda kit, corner, cs, runner, **k: (Context(kit, corner, cs), results))
        mp.setattr(check, "write_measured", lambda *a, **k: measured)
        mp.setattr(check, "read_liberty", lambda p: self.lib)
        mp.setattr(characterize.heldout, "unseen_errors", lambda *a, **k: self.unseen)
        mp.setattr(check, "_sta_read", lambda *a, **k: None)
        mp.setattr(check, "_yosys", lambda *a, **k: None)
        mp.setattr(check, "read_library", lambda p: SimpleNamespace(cells={n: c.lib for n, c in cells.items()}))
        mp.setattr(check, "run_designs", lambda *a, **k: [{"design": "d1", "stages": self.stages, "paths": self.paths,
                                                           "warnings": [], "sdf_annotated": ("4", "4", "0")}])
        mp.setattr(check, "leakage_errors", lambda *a, **k: self.leak)
        mp.setattr(check, "run_designs_power", lambda *a, **k: self.powers)
        mp.setattr(check, "sense_rows", lambda *a, **k: self.senses)
        mp.setattr(check, "write_models", lambda *a, **k: None)
        mp.setattr(check, "run_faults", lambda *a, **k: ([], []))
        sample = dataclasses.replace(check.read_sample(), cells=list(self.NAMES), designs=self.tmp / "designs")
        figures: list = []
        cc = check.check_corner(self.kit, self.corner, self.corner, sample, FakeRunner(), self.tmp, "check", figures)
        return cc, figures

    def validate(self, unmet_text: str = ""):
        """validate() on a Liberty of the three cells: (exit status, verdict lines, validate.json)."""
        import json

        from ensora.flows import validate as val

        mp, cells = self.mp, self.cells
        lib_path = self.tmp / f"ensora_{self.corner.name}.lib"
        lib_path.write_text(f"/* Model set: {self.kit.models} */\nlibrary ({self.lib['library']}) {{ }}\n")
        listing = self.tmp / "UNMET.md"
        listing.write_text(HEADER + unmet_text)
        mp.setattr(val, "Kit", SimpleNamespace(from_env=lambda models=None: self.kit))
        mp.setattr(val, "read_liberty", lambda p: self.lib)
        mp.setattr(val, "load_cells", lambda *a, **k: (cells, {"name": "schematic", "cells": {}}))
        mp.setattr(val, "Runner", lambda *a, **k: FakeRunner())
        mp.setattr(val, "corner_time_scale", lambda *a, **k: {"scale": 1.0})
        mp.setattr(val, "delay_errors", lambda *a, **k: list(self.unseen))
        mp.setattr(val, "constraint_errors", lambda *a, **k: [])
        mp.setattr(val, "input_power_errors", lambda *a, **k: [])
        mp.setattr(val, "leakage_errors", lambda *a, **k: self.leak)
        mp.setattr(val, "run_designs", lambda *a, **k: [{"design": "d1", "stages": self.stages, "paths": self.paths,
                                                         "warnings": [], "spef": "d1.spef", "sdf": "d1.sdf",
                                                         "sdf_annotated": getattr(self, "sdf", ("4", "4", "0"))}])
        mp.setattr(val, "run_designs_power", lambda *a, **k: self.powers)
        mp.setattr(val, "_png", lambda *a, **k: None)
        mp.setattr(val, "write_validated", lambda *a, **k: None)
        out = self.tmp / "val"
        status, fails = val.validate(lib_path, out, unmet_path=listing, view="schematic", quiet=True)
        return status, fails, json.loads((out / "validate.json").read_text())

    def item(self, name: str, scope: str = "check") -> str:
        return gates.item(scope, self.corner.name, name)


@pytest.fixture(scope="module")
def three_cells(kit, corner):
    return _cells(kit, corner, Flow.NAMES)


@pytest.fixture
def flow(kit, corner, tmp_path, monkeypatch, three_cells):
    return Flow(kit, corner, tmp_path, monkeypatch, three_cells)


def _figure(figures, fid: str) -> unmet.Figure:
    found = [f for f in figures if f.id == fid]
    assert len(found) == 1, f"{fid}: {[f.id for f in figures]}"
    return found[0]


def test_the_check_passes_when_every_row_is_exact(flow):
    """The stand-in check_corner with every planted error zero: no cell left out, every
    value figure holds (the baseline the planted cases below depart from)."""
    cc, figures = flow.check()
    assert cc.decision.kept == tuple(flow.cells) and not cc.decision.left_out, cc.decision
    bad = [f.text for f in figures if not f.ok]
    assert bad == [], bad
    assert {"unseen", "kit", "charge", "leakage", "playback", "stage"} <= {g for v in cc.decision.judged.values()
                                                                          for g in v}, cc.decision.judged


def _left_out_only(flow, cc, item: str, gate: str) -> gates.Miss:
    """Assert that `item` alone is left out, by `gate` alone, every other cell kept; its miss."""
    d = cc.decision
    assert list(d.left_out) == [item], f"left out {list(d.left_out)}, expected only {item}"
    (m,) = d.left_out[item]
    assert m.gate == gate, m
    assert d.kept == tuple(n for n in flow.cells if flow.item(n) != item), d.kept
    return m


@pytest.mark.parametrize("what", ["delay", "slew"])
def test_the_stage_gate_in_check_leaves_out_exactly_the_planted_cell(flow, what):
    """check_corner's stage gate (bounds.STAGE): each cell on a path of its own with a delay
    and a slew row just inside 5 % (signs alternating); one cell's `what` planted at +-5.05 %:
    that cell alone is left out, named by its arc, edges and `what`; at +-4.95 % all are kept."""
    base = flow.stages
    for planted in flow.cells:
        for sign in SIDES:
            for err, out in ((past(bounds.STAGE), True), (inside(bounds.STAGE), False)):
                flow.stages = [_stage(n, (-1) ** k * inside(bounds.STAGE), path=k + 1, what=w)
                               for k, n in enumerate(flow.cells) for w in ("delay", "slew")]
                for r in flow.stages:
                    if r["cell"] == planted and r["what"] == what:
                        r["error"] = sign * err
                cc, _ = flow.check()
                if out:
                    m = _left_out_only(flow, cc, flow.item(planted), "stage")
                    assert m.what == f"i1/A->i1/Y rise->fall {what}" and m.error == sign * err, m
                else:
                    assert not cc.decision.left_out, cc.decision.left_out
    flow.stages = base


def test_the_leakage_gate_leaves_out_exactly_the_planted_state(flow):
    """check_corner's leakage gate (bounds.LEAKAGE, 1 %): every state of three cells and their
    cell_leakage_power just inside (0.95 %, signs alternating); one state or the mean of
    one cell planted at +-1.05 %: that cell alone is left out, naming the table and state."""
    for planted in flow.cells:
        for table, when in (("leakage_power", "!A"), ("cell_leakage_power", None)):
            for sign in SIDES:
                flow.leak = [_leak(n, (-1) ** (k + i) * inside(bounds.LEAKAGE), w, t)
                             for k, n in enumerate(flow.cells)
                             for i, (t, w) in enumerate((("leakage_power", "A"), ("leakage_power", "!A"),
                                                         ("cell_leakage_power", None)))]
                row = next(r for r in flow.leak if r["cell"] == planted and (r["table"], r["when"]) == (table, when))
                row["error"] = sign * past(bounds.LEAKAGE)
                cc, _ = flow.check()
                m = _left_out_only(flow, cc, flow.item(planted), "leakage")
                assert m.what == f"{table} {when or ''}".strip() and m.error == sign * past(bounds.LEAKAGE), m


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_the_charge_gate_leaves_out_exactly_the_planted_pin(flow, edge):
    """check_corner's charge gate (bounds.CHARGE): every pin's Liberty capacitance just
    inside 5 % of the charge method (signs alternating); one pin's `edge` planted at
    +-5.05 %: its cell alone is left out, naming the pin and edge; at +-4.95 % it is kept."""
    pins = [(n, p) for n in flow.cells for p in flow.lib["cells"][n]["capacitance"]]
    for planted in pins:
        for sign in SIDES:
            for err, out in ((past(bounds.CHARGE), True), (inside(bounds.CHARGE), False)):
                flow.charge = {(n, p, e): (-1) ** (k + (e == "fall")) * inside(bounds.CHARGE)
                               for k, (n, p) in enumerate(pins) for e in ("rise", "fall")}
                flow.charge[(*planted, edge)] = sign * err
                cc, _ = flow.check()
                if out:
                    m = _left_out_only(flow, cc, flow.item(planted[0]), "charge")
                    assert m.what == f"pin {planted[1]} {edge}_capacitance", m
                    assert m.error == pytest.approx(sign * err, rel=1e-9), m
                else:
                    assert not cc.decision.left_out, (planted, sign, cc.decision.left_out)


def test_the_playback_gate_leaves_out_exactly_the_planted_cell(flow):
    """check_corner's play-back of R at h = 5 (bounds.PLAYBACK): every cell's rise and fall
    and both device models just inside 5 %; one planted at +-5.05 %: that cell (or device
    model) alone is left out, the cells around it kept; at +-4.95 % nothing is."""
    items = [(n, e) for n in flow.cells for e in ("rise", "fall")] + [(m, None) for m in flow.devices]
    for planted in items:
        for sign in SIDES:
            for err, out in ((past(bounds.PLAYBACK), True), (inside(bounds.PLAYBACK), False)):
                for k, (n, e) in enumerate(items):
                    x = sign * err if (n, e) == planted else (-1) ** k * inside(bounds.PLAYBACK)
                    if e is None:
                        flow.devices[n]["playback"] = x
                    else:
                        flow.playback[n][e] = x
                cc, _ = flow.check()
                d = cc.decision
                if not out:
                    assert not d.left_out, (planted, sign, d.left_out)
                    continue
                it = flow.item(planted[0])
                assert list(d.left_out) == [it], (planted, sign, list(d.left_out))
                (m,) = d.left_out[it]
                assert m.gate == "playback" and m.bound == bounds.PLAYBACK, m
                assert m.what == (f"R ({planted[1]}) h=5" if planted[1] else "R h=5"), m
                kept = tuple(n for n in flow.cells if n != planted[0])
                assert d.kept == kept, d.kept


def test_the_cg_bound_leaves_out_exactly_the_planted_device_model(flow):
    """C_in predicted from a device's C_g per µm (bounds.CG, judged as a play-back item):
    one device model at +-5.05 % is left out alone, the other at 4.95 % and every cell
    kept; both at +-4.95 % are kept."""
    models = list(flow.devices)
    for planted in models:
        for sign in SIDES:
            for err, out in ((past(bounds.CG), True), (inside(bounds.CG), False)):
                for k, m in enumerate(models):
                    flow.devices[m]["cg"] = sign * err if m == planted else (-1) ** k * inside(bounds.CG)
                cc, _ = flow.check()
                d = cc.decision
                assert d.kept == tuple(flow.cells), d.kept
                if out:
                    assert list(d.left_out) == [flow.item(planted)], (planted, sign, list(d.left_out))
                    (m,) = d.left_out[flow.item(planted)]
                    assert m.gate == "playback" and m.bound == bounds.CG and m.what.startswith("C_in from C_g/µm"), m
                    assert m.error == pytest.approx(sign * err, rel=1e-9), m
                else:
                    assert not d.left_out, d.left_out


def test_the_timing_sense_figure_at_its_10_percent(flow):
    """check's timing_sense figure (bounds.SENSE: |swing / VDD - claimed sign|): one arc
    among three cells at +-10.05 % fails the figure, naming that cell and arc; every arc at
    +-9.95 % holds it."""
    for planted in flow.cells:
        for sign in SIDES:
            for err, ok in ((past(bounds.SENSE), False), (inside(bounds.SENSE), True)):
                flow.senses = [_sense(n, sign * err if n == planted else -sign * inside(bounds.SENSE))
                               for n in flow.cells]
                _, figures = flow.check()
                f = _figure(figures, "check.timing_sense")
                assert f.ok is ok, (planted, sign, err, f.text)
                if not ok:
                    assert f"{gates.short(planted)} A->Y negative_unate" in f.text, f.text
                    assert f"{100 * sign * err:+.2f} % (limit 10 %)" in f.text, f.text


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_the_delay_matching_capacitance_figure_at_its_5_percent(flow, edge):
    """check's figure of the Liberty's pin capacitance against delay matching (bounds.CAP):
    one pin's `edge` at +-5.05 % fails it naming the cell, pin and edge; every pin at
    +-4.95 % holds it."""
    pins = [(n, p) for n in flow.cells for p in flow.lib["cells"][n]["capacitance"]]
    for planted in pins:
        for sign in SIDES:
            for err, ok in ((past(bounds.CAP), False), (inside(bounds.CAP), True)):
                flow.cap = {(n, p, e): -sign * inside(bounds.CAP) for n, p in pins for e in ("rise", "fall")}
                flow.cap[(*planted, edge)] = sign * err
                cc, figures = flow.check()
                f = _figure(figures, "check.capacitance.delay_matching")
                assert f.ok is ok, (planted, edge, sign, err, f.text)
                assert not cc.decision.left_out, "delay matching is a figure, not a gate"
                if not ok:
                    assert f"{gates.short(planted[0])} {planted[1]} {edge}:" in f.text, f.text


def test_the_path_figures_in_check_fail_exactly_the_planted_path(flow):
    """check's whole-path figures (bounds.PATH, 10 %): three paths just inside (signs
    alternating), one planted at +-10.05 %: its figure alone fails; at +-9.95 % all hold."""
    for planted in (1, 2, 3):
        for sign in SIDES:
            for err, ok in ((past(bounds.PATH), False), (inside(bounds.PATH), True)):
                flow.paths = [_path(sign * err if n == planted else (-1) ** n * inside(bounds.PATH), path=n)
                              for n in (1, 2, 3)]
                cc, figures = flow.check()
                for n in (1, 2, 3):
                    f = _figure(figures, f"check.path.d1.p{n}")
                    assert f.ok is (ok or n != planted), (planted, n, sign, err, f.text)
                assert not cc.decision.left_out, "a path is a figure, not a gate"
                bad = [f for f in figures if not f.ok]
                assert len(bad) == (0 if ok else 1), [f.text for f in bad]
                if not ok:
                    assert f"{100 * sign * err:+.2f} % (limit 10 %)" in bad[0].text, bad[0].text


def test_the_design_power_figure_in_check_names_the_planted_design(flow):
    """check's design power figure (bounds.DESIGN_POWER, 10 %, the worst over the designs):
    one of three designs at +-10.05 % fails it naming that design; all at +-9.95 % hold."""
    for planted in ("d1", "d2", "d3"):
        for sign in SIDES:
            for err, ok in ((past(bounds.DESIGN_POWER), False), (inside(bounds.DESIGN_POWER), True)):
                flow.powers = [_power(sign * err if d == planted else -sign * inside(bounds.DESIGN_POWER), d)
                               for d in ("d1", "d2", "d3")]
                _, figures = flow.check()
                f = _figure(figures, "check.power.designs")
                assert f.ok is ok, (planted, sign, err, f.text)
                if not ok:
                    assert f.text.startswith(f"design report_power vs ngspice: {planted}:"), f.text
                    assert f"{100 * sign * err:+.2f} % (limit 10 %)" in f.text, f.text


@pytest.mark.parametrize("rows, message", [
    ("senses", r"check timing_sense \(swing / VDD\) at ss_n40C_1v28: no rows"),
    ("powers", r"check design report_power vs ngspice at ss_n40C_1v28: no rows"),
])
def test_a_figure_whose_rows_are_gone_stops_the_check(flow, rows, message):
    """The timing senses or the design powers removed (their runs returned nothing): the
    check raises naming the figure and the corner, never a figure judged on nothing."""
    setattr(flow, rows, [])
    with pytest.raises(EnsoraError, match=message):
        flow.check()


def test_no_capacitance_rows_stops_the_check(flow):
    """The results' pin capacitances gone (no delay-matching and no charge row): the
    delay-matching figure raises naming itself."""
    flow.lib["cells"] = {n: dict(c, capacitance={}) for n, c in flow.lib["cells"].items()}
    with pytest.raises(EnsoraError, match=r"check pin capacitance in the file vs delay matching at ss_n40C_1v28: "
                                          "no rows"):
        flow.check()


@pytest.mark.parametrize("gate, attrs", [("stage", {"stages": []}), ("leakage", {"leak": []}),
                                         ("playback", {"playback": {}, "devices": {}})])
def test_a_gate_whose_rows_are_gone_fails_the_check(flow, gate, attrs):
    """The stage replays, the leakage operating points or the play-back results removed: the
    gate judged no point, and the check's figure `check.gate.<gate>` fails saying so
    (unmet.judge fails the run)."""
    for attr, value in attrs.items():
        setattr(flow, attr, value)
    cc, figures = flow.check()
    f = _figure(figures, f"check.gate.{gate}")
    assert not f.ok and f.text == f"ss_n40C_1v28: the {gate} gate judged no point", f.text
    assert unmet.judge(figures, [], [cc.decision]).failed


def test_a_nan_path_error_fails_its_figure(flow):
    """A path whose error is NaN (a garbled arrival) fails its figure: abs(nan) <= bound is false."""
    flow.paths[1]["error"] = math.nan
    _, figures = flow.check()
    assert not _figure(figures, "check.path.d1.p2").ok and _figure(figures, "check.path.d1.p1").ok


def test_a_nan_stage_error_is_never_a_pass(flow):
    """A stage whose replay gave NaN: its cell is left out (or the check raises), never kept."""
    flow.stages[0]["error"] = math.nan
    try:
        cc, _ = flow.check()
    except EnsoraError:
        return
    assert flow.item(flow.stages[0]["cell"]) in cc.decision.left_out, cc.decision.kept


def test_a_stage_row_without_its_error_is_an_error_naming_it(flow):
    """A stage row that lost its "error" key: the check raises an EnsoraError naming it."""
    del flow.stages[0]["error"]
    with pytest.raises(EnsoraError, match="error"):
        flow.check()



@pytest.mark.parametrize("governs", ["floor", "negative under the floor", "value"])
def test_the_leakage_bound_relative_to_its_5e_15_w_floor(flow, monkeypatch, governs):
    """procedures/heldout.leakage_errors on clkinvkapwr_2 (states !A and A), each state's
    operating point planted: the state !A (or cell_leakage_power, against the mean of the
    states) +-1.05 % of max(|direct|, 5e-15 W) off is left out by check_corner's leakage gate,
    +-0.95 % kept; with |direct| a quarter of the floor (either sign: 0.95 % of the floor is
    3.8 % of the value, and passes) and at three times it."""
    from ensora.procedures import heldout, power
    from ensora.procedures.common import Context

    name = canonical_name(INV)
    cell = flow.cells[name]
    floor = bounds.LEAKAGE_FLOOR
    assert floor == 5e-15
    direct = {"floor": 0.25 * floor, "negative under the floor": -0.25 * floor, "value": 3 * floor}[governs]
    monkeypatch.setattr(power, "check_leak_deck",
                        lambda ctx, c, st: Deck(f"{c.name} leakage check {st.when()}", "", (Point("op", "", ()),)))
    monkeypatch.setattr(power, "state_power", lambda c, r: ({"KAPWR": r["w"]}, {}))
    runner = FakeRunner(lambda d, p: {"w": direct})
    for table in ("leakage_power", "cell_leakage_power"):
        for sign in SIDES:
            for k, out in ((past(bounds.LEAKAGE), True), (inside(bounds.LEAKAGE), False)):
                value = direct + sign * k * max(abs(direct), floor)
                entry = {"leakage_power": [{"when": w, "value": value if (table, w) == ("leakage_power", "!A")
                                            else direct} for w in ("!A", "A")],
                         "cell_leakage_power": value if table == "cell_leakage_power" else direct}
                rows = heldout.leakage_errors(Context(flow.kit, flow.corner, {name: cell}), {"cells": {name: entry}},
                                              runner)
                assert len(rows) == 3, rows
                mine = next(r for r in rows if r["table"] == table and r["when"] in ("!A", None))
                assert mine["error"] == pytest.approx(sign * k, rel=1e-9), (governs, mine)
                flow.leak = rows
                cc, _ = flow.check()
                if out:
                    m = _left_out_only(flow, cc, flow.item(name), "leakage")
                    assert m.what == ("leakage_power !A" if table == "leakage_power" else "cell_leakage_power"), m
                else:
                    assert not cc.decision.left_out, (governs, table, sign, cc.decision.left_out)
                    if governs != "value":
                        assert abs(value - direct) / abs(direct) > bounds.LEAKAGE, "the floor, not the value, decides"


def test_rows_gate_takes_each_items_worst_in_either_order():
    """gates.rows_gate: per (item, what) the largest |error| decides, in either order of the
    rows; a row just past on one `what` is not hidden by a larger-magnitude row just inside
    on another, nor by a later smaller one of its own."""
    rows = [_stage("c", inside(bounds.STAGE), what="delay"), _stage("c", -past(bounds.STAGE), what="slew"),
            _stage("c", 0.01, what="slew"), _stage("d", -inside(bounds.STAGE), what="slew")]
    for order in (rows, rows[::-1]):
        j = gates.Judgement("check", "x", ["c", "d"])
        gates.rows_gate(j, "stage", order, bounds.STAGE, lambda r: r["what"], lambda r: r["design"])
        d = gates.decide(j)
        assert d.kept == ("d",) and [(m.what, m.error) for m in d.left_out["check.x.c"]] == [
            ("slew", -past(bounds.STAGE))], d.left_out
        assert d.judged == {"check.x.c": {"stage": 3}, "check.x.d": {"stage": 1}}, d.judged


def test_a_cell_past_a_bound_at_one_corner_is_left_out_there_only():
    """Two corners judged by the stage gate, the same cells at each: one cell just past at
    the second corner alone; unmet.judge fails on exactly that corner's item, and the same
    cell at the first corner is judged and kept."""
    decisions = []
    for corner, err in (("ss_n40C_1v28", inside(bounds.STAGE)), ("ff_n40C_1v95", -past(bounds.STAGE))):
        j = gates.Judgement("check", corner, ["c", "d"])
        gates.rows_gate(j, "stage", [_stage("c", err), _stage("d", -inside(bounds.STAGE))], bounds.STAGE,
                        lambda r: r["what"], lambda r: "-")
        decisions.append(gates.decide(j))
    assert [d.kept for d in decisions] == [("c", "d"), ("d",)], decisions
    v = unmet.judge([], [], decisions)
    assert v.failed and [line.split(": ")[1] for line in v.lines] == ["check.ff_n40C_1v95.c"], v.lines


# --------------------------------------------------------------------------- `ensora validate`


def test_validate_passes_when_every_row_is_exact(flow):
    """The stand-in validate with every planted error zero: exit status 0, nothing left out."""
    status, fails, data = flow.validate()
    assert status == 0 and fails == [], fails
    assert data["gates"]["kept"] == list(flow.cells) and not data["gates"]["left_out"], data["gates"]


def test_the_stage_gate_in_validate_leaves_out_exactly_the_planted_cell(flow):
    """validate's stage gate (bounds.STAGE): one cell's slew at +-5.05 %, every other stage
    at -+4.95 %: exit status 1, that cell alone left out and named without its UNMET.md row;
    at +-4.95 % exit status 0."""
    for planted in flow.cells:
        for sign in SIDES:
            for err, out in ((past(bounds.STAGE), True), (inside(bounds.STAGE), False)):
                flow.stages = [_stage(n, sign * err if (n, w) == (planted, "slew") else -sign * inside(bounds.STAGE),
                                      path=k + 1, what=w) for k, n in enumerate(flow.cells) for w in ("delay", "slew")]
                status, fails, data = flow.validate()
                it = flow.item(planted, "lib")
                assert status == (1 if out else 0), (planted, sign, err, fails)
                assert list(data["gates"]["left_out"]) == ([it] if out else []), data["gates"]["left_out"]
                if out:
                    assert data["gates"]["kept"] == [n for n in flow.cells if n != planted], data["gates"]["kept"]
                    assert fails == [f"left out without its row in UNMET.md (kind `left out`): {it}: stage gate, "
                                     f"i1/A->i1/Y rise->fall slew: {100 * sign * err:+.2f} % (limit 5 %) at d1 path "
                                     f"{list(flow.cells).index(planted) + 1}: STA "
                                     f"{1e-1 * (1 + sign * err):.4f} ns, ngspice replay 0.1000 ns at input slew "
                                     "0.05 ns"], fails


def test_the_leakage_gate_in_validate_leaves_out_exactly_the_planted_cell(flow):
    """validate's leakage gate (bounds.LEAKAGE): one state of one cell at +-1.05 % and every
    other at -+0.95 %: that cell alone is left out; at +-0.95 % none is."""
    for planted in flow.cells:
        for sign in SIDES:
            for err, out in ((past(bounds.LEAKAGE), True), (inside(bounds.LEAKAGE), False)):
                flow.leak = [_leak(n, sign * err if (n, w) == (planted, "A") else -sign * inside(bounds.LEAKAGE), w)
                             for n in flow.cells for w in ("A", "!A")]
                status, fails, data = flow.validate()
                left = data["gates"]["left_out"]
                assert list(left) == ([flow.item(planted, "lib")] if out else []), (planted, sign, err, left)
                if out:
                    (m,) = left[flow.item(planted, "lib")]
                    assert (m["gate"], m["what"], m["bound"]) == ("leakage", "leakage_power A", bounds.LEAKAGE), m
                assert status == (1 if out else 0), fails


def test_the_path_figures_in_validate_fail_exactly_the_planted_path(flow):
    """validate's whole-path figures (bounds.PATH): one of three paths at +-10.05 % fails the
    run with that path's line alone; all at +-9.95 % pass."""
    for planted in (1, 2, 3):
        for sign in SIDES:
            for err, ok in ((past(bounds.PATH), False), (inside(bounds.PATH), True)):
                flow.paths = [_path(sign * err if n == planted else -sign * inside(bounds.PATH), path=n)
                              for n in (1, 2, 3)]
                status, fails, data = flow.validate()
                assert status == (0 if ok else 1) and not data["gates"]["left_out"], (planted, sign, err, fails)
                assert fails == ([] if ok else [f"path d1 {planted} -> y rise: {100 * sign * err:+.2f} % "
                                                "(limit 10 %)"]), fails


def test_validate_fails_a_design_whose_sdf_misses_an_arc(flow):
    """The SDF written from the Liberty annotates 3 of the design's 4 arcs (one unannotated),
    or OpenSTA printed no annotation table: validate fails naming the design; 4 of 4 passes."""
    for sdf, ok in ((("4", "4", "0"), True), (("4", "3", "1"), False), (None, False)):
        flow.sdf = sdf
        status, fails, _ = flow.validate()
        assert status == (0 if ok else 1), (sdf, fails)
        assert fails == ([] if ok else [f"d1: the SDF written from the Liberty annotates "
                                        + ("3 of 4 arcs" if sdf else "no arc (no annotation table in OpenSTA's log)")]), fails


def test_the_design_power_figures_in_validate_fail_exactly_the_planted_design(flow):
    """validate's design power figures (bounds.DESIGN_POWER): one of three designs at
    +-10.05 % fails the run naming it alone; all at +-9.95 % pass."""
    for planted in ("d1", "d2", "d3"):
        for sign in SIDES:
            for err, ok in ((past(bounds.DESIGN_POWER), False), (inside(bounds.DESIGN_POWER), True)):
                flow.powers = [_power(sign * err if d == planted else -sign * inside(bounds.DESIGN_POWER), d)
                               for d in ("d1", "d2", "d3")]
                status, fails, _ = flow.validate()
                assert status == (0 if ok else 1), (planted, sign, err, fails)
                assert [f.split(":")[0] for f in fails] == ([] if ok else [f"power {planted}"]), fails
                if not ok:
                    assert fails[0].endswith(f"{100 * sign * err:+.2f} % (limit 10 %)"), fails


def test_validate_fails_when_no_unseen_row_comes_back(flow):
    """The direct runs return no row while the Liberty has tables: the unseen gate judged no
    point, and the run fails naming it."""
    flow.unseen = []
    status, fails, _ = flow.validate()
    assert status == 1 and fails == ["the unseen gate judged no point in the whole run"], fails


def test_a_stage_left_out_with_its_row_is_listed_and_a_passing_listed_cell_is_met(flow):
    """unmet.judge through validate: a cell left out by the stage gate at +5.05 % with its
    `left out` row is listed (exit status 0); the same row when the stage is at +4.95 %
    fails the run as met."""
    planted = canonical_name(ISO)
    row = f"| `{flow.item(planted, 'lib')}` | left out | stage | 5 % | 5.05 % | `ensora validate` | a test row |\n"
    for err, status_want, line in ((past(bounds.STAGE), 0, "left out (listed): "),
                                   (inside(bounds.STAGE), 1, "met: remove its row from UNMET.md (line 3, ")):
        flow.stages = [_stage(n, err if n == planted else 0.0, path=k + 1, what=w)
                       for k, n in enumerate(flow.cells) for w in ("delay", "slew")]
        status, fails, _ = flow.validate(row)
        assert status == status_want and len(fails) == 1 and fails[0].startswith(line), (err, fails)


# --------------------------------------------------------------------------- the planted faults' tolerances

TWO_ARCS = Path(__file__).parent / "cases" / "check" / "two_arcs.lib"
SUBCKT = (".subckt cellA A X VGND VPWR\n"
          "X0 X A VGND VGND sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
          "X1 X A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n.ends cellA\n")


def _delay_row(error: float, arc: str = "A->X", table: str = "cell_rise") -> dict:
    return {"cell": canonical_name("cellA"), "arc": arc, "table": table, "which": "random", "slew": 1e-10,
            "load": 1e-15, "liberty": 1e-9 * (1 + error), "direct": 1e-9, "error": error}


def _run_faults(monkeypatch, tmp_path, corner, rows: dict, length: dict | None = None) -> dict:
    """flows/faults.run_faults on two_arcs.lib (its cell under the kit's prefix), each check's
    runs replaced by `rows` ({"swap", "unit", "sense", "leak": rows}) and the length fault's
    delay matching by the Liberty's pin A capacitance over (1 + `length`[edge]):
    {fault: its record}."""
    from ensora.flows import faults
    from ensora.liberty.read import read_liberty

    name = canonical_name("cellA")
    text = TWO_ARCS.read_text().replace('cell ("cellA")', f'cell ("{name}")')
    src = tmp_path / "measured.lib"
    src.write_text(text)
    lib = read_liberty(src)
    caps = lib["cells"][name]["capacitance"]["A"]
    length = length or {}
    measured = {e: caps[f"{e}_capacitance"] / (1 + length.get(e, 0.0)) for e in ("rise", "fall")}
    delays = iter([rows.get("swap", []), rows.get("unit", [])])
    monkeypatch.setattr(faults, "delay_errors", lambda *a, **k: next(delays))
    monkeypatch.setattr(faults, "sense_rows", lambda *a, **k: rows.get("sense", []))
    monkeypatch.setattr(faults, "leakage_errors", lambda *a, **k: rows.get("leak", []))
    monkeypatch.setattr(faults, "load_cell", lambda kit, corner, n, netlist: SimpleNamespace(name=n))
    monkeypatch.setattr(faults, "Context", lambda *a, **k: SimpleNamespace())
    monkeypatch.setattr(faults, "capacitance", SimpleNamespace(
        EDGES=("rise", "fall"), POINT="p", deck_name=lambda c, pin, e: f"cap {pin} {e}",
        cell_decks=lambda fctx: [Deck(f"cap A {e}", "", (Point("p", "", ()),)) for e in ("rise", "fall")],
        match_result=lambda r: {"capacitance": r["c"]}))
    runner = FakeRunner(lambda d, p: {"c": measured[d.name.split()[-1]]})
    ctx = SimpleNamespace(cells={name: SimpleNamespace(name=name, subckt=SimpleNamespace(text=SUBCKT))},
                          corner=corner, time_scale=1.0)
    got, _ = faults.run_faults(None, ctx, lib, text, runner, tmp_path / "faults", lambda c, a: [], "cellA", "A")
    return {f["name"]: f for f in got}


CLEAN = {"swap": [_delay_row(0.0)], "unit": [_delay_row(0.0)], "sense": [_sense(canonical_name("cellA"), 0.0,
                                                                                  "A->X")],
         "leak": [_leak(canonical_name("cellA"), 0.0)]}


@pytest.mark.parametrize("fault, key, bound", [
    ("rise_fall_swapped", "swap", bounds.HELDOUT), ("time_unit_x1000", "unit", bounds.HELDOUT),
    ("timing_sense", "sense", bounds.SENSE), ("leakage_power_unit_x1000", "leak", bounds.LEAKAGE)])
def test_each_fault_is_caught_just_past_its_tolerance_and_not_just_inside(monkeypatch, tmp_path, corner, fault,
                                                                          key, bound):
    """flows/faults.run_faults: the check of `fault` with one row planted at +-(limit + 0.05
    points) among rows at -+(limit - 0.05 points) catches it, naming the planted row's value,
    and no other fault is caught; with the planted row just inside too it reports the fault
    NOT caught (a figure that fails the check)."""
    name = canonical_name("cellA")
    make = {"swap": lambda e: _delay_row(e, table="cell_fall"),
            "unit": lambda e: _delay_row(e, table="fall_transition"),
            "sense": lambda e: _sense(name, e, "A->X"), "leak": lambda e: _leak(name, e, "!A")}[key]
    for sign in SIDES:
        for err, caught in ((past(bound), True), (inside(bound), False)):
            planted = make(sign * err)
            rows = dict(CLEAN, **{key: [make(-sign * inside(bound)), planted, make(-sign * inside(bound))]})
            got = _run_faults(monkeypatch, tmp_path, corner, rows)
            assert got[fault]["caught"] is caught, (fault, sign, err, got[fault]["line"])
            assert [f for f, r in got.items() if r["caught"]] == ([fault] if caught else []), got
            line = got[fault]["line"]
            assert line.startswith(f"fault {fault}: {'caught (' if caught else 'NOT caught (worst '}"), line
            assert line.endswith(f"tolerance {100 * bound:g} %)"), line
            if not caught:
                continue
            if key == "sense":
                assert f"swing {planted['swing']:+.3f} V" in line, line
            elif key == "leak":
                assert f"{planted['liberty'] * 1e9:.6g} nW (Liberty)" in line, line
            else:
                assert f"{planted['table']} at 0.1 ns, 1 fF, {planted['liberty'] * 1e9:.4g} ns vs" in line, line


def test_the_swap_is_caught_on_its_own_arc_only(monkeypatch, tmp_path, corner):
    """The swapped arc's rows just inside 5 % and another arc's row far past: the swap is NOT
    caught (the other arc's error is not the fault's), nor is a constraint-like table."""
    rows = dict(CLEAN, swap=[_delay_row(inside(bounds.HELDOUT)), _delay_row(0.5, arc="B->X"),
                             _delay_row(0.5, table="rise_power")])
    assert _run_faults(monkeypatch, tmp_path, corner, rows)["rise_fall_swapped"]["caught"] is False


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_the_length_fault_at_the_capacitance_tolerance(monkeypatch, tmp_path, corner, edge):
    """The transistor-length fault (bounds.CAP): the Liberty's pin A capacitance +-5.05 % off
    the faulty netlist's delay matching on `edge` (the other edge just inside) is caught,
    naming that edge; +-4.95 % is not."""
    other = "fall" if edge == "rise" else "rise"
    for sign in SIDES:
        for err, caught in ((past(bounds.CAP), True), (inside(bounds.CAP), False)):
            length = {edge: sign * err, other: -sign * inside(bounds.CAP)}
            got = _run_faults(monkeypatch, tmp_path, corner, CLEAN, length)
            f = got["transistor_length_x2"]
            assert f["caught"] is caught, (edge, sign, err, f["line"])
            if caught:
                assert f"pin A {edge}_capacitance" in f["line"], f["line"]


@pytest.mark.parametrize("key, fault", [("swap", "rise_fall_swapped"), ("unit", "time_unit_x1000"),
                                        ("sense", "timing_sense"), ("leak", "leakage_power_unit_x1000")])
def test_a_fault_whose_check_ran_on_no_point_is_an_error(monkeypatch, tmp_path, corner, key, fault):
    """A fault's check returned no row: run_faults raises naming the fault, never a fault
    counted as caught or not on nothing."""
    with pytest.raises(EnsoraError, match=f"fault {fault}: its check ran on no point"):
        _run_faults(monkeypatch, tmp_path, corner, dict(CLEAN, **{key: []}))


# --------------------------------------------------------------------------- `ensora upf`: the path bound


def test_upf_paths_fail_exactly_the_planted_path(monkeypatch, tmp_path):
    """flows/upf.upf_lines (bounds.PATH): three paths, one at +-10.05 %: exit status 1 and
    that path's line alone says FAILS; all at +-9.95 %: status 0."""
    from ensora.flows import upf

    for planted in (1, 2, 3):
        for sign in SIDES:
            for err, ok in ((past(bounds.PATH), False), (inside(bounds.PATH), True)):
                paths = [dict(_path(sign * err if n == planted else -sign * inside(bounds.PATH), path=n),
                              isolated=n == 2) for n in (1, 2, 3)]
                monkeypatch.setattr(upf, "upf_paths", lambda *a, p=paths, **k: {"inserted": [], "paths": p})
                status, lines = upf.upf_lines(tmp_path / "x.lib", tmp_path / "x.v", tmp_path / "x.upf",
                                              tmp_path / "x.sdc", tmp_path)
                assert status == (0 if ok else 1), (planted, sign, err, lines)
                failing = [line for line in lines if "FAILS" in line]
                mine = [line for line in lines if line.startswith(f"path {planted} ")]
                assert failing == ([] if ok else mine) and len(mine) == 1, lines
                if not ok:
                    assert f"{100 * sign * err:+.2f} % (bound 10 %: FAILS)" in failing[0], failing


# --------------------------------------------------------------------------- listable figures: the benchmarks

BENCH = Path(__file__).resolve().parents[1] / "bench"


def _bench_module(name: str):
    import importlib.util

    spec = importlib.util.spec_from_file_location(f"limits_{name}", BENCH / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _listing(monkeypatch, tmp_path, rows: str) -> None:
    """UNMET.md for a benchmark (it reads the default list): the header and `rows`."""
    path = tmp_path / "UNMET.md"
    path.write_text(HEADER + rows)
    monkeypatch.setattr(unmet, "DEFAULT", path)


def _bench_library(monkeypatch, tmp_path, capsys, kit, ratio: float, speedup: float) -> tuple[int, list[str]]:
    """bench/bench_library.py's main with its runs replaced so that wall x cores / analysis
    is `ratio` and the speed-up over one process per point is `speedup` (4 workers, 1000 CPU s
    of pure analysis, 1000 points): (exit status, the verdict's lines)."""
    import json

    mod = _bench_module("bench_library")
    jobs, cpu, points = 4, 1000.0, 1000
    wall = ratio * cpu / jobs
    per_point = speedup * wall * jobs / points

    def characterize(argv):
        out = Path(argv[argv.index("--out") + 1])
        (out / "results.json").write_text(json.dumps({"ngspice": {"cpu_s": cpu, "processes": 0,
                                                                  "points_run": points}}))
        return 0

    class Runner:
        def __init__(self, *a, **k):
            self.stats = SimpleNamespace(cpu_s=per_point * 2)

        def run_text(self, *a, **k):
            return "", "", 0.1

        def run(self, decks, **k):
            return {}

    clock = iter([0.0, wall, 1e4, 1e4 + 1.0])
    monkeypatch.setattr("sys.argv", ["bench_library.py", "--jobs", str(jobs), "--sample", "2"])
    monkeypatch.setattr(mod, "ensora_main", characterize)
    monkeypatch.setattr(mod, "Kit", SimpleNamespace(from_env=lambda: kit))
    monkeypatch.setattr(mod, "load_cell", lambda *a: SimpleNamespace())
    monkeypatch.setattr(mod, "delay", SimpleNamespace(build=lambda ctx: [Deck("d", "", tuple(
        Point(f"p{k}", "", ()) for k in range(3)))]))
    monkeypatch.setattr(mod, "Runner", Runner)
    monkeypatch.setattr(mod, "time", SimpleNamespace(monotonic=lambda: next(clock)))
    with pytest.raises(SystemExit) as exc:
        mod.main()
    printed = capsys.readouterr().out.splitlines()
    return exc.value.code, [line for line in printed if line.startswith(("unmet", "met", "wall x cores /", "speed-up"))]


SPEED_ROW = ("| `bench.library.*` | figure | library speed | 1.5 / 5x | 2 / 3x | `python bench/bench_library.py` | "
             "a test row |\n")


@pytest.mark.parametrize("figure", ["speed_ratio", "naive_speedup"])
def test_the_library_benchmarks_figures_at_their_bounds(kit, monkeypatch, tmp_path, capsys, figure):
    """bench/bench_library.py judged against UNMET.md: wall x cores / analysis 1 % over
    SPEED_RATIO (1.515; the speed-up 1 % under NAIVE_SPEEDUP, 4.95x) fails the run unlisted
    and is `unmet (listed)` with its row; 1 % inside (1.485; 5.05x) passes unlisted and fails
    as `met` with its row. The other figure holds meanwhile."""
    for factor, holds in ((1.01, False), (0.99, True)):
        if figure == "speed_ratio":
            ratio, speedup = bounds.SPEED_RATIO * factor, 2 * bounds.NAIVE_SPEEDUP
        else:
            ratio, speedup = 0.5 * bounds.SPEED_RATIO, bounds.NAIVE_SPEEDUP / factor
        for listed in (False, True):
            _listing(monkeypatch, tmp_path, SPEED_ROW if listed else "")
            status, lines = _bench_library(monkeypatch, tmp_path, capsys, kit, ratio, speedup)
            verdict = [line for line in lines if line.startswith(("unmet", "met"))]
            text = "wall x cores / analysis" if figure == "speed_ratio" else "speed-up over one process per point"
            if holds and not listed:
                assert status == 0 and verdict == [], (figure, factor, lines)
            elif holds:
                assert status == 1 and len(verdict) == 1 and verdict[0].startswith(
                    "met: remove its row from UNMET.md (line 3, bench.library.*)"), (figure, factor, lines)
            elif listed:
                assert status == 0 and len(verdict) == 1 and verdict[0].startswith(f"unmet (listed): {text}"), lines
            else:
                assert status == 1 and verdict == [], (figure, factor, lines)
                assert any(text in line for line in lines), lines


def _model_loading(monkeypatch, capsys, kit, trimmed_cpu: float) -> tuple[int, list[str]]:
    """bench/model_loading.py's main with its load-only runs answered: the whole library
    2 CPU s, the trimmed one `trimmed_cpu` (the minimum of three)."""
    mod = _bench_module("model_loading")
    answers = iter([2.0, 2.1, 2.2, trimmed_cpu + 0.1, trimmed_cpu, trimmed_cpu + 0.2])

    class Runner:
        def __init__(self, *a, **k):
            pass

        def run_text(self, *a, **k):
            return "", "", next(answers)

    monkeypatch.setattr("sys.argv", ["model_loading.py", "--models", kit.models])
    monkeypatch.setattr(mod, "Kit", SimpleNamespace(from_env=lambda models=None: kit))
    monkeypatch.setattr(mod, "load_cell", lambda *a: SimpleNamespace(name="c"))
    monkeypatch.setattr(mod, "delay", SimpleNamespace(arcs=lambda c: [None], circuit=lambda ctx, a: "* x\n"))
    monkeypatch.setattr(mod, "Runner", Runner)
    with pytest.raises(SystemExit) as exc:
        mod.main()
    return exc.value.code, capsys.readouterr().out.splitlines()


def test_the_model_loading_figure_at_its_bound(kit, monkeypatch, tmp_path, capsys):
    """bench/model_loading.py (MODEL_LOAD_CPU, 0.5 s, one-sided): 0.505 s fails unlisted and
    is `unmet (listed)` with its row; 0.495 s passes unlisted and fails as `met` with it."""
    row = ("| `bench.models.*` | figure | model loading | 0.5 s | 0.6 s | `python bench/model_loading.py` | "
           "a test row |\n")
    for cpu, holds in ((bounds.MODEL_LOAD_CPU * 1.01, False), (bounds.MODEL_LOAD_CPU * 0.99, True)):
        for listed in (False, True):
            _listing(monkeypatch, tmp_path, row if listed else "")
            status, out = _model_loading(monkeypatch, capsys, kit, cpu)
            verdict = [line for line in out if "(min of 3" not in line]
            want = {(False, False): (1, f"{kit.models}: load-only process with the trimmed library {cpu:.2f} CPU s"),
                    (False, True): (0, "unmet (listed): "), (True, False): (0, None),
                    (True, True): (1, "met: remove its row from UNMET.md (line 3, bench.models.*)")}[(holds, listed)]
            assert status == want[0], (cpu, listed, out)
            if want[1] is None:
                assert verdict == [], out
            else:
                assert len(verdict) == 1 and verdict[0].startswith(want[1]), (cpu, listed, out)


def test_an_accuracy_figure_past_its_bound_fails_even_with_a_figure_row():
    """unmet.judge: the stage bound's figure (not listable) just past it fails whatever the list
    says, and a row that matches it is refused; a left-out item without its row fails."""
    rows = [unmet.Row("check.gate.*", "figure", "gate", "-", "-", "make check", "r", 3)]
    f = unmet.Figure("check.gate.stage", False, "ss_n40C_1v28: the stage gate judged no point")
    v = unmet.judge([f], rows)
    assert v.failed and v.lines[0].startswith("refused: UNMET.md line 3"), v.lines
    j = gates.Judgement("check", "ss_n40C_1v28", ["c", "d"])
    gates.rows_gate(j, "stage", [_stage("c", past(bounds.STAGE)), _stage("d", -inside(bounds.STAGE))], bounds.STAGE,
                    lambda r: r["what"], lambda r: "-")
    v = unmet.judge([], [], [gates.decide(j)])
    assert v.failed and v.lines == ("left out without its row in UNMET.md (kind `left out`): "
                                    "check.ss_n40C_1v28.c: stage gate, delay: +5.05 % (limit 5 %) at -",), v.lines
