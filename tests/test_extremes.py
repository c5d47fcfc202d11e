"""Every worst, least or greatest value that a gate judges, a report states or the writer
writes, picked from unequal inputs given in both orders: the worst of -0.07 and +0.03 is
-0.07 (sign kept where the value is signed, magnitude where it is |error|), the lowest
corner is the one at the lowest voltage (then the lower temperature, -40 C below 25 C),
max_transition and max_capacitance the largest breakpoints. A min where a max belongs, a
sign dropped or an order-dependent pick fails here.

No simulator runs: the flows get stand-ins for the runner and the planted Liberty.
"""

import re
from types import SimpleNamespace

import pytest

from ensora.flows import gates
from ensora.kit.cells import Cell, PgPin, Pin
from ensora.liberty.read import CellData, PinData, Table, Timing


def _row(error, cell="c", table="cell_rise", which="random", arc="A->X", pg=None):
    r = {"cell": cell, "arc": arc, "table": table, "which": which, "slew": 1e-10, "load": 1e-14,
         "liberty": 1.0, "direct": 1.0, "error": error}
    if pg:
        r["related_pg_pin"] = pg
    return r


def _both(rows):
    """The rows as given and reversed."""
    return (list(rows), list(rows)[::-1])


# ---------------------------------------------------------------- the gates


def test_worst_by_table_keeps_the_largest_magnitude_and_its_sign():
    """worst_by_table in either order: -0.07 over +0.03, +0.07 over -0.03; each
    (cell, arc, table, related_pg_pin) on its own."""
    rows = [_row(-0.07), _row(0.03), _row(0.07, table="cell_fall"), _row(-0.03, table="cell_fall"),
            _row(0.02, table="rise_power", pg="VPWR"), _row(-0.05, table="rise_power", pg="KAPWR")]
    for order in _both(rows):
        w = {k: r["error"] for k, r in gates.worst_by_table(order).items()}
        assert w == {("c", "A->X", "cell_rise", None): -0.07, ("c", "A->X", "cell_fall", None): 0.07,
                     ("c", "A->X", "rise_power", "VPWR"): 0.02, ("c", "A->X", "rise_power", "KAPWR"): -0.05}, w


def test_the_unseen_gate_reports_the_worst_signed_error():
    """gates.unseen over random rows -0.07 and +0.03 (limit 5 %): the miss says -0.07 in
    either order; +0.07 and -0.03: +0.07; a centre row (-0.5) is not the gate's."""
    for pair, want in (([_row(-0.07), _row(0.03)], -0.07), ([_row(0.07), _row(-0.03)], 0.07)):
        for order in _both(pair + [_row(-0.5, which="center")]):
            j = gates.Judgement("check", "x", ["c"])
            gates.unseen(j, order)
            misses = gates.decide(j).left_out["check.x.c"]
            assert [m.error for m in misses] == [want], (order, misses)
            assert f"{100 * want:+.2f} %" in misses[0].text(), misses[0].text()


def test_rows_gate_judges_the_worst_per_item():
    """rows_gate (limit 5 %): item a's rows -0.07 and +0.03 miss with -0.07; item b's +0.06
    and -0.02 with +0.06; item c's -0.04 and +0.01 pass; in either order."""
    rows = [{"cell": "a", "pin": "A", "error": -0.07}, {"cell": "a", "pin": "A", "error": 0.03},
            {"cell": "b", "pin": "A", "error": 0.06}, {"cell": "b", "pin": "A", "error": -0.02},
            {"cell": "c", "pin": "A", "error": -0.04}, {"cell": "c", "pin": "A", "error": 0.01}]
    for order in _both(rows):
        j = gates.Judgement("check", "x", ["a", "b", "c"])
        gates.rows_gate(j, "charge", order, 0.05, lambda r: r["pin"], lambda r: "-")
        d = gates.decide(j)
        got = {it: [m.error for m in ms] for it, ms in d.left_out.items()}
        assert got == {"check.x.a": [-0.07], "check.x.b": [0.06]} and d.kept == ("c",), got


