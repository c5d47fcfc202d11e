"""The accuracy gates (ensora/flows/gates.py): a cell just past a gate is absent from the
written Liberty and present in results.json, one just inside stays; the kit gate on a
synthetic table against the kit's own (10.05 % / 9.95 %), the unseen-point gate with a
negative error (-5.05 % / -4.95 %) and on each table type; the worst is the largest |error|
in either order; the refinement's centres are not the gate's points and share none with
them; an empty library and a gate that judges no point fail; a decap is not judged by the
kit gate."""

import json

import pytest

from ensora import bounds
from ensora.errors import EnsoraError
from ensora.flows import gates
from ensora.kit.cells import canonical_name, load_cell
from tests.test_liberty import _synthetic_results

PASS, FAIL = "lpflow_clkinvkapwr_2", "lpflow_isobufsrc_4"
DECAP = "lpflow_decapkapwr_3"


def _cells(kit, corner, names):
    return {canonical_name(n): load_cell(kit, corner, n) for n in names}


def _kit_tables(cells: dict, factors: dict) -> dict:
    """results.json's "cells" whose timing tables are the kit's own at the kit's breakpoints
    times `factors[cell]`, and whose pin capacitances are the kit's."""
    from ensora.liberty.compare import shipped_table

    out = _synthetic_results(cells)
    for name, cell in cells.items():
        for arc in out[name]["arcs"]:
            for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                i1, i2, vals = shipped_table(cell, arc["pin"], arc["related_pin"], arc["timing_type"], t)
                assert list(i1) == arc["index_1"] and list(i2) == arc["index_2"], f"{name} {t}: not the kit's axes"
                arc[t] = (vals * factors[name]).tolist()
        for pin, cap in out[name]["capacitance"].items():
            c = cell.lib.pins[pin].capacitance["capacitance"]
            cap.update(capacitance=c, rise_capacitance=c, fall_capacitance=c)
    return out


def _results(corner, cells_results: dict) -> dict:
    return {"corner": corner.name, "cells": cells_results, "procedures": ["delay"],
            "ngspice": {"processes": 0, "points_run": 0, "points_cached": 0, "cpu_s": 0.0, "wall_s": 0.0}}


def test_the_kit_gate_just_past_and_just_inside(kit, corner, tmp_path):
    """isobufsrc_4 at 10.05 % above the kit's tables is left out of the written Liberty and
    stays in results.json; clkinvkapwr_2 at 9.95 % is written. Then the sides swap."""
    from ensora.flows.characterize import write_models
    from ensora.liberty.read import read_liberty
    from ensora.procedures.common import Context

    cells = _cells(kit, corner, [PASS, FAIL])
    p, f = canonical_name(PASS), canonical_name(FAIL)
    for bad, good, fb, fg in ((f, p, 1.1005, 0.9005), (p, f, 0.8995, 1.0995)):
        res = _kit_tables(cells, {bad: fb, good: fg})
        j = gates.Judgement("lib", corner.name, list(cells))
        gates.kit(j, cells, {"cells": res}, "extracted", True)
        d = gates.decide(j)
        assert d.kept == (good,), f"kept {d.kept}, expected only {good} (medians {fg - 1:+.4f} / {fb - 1:+.4f})"
        miss = d.left_out[gates.item("lib", corner.name, bad)]
        assert [m.gate for m in miss] == ["kit"] and abs(abs(miss[0].error) - 0.1005) < 1e-9, miss
        results = _results(corner, res)
        results["gates"] = d.as_dict()
        out = tmp_path / gates.short(bad)
        lib = write_models(out, Context(kit, corner, cells), results, d)
        assert list(read_liberty(lib)["cells"]) == [good], f"written cells of {lib}"
        saved = json.loads((out / "results.json").read_text())
        assert bad in saved["cells"] and saved["cells"][bad]["arcs"], "the left-out cell's tables stay in results.json"
        assert gates.item("lib", corner.name, bad) in saved["gates"]["left_out"], saved["gates"]
        assert f"lib.{corner.name}.{gates.short(bad)}" in (out / "report.md").read_text(), "report names it"


