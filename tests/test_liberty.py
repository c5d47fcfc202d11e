"""The written Liberty: OpenSTA reads it with no warning, Yosys maps onto it, its arcs and
constraint tables are the shipped library's set, its numbers read back in its own units
agree with a direct run, and a swapped table or a wrong sense is told by a direct run.

The tool tests write a library from synthetic values on the kit's breakpoints (no
simulator: the writer and the tools are under test, not the numbers); the value tests
characterize two arcs on a 2x2 window of the kit's axes.
"""

import pytest

from ensora.kit.cells import DEFAULT_CELLS, canonical_name, load_cell

SMALL = ("lpflow_clkinvkapwr_2", "lpflow_isobufsrc_4")


def _synthetic_results(cells: dict) -> dict:
    """results.json's "cells" with made-up monotonic tables (s) and capacitances (F)."""
    from ensora.procedures import constraint, delay, power

    out = {}
    for name, cell in cells.items():
        arcs = []
        for a in delay.arcs(cell):
            grid = [[1e-10 + 0.3 * s + 2e3 * c for c in a.loads] for s in a.slews]
            arcs.append({"related_pin": a.related, "pin": a.output, "timing_type": a.timing_type,
                         "timing_sense": a.timing_sense, "index_1": list(a.slews), "index_2": list(a.loads),
                         **{t: grid for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}})
        cons = [{"pin": t.pin, "related_pin": t.related, "timing_type": t.timing_type, "table": t.table,
                 "index_1": list(t.index_1), "index_2": list(t.index_2),
                 "values": [[1e-10 + 0.1 * x + 0.2 * y for y in t.index_2] for x in t.index_1] if t.index_2
                 else [2e-10 + 0.1 * x for x in t.index_1]} for t in constraint.tables(cell)]
        caps = {p: {"capacitance": 1.5e-15, "rise_capacitance": 1.4e-15, "fall_capacitance": 1.6e-15}
                for p in cell.inputs}
        groups = cell.power_groups()
        for a in arcs:  # energies (J): a fall that gives back more than it draws, as measured ones do
            a["power"] = {g: {"rise_power": [[2e-15 + 0.5 * 1.28 ** 2 * c for c in a["index_2"]] for _ in a["index_1"]],
                              "fall_power": [[1e-16 - 0.5 * 1.28 ** 2 * c for c in a["index_2"]] for _ in a["index_1"]]}
                          for g in groups}
        leak = [{"when": s.when(), "related_pg_pin": g, "value": 6.5e-14} for s in power.leakage_states(cell)
                for g in groups]
        inputs = [{"pin": p, "when": s.when() or None, "related_pg_pin": g, "index_1": list(power.input_slews(cell, p)),
                   "rise_power": [-8e-16] * len(power.input_slews(cell, p)),
                   "fall_power": [7.9e-16] * len(power.input_slews(cell, p))}
                  for p in cell.inputs for s in power.quiet_states(cell, p) for g in groups]
        out[name] = {"arcs": arcs, "constraints": cons, "capacitance": caps, "leakage_power": leak,
                     "cell_leakage_power": 6.5e-14, "input_power": inputs}
    return out


@pytest.fixture(scope="module")
def synthetic_lib(kit, corner, tmp_path_factory):
    from ensora.liberty.write import write_library

    cells = {canonical_name(n): load_cell(kit, corner, n) for n in DEFAULT_CELLS}
    path = tmp_path_factory.mktemp("synlib") / "synthetic.lib"
    path.write_text(write_library(corner, list(cells.values()), _synthetic_results(cells), kit.lef))
    return path, cells


@pytest.mark.sta
def test_opensta_reads_without_warning(synthetic_lib):
    import re

    from ensora.sta.run import read_liberty_log

    log = read_liberty_log([synthetic_lib[0]])
    bad = [l for l in log.splitlines() if re.search(r"\b(Warning|Error)\b", l)]
    assert bad == [], f"OpenSTA printed {len(bad)} warnings/errors:\n" + "\n".join(bad)
    assert "ensora: cells 6" in log, f"six cells expected in:\n{log}"