def _cell(name="cellA", shipped_value=1e-10, caps=None) -> Cell:
    """A cell whose shipped A->Y cell_rise is `shipped_value` s everywhere (2 x 2 grid,
    slews 1e-11..1e-10 s, loads 1e-15..1e-14 F); inputs A and B with shipped capacitance
    `caps` (F)."""
    caps = caps or {}
    table = Table("cell_rise", "t", (1e-11, 1e-10), (1e-15, 1e-14), ((shipped_value,) * 2,) * 2)
    lib_pins = {"Y": PinData("Y", "output", "!A", "VPWR", "VGND", {}, {},
                             (Timing("A", "combinational", "negative_unate", {"cell_rise": table}),))}
    for p in ("A", "B"):
        lib_pins[p] = PinData(p, "input", None, "VPWR", "VGND", {}, {"capacitance": caps[p]} if p in caps else {}, ())
    pins = {p: Pin(p, "input", None, "VPWR", "VGND") for p in ("A", "B")}
    pins["Y"] = Pin("Y", "output", "!A", "VPWR", "VGND")
    pg = {"VPWR": PgPin("VPWR", "primary_power", "VPWR", 1.28), "VGND": PgPin("VGND", "primary_ground", "VGND", 0.0)}
    return Cell(name, None, pins, pg, 1.0, CellData(name, {}, lib_pins, {}, None))


def _arc(values, loads=(2e-15, 5e-15), **extra):
    """An A->Y arc whose cell_rise at slew 5e-11 s and `loads` is `values` (s)."""
    return {"pin": "Y", "related_pin": "A", "timing_type": "combinational", "timing_sense": "negative_unate",
            "index_1": [5e-11], "index_2": list(loads), "cell_rise": [list(values)], **extra}


def test_the_kit_gates_miss_names_the_worst_signed_point():
    """Errors -0.30, +0.20, +0.15 against the kit (median |error| 0.20 > 10 %): the miss
    names the worst point -30.0 %, in either order; +0.30, -0.20, -0.15: +30.0 %."""
    for values, want in (((0.70e-10, 1.20e-10, 1.15e-10), "-30.0 %"), ((1.30e-10, 0.80e-10, 0.85e-10), "+30.0 %")):
        for order in _both(values):
            cell = _cell()
            lib = {"cells": {cell.name: {"arcs": [_arc(order, (2e-15, 4e-15, 6e-15))]}}}
            j = gates.Judgement("lib", "x", [cell.name])
            gates.kit(j, {cell.name: cell}, lib, "extracted", True)
            (m,) = gates.decide(j).left_out[j.cell_item(cell.name)]
            assert m.error == pytest.approx(0.20, rel=1e-9), m
            assert m.point == f"extracted view, worst point {want}", (order, m.point)


# ---------------------------------------------------------------- the check and its faults


def test_the_faults_worst_row_is_the_largest_magnitude_signed_first_of_equals():
    """faults.worst (the planted faults' and the check's worst row): -0.07 over +0.03,
    +0.07 over -0.03, in either order; of equal magnitudes the first given."""
    from ensora.flows.faults import worst

    for pair, want in (([-0.07, 0.03], -0.07), ([0.07, -0.03], 0.07)):
        for order in _both(pair):
            assert worst([{"error": e} for e in order])["error"] == want, order
    assert worst([{"error": 0.05, "k": 1}, {"error": -0.05, "k": 2}])["k"] == 1
    assert worst([{"error": -0.05, "k": 2}, {"error": 0.05, "k": 1}])["k"] == 2