def test_the_capacitance_median_is_its_own_term(kit, corner):
    """Timing on the kit's tables, one pin's capacitance 10.05 % low: left out by the
    capacitance median alone; 9.95 % stays."""
    cells = _cells(kit, corner, [PASS])
    name = canonical_name(PASS)
    for factor, out in ((0.8995, True), (0.9005, False)):
        res = _kit_tables(cells, {name: 1.0})
        for cap in res[name]["capacitance"].values():
            cap["capacitance"] *= factor
        j = gates.Judgement("lib", corner.name, list(cells))
        gates.kit(j, cells, {"cells": res}, "extracted", True)
        d = gates.decide(j)
        assert (gates.item("lib", corner.name, name) in d.left_out) is out, (factor, d.left_out)
        if out:
            assert d.left_out[gates.item("lib", corner.name, name)][0].what.endswith("pin capacitance"), d.left_out


def test_the_schematic_view_has_its_own_limit(kit, corner):
    cells = _cells(kit, corner, [PASS])
    name = canonical_name(PASS)
    for factor, out in ((1.2505, True), (1.2495, False)):
        j = gates.Judgement("lib", corner.name, list(cells))
        gates.kit(j, cells, {"cells": _kit_tables(cells, {name: factor})}, "schematic", True)
        assert bool(gates.decide(j).left_out) is out, factor


def _row(cell, table, error, which="random", arc="A->X"):
    return {"cell": cell, "arc": arc, "table": table, "which": which, "slew": 1e-10, "load": 1e-14,
            "liberty": 1.0, "direct": 1.0, "error": error}


@pytest.mark.parametrize("table, bound", [("cell_rise", bounds.HELDOUT), ("fall_transition", bounds.HELDOUT),
                                          ("rise_power", bounds.HELDOUT_ENERGY),
                                          ("input fall_power", bounds.HELDOUT_ENERGY),
                                          ("setup_falling fall_constraint", bounds.CONSTRAINT),
                                          ("hold_falling rise_constraint", bounds.CONSTRAINT)])
def test_the_unseen_gate_both_signs_each_table_type(table, bound):
    for sign in (-1, 1):
        rows = [_row("cellA", table, sign * (bound + 0.0005)), _row("cellB", table, sign * (bound - 0.0005)),
                _row("cellC", table, 0.0)]
        j = gates.Judgement("check", "ss_n40C_1v28", ["cellA", "cellB", "cellC"])
        gates.unseen(j, rows)
        d = gates.decide(j)
        assert d.kept == ("cellB", "cellC") and list(d.left_out) == ["check.ss_n40C_1v28.cellA"], (table, sign, d)


def test_the_refinements_centres_are_not_the_gates():
    j = gates.Judgement("check", "ss_n40C_1v28", ["cellA"])
    gates.unseen(j, [_row("cellA", "cell_rise", 0.5, which="center"), _row("cellA", "cell_rise", 0.01)])
    assert not gates.decide(j).left_out, "a centre (refinement's point) is not an unseen point"


def test_the_worst_is_the_largest_magnitude_in_either_order():
    a, b = _row("c", "cell_rise", -0.0505), _row("c", "cell_rise", 0.049)
    for rows in ([a, b], [b, a]):
        w = gates.worst_by_table(rows)[("c", "A->X", "cell_rise", None)]
        assert w["error"] == -0.0505, rows
        j = gates.Judgement("check", "x", ["c"])
        gates.unseen(j, rows)
        assert gates.decide(j).left_out["check.x.c"][0].error == -0.0505
    lo, hi = _row("c", "cell_rise", 0.03), _row("c", "cell_rise", 0.0505)
    for rows in ([lo, hi], [hi, lo]):
        assert gates.worst_by_table(rows)[("c", "A->X", "cell_rise", None)]["error"] == 0.0505


def test_rows_gate_one_item_fails_the_rest_pass():
    rows = [{"cell": "a", "pin": "A", "error": 0.0505}, {"cell": "b", "pin": "A", "error": -0.0495},
            {"cell": "a", "pin": "B", "error": 0.001}]
    for order in (rows, rows[::-1]):
        j = gates.Judgement("check", "x", ["a", "b"])
        gates.rows_gate(j, "charge", order, 0.05, lambda r: r["pin"], lambda r: "-")
        d = gates.decide(j)
        assert d.kept == ("b",) and list(d.left_out) == ["check.x.a"], d


