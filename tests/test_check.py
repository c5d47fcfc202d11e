"""ensora/flows/check.py without a simulator: the sample file (package data), the windows, and
the planted faults as Liberty and netlist edits, each read back as values (tests/cases/check/)."""

from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases" / "check"
TWO = CASES / "two_arcs.lib"


def test_sample_touches_every_cell_and_kapwr():
    from ensora.flows.check import read_sample
    from ensora.kit.cells import DEFAULT_CELLS

    s = read_sample()
    six = sorted(c.replace("sky130_fd_sc_hd__", "") for c in DEFAULT_CELLS)
    assert sorted(s.cells) == sorted(six + ["lpflow_decapkapwr_3"]), (
        f"the sample must touch the six cells and one decap: {s.cells}")
    assert any("kapwr" in c for c in s.cells), "the sample must touch the KAPWR cells"
    assert s.designs.is_dir() and list(s.designs.glob("*.v")), f"no designs in {s.designs}"
    sh = s.shift
    assert sh is not None and any("lsbuf" in c for c in sh.cells), f"a level shifter in real shifting: {sh}"
    assert any(c not in six and c.rsplit("_", 1)[0] in {x.rsplit("_", 1)[0] for x in six} for c in sh.cells), (
        f"one more drive strength of a sample cell: {sh.cells}")
    assert dict(sh.supplies) == {"LOWLVPWR": 1.28, "VPWR": 1.8}, f"real shifting supplies: {sh.supplies}"
    assert list(sh.designs.glob("*.v")), f"no cross-domain design in {sh.designs}"


def test_bad_sample_names_the_file(tmp_path):
    from ensora.flows.check import read_sample
    from ensora.errors import EnsoraError

    bad = tmp_path / "s.toml"
    bad.write_text('cells = ["inv_1"]\n')
    with pytest.raises(EnsoraError, match=r"s\.toml.*KeyError"):
        read_sample(bad)


def test_windows_cut_the_kit_axes(kit, corner):
    from ensora.flows.check import read_sample, sample_axes
    from ensora.kit.cells import load_cell

    cell = load_cell(kit, corner, "lpflow_clkinvkapwr_2")
    axes = sample_axes({cell.name: cell}, read_sample())
    slews, loads = axes[f"{cell.name} A->Y"]
    assert [round(x * 1e9, 4) for x in slews] == [0.0794, 0.2236, 0.63], f"slew window: {slews}"
    assert len(loads) == 3 and loads[0] == pytest.approx(3.94e-15, rel=0.01), f"load window: {loads}"


def test_units_scale_the_values(tmp_path):
    from ensora.flows.faults import plant_unit
    from ensora.liberty.read import read_liberty

    clean = read_liberty(TWO)
    arc = clean["cells"]["cellA"]["arcs"][0]
    assert arc["cell_rise"][1][0] == pytest.approx(3e-9, rel=1e-12), arc["cell_rise"]
    assert clean["cells"]["cellA"]["capacitance"]["A"]["rise_capacitance"] == pytest.approx(1.4e-15, rel=1e-12)
    f = tmp_path / "unit.lib"
    f.write_text(plant_unit(TWO.read_text()))
    fault = read_liberty(f)["cells"]["cellA"]["arcs"][0]
    assert fault["cell_rise"][1][0] == pytest.approx(3e-12, rel=1e-12), (
        f"time_unit 1ps must read 3 as 3 ps, got {fault['cell_rise'][1][0]} s")


def test_unknown_unit_is_an_error(tmp_path):
    from ensora.errors import LibertyError
    from ensora.liberty.read import read_liberty

    f = tmp_path / "u.lib"
    f.write_text(TWO.read_text().replace('"1ns"', '"1fortnight"'))
    with pytest.raises(LibertyError, match="u.lib: time_unit: time unit '1fortnight'"):
        read_liberty(f)


def test_swap_and_sense_edit_one_arc_only(tmp_path):
    from ensora.flows.faults import plant_sense, plant_swap
    from ensora.liberty.read import read_liberty

    f = tmp_path / "f.lib"
    f.write_text(plant_sense(plant_swap(TWO.read_text(), "cellA", "X", "A"), "cellA", "X", "A"))
    arc = read_liberty(f)["cells"]["cellA"]["arcs"][0]
    assert arc["cell_rise"][0][0] == pytest.approx(5e-9, rel=1e-12), f"cell_rise not swapped: {arc['cell_rise']}"
    assert arc["cell_fall"][0][0] == pytest.approx(1e-9, rel=1e-12), f"cell_fall not swapped: {arc['cell_fall']}"
    assert arc["timing_sense"] == "negative_unate", arc["timing_sense"]