def test_the_checks_worst_row_is_the_faults_worst():
    """ensora check's value table takes its worst row with faults.worst (imported as
    check.worst): -0.07 of -0.07 and +0.03, in either order."""
    from ensora.flows import check, faults

    assert check.worst is faults.worst, "check picks its worst row with another function"
    for order in _both([{"error": -0.07}, {"error": 0.03}]):
        assert check.worst(order)["error"] == -0.07, order


class _Chosen(Exception):
    pass


def _fault_arc(pin, related, mid_rise, mid_fall):
    """A 3 x 4 arc: cell_rise / cell_fall `mid_rise` / `mid_fall` at the table's middle
    (1, 2); everywhere else rise 1e-10 and fall 9e-10 (a difference larger than any middle's,
    so a read off the middle picks another arc)."""
    rise = [[1e-10] * 4 for _ in range(3)]
    fall = [[9e-10] * 4 for _ in range(3)]
    rise[1][2], fall[1][2] = mid_rise, mid_fall
    return {"pin": pin, "related_pin": related, "timing_type": "combinational", "index_1": [1e-11, 5e-11, 2e-10],
            "index_2": [1e-15, 3e-15, 8e-15, 2e-14], "cell_rise": rise, "cell_fall": fall}


def test_the_swap_fault_takes_the_arc_whose_rise_and_fall_differ_most(monkeypatch, tmp_path):
    """run_faults' rise/fall swap goes to the arc of the largest |rise - fall| / min(rise,
    fall) at the table's middle: c2 B->X (1.0 vs 1.7: 0.70, fall above rise) over c1 A->Y
    (1.5 vs 1.0: 0.50) and c1 B->Y (2.0 vs 1.9: 0.053), with the cells and the arcs in
    either order."""
    from ensora.flows import faults

    def stop(_text, cell, pin, related):
        raise _Chosen((cell, related, pin))

    monkeypatch.setattr(faults, "plant_swap", stop)
    c1 = [_fault_arc("Y", "A", 1.5e-10, 1.0e-10), _fault_arc("Y", "B", 2.0e-10, 1.9e-10)]
    c2 = [_fault_arc("X", "B", 1.0e-10, 1.7e-10)]
    for cells in ({"c1": c1, "c2": c2}, {"c2": c2, "c1": c1[::-1]}):
        lib = {"cells": {n: {"arcs": a} for n, a in cells.items()}}
        with pytest.raises(_Chosen) as got:
            faults.run_faults(None, None, lib, "", None, tmp_path / "f", None, "c1", "A")
        assert got.value.args[0] == ("c2", "B", "X"), (list(cells), got.value.args)


# ---------------------------------------------------------------- the written Liberty


def _writer_cell() -> Cell:
    pins = {"A": Pin("A", "input", None, "VPWR", "VGND"), "B": Pin("B", "input", None, "VPWR", "VGND"),
            "Y": Pin("Y", "output", "A&B", "VPWR", "VGND"), "Z": Pin("Z", "output", "A", "VPWR", "VGND")}
    pg = {"VPWR": PgPin("VPWR", "primary_power", "VPWR", 1.28), "VGND": PgPin("VGND", "primary_ground", "VGND", 0.0)}
    return Cell("cellW", None, pins, pg, 1.0, CellData("cellW", {}, {}, {}, None))


def _writer_arc(related, pin, slews, loads):
    grid = [[1e-10] * len(loads) for _ in slews]
    return {"related_pin": related, "pin": pin, "timing_type": "combinational", "timing_sense": "positive_unate",
            "index_1": list(slews), "index_2": list(loads),
            **{t: grid for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}}


def _pin_attr(text: str, pin: str, name: str) -> str | None:
    block = text[text.index(f'pin ("{pin}")'):]
    block = block[:block.index('pin ("', 1)] if 'pin ("' in block[1:] else block
    m = re.search(rf"{name} : ([0-9.]+);", block)
    return m.group(1) if m else None