def test_a_decap_is_not_judged_by_the_kit_gate(kit, corner):
    cells = _cells(kit, corner, [DECAP, PASS])
    res = _kit_tables(_cells(kit, corner, [PASS]), {canonical_name(PASS): 1.0})
    res[canonical_name(DECAP)] = {"leakage_power": [], "cell_leakage_power": 1e-12}
    j = gates.Judgement("lib", corner.name, list(cells))
    gates.kit(j, cells, {"cells": res}, "extracted", True)
    d = gates.decide(j)
    it = gates.item("lib", corner.name, DECAP)
    assert "kit" in d.not_judged[it] and it not in d.judged, d
    assert canonical_name(DECAP) in d.kept and not d.corner_left_out, d


def test_a_corner_the_kit_does_not_ship_is_not_judged_by_the_kit_gate(kit, corner):
    cells = _cells(kit, corner, [PASS])
    j = gates.Judgement("lib", "ss_n40C_1v28_VPWR1v80", list(cells))
    gates.kit(j, cells, {"cells": _kit_tables(cells, {canonical_name(PASS): 2.0})}, "extracted", False, "why")
    assert not j.misses and j.not_judged[gates.item("lib", "ss_n40C_1v28_VPWR1v80", PASS)] == {"kit": "why"}


def test_a_gate_that_judges_no_point_is_named():
    j = gates.Judgement("check", "x", ["a"])
    gates.unseen(j, [_row("a", "cell_rise", 0.5, which="center")])
    assert gates.empty_gates(j, ["unseen", "kit"]) == ["unseen", "kit"]
    gates.unseen(j, [_row("a", "cell_rise", 0.0)])
    assert gates.empty_gates(j, ["unseen", "kit"]) == ["kit"]


def test_an_empty_library_is_never_written(kit, corner, tmp_path):
    """No cell passes: the corner is left out, no Liberty is written and a stale one goes;
    a decision that keeps no cell without leaving the corner out is refused."""
    from ensora.flows.characterize import write_models
    from ensora.procedures.common import Context

    cells = _cells(kit, corner, [FAIL])
    name = canonical_name(FAIL)
    res = _kit_tables(cells, {name: 1.2})
    j = gates.Judgement("lib", corner.name, list(cells))
    gates.kit(j, cells, {"cells": res}, "extracted", True)
    d = gates.decide(j)
    assert d.corner_left_out and d.kept == () and f"lib.{corner.name}" in d.left_out_items(), d
    stale = tmp_path / f"ensora_{corner.name}.lib"
    stale.write_text("library (old) { }\n")
    assert write_models(tmp_path, Context(kit, corner, cells), _results(corner, res), d) is None
    assert not stale.exists(), "a library of an earlier run stays beside results that leave the corner out"
    assert json.loads((tmp_path / "results.json").read_text())["cells"][name], "results.json holds the cell"
    empty = gates.Decision("lib", corner.name, (), {}, {}, {}, False)
    with pytest.raises(EnsoraError, match="a library with no cell is not written"):
        write_models(tmp_path / "e", Context(kit, corner, cells), _results(corner, res), empty)


def test_unseen_points_share_no_point_with_the_refinement():
    """The refinement runs the one-axis midpoints and the grid-cell centres of every round's
    axes; the unseen points are drawn on the final axes and are none of those, nor a
    breakpoint, and lie inside the grid."""
    from ensora.procedures.heldout import constraint_points, midpoints, unseen_arc_points

    first = ([1e-11, 5e-11, 2e-10, 1e-9], [1e-15, 4e-15, 1.6e-14])
    final = (sorted(first[0] + [2.2e-11, 1e-10]), sorted(first[1] + [2e-15]))
    refinement = {(x, y) for axes in (first, final) for k in ("slew", "load", "center")
                  for x, y in midpoints(*axes, k)}
    arc = {"related_pin": "A", "pin": "X", "timing_type": "combinational", "index_1": final[0], "index_2": final[1]}
    pts = unseen_arc_points(arc, 8)
    assert len(pts) == 8 and all(k == "random" for k, _, _ in pts)
    for _, x, y in pts:
        assert (x, y) not in refinement and x not in final[0] and y not in final[1], (x, y)
        assert final[0][0] <= x <= final[0][-1] and final[1][0] <= y <= final[1][-1], (x, y)
    cons = {"index_1": final[0], "index_2": final[1], "pin": "D", "timing_type": "setup_falling", "table": "t"}
    for x, y in constraint_points(cons, 8, "random"):
        assert (x, y) not in refinement and x not in final[0] and y not in final[1], (x, y)