@pytest.mark.yosys
def test_yosys_never_maps_logic_onto_isolation_cells(synthetic_lib, corner, tmp_path):
    """small.v (AND, OR, INV, A&!S, a latch) onto the six cells beside the kit's ordinary
    ones: the isolation cells carry dont_use and none is used, though each would implement
    one of its gates (inputiso0n is an AND, inputiso1p an OR, inputisolatch a latch)."""
    from ensora.flows.check import SMALL_DESIGN
    from ensora.sta.yosys import dont_use_cells, kit_logic_library, map_design

    avoid = set(dont_use_cells(synthetic_lib[0]))
    iso = {n for n, c in synthetic_lib[1].items() if c.attributes.get("is_isolation_cell") == "true"}
    assert avoid == iso and len(iso) == 4, f"dont_use cells {sorted(avoid)}, isolation cells {sorted(iso)}"
    logic = kit_logic_library(corner.liberty, list(synthetic_lib[1]), tmp_path)
    counts, _ = map_design(synthetic_lib[0], SMALL_DESIGN, "small", extra_libs=[logic])
    misused = {c: n for c, n in counts.items() if c in avoid}
    assert misused == {}, f"dont_use cells mapped: {misused} (all: {counts})"
    generic = {c: n for c, n in counts.items() if c.startswith("$")}
    assert generic == {} and sum(counts.values()) >= 2, f"design not mapped onto library cells: {counts}"
    latches = [c for c in counts if "dlx" in c]
    assert len(latches) == 1, f"the latch maps to one of the kit's latches, not to inputisolatch: {counts}"


def test_arcs_and_units_read_back(synthetic_lib):
    """Every arc and constraint table of the shipped cell, none more; numbers read back in
    the file's own units (ns, pF) equal what was written (s, F) to the format's 7 decimals."""
    from ensora.liberty.read import read_library

    path, cells = synthetic_lib
    ours = read_library(path)
    assert (ours.units.time, ours.units.capacitance) == (1e-9, 1e-12), ours.units
    written = _synthetic_results(cells)
    for name, cell in cells.items():
        def arcs(data):
            return sorted((p, t.related_pin, t.timing_type, t.timing_sense, tuple(sorted(t.tables)))
                          for p, pin in data.pins.items() for t in pin.timings)
        assert arcs(ours.cells[name]) == arcs(cell.lib), f"{name}: arcs or tables differ from the shipped set"
        for a in written[name]["arcs"]:
            t = [t for t in ours.cells[name].pins[a["pin"]].timings if t.related_pin == a["related_pin"]][0]
            got = t.tables["cell_rise"].values[-1][-1]
            assert got == pytest.approx(a["cell_rise"][-1][-1], abs=1e-16), f"{name} {a['related_pin']}: {got}"
        pin = cell.inputs[0]
        assert ours.cells[name].pins[pin].capacitance["rise_capacitance"] == pytest.approx(1.4e-15, abs=1e-19), pin
        # power in its own units: leakage in leakage_power_unit (1nW), energy in 1V x 1pf
        got = ours.cells[name]
        assert got.cell_leakage_power == pytest.approx(6.5e-14, rel=1e-6), f"{name}: {got.cell_leakage_power}"
        assert {x.when for x in got.leakage} == {x["when"] for x in written[name]["leakage_power"]}, name
        assert all(x.value == pytest.approx(6.5e-14, rel=1e-6) for x in got.leakage), got.leakage
        a = written[name]["arcs"][0]
        ip = [p for p in got.pins[a["pin"]].internal_power if p.related_pin == a["related_pin"]]
        assert ip and ip[0].related_pg_pin in cell.power_groups(), f"{name}: {ip}"
        fall = ip[0].tables["fall_power"].values[-1][-1]
        want = next(iter(a["power"].values()))["fall_power"][-1][-1]
        assert fall == pytest.approx(want, rel=1e-5), f"{name} fall_power read {fall} J, wrote {want} J"