def test_max_transition_and_max_capacitance_are_the_largest_breakpoints():
    """The writer's max_transition of an input is the largest last slew of its arcs (A:
    1.5 ns of 1.5 and 0.7; B: 0.9 ns), max_capacitance of an output the largest last load
    of its arcs (Y: 0.2 pF of 0.2 and 0.12; Z: 0.35 pF); arcs in either order."""
    from ensora.liberty.write import _W, _cell

    arcs = [_writer_arc("A", "Y", (1e-11, 5e-11, 1.5e-9), (1e-15, 2e-13)),
            _writer_arc("A", "Z", (1e-11, 7e-10), (1e-15, 3.5e-13)),
            _writer_arc("B", "Y", (2e-11, 9e-10), (1e-15, 1.2e-13))]
    cell = _writer_cell()
    for order in _both(arcs):
        w = _W()
        _cell(w, cell, {"arcs": order}, {cell.name: (1.0, 1.0)})
        text = w.text()
        got = {p: _pin_attr(text, p, "max_transition") for p in ("A", "B")}
        got |= {p: _pin_attr(text, p, "max_capacitance") for p in ("Y", "Z")}
        assert got == {"A": "1.5000000", "B": "0.9000000", "Y": "0.2000000", "Z": "0.3500000"}, got
        assert _pin_attr(text, "A", "max_capacitance") is None and _pin_attr(text, "Y", "max_transition") is None


# ---------------------------------------------------------------- the lowest corner


def _headers(kit, corners: dict) -> None:
    """Replace the case kit's Liberty headers with one per {name: (volts, °C)}."""
    lib_dir = kit.lib_dir
    template = (lib_dir / "sky130_fd_sc_hd__ss_100C_1v30.lib").read_text()
    for f in lib_dir.glob("*.lib"):
        f.unlink()
    for name, (volts, temp) in corners.items():
        text = (template.replace("ss_100C_1v30", name).replace("1.3000000000", f"{volts:.10f}")
                .replace("100.00000000", f"{temp:.8f}"))
        (lib_dir / f"sky130_fd_sc_hd__{name}.lib").write_text(text)


@pytest.mark.parametrize("files, lowest", [
    ({"ss_n40C_1v20": (1.20, -40.0), "tt_025C_1v80": (1.80, 25.0)}, "ss_n40C_1v20"),  # lowest file first
    ({"ss_n40C_1v60": (1.60, -40.0), "tt_025C_1v20": (1.20, 25.0)}, "tt_025C_1v20"),  # lowest file last
    ({"ss_025C_1v30": (1.30, 25.0), "tt_n40C_1v30": (1.30, -40.0)}, "tt_n40C_1v30"),  # same V: -40 C, last
    ({"ss_n40C_1v30": (1.30, -40.0), "tt_025C_1v30": (1.30, 25.0)}, "ss_n40C_1v30"),  # same V: -40 C, first
])
def test_the_lowest_corner_in_either_file_order(case_kit, files, lowest):
    """select_corner(kit, "lowest"): the lowest nom_voltage whether its file sorts first or
    last; at equal voltage the lower (signed) temperature, -40 C before 25 C."""
    from ensora.kit.corners import select_corner

    _headers(case_kit, files)
    c = select_corner(case_kit, "lowest")
    assert c.name == lowest, f"lowest of {files}: {c.name}"
    assert (c.voltage, c.temperature) == pytest.approx(files[lowest]), (c.voltage, c.temperature)