def test_a_garbled_kit_table_is_an_error_not_a_pass(kit, corner):
    """The kit's table of one arc removed (a copy of the cell's shipped data): the kit gate
    cannot decide and says which table, never keeping the cell as passed."""
    import copy
    import dataclasses

    cells = _cells(kit, corner, [PASS])
    name = canonical_name(PASS)
    res = _kit_tables(cells, {name: 1.0})
    cell = cells[name]
    data = copy.deepcopy(cell.lib)
    timing = data.pins["Y"].timings[0]
    del timing.tables["cell_fall"]
    garbled = {name: dataclasses.replace(cell, lib=data)}
    j = gates.Judgement("lib", corner.name, list(garbled))
    with pytest.raises(EnsoraError, match=r"kit gate: .*lpflow_clkinvkapwr_2's A->Y combinational cell_fall"):
        gates.kit(j, garbled, {"cells": res}, "extracted", True)
    data.pins["A"].capacitance.pop("capacitance")
    timing.tables["cell_fall"] = cell.lib.pins["Y"].timings[0].tables["cell_fall"]
    with pytest.raises(EnsoraError, match=r"pin A capacitance"):
        gates.kit(j, garbled, {"cells": res}, "extracted", True)


def test_a_gate_that_applies_and_judges_no_point_stops_characterize(kit, corner, monkeypatch):
    """The unseen points removed (the run returns no row): characterize's screen fails naming
    the gate instead of writing a library that no unseen point judged."""
    from ensora.flows import characterize
    from ensora.procedures.common import Context

    cells = _cells(kit, corner, [PASS])
    res = _kit_tables(cells, {canonical_name(PASS): 1.0})
    from types import SimpleNamespace

    monkeypatch.setattr(characterize.heldout, "unseen_errors", lambda *a, **k: [])
    with pytest.raises(EnsoraError, match="the unseen gate judged no point"):
        characterize.screen(Context(kit, corner, cells), {"cells": res, "view": {"name": "extracted"}},
                            SimpleNamespace(phase="", stats=SimpleNamespace(as_dict=dict)), {"cells": res}, "lib")


def test_validate_takes_the_measured_set_beside_a_written_library(tmp_path):
    """A written library with measured/<name>_measured.lib beside it is validated through the
    measured set; one whose cells are not all in it is an error naming both; a Liberty with
    nothing beside it is validated as given."""
    from ensora.errors import LibertyError
    from ensora.flows.validate import measured_beside
    from tests.conftest import CASES

    text = (CASES / "check" / "two_arcs.lib").read_text()
    lib = tmp_path / "ensora_x.lib"
    lib.write_text(text)
    assert measured_beside(lib) == (lib, None)
    (tmp_path / "measured").mkdir()
    measured = tmp_path / "measured" / "ensora_x_measured.lib"
    measured.write_text(text)
    assert measured_beside(lib) == (measured, lib)
    measured.write_text(text.replace('cell ("cellA")', 'cell ("cellZ")'))
    with pytest.raises(LibertyError, match=r"cells \['cellA'\] are not in the measured set"):
        measured_beside(lib)


def test_the_reports_worst_unseen_error_is_the_largest_magnitude_in_either_order():
    from ensora.flows.characterize import gates_section

    j = gates.Judgement("lib", "x", ["c"])
    rows = [_row("c", "cell_rise", -0.031), _row("c", "cell_fall", 0.02)]
    gates.unseen(j, rows)
    for order in (rows, rows[::-1]):
        text = "\n".join(gates_section({"gates": gates.decide(j).as_dict(),
                                        "unseen": {"rows": order, "per_table": 8, "seed": 6}}))
        assert "| delay and transition | 2 | -3.10 % (c A->X cell_rise) |" in text, text


