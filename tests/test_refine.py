"""The one refinement loop (procedures/refine.py) without a simulator: a constraint table
whose centres all hold gets no breakpoint, its "heldout" summary carries worst, median and
points (each from the centres' errors), and the fold guard raises only a missed cell."""

import statistics

import pytest

from ensora.liberty.compare import bilinear
from ensora.procedures import heldout, refine


class _Runner:
    phase = ""

    def run(self, *_, **__):
        raise AssertionError("no table to rebuild: every centre holds")


def _at(x, y):
    t = _table()
    return bilinear(t["index_1"], t["index_2"], t["values"], x, y)


def _table():
    return {"pin": "D", "related_pin": "SLEEP_B", "timing_type": "setup_falling", "table": "fall_constraint",
            "index_1": [1e-10, 1e-9], "index_2": [1e-10, 1e-9, 2e-9],
            "values": [[1e-9, 1.1e-9, 1.2e-9], [1.3e-9, 1.4e-9, 1.5e-9]]}


def test_constraint_summary_has_worst_median_points(monkeypatch):
    errors = [0.01, -0.02]  # one per grid cell, within REFINE_AT: no breakpoint, no guard
    centres = heldout.midpoints(_table()["index_1"], _table()["index_2"])

    def fake(ctx, lib, runner, sample, which=("center",)):
        return [{"cell": "c", "arc": "SLEEP_B->D setup_falling", "table": "fall_constraint", "which": "center",
                 "slew": x, "load": y, "liberty": _at(x, y), "direct": _at(x, y) / (1 + e), "error": e}
                for (x, y), e in zip(centres, errors)]

    monkeypatch.setattr(heldout, "constraint_errors", fake)
    results = {"c": {"constraints": [_table()]}}
    refine.refine_constraint(type("Ctx", (), {"axes": {}})(), _Runner(), results)
    c = results["c"]["constraints"][0]
    h = c["heldout"]
    assert h["worst"] == pytest.approx(0.02) and h["points"] == 2, h
    assert h["median"] == pytest.approx(statistics.median([0.01, 0.02])), h
    assert c["values"] == _table()["values"] and c["guard"]["cells"] == [], c["guard"]


def test_missed_centre_is_guarded(monkeypatch):
    centres = heldout.midpoints(_table()["index_1"], _table()["index_2"])

    def fake(ctx, lib, runner, sample, which=("center",)):
        if which != ("center",):  # the refinement rounds: report nothing to insert
            return []
        return [{"cell": "c", "arc": "SLEEP_B->D setup_falling", "table": "fall_constraint", "which": "center",
                 "slew": x, "load": y, "liberty": _at(x, y), "direct": d, "error": 0.0}
                for (x, y), d in zip(centres, (_at(*centres[0]), 3e-9))]

    monkeypatch.setattr(heldout, "constraint_errors", fake)
    results = {"c": {"constraints": [_table()]}}
    refine.refine_constraint(type("Ctx", (), {"axes": {}})(), _Runner(), results)
    c = results["c"]["constraints"][0]
    assert [g["direct"] for g in c["guard"]["cells"]] == [3e-9], c["guard"]
    assert c["values"][0][1:] == [3e-9, 3e-9] and c["values"][1][1:] == [3e-9, 3e-9], c["values"]
    assert c["values"][0][0] == 1e-9, "the first cell (its centre held) keeps its corner"


def test_delay_centre_miss_inserts_both_axes():
    """A delay table whose one-axis midpoints hold but whose grid-cell centre misses gets a
    breakpoint on both axes (at ff_n40C_1v95 clkinvkapwr_2's centre missed by 6.1 % with
    every one-axis midpoint within 3.7 %, docs/corners.md)."""
    from dataclasses import replace

    assert "center" in refine.DELAY.kinds, f"the delay refinement checks the centres: {refine.DELAY.kinds}"
    arc = {"related_pin": "A", "pin": "Y", "timing_type": "combinational",
           "index_1": [1e-10, 4e-10], "index_2": [1e-15, 9e-15]}
    (xc, yc), = heldout.midpoints(arc["index_1"], arc["index_2"])
    rounds = []

    def errors(ctx, lib, runner, kinds):
        rounds.append(kinds)
        if len(rounds) > 1:
            return []
        rows = [{"cell": "c", "arc": "A->Y", "table": "cell_fall", "which": k, "slew": x, "load": y, "error": -0.03}
                for k in ("slew", "load") for x, y in heldout.midpoints(arc["index_1"], arc["index_2"], k)]
        return rows + [{"cell": "c", "arc": "A->Y", "table": "cell_fall", "which": "center", "slew": xc,
                        "load": yc, "error": -0.061}]

    module = type("M", (), {"build": staticmethod(lambda ctx: []), "runner_hooks": staticmethod(lambda ctx: {}),
                            "collect": staticmethod(lambda ctx, got: {"c": {"arcs": [arc]}})})
    runner = type("R", (), {"phase": "", "run": lambda self, *a, **k: {}})()
    ctx = type("Ctx", (), {"axes": {}})()
    n, inserted = refine.refine_tables(ctx, runner, replace(refine.DELAY, errors=errors, module=module),
                                       {"c": {"arcs": [arc]}})
    assert rounds[0] == refine.DELAY.kinds, f"every kind checked in each round: {rounds}"
    assert ctx.axes["c A->Y"] == ((1e-10, xc, 4e-10), (1e-15, yc, 9e-15)), \
        f"the centre's slew and load become breakpoints: {ctx.axes}"
    assert inserted["c A->Y"] == ({xc}, {yc}), inserted