def test_an_unshipped_corner_takes_the_nearest_shipped_structure(case_kit):
    """unshipped_corner's structure comes from the shipped file of the same process nearest
    in voltage: ss at 1.32 V from ss_100C_1v30 (0.02 V off; the file that sorts first), at
    1.34 V from ss_n40C_1v35 (0.01 V off; the file that sorts last). At a voltage equally
    near both (1.375 V between 1.25 and 1.5 V, exact in binary) the nearer temperature: at
    0 C the -40 C file (40 C off, 100 C is 100 off), at 50 C the 100 C file."""
    from ensora.kit.corners import unshipped_corner

    for volts, temp, base in ((1.32, 25.0, "ss_100C_1v30"), (1.34, 25.0, "ss_n40C_1v35")):
        c = unshipped_corner(case_kit, "ss", temp, volts)
        assert f"shipped {base} Liberty" in c.structure, (volts, temp, c.structure)
    _headers(case_kit, {"ss_n40C_1v25": (1.25, -40.0), "ss_100C_1v50": (1.50, 100.0)})
    for temp, base in ((0.0, "ss_n40C_1v25"), (50.0, "ss_100C_1v50")):
        c = unshipped_corner(case_kit, "ss", temp, 1.375)
        assert f"shipped {base} Liberty" in c.structure, (temp, c.structure)


def test_an_unshipped_corner_at_a_decimal_midpoint_takes_the_nearer_temperature(case_kit):
    """1.325 V is as near 1.30 V as 1.35 V: the docstring's next key, temperature, decides
    (0 C: ss_n40C_1v35, 40 C off, over ss_100C_1v30, 100 C off)."""
    from ensora.kit.corners import unshipped_corner

    c = unshipped_corner(case_kit, "ss", 0.0, 1.325)
    assert "shipped ss_n40C_1v35 Liberty" in c.structure, c.structure


# ---------------------------------------------------------------- the summaries and reports


def _summary_inputs(timing, caps, unseen, delay_held, constraint_held):
    cell = _cell(caps={"A": 2e-15, "B": 2e-15})
    ours_caps = {p: {"capacitance": c} for p, c in zip(("A", "B"), caps)}
    arcs = [_arc(timing, heldout={"worst": w}) for w in delay_held]
    cons = [{"pin": "D", "related_pin": "GATE", "timing_type": "setup_falling", "table": "rise_constraint",
             "index_1": [1e-10], "index_2": [], "values": [1e-10], "heldout": {"worst": w}} for w in constraint_held]
    results = {"ngspice": {"wall_total_s": 1.0}, "unseen": {"rows": [_row(e) for e in unseen]},
               "cells": {cell.name: {"arcs": arcs, "constraints": cons, "capacitance": ours_caps}}}
    corner = SimpleNamespace(name="ss_n40C_1v28", process="ss", voltage=1.28, temperature=-40.0, comparable=True,
                             structure="")
    return SimpleNamespace(corner=corner, cells={cell.name: cell}), results


def test_the_summary_worsts_are_the_largest_magnitudes():
    """summary_row and summary_text: timing errors -0.07 and +0.03 against the kit (worst
    7.0 %, median 5.0 %), pin capacitance -0.07 / +0.03 likewise, unseen rows -0.07 and
    +0.03 (worst 7.00 %, positive), the refinement's worsts 0.04 / 0.02 (delay) and 0.06 /
    0.02 (constraint): every input in either order."""
    from ensora.flows.characterize import summary_row, summary_text

    for k in (0, 1):
        pick = (lambda xs: list(xs)) if k == 0 else (lambda xs: list(xs)[::-1])
        ctx, results = _summary_inputs(pick((0.93e-10, 1.03e-10)), pick((1.86e-15, 2.06e-15)), pick((-0.07, 0.03)),
                                       pick((0.04, 0.02)), pick((0.06, 0.02)))
        row = summary_row(ctx, results, None)
        assert row["timing"]["worst"] == pytest.approx(0.07, rel=1e-9), row["timing"]
        assert row["timing"]["median"] == pytest.approx(0.05, rel=1e-9), row["timing"]
        assert row["capacitance"]["worst"] == pytest.approx(0.07, rel=1e-9), row["capacitance"]
        assert row["unseen_worst"] == pytest.approx(0.07, rel=1e-12) and row["unseen_worst"] > 0, row["unseen_worst"]
        assert row["heldout_worst"] == {"delay": 0.04, "constraint": 0.06}, row["heldout_worst"]
        text = summary_text([row], quick=False)
        line = next(x for x in text.splitlines() if x.startswith("| ss_n40C_1v28 |"))
        assert "| 5.0 % / 7.0 % | 5.0 % / 7.0 % | 4.00 % / 6.00 % | 7.00 % |" in line, line