def test_validate_writes_the_library_of_the_cells_that_pass(tmp_path):
    """validate's library: the written library without what its gates left out, every other
    cell byte for byte, the header naming what went; none when no cell passes; nothing for a
    measured set given alone."""
    from ensora.flows.validate import write_validated
    from ensora.liberty.read import cell_block, read_liberty
    from tests.conftest import CASES

    lib = tmp_path / "in" / "ensora_x.lib"
    lib.parent.mkdir()
    text = (CASES / "check" / "two_arcs.lib").read_text()
    second = cell_block(CASES / "check" / "two_arcs.lib", "cellA")[0].replace('cell ("cellA")', 'cell ("cellB")')
    lib.write_text(text.replace(cell_block(CASES / "check" / "two_arcs.lib", "cellA")[0],
                                cell_block(CASES / "check" / "two_arcs.lib", "cellA")[0] + "\n  " + second))
    assert set(read_liberty(lib)["cells"]) == {"cellA", "cellB"}
    j = gates.Judgement("lib", "x", ["cellA", "cellB"])
    gates.unseen(j, [_row("cellA", "cell_rise", 0.0), _row("cellB", "cell_rise", 0.0505)])
    out = write_validated(tmp_path, lib, gates.decide(j))
    assert out == tmp_path / "ensora_x.lib" and list(read_liberty(out)["cells"]) == ["cellA"]
    assert cell_block(out, "cellA")[0] == cell_block(lib, "cellA")[0], "the kept cell byte for byte"
    assert "cells that its accuracy gates left out were removed from ensora_x.lib: cellB" in out.read_text()
    j = gates.Judgement("lib", "x", ["cellA", "cellB"])
    gates.unseen(j, [_row("cellA", "cell_rise", -0.06), _row("cellB", "cell_rise", 0.0505)])
    assert write_validated(tmp_path, lib, gates.decide(j)) is None and not out.exists()
    measured = tmp_path / "in" / "ensora_x_measured.lib"
    measured.write_text(lib.read_text())
    assert write_validated(tmp_path / "m", measured, gates.decide(j)) is None


def test_validate_can_leave_the_refinements_centres_out():
    from ensora.cli import build_parser

    args = build_parser().parse_args(["validate", "--lib", "x.lib", "--out", "o", "--no-centres"])
    assert args.no_centres is True
    assert build_parser().parse_args(["validate", "--lib", "x.lib", "--out", "o"]).no_centres is False


def _predriver():
    from ensora.spice.waveform import Stimulus

    return Stimulus("predriver_test", (0.0, 0.5, 1.0), (0.0, 0.7, 1.9), (0.0, 0.7, 1.9), "a made-up recorded edge")


def test_the_kit_gate_judges_the_ramp_tables_not_the_written_ones(kit, corner, monkeypatch):
    """Written (pre-driver) tables 20 % above the kit's, ramp tables 4 % below: the gate
    passes the cell. Swapped (written 4 % below, ramp 20 % above): it leaves the cell out.
    The written-vs-ramp distance is 1.20 / 0.96 - 1 (and its inverse) at every table type."""
    from types import SimpleNamespace

    from ensora.flows import characterize
    from ensora.procedures.common import Context

    cells = _cells(kit, corner, [PASS])
    name = canonical_name(PASS)
    ctx = Context(kit, corner, cells)
    ctx.stimulus = _predriver()
    runner = SimpleNamespace(phase="", stats=SimpleNamespace(as_dict=dict))
    for written, ramp_f, kept in ((1.20, 0.96, True), (0.96, 1.20, False)):
        lib = {"cells": _kit_tables(cells, {name: written})}
        ramp_res = {"cells": _kit_tables(cells, {name: ramp_f})}
        seen = {}

        def fake(kit_, corner_, cells_, runner_, **kw):
            seen.update(kw)
            return None, ramp_res

        monkeypatch.setattr(characterize, "characterize_cells", fake)
        kit_lib, record = characterize.ramp_tables(ctx, runner, lib)
        assert seen["stimulus_used"].is_ramp and seen["refine"] is False and seen["procedures"] == ["delay"], seen
        assert record["tables"] == "ramp", record
        for t, d in record["written_vs_ramp"][name].items():
            assert d == pytest.approx(abs(written / ramp_f - 1), rel=1e-9), (t, d)
        j = gates.Judgement("lib", corner.name, list(cells))
        gates.kit(j, cells, kit_lib, "extracted", True)
        assert gates.decide(j).kept == ((name,) if kept else ()), (written, ramp_f)


def test_ramp_tables_are_the_written_ones_when_the_stimulus_is_the_ramp(kit, corner, monkeypatch):
    """No second run when the written tables are the ramp's, nor at a corner the kit does
    not ship (no kit table to judge)."""
    import dataclasses
    from types import SimpleNamespace

    from ensora.flows import characterize
    from ensora.procedures.common import Context

    cells = _cells(kit, corner, [PASS])
    lib = {"cells": _kit_tables(cells, {canonical_name(PASS): 1.0})}
    monkeypatch.setattr(characterize, "characterize_cells", lambda *a, **k: pytest.fail("no second run"))
    runner = SimpleNamespace(phase="")
    got, record = characterize.ramp_tables(Context(kit, corner, cells), runner, lib)
    assert got is lib and record["tables"] == "written", record
    ctx = Context(kit, dataclasses.replace(corner, shipped=False), cells)
    ctx.stimulus = _predriver()
    got, record = characterize.ramp_tables(ctx, runner, lib)
    assert got is lib and record["tables"] == "written", record