@pytest.fixture(scope="module")
def small_tables(kit, corner, tmp_path_factory):
    """Two arcs (clkinvkapwr_2 A->Y, isobufsrc_4 A->X) on a 2x2 window of the kit's axes,
    characterized and written, then read back from the file."""
    from ensora.liberty.read import read_liberty
    from ensora.liberty.write import write_library
    from ensora.procedures import delay
    from ensora.procedures.common import Context
    from ensora.spice.runner import Runner

    cells = {canonical_name(n): load_cell(kit, corner, n) for n in SMALL}
    axes = {a.name: (a.slews[2:4], a.loads[2:4]) for c in cells.values() for a in delay.arcs(c)}
    ctx = Context(kit, corner, cells, axes=axes)
    decks = delay.build(ctx)
    runner = Runner(kit, use_cache=False, progress=False)
    got = runner.run(decks, **delay.runner_hooks(ctx))
    results = delay.collect(ctx, got)
    for name in results:
        results[name]["arcs"] = [a for a in results[name]["arcs"] if a["related_pin"] == "A"]
    path = tmp_path_factory.mktemp("small") / "small.lib"
    path.write_text(write_library(corner, list(cells.values()), results, kit.lef))
    return ctx, read_liberty(path)


@pytest.mark.ngspice
def test_table_point_matches_direct_run(small_tables):
    from ensora.procedures import delay
    from ensora.spice.runner import Runner, deck_text, parse_points

    ctx, lib = small_tables
    cell = ctx.cells[canonical_name("lpflow_clkinvkapwr_2")]
    arc = [a for a in delay.arcs(cell) if a.related == "A"][0]
    table = lib["cells"][cell.name]["arcs"][0]
    slew, load = table["index_1"][1], table["index_2"][1]
    point = delay.point(arc, cell, slew, load, "d")
    runner = Runner(ctx.kit, jobs=1, use_cache=False, progress=False)
    stdout, _, _ = runner.run_text("direct", deck_text(delay.circuit(ctx, arc), [point]))
    direct = parse_points(stdout, [point], "direct")["d"]["delay1"]  # A rises first: Y falls
    assert table["cell_fall"][1][1] == pytest.approx(direct, rel=1e-5), (
        f"Liberty {table['cell_fall'][1][1]:.6g} s vs direct {direct:.6g} s")


@pytest.mark.ngspice
def test_swapped_table_or_sense_is_detected(small_tables):
    """Comparing an arc against a direct run tells a rise/fall swap and a wrong timing_sense."""
    from ensora.procedures.heldout import arc_against_direct

    ctx, lib = small_tables
    cell = ctx.cells[canonical_name("lpflow_isobufsrc_4")]
    arc = lib["cells"][cell.name]["arcs"][0]
    assert arc_against_direct(ctx, cell, arc, tolerance=0.02) == [], "the clean arc agrees"
    swapped = dict(arc, cell_rise=arc["cell_fall"], cell_fall=arc["cell_rise"])
    bad = arc_against_direct(ctx, cell, swapped, tolerance=0.02)
    assert any(b[0] == "cell_rise" for b in bad), f"swap not caught: {bad}"
    wrong = dict(arc, timing_sense="negative_unate")
    assert arc_against_direct(ctx, cell, wrong, tolerance=0.02), "wrong timing_sense not caught"


@pytest.fixture(scope="module")
def family_lib(kit, corner, tmp_path_factory):
    """The whole lpflow family (read from the Liberty: 34 cells) written from synthetic
    values on the kit's schematic netlists, at the corner's own voltage_map and with real
    level shifting (LOWLVPWR 1.28 V, VPWR 1.80 V)."""
    from ensora.kit.cells import bias_nets, expand_names
    from ensora.kit.corners import with_supplies
    from ensora.liberty.write import write_library

    names = expand_names(corner.liberty, ["lpflow"])
    cells = {canonical_name(n): load_cell(kit, corner, n) for n in names}
    folder = tmp_path_factory.mktemp("family")
    same = folder / "same.lib"
    same.write_text(write_library(corner, list(cells.values()), _synthetic_results(cells), kit.lef))
    real = with_supplies(corner, (("LOWLVPWR", 1.28), ("VPWR", 1.8)), bias_nets(corner.liberty, names))
    shifted = {canonical_name(n): load_cell(kit, real, n) for n in names}
    path = folder / f"ensora_{real.name}.lib"
    path.write_text(write_library(real, list(shifted.values()), _synthetic_results(shifted), kit.lef))
    return same, path, cells, real