def test_the_refinements_worst_is_the_largest_magnitude(monkeypatch):
    """refine_delay's "heldout" of an arc: worst 0.07 (|error|) and worst_point the -0.07 row
    of the centres -0.07 and +0.03, in either order; its energy worst 0.06 of -0.06 / +0.01."""
    from ensora.procedures import refine

    rows = [_row(-0.07, which="center", arc="A->Y"), _row(0.03, which="center", arc="A->Y", table="cell_fall"),
            _row(-0.06, which="center", arc="A->Y", table="rise_power", pg="VPWR"),
            _row(0.01, which="center", arc="A->Y", table="fall_power", pg="VPWR")]
    monkeypatch.setattr(refine, "refine_tables", lambda *a: (2, {}))
    for order in _both(rows):
        monkeypatch.setattr(refine.heldout, "midpoint_errors", lambda *a, _o=order: _o)
        res = {"c": {"arcs": [{"pin": "Y", "related_pin": "A"}]}}
        refine.refine_delay(None, SimpleNamespace(phase=""), res)
        h = res["c"]["arcs"][0]["heldout"]
        assert h["worst"] == pytest.approx(0.07) and h["worst_point"]["error"] == -0.07, h
        assert res["c"]["arcs"][0]["power_heldout"]["worst"] == pytest.approx(0.06), res["c"]["arcs"][0]


def test_the_delay_reports_worst_is_signed():
    """procedures/delay.report's "median / worst" of an arc's cell_rise against the kit:
    errors -0.07 and +0.03 give -2.0 % / -7.0 %, in either order; +0.07 and -0.03 give
    +2.0 % / +7.0 %."""
    from ensora.procedures import delay

    for values, want in (((0.93e-10, 1.03e-10), "-2.0 % / -7.0 %"), ((1.07e-10, 0.97e-10), "+2.0 % / +7.0 %")):
        for order in _both(values):
            cell = _cell()
            ctx = SimpleNamespace(corner=SimpleNamespace(comparable=True), cells={cell.name: cell})
            lines = delay.report(ctx, {"cells": {cell.name: {"arcs": [_arc(order)]}}})
            row = next(x for x in lines if x.startswith("| cellA | A->Y |"))
            assert row.split(" | ")[3] == want, (order, row)


def test_the_power_reports_worst_is_signed():
    """procedures/power.report's leakage "median / worst" against the kit: states at -0.07
    and +0.03 give -2.0 % / -7.0 %, in either order; +0.07 and -0.03 give +2.0 % / +7.0 %."""
    import dataclasses

    from ensora.liberty.read import Leakage
    from ensora.procedures import power

    base = _cell()
    cell = dataclasses.replace(base, lib=dataclasses.replace(
        base.lib, leakage=(Leakage("A", "VPWR", 1e-9), Leakage("!A", "VPWR", 1e-9))))
    ctx = SimpleNamespace(corner=SimpleNamespace(comparable=True), cells={cell.name: cell})
    for values, want in (((0.93e-9, 1.03e-9), "-2.0 % / -7.0 %"), ((1.07e-9, 0.97e-9), "+2.0 % / +7.0 %")):
        states = [{"when": w, "related_pg_pin": "VPWR", "value": v} for w, v in zip(("A", "!A"), values)]
        for order in _both(states):
            lines = power.report(ctx, {"cells": {cell.name: {"leakage_power": order}}})
            row = next(x for x in lines if x.startswith("| cellA |"))
            assert row.split(" | ")[1] == want, (order, row)