def test_written_vs_ramp_interpolates_off_the_grid_in_both_axes():
    """A 3 x 4 written table, bilinear in slew and load with unequal slopes (no two corners
    equal), read at ramp points off its grid in both axes and inside the last interval of
    each: written / ramp - 1 is exactly the planted 10 %; a transposed read would not be."""
    from ensora.flows.characterize import written_vs_ramp

    s, c = [1e-11, 5e-11, 3e-10], [1e-15, 4e-15, 9e-15, 2e-14]
    f = lambda x, y: 1e-11 + 0.7 * x + 3e3 * y + 2e13 * x * y  # noqa: E731
    written = [{"pin": "Y", "related_pin": "A", "timing_type": "combinational", "index_1": s, "index_2": c,
                **{t: [[f(x, y) for y in c] for x in s] for t in ("cell_rise", "cell_fall")}}]
    rs, rc = [3e-11, 2e-10], [2e-15, 1.5e-14]  # off the grid; 2e-10 and 1.5e-14 in the last intervals
    ramp_arc = {"pin": "Y", "related_pin": "A", "timing_type": "combinational", "index_1": rs, "index_2": rc,
                **{t: [[f(x, y) / 1.1 for y in rc] for x in rs] for t in ("cell_rise", "cell_fall")}}
    got = written_vs_ramp(written, [ramp_arc])
    assert got == {"cell_rise": pytest.approx(0.1, rel=1e-9), "cell_fall": pytest.approx(0.1, rel=1e-9)}, got
    swapped = dict(written[0], index_1=c, index_2=s, cell_rise=[list(r) for r in zip(*written[0]["cell_rise"])],
                   cell_fall=[list(r) for r in zip(*written[0]["cell_fall"])])
    assert abs(written_vs_ramp([swapped], [ramp_arc])["cell_rise"] - 0.1) > 0.01, "a transposed read is caught"
    with pytest.raises(EnsoraError, match="no written twin"):
        written_vs_ramp([], [ramp_arc])


def test_the_ramp_tables_take_the_kits_breakpoints_inside_the_written_range(kit, corner):
    """A window of the kit's axes (positions 2..4, as the check's sample) refined with a
    point between two breakpoints: the ramp tables run the kit's breakpoints 2..4 only, not
    the refined point; an arc the context has no axes for keeps the kit's own (none here)."""
    from ensora.flows.characterize import kit_points
    from ensora.procedures import delay
    from ensora.procedures.common import Context

    cells = _cells(kit, corner, [PASS])
    arc = delay.arcs(next(iter(cells.values())))[0]
    s, c = list(arc.slews[2:5]), list(arc.loads[2:5])
    refined = (sorted(s + [(s[0] + s[1]) / 2]), sorted(c + [(c[1] + c[2]) / 2]))
    got = kit_points(Context(kit, corner, cells, axes={arc.name: refined}), cells)
    assert got == {arc.name: (tuple(s), tuple(c))}, got
    assert kit_points(Context(kit, corner, cells), cells) == {}


def test_a_ramp_run_without_the_written_arcs_stops_the_kit_gate(kit, corner, monkeypatch):
    """The ramp run returns no timing arc for a cell that has written ones: an error naming
    the cell, never a kit gate judged on nothing."""
    from types import SimpleNamespace

    from ensora.flows import characterize
    from ensora.procedures.common import Context

    cells = _cells(kit, corner, [PASS])
    ctx = Context(kit, corner, cells)
    ctx.stimulus = _predriver()
    lib = {"cells": _kit_tables(cells, {canonical_name(PASS): 1.0})}
    monkeypatch.setattr(characterize, "characterize_cells", lambda *a, **k: (None, {"cells": {}}))
    runner = SimpleNamespace(phase="", stats=SimpleNamespace(as_dict=dict))
    with pytest.raises(EnsoraError, match=f"{PASS}: the ramp run gave 0 timing arcs"):
        characterize.ramp_tables(ctx, runner, lib)