def test_length_fault_doubles_one_gate_length():
    from ensora.flows.faults import plant_length

    text = (".subckt c A Y VGND VPWR\n"
            "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
            "X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n.ends c\n")
    out, inst = plant_length(text, "A")
    assert inst == "X0", inst
    assert "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=650000u l=300000u" in out, out
    assert "X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u" in out, out
    # an extracted netlist: extresist names the gate node of the split net A `A.t1`
    ext = (".subckt c A Y VGND VPWR\n"
           "X0 Y.t0 A.t1 VGND.t0 VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15\n"
           "R0 A A.t1 120.5\n.ends c\n")
    out, inst = plant_length(ext, "A")
    assert inst == "X0" and "w=0.65 l=0.3" in out, f"extracted gate A.t1 doubled: {out}"


def test_leakage_unit_fault_reads_1000_times_smaller(tmp_path):
    """leakage_power_unit 1pW for 1nW, numbers unchanged: every leakage reads 1000 times
    smaller (the landing check then catches it against the operating points)."""
    from ensora.flows.faults import plant_leakage_unit
    from ensora.liberty.read import read_liberty

    clean = read_liberty(TWO)["cells"]["cellA"]
    assert clean["cell_leakage_power"] == pytest.approx(5e-14, rel=1e-9), clean["cell_leakage_power"]
    f = tmp_path / "leak.lib"
    f.write_text(plant_leakage_unit(TWO.read_text()))
    fault = read_liberty(f)["cells"]["cellA"]
    got = {x["when"]: x["value"] for x in fault["leakage_power"]}
    assert got == {"A": pytest.approx(6e-17, rel=1e-9), "!A": pytest.approx(4e-17, rel=1e-9)}, (
        f"1pW must read 0.00006 as 6e-17 W: {got}")


def test_sample_names_its_corners():
    """The landing check's sample runs at the lowest corner; the two-corner sample
    (docs/corners.md) at the lowest and the fastest, with the same cells and designs."""
    from ensora.flows.check import read_sample

    s = read_sample()
    assert s.corners == ("lowest", "ff_n40C_1v95"), f"the check runs at the lowest and the fastest corner: {s.corners}"
    two = read_sample(CASES / "two_corners.toml")
    assert two.corners == s.corners, f"two-corner sample: {two.corners}"
    assert (two.cells, two.designs) == (s.cells, s.designs), "the same sample at two corners"


def test_playback_figures_are_split_by_kind():
    """R at h = 5 and the devices' C_g per µm are two figures, each with its own bound."""
    from ensora import bounds
    from ensora.flows.check import playback_rows

    results = {"cells": {"c": {"resistance": {"playback": {"rise": {"h=5": {"predicted": 1.01, "simulated": 1.0,
                                                                              "error": 0.01}}}}}},
               "devices": {"p": {"c_in_from_devices_cg": 4.0e-15, "c_in_rise": 3.6e-15, "r_method": "R_p"}}}
    rows = playback_rows(results)
    kinds = {(r["kind"], r["bound"]) for r in rows}
    assert kinds == {("resistance", bounds.PLAYBACK), ("cg", bounds.CG)}, kinds
    cg = next(r for r in rows if r["kind"] == "cg")
    assert cg["error"] == pytest.approx(4.0 / 3.6 - 1, rel=1e-12), f"C_in from C_g against the rise C_in: {cg}"


def test_a_fault_copy_says_it_is_planted(tmp_path):
    """Every planted copy's first lines say that it is a deliberate planted fault, and the
    copy still reads (the fault is a value, never a parse error)."""
    from ensora.flows.faults import MARK, liberty_mark, plant_unit
    from ensora.liberty.read import read_liberty

    f = tmp_path / "unit.lib"
    f.write_text(liberty_mark("time_unit 1ps") + plant_unit(TWO.read_text()))
    first = f.read_text().splitlines()[0]
    assert first.startswith("/* DELIBERATE PLANTED FAULT") and MARK in first, first
    assert read_liberty(f)["cells"], "the marked copy reads"


def test_the_same_faults_at_every_corner_and_group():
    """Each corner and group of the sample names a length-fault cell that it characterizes,
    so that the fixed list of faults (faults.FAULTS) runs in each."""
    from ensora.flows.check import read_sample
    from ensora.flows.faults import FAULTS

    s = read_sample()
    assert FAULTS == ("rise_fall_swapped", "time_unit_x1000", "timing_sense", "leakage_power_unit_x1000",
                      "transistor_length_x2"), FAULTS
    assert s.length_cell in s.cells, f"the corners' length cell {s.length_cell} is in the sample"
    assert s.shift.length_cell in s.shift.cells, f"the shift group's length cell {s.shift.length_cell}"