def test_family_is_read_from_the_liberty(family_lib):
    _, _, cells, _ = family_lib
    kinds = {"level shifters": [n for n, c in cells.items() if c.attributes.get("is_level_shifter") == "true"],
             "decaps": [n for n, c in cells.items() if not c.pins],
             "no output": [n for n, c in cells.items() if c.pins and not c.outputs]}
    assert len(cells) == 34, f"34 lpflow cells in the kit's Liberty today, read {len(cells)}"
    assert (len(kinds["level shifters"]), len(kinds["decaps"]), kinds["no output"]) == (
        7, 5, ["sky130_fd_sc_hd__lpflow_bleeder_1"]), f"cell kinds: {kinds}"


@pytest.mark.sta
@pytest.mark.parametrize("which", ["same", "real"])
def test_opensta_reads_family_without_warning(family_lib, which):
    import re

    from ensora.sta.run import read_liberty_log

    path = family_lib[0] if which == "same" else family_lib[1]
    log = read_liberty_log([path])
    bad = [line for line in log.splitlines() if re.search(r"\b(Warning|Error)\b", line)]
    assert bad == [], f"OpenSTA printed {len(bad)} warnings/errors on {path.name}:\n" + "\n".join(bad)
    assert "ensora: cells 34" in log, f"34 cells expected in:\n{log}"


def test_level_shifter_attributes_and_supplies(family_lib):
    """Both kinds of library carry the level shifters' attributes; the real-shifting one
    says its supplies in its name and voltage_map, VPB following VPWR."""
    from ensora.liberty.read import cell_block

    same, real_path, _, real = family_lib
    for path in (same, real_path):
        block, _ = cell_block(path, "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1")
        for want in ('is_level_shifter : "true"', 'level_shifter_type : "HL_LH"', "dont_use : true",
                     "input_voltage_range (1.2000000, 2.1000000)", 'level_shifter_data_pin : "true"',
                     'input_signal_level : "VPWRIN"', 'related_power_pin : "VPWRIN"'):
            assert want in block, f"{path.name}: lsbuf_lh_hl_isowell_tap_1 lacks {want!r}"
    assert real.name == "ss_n40C_1v28_LOWLVPWR1v28_VPWR1v80", f"library named {real.name}"
    text = real_path.read_text()
    assert 'library ("ensora_ss_n40C_1v28_LOWLVPWR1v28_VPWR1v80")' in text, "the library's name says its supplies"
    for net, volts in (("VPWR", "1.8000000"), ("VPB", "1.8000000"), ("LOWLVPWR", "1.2800000"), ("KAPWR", "1.2800000")):
        assert f'voltage_map ("{net}", {volts});' in text, f"voltage_map {net} should be {volts} V"
    assert dict(real.followed) == {"VPB": "VPWR"}, f"bias nets that followed: {real.followed}"


def test_supply_errors_name_the_input(corner):
    from ensora.errors import KitError
    from ensora.kit.corners import parse_supplies, with_supplies

    for bad, says in ((["VPWR"], "NAME=VOLTS"), (["VPWR=abc"], "NAME=VOLTS"), (["VPWR=-1"], "NAME=VOLTS"),
                      (["VPWR=1.8", "VPWR=1.6"], "twice")):
        with pytest.raises(KitError, match=says):
            parse_supplies(bad)
    with pytest.raises(KitError, match="VDDX.*not in the voltage_map"):
        with_supplies(corner, (("VDDX", 1.8),))
